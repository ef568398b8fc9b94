#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py  benches at the crossings, recorded in doc/crossings.rst
# ------------------------------------------------------------------------------

import argparse
import datetime
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = "benches/crossings.toml"
OUT     = "build/crossings"
RECORD  = ROOT / "doc/crossings.rst"
PARTIAL = ROOT / OUT / "crossings.rst"

sys.path.insert(0, str(ROOT / "model"))
from uvov_model import BITS   # noqa: E402


def search_codes(path=ROOT / "rtl/uvov_ctrl.sv"):
    """Lowest and highest codes the search reaches, from the logic's bases:
    the lower base, and the upper base plus six bits."""
    text = path.read_text()
    bases = {name: int(value) for name, value in
             re.findall(r"localparam logic \[6:0\] (LOWER_BASE|UPPER_BASE)\s*=\s*7'd(\d+);", text)}
    if set(bases) != {"LOWER_BASE", "UPPER_BASE"}:
        raise ValueError(f"{path} does not give both search bases")
    return bases["LOWER_BASE"], bases["UPPER_BASE"] + 2 ** (BITS - 1) - 1


SEARCH_CODES = search_codes()

# ------------------------------------------------------------------------------
# Benches and main figures
# ------------------------------------------------------------------------------

BENCHES = [
    "trip",
    "room",
    "delay",
    "function",
    "current",
    "startup",
    "settle",
    "model",
    "guard",
    "biasstep",
    "repower",
]
TRIM_BENCHES = ["trip", "room"]

# The first six crossings run every bench, the rest of the grid the trim pair.
EVERY_BENCH = ["ss_hot", "ff_cold", "ff_hot_low_rail", "ff_res_high", "ss_res_low",
               "ss_cold_high_logic"]

# ------------------------------------------------------------------------------
# Trim grid
# ------------------------------------------------------------------------------

PASSIVES = ["low", "typical", "high"]

GRID = [
    # process  temp  crossings at low, typical and high passives
    ("tt",     27,   ["tt_res_low",      "tt",              "tt_res_high"]),
    ("ss",     27,   ["ss_res_low",      "ss_res_typ",      "ss_res_high"]),
    ("ff",     27,   ["ff_res_low",      "ff_res_typ",      "ff_res_high"]),
    ("sf",     27,   ["sf_res_low",      "sf_res_typ",      "sf_res_high"]),
    ("fs",     27,   ["fs_res_low",      "fs_res_typ",      "fs_res_high"]),
    ("ss",     -40,  ["ss_cold_res_low", "ss_cold_res_typ", "ss_cold"]),
    ("ss",     125,  ["ss_hot_res_low",  "ss_hot_res_typ",  "ss_hot"]),
    ("ff",     -40,  ["ff_cold",         "ff_cold_res_typ", "ff_cold_res_high"]),
    ("ff",     125,  ["ff_hot",          "ff_hot_res_typ",  "ff_hot_res_high"]),
]

MAIN_FIGURES = [
    ("room",     "code"),
    ("room",     "room_mv"),
    ("trip",     "uv_fall"),
    ("trip",     "uv_hyst_mv"),
    ("trip",     "ov_rise"),
    ("trip",     "ov_hyst_mv"),
    ("trip",     "cal_cycles"),
    ("delay",    "uv_delay_ns"),
    ("delay",    "ov_delay_ns"),
    ("function", "flag_errors"),
    ("current",  "i_rail_ua"),
    ("startup",  "ratio_1us"),
    ("startup",  "ratio_1ms"),
    ("settle",   "settle_codes"),
    ("model",    "error_mv"),
    ("model",    "calibrated_code"),
    ("model",    "trim_step_mv"),
    ("guard",    "release_v[vlogic=1.62]"),
    ("guard",    "release_v[vlogic=1.98]"),
    ("biasstep", "bias_step_pct"),
    ("repower",  "repower_error[t_off=5u]"),
    ("repower",  "repower_error[t_off=1m]"),
    ("repower",  "dip_error"),
]

# ------------------------------------------------------------------------------
# Reading signoff sim
# ------------------------------------------------------------------------------

NUMBER = r"(?:[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf))"
# a value, or the range of one that a run printed more than once
VALUE  = re.compile(rf"{NUMBER}(?:\.\.{NUMBER})?(?:\(sigma {NUMBER}\))?", re.IGNORECASE)
ROW    = re.compile(r"row (\w+), ([^:]+): (.+)")
CLOSE  = "Not a sign-off."
ERROR  = "SIGNOFF ERROR:"


@dataclass
class Run:
    bench:    str
    corner:   str
    figures:  dict = field(default_factory=dict)
    rows:     list = field(default_factory=list)
    failures: list = field(default_factory=list)

    def rows_not_met(self):
        return [row for row in self.rows if not row[1].startswith("met")]

    def outcome(self):
        if self.failures:
            return "run failed"
        if self.rows_not_met():
            return f"rows not met: {len(self.rows_not_met())} of {len(self.rows)}"
        if self.rows:
            return "rows met"
        return "no row judged"


def read_figures(text):
    """Return name=value pairs as a dict, or None where any pair is not one."""
    figures = {}
    for pair in text.split(", "):
        name, equals, value = pair.partition("=")
        if not equals or not re.fullmatch(r"\w+", name) or not VALUE.fullmatch(value):
            return None
        figures[name] = value
    return figures


def parse(text, bench, corner, status):
    """Tabulate one signoff sim call, as printed, with its exit status."""
    run = Run(bench, corner)
    # a row's own parameter values follow the corner, as in "t_off=5u"
    head = re.compile(rf"{re.escape(bench)} {re.escape(corner)}((?: [\w.]+=\S+)*): (.*)")
    closed = False

    for line in text.splitlines():
        line = line.strip()
        row = ROW.fullmatch(line)
        if not line:
            continue
        elif head.fullmatch(line):
            variant, text = head.fullmatch(line).groups()
            figures = read_figures(text)
            if figures is None:
                run.failures.append(text)
            elif variant:
                run.figures.update({f"{name}[{variant.strip()}]": value
                                    for name, value in figures.items()})
            else:
                run.figures.update(figures)
        elif row:
            run.rows.append(row.groups())
        elif line.startswith(ERROR):
            run.failures.append(line)
            closed = True
        elif line.startswith(CLOSE):
            closed = True
        else:
            run.failures.append(f"unread line: {line}")

    if not closed:
        run.failures.append("the output ends before signoff's closing line")
    if not run.figures and not run.failures:
        run.failures.append("no figure was printed")
    if status != 0 and not run.failures and not run.rows_not_met():
        run.failures.append(f"signoff exited with status {status}")
    return run


# ------------------------------------------------------------------------------
# Crossings and runs
# ------------------------------------------------------------------------------

def crossings(config=ROOT / CONFIG):
    """The corners that the crossings configuration adds to its include."""
    with open(config, "rb") as handle:
        return tomllib.load(handle).get("corner", [])


def every_corner(config=ROOT / CONFIG):
    """The corners of a configuration and of the files it includes."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    included = every_corner(ROOT / data["include"]) if "include" in data else []
    return included + data.get("corner", [])


def passives(corner):
    return {"typ": "typical"}.get(corner.get("res", "typ"), corner.get("res"))


def grid_errors(corners):
    """Grid points whose crossing is missing or is not what the grid says."""
    by_name = {corner["name"]: corner for corner in corners}
    errors = []
    for process, temp, names in GRID:
        for name, level in zip(names, PASSIVES):
            corner = by_name.get(name)
            if corner is None:
                errors.append(f"{name}: no such corner")
            elif (corner["process"], corner["temp"], passives(corner)) != (process, temp, level):
                errors.append(f"{name}: not {process} at {temp} C with {level} passives")
    errors += [f"{name}: no such corner" for name in EVERY_BENCH if name not in by_name]
    return errors


def chosen(corners, names=None):
    """The crossings to run, the first six and then the grid's, and their benches."""
    order = EVERY_BENCH + [name for _, _, row in GRID for name in row if name not in EVERY_BENCH]
    if names:
        unknown = [name for name in names if name not in order]
        if unknown:
            raise ValueError(f"not a crossing: {', '.join(unknown)}")
        order = [name for name in order if name in names]
    by_name = {corner["name"]: corner for corner in corners}
    return [(by_name[name], BENCHES if name in EVERY_BENCH else TRIM_BENCHES) for name in order]


def simulate(bench, corner, schematic=False):
    out = f"{OUT}/{corner}.{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", out]
    if schematic:
        command.append("--schematic")

    # numpy in the model bench takes one thread, as ngspice does
    env = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True,
                            text=True)
    text = result.stdout + result.stderr
    (ROOT / f"{out}.log").write_text(text)
    print(f"{corner} {bench}: exit {result.returncode}", flush=True)

    run = parse(text, bench, corner, result.returncode)
    end = run.failures and log_end(text)
    if end:
        run.failures.append(f"run log ends: {end}")
    return run


def log_end(text):
    """The last line of a deck that ngspice left with an error, or None."""
    match = re.search(r"ngspice: exit code \d+; see (\S+/run\.log)", text)
    path = match and ROOT / match.group(1)
    if not path or not path.is_file():
        return None
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()
             if line.strip() and not re.fullmatch(r"ngspice-\S+ done", line.strip())]
    return lines[-1] if lines else None


def revision():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain"):
        commit += " with uncommitted changes"
    return commit


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def table(header, lines):
    """An RST simple table, every column as wide as its widest cell."""
    widths = [max(len(str(cell)) for cell in column)
              for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def text(cells):
        return "  ".join(str(cell).ljust(width)
                         for cell, width in zip(cells, widths)).rstrip()

    return [rule, text(header), rule, *map(text, lines), rule, ""]


def paragraph(text):
    return [*textwrap.wrap(text, 76, break_on_hyphens=False), ""]


def bullet(text):
    return textwrap.wrap(text, 76, initial_indent="* ", subsequent_indent="  ",
                         break_long_words=False, break_on_hyphens=False)


def describe(corner, benches):
    params = corner.get("params", {})
    return [corner["name"], corner["process"], f"{corner['temp']} C",
            f"{corner['vdd']} V", passives(corner), f"{params.get('vlogic', '')} V",
            "every bench" if benches == BENCHES else ", ".join(benches)]


def main_value(runs, bench, name):
    run = runs.get(bench)
    if run is None:
        return "not run"
    if run.failures:
        return "run failed"
    return run.figures.get(name, "not printed")


# ------------------------------------------------------------------------------
# Trim at each crossing
# ------------------------------------------------------------------------------

def value_of(figures, name):
    """A figure printed once, as a float, or None."""
    try:
        return float(figures[name])
    except (KeyError, ValueError):
        return None


def trip_code(figures):
    """The code that the trip bench read, and what stands in its way."""
    # The trip bench may print the trim lines as b6 to b0 against rail_cal,
    # or only its code; a deck that reads fewer lines has no code here.
    lines = [name for name in figures if re.fullmatch(r"b\d+", name)]
    printed = value_of(figures, "code")
    if not lines:
        return (None, "no code printed") if printed is None else (int(printed), None)
    if len(lines) != BITS:
        return None, f"code read from {len(lines)} trim lines"
    rail = value_of(figures, "rail_cal")
    levels = [value_of(figures, f"b{bit}") for bit in range(BITS)]
    if rail is None or None in levels:
        return None, "trim lines not read"
    code = sum(1 << bit for bit, level in enumerate(levels) if level > rail / 2)
    if printed is not None and int(printed) != code:
        return None, f"code {int(printed)} printed, {code} on the trim lines"
    return code, None


def trim(runs):
    """The trim figures of one crossing, and its problems."""
    trip, room = runs.get("trip"), runs.get("room")
    row, problems = {}, []
    for run, names in ((trip, ["uv_fall", "uv_hyst_mv", "ov_rise", "ov_hyst_mv"]),
                       (room, ["code", "code_trial", "room_mv"])):
        if run is None:
            continue
        if run.failures:
            row.update({name: "run failed" for name in names})
            continue
        for name in names:
            value = value_of(run.figures, name)
            if value is None:
                problems.append(f"{run.bench}.{name} not printed once")
            row[name] = value
    if trip is None or room is None:
        problems.append("trip and room were not both run")
    elif trip.failures or room.failures:
        problems += [f"{run.bench} run failed" for run in (trip, room) if run.failures]
    code = row.get("code")
    if isinstance(code, float):
        row["code"] = code = int(code)
        row["spare_low"], row["spare_high"] = code - SEARCH_CODES[0], SEARCH_CODES[1] - code
    if trip is not None and not trip.failures:
        row["trip_code"], why = trip_code(trip.figures)
        if why:
            row["trip_code"] = why
        elif isinstance(code, int) and row["trip_code"] != code:
            problems.append(f"trip calibrated to {row['trip_code']}, room to {row['code']}")
    return row, problems


def cell(value, digits=None):
    if value is None:
        return "none"
    if isinstance(value, str) or digits is None:
        return str(value)
    return f"{value:.{digits}f}"


def trim_section(by_corner, names):
    lines = [
        "2 Trim",
        "======",
        "",
        *paragraph(f"The table below gives the trim at each crossing. The code "
                   f"is read from all {BITS} trim lines by the room bench after "
                   f"the search, and the spare codes are those left below it and "
                   f"above it within the {SEARCH_CODES[0]} to {SEARCH_CODES[1]} "
                   f"that the search reaches. The trips and hystereses come "
                   f"from the trip bench, whose own reading of the code is in "
                   f"the last column. The room is X less U at the detector's "
                   f"edge in calibration, read 0.3 us before ready rises, in the "
                   f"last trial of the search (code in brackets)."),
    ]
    rows, problems = [], []
    for name in names:
        row, found = trim(by_corner[name])
        problems += [f"{name}: {problem}" for problem in found]
        trial = row.get("code_trial")
        room = cell(row.get("room_mv"), 1) + ("" if trial is None else f" ({int(trial)})")
        rows.append([name, cell(row.get("code")), cell(row.get("spare_low")),
                     cell(row.get("spare_high")), cell(row.get("uv_fall"), 4),
                     cell(row.get("uv_hyst_mv"), 1), cell(row.get("ov_rise"), 4),
                     cell(row.get("ov_hyst_mv"), 1), room, cell(row.get("trip_code"))])
    lines += table(["Crossing", "Code", "Below", "Above", "UV fall (V)", "UV hyst. (mV)",
                    "OV rise (V)", "OV hyst. (mV)", "Room (mV)", "Trip's code"], rows)

    grid = [(process, temp, row) for process, temp, row in GRID
            if any(name in names for name in row)]
    if grid:
        lines += paragraph("The calibrated code on the grid of process, temperature "
                           "and passives is given below, with the room in mV in "
                           "brackets.")
        codes = []
        for process, temp, row in grid:
            found = []
            for name in row:
                if name not in names:
                    found.append("not run")
                    continue
                figures = trim(by_corner[name])[0]
                code, room = cell(figures.get("code")), figures.get("room_mv")
                found.append(f"{code} ({room:.0f})" if isinstance(room, float) else code)
            codes.append([process, f"{temp} C", *found])
        lines += table(["Process", "Temperature", *(f"{level} passives" for level in PASSIVES)],
                       codes)

    if problems:
        lines += paragraph("The trim figures above are incomplete or disagree as "
                           "listed below.")
        lines += [line for problem in problems for line in bullet(problem)] + [""]
    return lines, problems


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def record(runs, corners, commit, date, jobs, schematic=False):
    by_name = {corner["name"]: corner for corner in corners}
    names = list(dict.fromkeys(run.corner for run in runs))
    by_corner = {name: {run.bench: run for run in runs if run.corner == name}
                 for name in names}
    benches_at = {name: [bench for bench in BENCHES if bench in by_corner[name]]
                  for name in names}
    full = [name for name in names if set(benches_at[name]) - set(TRIM_BENCHES)]
    benches = [bench for bench in BENCHES if any(bench in benches_at[name] for name in full)]
    netlist = (" The core was simulated from its schematic (``--schematic``)."
               if schematic else "")

    title = "Crossings Record"
    lines = [
        "..",
        "   " + "-" * 75,
        "   crossings.rst  bench record at the process and passive crossings",
        "   " + "-" * 75,
        "   Generated by scripts/crossings.py; edit the script, not this file.",
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        "1 Run",
        "=====",
        "",
        *paragraph(f"This record is generated by scripts/crossings.py, run by "
                   f"``make crossings`` (``-j {jobs}``) on commit {commit}, "
                   f"{date}. Each bench listed for a crossing in the table "
                   f"below was simulated once there, without mismatch samples, "
                   f"by the command below.{netlist}"),
        "::",
        "",
        f"   signoff sim {CONFIG} BENCH --corner CROSSING --samples 0 -j 1 \\",
        f"       --out {OUT}/CROSSING.BENCH" + (" --schematic" if schematic else ""),
        "",
        *paragraph("Rows that take mismatch samples are left out by "
                   f"``--samples 0``, so {CONFIG} judges the trip figures "
                   "against the same limits in rows of its own, named with "
                   "_nominal. Rows, their status and every failure are quoted "
                   "as signoff printed them, and stretch rows are among "
                   "them. The crossings are the corners below, with the "
                   "benches run at each. The sign-off corners tt, ss_cold and "
                   "ff_hot stand for their own points of the grid."),
        *table(["Crossing", "Process", "Temperature", "Rail", "Passives",
                "vlogic", "Benches"],
               [describe(by_name[name], benches_at[name]) for name in names]),
    ]
    section, problems = trim_section(by_corner, names)
    lines += section

    lines += ["3 Summary", "=========", ""]
    if full:
        lines += [
            *paragraph("The outcome of each bench at the crossings that ran "
                       "every bench is given below. A failed run gave no "
                       "figure that signoff could judge."),
            *table(["Bench", *full],
                   [[bench, *(by_corner[name][bench].outcome()
                              if bench in by_corner[name] else "not run"
                              for name in full)] for bench in benches]),
            "The main figures at these crossings are listed below.",
            "",
            *table(["Figure", *full],
                   [[f"{bench}.{name}",
                     *(main_value(by_corner[corner], bench, name) for corner in full)]
                    for bench, name in MAIN_FIGURES if bench in benches]),
        ]
    else:
        lines += paragraph("No crossing of this run ran every bench.")

    lines += ["4 Crossings", "===========", ""]
    for number, name in enumerate(names, start=1):
        heading = f"4.{number} {name}"
        lines += [heading, "-" * len(heading), ""]
        for bench in benches_at[name]:
            run = by_corner[name][bench]
            lines += [f"{bench}: {run.outcome()}.", ""]
            for failure in run.failures:
                lines += bullet(f"failure: {failure}")
            for row, status, detail in run.rows:
                lines += bullet(f"row {row}, {status}: {detail}")
            if run.figures:
                lines += bullet("figures: " + ", ".join(
                    f"{figure} {value}" for figure, value in run.figures.items()))
            lines += [""]

    return "\n".join(lines).rstrip() + "\n", problems


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=4,
                        help="simulations at once, each on one thread")
    parser.add_argument("--crossings", default="",
                        help=f"comma-separated crossings to run; the record then goes "
                             f"to {PARTIAL.relative_to(ROOT)}")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the core from its schematic")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("-j must be at least 1")

    corners = every_corner()
    errors = grid_errors(corners)
    if errors:
        print(f"{CONFIG} does not hold the grid:", *errors, sep="\n  ", file=sys.stderr)
        return 1
    try:
        names = [name for name in arguments.crossings.split(",") if name]
        plan = chosen(corners, names)
    except ValueError as error:
        parser.error(str(error))
    out = PARTIAL if names else RECORD

    commit = revision()
    date = datetime.date.today().isoformat()
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)

    pairs = [(bench, corner["name"]) for corner, benches in plan for bench in benches]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = list(pool.map(lambda pair: simulate(*pair, arguments.schematic), pairs))

    text, problems = record(runs, corners, commit, date, arguments.jobs, arguments.schematic)
    out.write_text(text)
    failed = [run for run in runs if run.failures]
    missed = [run for run in runs if run.rows_not_met()]
    print(f"{len(runs)} runs, {len(failed)} failed, {len(missed)} with rows "
          f"not met, {len(problems)} trim problems; written to {out.relative_to(ROOT)}")
    return 1 if failed or missed or problems else 0


if __name__ == "__main__":
    sys.exit(main())
