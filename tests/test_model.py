# ------------------------------------------------------------------------------
# test_model.py  trip model equations and simulation readers
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import extract                                     # noqa: E402
from uvov_model import (CODES, MID_CODE, Model, ModelError, OvRelation,     # noqa: E402
                        calibrated_code, open_levels)

S_V     = 0.40
GAIN    = 0.60
K_L     = 0.09
FIRST   = 1 / 4.7          # 1/V at code 0
PER     = 0.0019           # 1/V per code
LEVELS  = (0.10, 0.20, 0.30, 0.40)


# ------------------------------------------------------------------------------
# Synthetic ladder
# ------------------------------------------------------------------------------

# g kU - kL = S (FIRST + PER code), so with no current into L the trip is
# 1 / (FIRST + PER code) exactly.
def ladder(current=0.0, r_l=0.0, r_u=0.0, u_trip=None, block_rails=(2.8, 3.6)):
    k_upper = [(S_V * (FIRST + PER * code) + K_L) / GAIN for code in range(CODES)]
    if u_trip is None:
        u_trip = [[(S_V + level) / GAIN for level in LEVELS]] * len(block_rails)
    return Model(rails=(2.0, 5.0),
                 k_upper=tuple((k, k) for k in k_upper),
                 k_lower=((K_L, K_L),) * CODES,
                 r_tap_l=((r_l, r_l),) * CODES,
                 r_tap_u=((r_u, r_u),) * CODES,
                 block_rails=block_rails,
                 levels=LEVELS,
                 u_trip=tuple(tuple(row) for row in u_trip),
                 i_trip=((current,) * len(LEVELS),) * len(block_rails))


def test_seven_bit_ladder():
    assert (CODES, MID_CODE) == (128, 64)


def test_trip_is_linear_in_inverse_code():
    model = ladder()
    for code in (0, 17, 64, 127):
        assert model.trip(code) == pytest.approx(1 / (FIRST + PER * code), abs=1e-6)


def test_spans_and_step():
    model = ladder()
    trip = [1 / (FIRST + PER * code) for code in range(CODES)]
    assert model.trim_down_mv() == pytest.approx(1e3 * (trip[64] - trip[127]), abs=1e-3)
    assert model.trim_up_mv() == pytest.approx(1e3 * (trip[0] - trip[64]), abs=1e-3)
    assert model.trim_down_mv() == pytest.approx(788.4, abs=0.1)
    assert model.trim_up_mv() == pytest.approx(1709.3, abs=0.1)

    # 1/2.90 = FIRST + PER c lands between codes 69 and 70
    assert model.calibrated_code() == 69
    assert trip[69] >= 2.90 > trip[70]
    assert model.trim_step_mv() == pytest.approx(1e3 * (trip[69] - trip[70]), abs=1e-3)
    assert model.trim_step_mv() == pytest.approx(16.0, abs=0.1)


def test_codes_outside_the_ladder():
    model = ladder()
    for code in (-1, CODES):
        with pytest.raises(ModelError):
            model.trip(code)


def test_current_into_l_raises_the_trip():
    current, r_l, r_u = 200e-9, 40e3, 28e3
    model = ladder(current, r_l, r_u)
    base = 1 / (FIRST + PER * 64)
    slope = S_V * (FIRST + PER * 64)
    expected = (S_V + current * (r_l - GAIN * r_u)) / slope
    assert model.trip(64) == pytest.approx(expected, abs=1e-6)
    assert model.trip(64) - base == pytest.approx(0.0347, abs=2e-4)


def test_relation_between_block_rails():
    # U at the trip 10 mV lower at 2.8 V than at 3.0 V and above
    rails = (2.8, 3.0, 3.6)
    flat = [(S_V + level) / GAIN for level in LEVELS]
    model = ladder(u_trip=[[u - 0.010 for u in flat], flat, flat], block_rails=rails)
    level = 0.25
    assert model.s(level, 3.3) == pytest.approx(S_V)
    assert model.s(level, 2.9) == pytest.approx(S_V - 0.5 * GAIN * 0.010)
    assert model.s(level, 2.8) == pytest.approx(S_V - GAIN * 0.010)
    assert model.s(level, 2.5) == pytest.approx(S_V - GAIN * 0.010)
    assert model.s(level, 4.5) == pytest.approx(S_V)
    assert model.g(level, 2.9) == pytest.approx(GAIN)

    # a trip inside the knee settles on the relation at its own rail
    code = 69
    trip = model.trip(code)
    assert 2.8 < trip < 3.0
    share = (3.0 - trip) / 0.2
    slope = S_V * (FIRST + PER * code)
    assert trip == pytest.approx((S_V - share * GAIN * 0.010) / slope, abs=1e-6)


def test_block_rails_must_rise():
    with pytest.raises(ModelError):
        ladder(block_rails=(3.0, 2.8))
    with pytest.raises(ModelError):
        ladder(block_rails=(3.0,))


# ------------------------------------------------------------------------------
# OV edge
# ------------------------------------------------------------------------------

def with_ov(model, level=0.34, slope=0.0, current=0.0):
    # L at the edge rises by slope per volt of U, the same at both rails
    upper = (1.1, 1.5, 1.9)
    row = tuple(level + slope * (u - 1.5) for u in upper)
    relation = OvRelation(rails=(3.4, 4.2), upper=upper, level=(row, row),
                          current=((current,) * 3,) * 2)
    return Model(**{name: getattr(model, name) for name in model.__dataclass_fields__
                    if name != "ov"}, ov=relation)


def test_ov_trip_where_l_meets_the_edge():
    model = with_ov(ladder())
    assert model.ov_trip(64) == pytest.approx(0.34 / K_L, abs=1e-5)


def test_ov_trip_follows_a_sloped_edge_and_current():
    current, r_l = 150e-9, 40e3
    model = with_ov(ladder(r_l=r_l), slope=0.05, current=current)
    trip = model.ov_trip(64)
    upper = model.ku(64, trip) * trip
    assert K_L * trip + current * r_l == pytest.approx(0.34 + 0.05 * (upper - 1.5), abs=1e-6)


def test_ov_trip_needs_its_relation_and_a_crossing():
    with pytest.raises(ModelError):
        ladder().ov_trip(64)
    with pytest.raises(ModelError):
        with_ov(ladder(), level=0.6).ov_trip(64)


def test_tangent_follows_its_segment():
    # gain 0.6 up to L = 0.2, 0.5 above it
    u_trip = [(S_V + 0.10) / GAIN, (S_V + 0.20) / GAIN]
    u_trip += [u_trip[-1] + 0.1 / 0.5, u_trip[-1] + 0.2 / 0.5]
    model = ladder(u_trip=[u_trip, u_trip])
    assert model.g(0.15, 3.2) == pytest.approx(0.6)
    assert model.g(0.35, 3.2) == pytest.approx(0.5)
    assert model.s(0.15, 3.2) == pytest.approx(S_V)
    assert model.s(0.35, 3.2) == pytest.approx(0.5 * u_trip[1] - 0.2)


# ------------------------------------------------------------------------------
# Calibrated point
# ------------------------------------------------------------------------------

def test_calibrated_code_in_both_orders():
    falling = [3.00, 2.95, 2.91, 2.89, 2.85]
    assert calibrated_code(falling, 2.90) == 2
    assert calibrated_code(falling[::-1], 2.90) == 1
    assert calibrated_code([3.0, 2.90, 2.8], 2.90) == 1
    assert calibrated_code([2.8, 2.90, 3.0], 2.90) == 0


def test_calibrated_code_out_of_reach():
    with pytest.raises(ModelError):
        calibrated_code([3.2, 3.1, 3.0], 2.90)
    with pytest.raises(ModelError):
        calibrated_code([3.2, float("nan"), 2.8], 2.90)


# ------------------------------------------------------------------------------
# Usable levels
# ------------------------------------------------------------------------------

def test_open_levels_stop_at_clamp_or_shut_window():
    levels = [0.20, 0.21, 0.22, 0.23, 0.24]
    straight = [1.00, 1.02, 1.04, 1.06, 1.08]
    assert open_levels(levels, straight) == 5
    assert open_levels(levels, straight[:3] + [None, None]) == 3
    bent = straight[:4] + [1.12]
    assert open_levels(levels, bent) == 4
    with pytest.raises(ModelError):
        open_levels(levels, [1.00, 1.02, None, None, None])
    with pytest.raises(ModelError):
        open_levels(levels, [1.00, 1.02, 1.01, 1.06, 1.08])


# ------------------------------------------------------------------------------
# Simulation output
# ------------------------------------------------------------------------------

def test_columns_missing_or_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep v(u0)\n 1.0 0.3\n 2.0 0.6\n")
    assert list(extract.read_columns(good, ["v(u0)"], 2)["v(u0)"]) == [0.3, 0.6]

    with pytest.raises(extract.SimulationError):
        extract.read_columns(tmp_path / "absent.txt", ["v(u0)"])
    with pytest.raises(extract.SimulationError):
        extract.read_columns(good, ["v(l0)"])
    with pytest.raises(extract.SimulationError):
        extract.read_columns(good, ["v(u0)"], 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" v-sweep v(u0)\n 1.0 0.3\n 2.0 0.6x\n")
    with pytest.raises(extract.SimulationError):
        extract.read_columns(garbled, ["v(u0)"])


def test_printed_figures_missing_or_garbled():
    log = "trip64 = 3.1\ntrip64_low_excess = 1.5\n"
    assert extract.printed(log, ["trip64"])["trip64"] == 3.1
    with pytest.raises(extract.SimulationError):
        extract.printed(log, ["trip64", "trip64_high_excess"])
    with pytest.raises(extract.SimulationError):
        extract.printed("trip64 = 3.1.2\n", ["trip64"])
    with pytest.raises(extract.SimulationError):
        extract.printed("trip64 = nan\n", ["trip64"])


def test_core_run_without_an_edge_fails(monkeypatch, tmp_path):
    no_edge = "uv = 0\nuv_low_excess = -1.3\nuv_high_excess = 0\n"
    monkeypatch.setattr(extract, "simulate", lambda *args: no_edge)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(extract.SimulationError):
        extract.core_trip(tmp_path)

    edge = "uv = 3.1\nuv_low_excess = 1.5\nuv_high_excess = -1.6\n"
    monkeypatch.setattr(extract, "simulate", lambda *args: edge)
    assert extract.core_trip(tmp_path) == 3.1


def test_core_deck_drives_seven_trim_lines_and_searches_both_ways():
    lines = extract.core_deck(code=81, title=["core at code 81"])
    core = next(line for line in lines if line.startswith("xcore"))
    # code 81 is 1010001, and every trim_n line is the inverse of its trim_p
    assert core.split()[9:23] == ["vdd", "0", "vdd", "0", "0", "0", "vdd",
                                  "0", "vdd", "0", "vdd", "vdd", "vdd", "0"]
    assert "let excess = 1 * (v(out) - 0.5 * v(vdd))" in lines

    falling = extract.core_deck(code=81, start=3.3, step=-0.02, title=["core at code 81"])
    assert "let excess = -1 * (v(out) - 0.5 * v(vdd))" in falling
    assert "let hi = lo + -0.02" in falling


def test_failed_simulation_raises(tmp_path):
    lines = ["broken deck", f".include {tmp_path / 'nowhere.spice'}", "vx a 0 1", "rx a 0 1k",
             ".control", "op", ".endc"]
    with pytest.raises(extract.SimulationError):
        extract.simulate(tmp_path, "broken", lines)


@pytest.mark.parametrize("script, figure", [("bench.py", "error_mv"), ("span.py", "span_up_mv")])
def test_bench_exits_non_zero_without_its_inputs(tmp_path, script, figure):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / script)], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert figure not in done.stdout

    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "absent.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    done = subprocess.run([sys.executable, str(ROOT / "model" / script)], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert figure not in done.stdout
