# ------------------------------------------------------------------------------
# extract.py  block simulations behind the trip model
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from uvov_model import BITS, CODES, MID_CODE, Model, OvRelation, open_levels

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "cells" / "uvov_core.spice"

# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

RAIL_SWEEP    = (1.8, 5.5, 0.05)      # divider rail, V
INJECTED_A    = 100e-9                # test current into L
# Below about 3.0 V, U at the trip falls with the rail, so the relation is
# taken at close rails through that knee. The model holds it below 2.8 V.
BLOCK_RAILS   = (2.8, 2.85, 2.9, 2.95, 3.0, 3.2, 3.6)     # follower and detector rail, V
LEVELS        = tuple(round(0.17 + 0.01 * k, 2) for k in range(12))    # L source, V
U_START       = 0.7                   # U search, V
U_STEP        = 0.02
U_STEPS       = 20
# The mid code trips at 2.51 V at ff with high passives.
RAIL_START    = 2.0                   # rail search at the mid code, V
RAIL_STEP     = 0.02
RAIL_STEPS    = 90
OV_RAILS      = (3.4, 4.2)            # follower and detector rail at the OV edge, V
OV_UPPER      = tuple(round(1.10 + 0.05 * k, 2) for k in range(17))    # U source, V
OV_START      = 0.50                  # L search, downwards from a shut window, V
OV_STEP       = -0.01
OV_STEPS      = 40
OV_RAIL_START = 3.3                   # rail search from inside the window, V
OV_RAIL_STEPS = 75
HALVINGS      = 12                    # 5 uV on a 20 mV bracket
TIMEOUT_S     = 900

TRIP_CURRENT = [("i_net", "i(vl)")]   # kept at each detector edge

FAILURE = re.compile(r"^\s*error|fatal|could not find|not found|unknown subckt|"
                     r"singular matrix|timestep too small|no convergence|"
                     r"iteration limit reached|no such|invalid|not available", re.I | re.M)
PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Running and reading
# ------------------------------------------------------------------------------

def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise SimulationError(f"{name} is not set; run this through the sign-off tool")
    return value


BLOCKS = ("uvov_divider", "uvov_follower", "uvov_clamp", "uvov_detector")


def head(title):
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"{path} is missing")
    lines = [title, f".include {header}", f".include {netlist}"]
    # With the core drawn, the netlist holds it extracted and flat, so the
    # model characterises the core's blocks from their schematics.
    defined = Path(netlist).read_text().lower()
    for block in BLOCKS:
        if f".subckt {block} " not in defined:
            lines.append(f".include {ROOT / 'cells' / (block + '.spice')}")
    return lines


def simulate(folder, name, lines):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=TIMEOUT_S)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        match = FAILURE.search(log)
        where = log[max(match.start() - 200, 0):match.end() + 200] if match else log[-400:]
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode})\n{where}")
    return log


def read_columns(path, names, rows=None):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path.name}: no data")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise SimulationError(f"{path.name}: no column {', '.join(missing)}")
    try:
        table = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path.name}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name}: ragged or non-finite rows")
    if rows is not None and len(table) != rows:
        raise SimulationError(f"{path.name}: {len(table)} rows, {rows} expected")
    return {name: table[:, header.index(name)] for name in names}


def points(start, stop, step):
    return int(round((stop - start) / step)) + 1


def trim_bits():
    # the divider's port order, most significant bit first
    return range(BITS - 1, -1, -1)


# ------------------------------------------------------------------------------
# Divider alone
# ------------------------------------------------------------------------------

def divider_deck():
    # Two copies share the code, and the second takes a test current into L,
    # so one sweep gives both taps and their rise per ampere.
    gates_p = [f"gp{bit}" for bit in trim_bits()]
    gates_n = [f"gn{bit}" for bit in trim_bits()]
    ports = " ".join(gates_p + gates_n)
    lines = head("divider taps against code and rail")
    lines += ["vrail vdd  0 3.3",
              "vref  vref 0 1.2",
              f"xplain vdd 0 vref x0 u0 l0 0 vdd vdd 0 {ports} uvov_divider",
              f"xfed   vdd 0 vref x1 u1 l1 0 vdd vdd 0 {ports} uvov_divider",
              f"itest  0 l1 {INJECTED_A}"]
    lines += [f"e{gate} {gate} 0 vdd 0 0" for gate in gates_p + gates_n]

    start, stop, step = RAIL_SWEEP
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in range(CODES):
        for bit in trim_bits():
            high = (code >> bit) & 1
            lines.append(f"alter egp{bit} gain={high}")
            lines.append(f"alter egn{bit} gain={1 - high}")
        lines.append(f"dc vrail {start} {stop} {step}")
        lines.append(f"wrdata divider_{code}.txt v(u0) v(l0) v(u1) v(l1)")
        lines.append("destroy all")
    lines.append(".endc")
    return lines


def divider(folder):
    simulate(folder, "divider", divider_deck())
    rows = points(*RAIL_SWEEP)
    tables = {"k_upper": [], "k_lower": [], "r_tap_l": [], "r_tap_u": []}
    rails = None
    for code in range(CODES):
        data = read_columns(Path(folder) / f"divider_{code}.txt",
                            ["v-sweep", "v(u0)", "v(l0)", "v(u1)", "v(l1)"], rows)
        rail = data["v-sweep"]
        rails = rail if rails is None else rails
        if not np.allclose(rail, rails):
            raise SimulationError(f"divider_{code}.txt: rails differ from code 0")
        tables["k_upper"].append(data["v(u0)"] / rail)
        tables["k_lower"].append(data["v(l0)"] / rail)
        tables["r_tap_l"].append((data["v(l1)"] - data["v(l0)"]) / INJECTED_A)
        tables["r_tap_u"].append((data["v(u1)"] - data["v(u0)"]) / INJECTED_A)
    return tuple(rails), {name: tuple(tuple(row) for row in rows_) for name, rows_ in tables.items()}


# ------------------------------------------------------------------------------
# Edge search on the operating point
# ------------------------------------------------------------------------------

def edge_search(source, start, step, count, name, extra=(), sense=1):
    """Control lines that find where out first falls through half the rail."""
    # Under the sign-off tool's compatibility mode a DC sweep of these blocks
    # gmin-steps at nearly every point and takes minutes, so each point is a
    # fresh operating point. out is high again past the window (a current
    # limit in the detector), so the edge is first bracketed by stepping up
    # from start, then halved. sense -1 finds where out first rises instead.
    lines = []

    def point(value, keep=()):
        lines.extend([f"alter {source} dc = {value}",
                      "op",
                      "set last = $curplot",
                      f"let excess = {sense} * (v(out) - 0.5 * v(vdd))"]
                     + [f"let {alias} = {vector}" for alias, vector in keep]
                     + ["setplot const",
                        "let excess = {$last}.excess"]
                     + [f"let {alias} = {{$last}}.{alias}" for alias, _ in keep]
                     + ["destroy $last"])

    lines += ["let found = 0", f"let lo = {start}"]
    point("$&lo")
    lines.append(f"let {name}_low_excess = excess")

    # step up to the first point inside the window
    lines += ["if excess > 0", f"repeat {count}", "if found < 0.5", f"let hi = lo + {step}"]
    point("$&hi")
    lines += ["if excess < 0", "let found = 1", f"let {name}_high_excess = excess",
              "else", "let lo = hi", "end", "end", "end", "end"]

    # halve the bracket
    lines += ["if found > 0.5", f"repeat {HALVINGS}", "let mid = (lo + hi) / 2"]
    point("$&mid")
    lines += ["if excess > 0", "let lo = mid", "else", "let hi = mid", "end", "end",
              "let mid = (lo + hi) / 2"]
    point("$&mid", extra)
    lines.append(f"let {name} = mid")
    lines += [f"let {name}_{alias} = {alias}" for alias, _ in extra]
    lines.append("end")
    return lines


def figures_of(name, extra=()):
    return [name, f"{name}_low_excess", f"{name}_high_excess"] + [f"{name}_{alias}" for alias, _ in extra]


def defaults(name, extra=()):
    # a search that is skipped or finds no edge still prints, as zeros
    return ["let found = 0"] + [f"let {figure} = 0" for figure in figures_of(name, extra)]


def report(name, extra=()):
    return ["print " + " ".join(figures_of(name, extra))]


def printed(log, names):
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"garbled figure: {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"not printed: {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise SimulationError(f"not finite: {', '.join(bad)}")
    return values


def bracketed(values, name):
    """The edge, or None where out stays on one side over the whole search."""
    if values[f"{name}_low_excess"] > 0 > values[f"{name}_high_excess"]:
        return values[name]
    return None


# ------------------------------------------------------------------------------
# Follower and detector
# ------------------------------------------------------------------------------

def detector_deck():
    # Ideal U and L sources stand in for the divider here, to measure the
    # trip relation of the follower, clamp and detector on their own.
    lines = head("follower and detector trip with U and L forced")
    lines += ["vrail vdd  0 3.3",
              "vref  vref 0 1.2",
              "vu    u    0 1.0",
              "vl    l    0 0.28",
              "xfol  vdd 0 u a nbias pbias ncas dcas uvov_follower",
              "xclp  a vref 0 uvov_clamp",
              "xdet  vdd 0 a l out vdd 0 nbias pbias ncas pcas dcas uvov_detector",
              "xbias vdd 0 nbias pbias ncas pcas bias_ok uvov_bias",
              ".control", "set num_threads=1", "set numdgt=12"]
    # Each level starts its search at the trip of the level below, since U
    # at the trip rises with L, and the levels above a shut window are skipped.
    for index, rail in enumerate(BLOCK_RAILS):
        lines += [f"alter vrail dc = {rail}", f"let start = {U_START}", "let shut = 0"]
        for step, level in enumerate(LEVELS):
            name = f"u_{index}_{step}"
            lines += defaults(name, TRIP_CURRENT) + ["if shut < 0.5", f"alter vl dc = {level}"]
            lines += edge_search("vu", "start", U_STEP, U_STEPS, name, TRIP_CURRENT)
            lines += ["end", "if found > 0.5", f"let start = {name}", "else", "let shut = 1", "end"]
            lines += report(name, TRIP_CURRENT)
    lines.append(".endc")
    return lines


def searched(folder, name, deck, prefix, rails, points):
    """Run a deck of edge searches, one per rail and point, and read them."""
    names = [figure for index in range(rails) for step in range(points)
             for figure in figures_of(f"{prefix}_{index}_{step}", TRIP_CURRENT)]
    return printed(simulate(folder, name, deck), names)


def detector(folder):
    values = searched(folder, "detector", detector_deck(), "u", len(BLOCK_RAILS), len(LEVELS))

    # The lowest level must trip, or the search range is wrong; the highest
    # ones may not, once the clamp shuts the window.
    u_trip, i_trip, counts = [], [], []
    for index, rail in enumerate(BLOCK_RAILS):
        row = [bracketed(values, f"u_{index}_{step}") for step in range(len(LEVELS))]
        if row[0] is None:
            raise SimulationError(f"no trip for U from {U_START} V at {rail} V, L {LEVELS[0]} V")
        counts.append(open_levels(LEVELS, row))
        u_trip.append(row)
        i_trip.append([values[f"u_{index}_{step}_i_net"] for step in range(len(LEVELS))])

    count = min(counts)
    return dict(block_rails=tuple(BLOCK_RAILS),
                levels=tuple(LEVELS[:count]),
                u_trip=tuple(tuple(row[:count]) for row in u_trip),
                i_trip=tuple(tuple(row[:count]) for row in i_trip))


def overvoltage_deck():
    # With U held above the clamp's knee, L is lowered from a shut window
    # until the detector conducts. Searching upwards instead would first
    # meet the detector's current limit at low L, where out is high too.
    lines = head("follower and detector OV edge with U and L forced")
    lines += ["vrail vdd  0 3.8",
              "vref  vref 0 1.2",
              "vu    u    0 1.3",
              f"vl    l    0 {OV_START}",
              "xfol  vdd 0 u a nbias pbias ncas dcas uvov_follower",
              "xclp  a vref 0 uvov_clamp",
              "xdet  vdd 0 a l out vdd 0 nbias pbias ncas pcas dcas uvov_detector",
              "xbias vdd 0 nbias pbias ncas pcas bias_ok uvov_bias",
              ".control", "set num_threads=1", "set numdgt=12"]
    for index, rail in enumerate(OV_RAILS):
        lines.append(f"alter vrail dc = {rail}")
        for step, upper in enumerate(OV_UPPER):
            name = f"o_{index}_{step}"
            lines += defaults(name, TRIP_CURRENT) + [f"alter vu dc = {upper}"]
            lines += edge_search("vl", OV_START, OV_STEP, OV_STEPS, name, TRIP_CURRENT)
            lines += report(name, TRIP_CURRENT)
    lines.append(".endc")
    return lines


def overvoltage(folder):
    values = searched(folder, "overvoltage", overvoltage_deck(), "o", len(OV_RAILS), len(OV_UPPER))

    level, current = [], []
    for index, rail in enumerate(OV_RAILS):
        row = [bracketed(values, f"o_{index}_{step}") for step in range(len(OV_UPPER))]
        if None in row:
            upper = OV_UPPER[row.index(None)]
            raise SimulationError(f"no OV edge for L down from {OV_START} V at {rail} V, U {upper} V")
        level.append(row)
        current.append([values[f"o_{index}_{step}_i_net"] for step in range(len(OV_UPPER))])
    return OvRelation(rails=tuple(OV_RAILS), upper=tuple(OV_UPPER),
                      level=tuple(tuple(row) for row in level),
                      current=tuple(tuple(row) for row in current))


# ------------------------------------------------------------------------------
# Transistor runs at one code
# ------------------------------------------------------------------------------

def core_lines(code, rail="3.3"):
    # Control ports are wired to the rail or to ground, as the shifters
    # would drive them: hysteresis state held, divider in normal operation.
    trim_p = ["vdd" if (code >> bit) & 1 else "0" for bit in trim_bits()]
    trim_n = ["0" if port == "vdd" else "vdd" for port in trim_p]
    return [f"vrail    vdd      0 {rail}",
            "vvref    vref_src 0 1.2",
            "rvref    vref_src vref 200",
            f"xcore    vdd 0 vref out vdd 0 0 vdd {' '.join(trim_p)} {' '.join(trim_n)} "
            "nbias pbias ncas pcas uvov_core",
            "xbias    vdd 0 nbias pbias ncas pcas bias_ok uvov_bias",
            f".include {CORE}"]


def core_deck(code=MID_CODE, start=RAIL_START, steps=RAIL_STEPS, over=False, title=None,
              step=RAIL_STEP):
    # A negative step searches down from inside the window, where out first
    # rises at the UV trip. At high codes the window opens again at low
    # rails, so a search up from there would find no edge.
    lines = title or head(f"core and bias, trips at code {code}")
    lines = lines + core_lines(code) + [".control", "set num_threads=1", "set numdgt=12"]
    lines += defaults("uv") + edge_search("vrail", start, step, steps, "uv",
                                          sense=1 if step > 0 else -1)
    lines += report("uv")
    if over:
        # from inside the window upwards, the first rise of out is the OV trip
        lines += defaults("ov")
        lines += edge_search("vrail", OV_RAIL_START, RAIL_STEP, OV_RAIL_STEPS, "ov", sense=-1)
        lines += report("ov")
    lines.append(".endc")
    return lines


def core_trips(folder, code, start=RAIL_START, steps=RAIL_STEPS, over=False, title=None,
               name=None, step=RAIL_STEP):
    """UV and, with over, OV trips at a code; None where no edge was found."""
    names = figures_of("uv") + (figures_of("ov") if over else [])
    log = simulate(folder, name or f"core_{code}",
                   core_deck(code, start, steps, over, title, step))
    values = printed(log, names)
    trips = {"uv": bracketed(values, "uv")}
    if over:
        trips["ov"] = bracketed(values, "ov")
    return trips


def core_trip(folder):
    trip = core_trips(folder, MID_CODE)["uv"]
    if trip is None:
        raise SimulationError(f"code {MID_CODE}: no UV edge for a rail from {RAIL_START} V "
                              f"to {RAIL_START + RAIL_STEP * RAIL_STEPS:.2f} V")
    return trip


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def fit(folder, over=False):
    rails, tables = divider(folder)
    relation = overvoltage(folder) if over else None
    return Model(rails=rails, **tables, **detector(folder), ov=relation)


def folder():
    path = Path(setting("SIGNOFF_DIR"))
    if not path.is_dir():
        raise SimulationError(f"{path} is missing")
    return path


def run_bench(name, figures, errors=()):
    """Prints a command bench's figures from the sign-off's run folder, or
    its reason to fail; returns the exit status."""
    try:
        results = figures(folder())
    except (SimulationError, OSError, ValueError, *errors) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1

    for key, value in results.items():
        if not math.isfinite(value):
            print(f"{name} bench failed: {key} is not finite", file=sys.stderr)
            return 1
        print(f"{key} = {value:.6g}")
    return 0
