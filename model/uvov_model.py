# ------------------------------------------------------------------------------
# uvov_model.py  UV and OV trips against trim code
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

BITS       = 7
CODES      = 2 ** BITS
MID_CODE   = CODES // 2
TARGET_V   = 2.90
ONSET      = 0.8          # gain drop that marks the clamp taking over
TOLERANCE  = 1e-7
ITERATIONS = 200
OV_LOW     = 3.0          # OV search, V
OV_HIGH    = 5.4


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class OvRelation:
    # follower and detector at the OV edge, one row per rail, one column per U
    rails:   tuple       # V
    upper:   tuple       # V at U
    level:   tuple       # L at which the detector shuts
    current: tuple       # net current into L at the edge, A

    def __post_init__(self):
        for name in ("rails", "upper"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.ndim != 1 or len(values) < 2 or np.any(np.diff(values) <= 0):
                raise ModelError(f"OV {name} must rise through 2 or more points")
        if len(self.rails) != 2:
            raise ModelError("the OV relation is taken at exactly two rails")
        for name in ("level", "current"):
            table = np.asarray(getattr(self, name), dtype=float)
            if table.shape != (2, len(self.upper)) or not np.all(np.isfinite(table)):
                raise ModelError(f"OV {name} is not a finite 2 by {len(self.upper)} table")

    def edge(self, name, upper, rail):
        # straight in U between points, held at the ends, straight in rail
        low, high = (np.interp(upper, self.upper, row) for row in getattr(self, name))
        share = (rail - self.rails[0]) / (self.rails[1] - self.rails[0])
        return float(low + share * (high - low))


@dataclass(frozen=True)
class Model:
    # divider, one row per code, one column per divider rail
    rails:       tuple       # V
    k_upper:     tuple       # U over rail
    k_lower:     tuple       # L over rail
    r_tap_l:     tuple       # rise of L per ampere into L, ohm
    r_tap_u:     tuple       # rise of U per ampere into L, ohm

    # follower and detector, one row per block rail, one column per L level
    block_rails: tuple       # V, two or more
    levels:      tuple       # V at L
    u_trip:      tuple       # U at the trip
    i_trip:      tuple       # net current into L at the trip, A

    # OV edge, for the records only
    ov:          OvRelation = None

    def __post_init__(self):
        rails = self._rising("rails", 2)
        for name in ("k_upper", "k_lower", "r_tap_l", "r_tap_u"):
            self._table(name, (CODES, len(rails)))
        block_rails = self._rising("block_rails", 2)
        levels = self._rising("levels", 2)
        for name in ("u_trip", "i_trip"):
            self._table(name, (len(block_rails), len(levels)))
        if np.any(np.diff(np.asarray(self.u_trip, dtype=float), axis=1) <= 0):
            raise ModelError("U at the trip must rise with L")

    def _rising(self, name, least):
        values = np.asarray(getattr(self, name), dtype=float)
        if values.ndim != 1 or len(values) < least or np.any(np.diff(values) <= 0):
            raise ModelError(f"{name} must rise through {least} or more points")
        return values

    def _table(self, name, shape):
        table = np.asarray(getattr(self, name), dtype=float)
        if table.shape != shape or not np.all(np.isfinite(table)):
            raise ModelError(f"{name} is not a finite {shape[0]} by {shape[1]} table")

    # --------------------------------------------------------------------------
    # Divider
    # --------------------------------------------------------------------------

    def _divider(self, name, code, rail):
        if not 0 <= code < CODES:
            raise ModelError(f"code {code} outside 0 to {CODES - 1}")
        if not self.rails[0] <= rail <= self.rails[-1]:
            raise ModelError(f"rail {rail:.4f} V outside the divider's sweep")
        return float(np.interp(rail, self.rails, getattr(self, name)[code]))

    def ku(self, code, rail):
        return self._divider("k_upper", code, rail)

    def kl(self, code, rail):
        return self._divider("k_lower", code, rail)

    def r_l(self, code, rail):
        return self._divider("r_tap_l", code, rail)

    def r_u(self, code, rail):
        return self._divider("r_tap_u", code, rail)

    # --------------------------------------------------------------------------
    # Follower and detector
    # --------------------------------------------------------------------------

    def _segment(self, name, level, rail):
        # straight between levels, and straight in rail between block rails
        # Past the top level the clamp has shut the window, so a code such as
        # 0 is read on the last segment carried on, as the span needs a trip.
        # Beyond the lowest and highest block rails the relation is held.
        levels = self.levels
        k = int(np.clip(np.searchsorted(levels, level) - 1, 0, len(levels) - 2))
        table = np.asarray(getattr(self, name), dtype=float)
        row = np.array([np.interp(rail, self.block_rails, column) for column in table.T])
        slope = (row[k + 1] - row[k]) / (levels[k + 1] - levels[k])
        return row[k] + slope * (level - levels[k]), slope

    def g(self, level, rail):
        return 1.0 / self._segment("u_trip", level, rail)[1]

    def s(self, level, rail):
        u, slope = self._segment("u_trip", level, rail)
        return u / slope - level

    def i_net(self, level, rail):
        return self._segment("i_trip", level, rail)[0]

    # --------------------------------------------------------------------------
    # Trip
    # --------------------------------------------------------------------------

    def trip(self, code):
        # trip condition                g U - L = S
        # taps with the detector's I    U = kU V + I Ru,  L = kL V + I Rl
        # so                            V = (S + I (Rl - g Ru)) / (g kU - kL)
        # S and g are the tangent of the trip relation at L, and every term
        # moves a little with V, so V is found by substitution.
        rail = float(np.mean(self.block_rails))
        level = self.kl(code, rail) * rail
        for _ in range(ITERATIONS):
            k_u, k_l = self.ku(code, rail), self.kl(code, rail)
            r_u, r_l = self.r_u(code, rail), self.r_l(code, rail)
            current = self.i_net(level, rail)
            s, g = self.s(level, rail), self.g(level, rail)

            slope = g * k_u - k_l
            if slope <= 0:
                raise ModelError(f"code {code}: g kU - kL is {slope:.4g}, so no UV trip")
            new = (s + current * (r_l - g * r_u)) / slope
            level_new = k_l * new + current * r_l
            if abs(new - rail) < TOLERANCE and abs(level_new - level) < TOLERANCE:
                return new
            rail, level = new, level_new
        raise ModelError(f"code {code}: trip did not settle")

    def trips(self):
        return [self.trip(code) for code in range(CODES)]

    def trip_level(self, code, rail):
        """L at a rail on the trip, with the detector's current into L."""
        level = self.kl(code, rail) * rail
        return level + self.i_net(level, rail) * self.r_l(code, rail)

    def ov_trip(self, code, low=OV_LOW, high=OV_HIGH):
        # OV condition                  L = Lov(U, V)
        # with the taps as for UV       U = kU V + I Ru,  L = kL V + I Rl
        # The excess L - Lov rises through zero at the trip, so it is halved.
        if self.ov is None:
            raise ModelError("the model was fitted without its OV relation")
        low, high = max(low, self.rails[0]), min(high, self.rails[-1])

        def excess(rail):
            current = 0.0
            for _ in range(ITERATIONS):
                level = self.kl(code, rail) * rail + current * self.r_l(code, rail)
                upper = self.ku(code, rail) * rail + current * self.r_u(code, rail)
                new = self.ov.edge("current", upper, rail)
                if abs(new - current) < 1e-12:
                    break
                current = new
            return level - self.ov.edge("level", upper, rail)

        if not excess(low) < 0 < excess(high):
            raise ModelError(f"code {code}: no OV trip from {low} to {high} V")
        while high - low > TOLERANCE:
            middle = 0.5 * (low + high)
            low, high = (middle, high) if excess(middle) < 0 else (low, middle)
        return 0.5 * (low + high)

    # --------------------------------------------------------------------------
    # Trim figures
    # --------------------------------------------------------------------------

    def trim_down_mv(self):
        return 1e3 * (self.trip(MID_CODE) - self.trip(CODES - 1))

    def trim_up_mv(self):
        return 1e3 * (self.trip(0) - self.trip(MID_CODE))

    def calibrated_code(self, target=TARGET_V):
        return calibrated_code(self.trips(), target)

    def trim_step_mv(self, target=TARGET_V):
        trips = self.trips()
        code = calibrated_code(trips, target)
        return 1e3 * abs(trips[code] - trips[code + 1])


# ------------------------------------------------------------------------------
# Calibrated point
# ------------------------------------------------------------------------------

def calibrated_code(trips, target=TARGET_V):
    """Lower of the two neighbouring codes whose trips straddle the target."""
    # With trips falling in code this is the code the search keeps,
    # trip(c) >= target > trip(c + 1); a ladder wired the other way round
    # is read in mirror.
    trips = [float(value) for value in trips]
    if len(trips) < 2 or not all(np.isfinite(trips)):
        raise ModelError("trip list is short or not finite")
    falling = trips[-1] < trips[0]
    for code in range(len(trips) - 1):
        here, there = trips[code], trips[code + 1]
        if falling and here >= target > there:
            return code
        if not falling and here < target <= there:
            return code
    raise ModelError(f"no two codes straddle {target:.3f} V "
                     f"(trips {min(trips):.3f} to {max(trips):.3f} V)")


# ------------------------------------------------------------------------------
# Usable levels
# ------------------------------------------------------------------------------

def open_levels(levels, u_trip):
    """How many levels, from the lowest, follow the detector before the clamp."""
    # A level with no trip (None) has the window shut. Where the local gain
    # dL/dU drops below ONSET of the segment beneath, the clamp has taken
    # over A, and that level and those above it are left out.
    count = 0
    for k, u in enumerate(u_trip):
        if u is None or not np.isfinite(u):
            break
        if k >= 1 and u <= u_trip[k - 1]:
            raise ModelError(f"U at the trip falls from L {levels[k - 1]} to {levels[k]} V")
        if k >= 2:
            below = (levels[k - 1] - levels[k - 2]) / (u_trip[k - 1] - u_trip[k - 2])
            here = (levels[k] - levels[k - 1]) / (u - u_trip[k - 1])
            if here < ONSET * below:
                break
        count = k + 1
    if count < 3:
        raise ModelError(f"only {count} levels trip below the clamp, three needed")
    return count
