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

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
OUT    = "build/crossings"
RECORD = ROOT / "doc/crossings.rst"

# ------------------------------------------------------------------------------
# Benches and main figures
# ------------------------------------------------------------------------------

BENCHES = [
    "trip",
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

MAIN_FIGURES = [
    ("trip",     "code"),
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


def simulate(bench, corner):
    out = f"{OUT}/{corner}.{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", out]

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


def describe(corner):
    params = corner.get("params", {})
    return [corner["name"], corner["process"], f"{corner['temp']} C",
            f"{corner['vdd']} V", corner.get("res", "typical"),
            f"{params.get('vlogic', '')} V"]


def main_value(runs, bench, name):
    run = runs.get(bench)
    if run is None:
        return "not run"
    if run.failures:
        return "run failed"
    return run.figures.get(name, "not printed")


def record(runs, corners, benches, commit, date, jobs):
    names = [corner["name"] for corner in corners]
    by_corner = {name: {run.bench: run for run in runs if run.corner == name}
                 for name in names}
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
                   f"{date}. Each bench was simulated once at each crossing, "
                   f"without mismatch samples, by the command below."),
        "::",
        "",
        f"   signoff sim {CONFIG} BENCH --corner CROSSING --samples 0 -j 1 \\",
        f"       --out {OUT}/CROSSING.BENCH",
        "",
        *paragraph("Rows that take mismatch samples are left out by "
                   f"``--samples 0``, so {CONFIG} judges the trip figures "
                   "against the same limits in rows of its own, named with "
                   "_nominal. Rows, their status and every failure are quoted "
                   "as signoff printed them, and stretch rows are among "
                   "them. The crossings are the corners below, which "
                   f"{CONFIG} adds to the sign-off corners."),
        *table(["Crossing", "Process", "Temperature", "Rail", "Passives",
                "vlogic"], [describe(corner) for corner in corners]),
        "2 Summary",
        "=========",
        "",
        "The outcome of each bench at each crossing is given below. A failed",
        "run gave no figure that signoff could judge.",
        "",
        *table(["Bench", *names],
               [[bench, *(by_corner[name][bench].outcome()
                          if bench in by_corner[name] else "not run"
                          for name in names)] for bench in benches]),
        "The main figures at each crossing are listed below.",
        "",
        *table(["Figure", *names],
               [[f"{bench}.{name}",
                 *(main_value(by_corner[corner], bench, name)
                   for corner in names)]
                for bench, name in MAIN_FIGURES if bench in benches]),
        "3 Crossings",
        "===========",
        "",
    ]

    for number, corner in enumerate(names, start=1):
        heading = f"3.{number} {corner}"
        lines += [heading, "-" * len(heading), ""]
        for bench in benches:
            run = by_corner[corner].get(bench)
            if run is None:
                continue
            lines += [f"{bench}: {run.outcome()}.", ""]
            for failure in run.failures:
                lines += bullet(f"failure: {failure}")
            for name, status, detail in run.rows:
                lines += bullet(f"row {name}, {status}: {detail}")
            if run.figures:
                lines += bullet("figures: " + ", ".join(
                    f"{name} {value}" for name, value in run.figures.items()))
            lines += [""]

    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=4,
                        help="simulations at once, each on one thread")
    jobs = parser.parse_args().jobs
    if jobs < 1:
        parser.error("-j must be at least 1")

    corners = crossings()
    if not corners:
        print(f"{CONFIG} adds no corner", file=sys.stderr)
        return 1
    commit = revision()
    date = datetime.date.today().isoformat()
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)

    pairs = [(bench, corner["name"]) for corner in corners for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda pair: simulate(*pair), pairs))

    RECORD.write_text(record(runs, corners, BENCHES, commit, date, jobs))
    failed = [run for run in runs if run.failures]
    missed = [run for run in runs if run.rows_not_met()]
    print(f"{len(runs)} runs, {len(failed)} failed, {len(missed)} with rows "
          f"not met; written to {RECORD.relative_to(ROOT)}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
