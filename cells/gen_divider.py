# ------------------------------------------------------------------------------
# gen_divider.py  types out the trimmed divider netlist
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Ratios
# ------------------------------------------------------------------------------

K_X      = 0.41265        # sets the calibrated point
K_L      = 0.060          # OV trip VM / kL
S_TRIP   = 0.4153         # fitted at tt, V_UV = S / (g kU - kL)
GAIN     = 0.6121         # trip gain g, follower with the detector's body effect
V_MID    = 2.94           # UV trip at the mid code, hysteresis on
R_LSB    = 530.0          # one code
R_HYST   = 1785.0         # UV hysteresis, one segment each side of u
R_TOTAL  = 480e3          # rail to vss, every code
R_ON     = 105.0          # trim switch, W 40, between 88 Ohm (3.3 V gate)
                          # and 120 Ohm (2.9 V gate) at tt
CAL_CODE = 64             # where calibration lands at tt

# How far the drawn divider may miss the ratios above. kX has no freedom to
# speak of, so one code takes up what the whole units leave over.
KX_FREEDOM    = 2e-4      # relative
KL_FREEDOM    = 0.02      # relative, the OV trip moves alike
CODE_FREEDOM  = 4         # codes, mid code's trip
LSB_FREEDOM   = 0.03      # relative
TOTAL_FREEDOM = 0.03      # relative

# ------------------------------------------------------------------------------
# Kit resistor and capacitor
# ------------------------------------------------------------------------------

RES_W       = 1.41        # res_high_po width
RES_PER_UM  = 230.3       # body, ohm per um of length at W 1.41, tt
RES_HEAD    = 278.0       # heads and end correction, ohm
UNIT_MIN    = 20.0        # shortest unit tried, um
STRIP_MAX   = 45.76       # longest strip, the clamp's tap unit in the same array
PIECE_MIN   = 0.5         # shortest piece of a split segment, um
MIM_PER_UM2 = 2.0e-15     # cap_mim_m3_1, about 2 fF/um2
TAU         = 96e-9       # R C of every compensated section
SWITCH_W    = 40

LINES = range(6, -1, -1)   # trim lines the logic drives
BITS  = LINES              # segment pairs drawn

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RES  = "sky130_fd_pr__res_high_po"
MIM  = "sky130_fd_pr__cap_mim_m3_1"

MID    = 2 ** max(BITS)
WEIGHT = sum(2 ** bit for bit in BITS)
PAIRS  = len(BITS) + 1    # the bits and the hysteresis pair


def length(ohms):
    return (ohms - RES_HEAD) / RES_PER_UM


def ohms(l):
    return RES_HEAD + RES_PER_UM * l


# ------------------------------------------------------------------------------
# Unit arithmetic
# ------------------------------------------------------------------------------

def ladder(lsb):
    """Trim part of the string below x at any code: one segment and one
    closed switch of every pair."""
    return WEIGHT * lsb + R_HYST + 2 * PAIRS * R_ON


def unit_plan():
    """Rtop, R_XU, R_UL and R_L in whole units of one strip.

    Rtop's count fixes the total, the counts below x then leave the ladder a
    remainder, and the code is sized so that the ladder takes it exactly,
    which holds kX. The mid code's trip and kL move by the rounding of R_UL
    and R_L. Of the unit lengths that meet every freedom, those that need
    the fewest dummies are taken, then the one furthest inside its
    freedoms, then the one with the fewest units, so the array stays short.
    A plan at the edge of its kL freedom moves the OV trip by 2%, which is
    more than the OV row leaves at ff_hot.
    """
    best = None
    for step in range(round(UNIT_MIN * 100), round(STRIP_MAX * 100) + 1):
        unit_l = step / 100
        r_unit = ohms(unit_l)
        n_top = round((1 - K_X) * R_TOTAL / r_unit)
        r_total = n_top * r_unit / (1 - K_X)
        n_l = round(K_L * r_total / r_unit)
        k_l = n_l * r_unit / r_total
        below_u = (S_TRIP / V_MID + k_l) / GAIN * r_total
        n_ul = round((below_u - n_l * r_unit - MID * R_LSB - R_HYST - PAIRS * R_ON) / r_unit)
        n_xu = round((K_X * r_total - (n_ul + n_l) * r_unit - ladder(R_LSB)) / r_unit)
        lsb = (K_X * r_total - (n_xu + n_ul + n_l) * r_unit - ladder(0)) / WEIGHT
        code = ((n_l + n_ul) * r_unit + MID * lsb + R_HYST + PAIRS * R_ON - below_u) / lsb
        counts = (n_top, n_xu, n_ul, n_l)
        used = max(abs(r_total / R_TOTAL - 1) / TOTAL_FREEDOM, abs(lsb / R_LSB - 1) / LSB_FREEDOM,
                   abs(code) / CODE_FREEDOM, abs(k_l / K_L - 1) / KL_FREEDOM)

        # One group with an odd count holds the array's centre, and each
        # further one puts its odd unit beside the centre against a dummy.
        dummies = max(sum(n % 2 for n in counts) - 1, 0)
        fits = min(counts) >= 1 and used <= 1
        rank = (dummies, used, sum(counts))
        if fits and (best is None or rank < best[0]):
            best = (rank, dict(unit_l=unit_l, r_unit=r_unit, n_top=n_top, n_xu=n_xu,
                               n_ul=n_ul, n_l=n_l, lsb=lsb, r_total=r_total, k_l=k_l,
                               code=code, k_u=below_u / r_total))
    if best is None:
        raise SystemExit("gen_divider: no unit length meets every freedom")
    return best[1]


def pieces(r, single=False):
    """Strips of one segment: an even count, so both of its ends reach the
    array's lower edge beside the switches, or one strip when halves would
    be too short."""
    if single or length(r / 2) < PIECE_MIN:
        return 1
    count = 2
    while length(r / count) > STRIP_MAX:
        count += 2
    return count


# ------------------------------------------------------------------------------
# Netlist lines
# ------------------------------------------------------------------------------

def strip(name, a, b, l, label):
    return f"{name:<7} {a:<6} {b:<6} vss {RES} w={RES_W} l={l:.2f}  ; {label}"


def units(out, name, a, b, count, unit_l, label):
    """count equal units in series, a to b."""
    nodes = [a] + [f"{name[1:]}{i}" for i in range(1, count)] + [b]
    for i in range(count):
        out.append(strip(name + str(i + 1), nodes[i], nodes[i + 1], unit_l,
                         f"{label} unit {i + 1} of {count}"))


def segment(out, name, a, b, r, label, single=False):
    """One trim segment, split into equal strips; returns their count."""
    count = pieces(r, single)
    piece_l = round(length(r / count), 2)
    if count == 1:
        out.append(strip(name, a, b, piece_l, f"{label}, {ohms(piece_l)/1e3:.3f} kOhm"))
        return 1
    nodes = [a] + [f"{name[1:]}{chr(97 + i)}" for i in range(count - 1)] + [b]
    for i in range(count):
        out.append(strip(name + chr(97 + i), nodes[i], nodes[i + 1], piece_l,
                         f"{label}, piece {i + 1} of {count}, {count * ohms(piece_l)/1e3:.3f} kOhm"))
    return count


def capacitor(name, a, b, farads, label):
    side = (farads / MIM_PER_UM2) ** 0.5
    return f"{name:<7} {a:<6} {b:<6} {MIM} w={side:.2f} l={side:.2f}  ; {label}, {farads*1e12:.2f} pF"


def switch(name, d, g, s, label):
    w = SWITCH_W
    return (f"{name:<7} {d:<6} {g:<9} {s:<6} vss {NFET} w={w} l=0.5 "
            f"ad={0.29*w:.2f} as={0.29*w:.2f} pd={2*w+0.58:.2f} ps={2*w+0.58:.2f}  ; {label}")


def drawn_ohms(lines):
    """Series resistance of the strips typed so far, from their lengths."""
    return sum(ohms(float(line.split(" l=")[1].split()[0])) for line in lines if RES in line)


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

def netlist():
    plan = unit_plan()
    unit_l, lsb = plan["unit_l"], plan["lsb"]
    top = max(BITS) + 1

    ports = ["vdd", "vss", "vref", "x", "u", "l", "cal", "cal_n", "hyst", "hyst_n"]
    ports += [f"trim_p{bit}" for bit in LINES]
    ports += [f"trim_n{bit}" for bit in LINES]

    rtop, upper, lower, fixed = [], [], [], []
    units(rtop, "xrt", "t", "x", plan["n_top"], unit_l, "Rtop")
    units(fixed, "xrxu", "x", f"p{top}", plan["n_xu"], unit_l, "R_XU")

    # Up side, shorted when set. A single strip turns the ladder to the upper
    # edge, so the hysteresis segment is then one strip too and brings u back.
    singles = 0
    node = f"p{top}"
    for bit in BITS:
        below = f"p{bit}"
        singles += segment(upper, f"xru{bit}", node, below, 2 ** bit * lsb + R_ON, f"up {2**bit}") == 1
        upper.append(switch(f"xsu{bit}", node, f"trim_p{bit}", below, "shorted when set"))
        node = below
    segment(upper, "xruh", node, "u", R_HYST + R_ON, "up hysteresis", single=singles % 2 == 1)
    upper.append(switch("xsuh", node, "hyst", "u", "shorted in window"))

    # Down side, shorted when clear
    segment(lower, "xrdh", "u", f"q{top}", R_HYST + R_ON, "down hysteresis")
    lower.append(switch("xsdh", "u", "hyst_n", f"q{top}", "shorted out of window"))
    node = f"q{top}"
    for bit in BITS:
        below = f"q{bit}"
        segment(lower, f"xrd{bit}", node, below, 2 ** bit * lsb + R_ON, f"down {2**bit}")
        lower.append(switch(f"xsd{bit}", node, f"trim_n{bit}", below, "shorted when clear"))
        node = below
    bottom = []
    units(bottom, "xrul", node, "l", plan["n_ul"], unit_l, "R_UL")
    units(bottom, "xrl", "l", "vss", plan["n_l"], unit_l, "R_L")

    # kX as drawn: the up and down segments of a pair are alike, so the
    # string holds half the ladder's strips and one closed switch a pair.
    r_top = drawn_ohms(rtop)
    r_string = drawn_ohms(fixed + bottom) + drawn_ohms(upper + lower) / 2 + PAIRS * R_ON
    k_x = r_string / (r_string + r_top)
    assert abs(k_x / K_X - 1) <= KX_FREEDOM, f"kX drawn {k_x:.6f} against {K_X}"

    rule = "* " + "-" * 78
    out = [rule, "* uvov_divider.spice  trimmed rail divider with reference switch", rule,
           "* Generated by cells/gen_divider.py; edit the script, not this file.",
           f"* Ratios: kX {k_x:.5f}, kL {plan['k_l']:.4f}, kU({MID}) {plan['k_u']:.4f} with hysteresis on,",
           f"* the mid code {plan['code']:+.2f} codes from {V_MID:.2f} V. One code {lsb:.2f} Ohm of "
           f"{(r_top + r_string)/1e3:.1f} kOhm.",
           "* Each segment carries its switch's nominal on-resistance, so a closed",
           "* switch leaves the weight exact.",
           f"* Rtop, R_XU, R_UL and R_L are {plan['n_top']}, {plan['n_xu']}, {plan['n_ul']} and "
           f"{plan['n_l']} units of l {unit_l:.2f}.", "",
           f".subckt uvov_divider {' '.join(ports)}", ""]

    out += [rule, "* Top resistor and reference switch", rule]
    out.append(f"xpt     t      cal       vdd    vdd {PFET} w=20 l=0.5 ad=5.80 as=5.80 pd=40.58 ps=40.58  ; opens for calibration")
    out += rtop
    # A PMOS beside it would put its body diode between vref and a dead
    # rail, so the reference switch is an NMOS alone.
    out.append(f"xnr     x      cal       vref   vss {NFET} w=40 l=0.5 ad=11.60 as=11.60 pd=80.58 ps=80.58  ; 100 Ohm at a 2.1 V gate")
    out.append("")

    out += [rule, "* Upper string, x to u", rule] + fixed + upper + [""]
    out += [rule, "* Lower string, u to l", rule] + lower + bottom + [""]

    # Compensation holds every section at TAU, so a rail step reaches the
    # taps at once; the split at CAL_CODE stands for the trim.
    r_l = plan["n_l"] * plan["r_unit"]
    r_up = plan["n_xu"] * plan["r_unit"] + (WEIGHT - CAL_CODE) * lsb + PAIRS * R_ON
    r_dn = plan["n_ul"] * plan["r_unit"] + CAL_CODE * lsb + R_HYST + PAIRS * R_ON
    out += [rule, "* Compensation and L capacitor", rule]
    out.append(capacitor("xctop", "vdd", "x", TAU / r_top, "across Rtop"))
    out.append(capacitor("xcxu", "x", "u", TAU / r_up, "across x to u"))
    out.append(capacitor("xcul", "u", "l", TAU / r_dn, "across u to l"))
    out.append(capacitor("xcl", "l", "vss", TAU / r_l, "keeps l stiff"))
    out.append("")
    out.append(".ends uvov_divider")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("uvov_divider.spice")
    target.write_text(netlist())
