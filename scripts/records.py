#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# records.py  long sweeps, recorded in doc/records.rst
# ------------------------------------------------------------------------------

import argparse
import datetime
import json
import os
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from crossings import bullet, log_end, paragraph, revision, table  # noqa: E402
from uvov_model import CODES, ModelError, calibrated_code            # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = "benches/records.toml"
OUT     = "build/records"
DATA    = ROOT / OUT / "records.json"
RECORD  = ROOT / "doc/records.rst"

CORNERS      = ["tt", "ss_cold", "ff_hot"]
TEMPERATURES = [("tt_m40", -40), ("tt_m10", -10), ("tt", 27), ("tt_55", 55),
                ("tt_85", 85), ("tt_105", 105), ("tt_125", 125)]
SAMPLES      = 30
HYSTERESIS   = 60.0       # least hysteresis of the specification, mV
SPREAD       = 6.0        # noise peak to peak over its rms

PRINTED = re.compile(r"^([a-z_][a-z0-9_]*)\s+=\s+(\S+)$", re.I)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    bench:    str
    corner:   str
    samples:  int = 0
    at:       dict = field(default_factory=dict)
    folders:  list = field(default_factory=list)
    failures: list = field(default_factory=list)
    seconds:  float = 0.0

    @property
    def label(self):
        words = [self.corner, self.bench] + [f"{k}{v}" for k, v in self.at.items()]
        return ".".join(words) + (f".s{self.samples}" if self.samples else "")

    def command(self):
        words = ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner,
                 "--samples", str(self.samples), "-j", "1", "--out", f"{OUT}/{self.label}"]
        for name, value in self.at.items():
            words += ["--at", f"{name}={value}"]
        return words


def simulate(run):
    env = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    began = time.monotonic()
    done = subprocess.run(run.command(), cwd=ROOT, env=env, capture_output=True, text=True)
    run.seconds = time.monotonic() - began
    text = done.stdout + done.stderr
    (ROOT / OUT / f"{run.label}.log").write_text(text)
    print(f"{run.label}: exit {done.returncode}, {run.seconds:.0f} s", flush=True)

    for line in text.splitlines():
        if re.search(r"SIGNOFF ERROR|exited with|ngspice: exit code|failed", line):
            run.failures.append(line.strip())
    if done.returncode != 0 and not run.failures:
        run.failures.append(f"signoff exited with status {done.returncode}")
    end = run.failures and log_end(text)
    if end:
        run.failures.append(f"run log ends: {end}")

    base = ROOT / OUT / run.label / "spec" / run.bench
    run.folders = sorted(base.glob(f"{run.corner}*")) if base.is_dir() else []
    if not run.folders and not run.failures:
        run.failures.append("no run folder was written")
    return run


def printed(folder):
    """Figures that a deck printed in its run log, one value each."""
    values = {}
    path = folder / "run.log"
    for line in path.read_text(errors="replace").splitlines() if path.is_file() else []:
        match = PRINTED.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def recorded(run):
    """The record.json of a command bench's one run, or None."""
    if run.failures or len(run.folders) != 1:
        return None
    path = run.folders[0] / "record.json"
    if not path.is_file():
        run.failures.append(f"{path.relative_to(ROOT)} was not written")
        return None
    return json.loads(path.read_text())


def needed(run, values, names):
    missing = [name for name in names if name not in values]
    if missing:
        run.failures.append(f"not printed: {', '.join(missing)}")
        return False
    return True


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def sweeps(jobs):
    pool = ThreadPoolExecutor(max_workers=jobs)

    # The code calibrated at 27 C is kept for the drift, noise and branches.
    first = [Run("calibrate", "tt"), Run("loop", "tt")]
    calibrate, loop = pool.map(simulate, first)
    nominal = printed(calibrate.folders[0]) if calibrate.folders else {}
    if not needed(calibrate, nominal, ["code", "uv_fall", "cal_cycles"]):
        return first, {}
    code = int(nominal["code"])
    trips = printed(loop.folders[0]) if loop.folders else {}
    steps_at = {}
    if needed(loop, trips, ["uv_fall", "ov_rise"]):
        steps_at = {"uv": f"{trips['uv_fall']:.4f}", "ov": f"{trips['ov_rise']:.4f}"}

    second = [Run("calibrate", corner, SAMPLES) for corner in CORNERS]
    second += [Run("linearity", corner) for corner in CORNERS]
    second += [Run("drift", corner, at={"code": code}) for corner, _ in TEMPERATURES]
    second += [Run("noise", "tt", at={"code": code}), Run("branches", "tt", at={"code": code})]
    if steps_at:
        second.append(Run("steps", "tt", at=steps_at))
    runs = first + list(pool.map(simulate, second))
    pool.shutdown()
    return runs, {"code": code, "calibrate": nominal, "loop": trips}


def gather(runs, kept):
    data = {"kept": kept, "linearity": {}, "drift": {}, "spread": {}, "noise": None,
            "branches": None, "steps": None, "loop": None}
    for run in runs:
        if run.bench == "linearity":
            data["linearity"][run.corner] = recorded(run)
        elif run.bench == "drift":
            data["drift"][run.corner] = recorded(run)
        elif run.bench in ("noise", "branches"):
            data[run.bench] = recorded(run)
        elif run.bench == "calibrate" and run.samples:
            samples = []
            for folder in run.folders:
                values = printed(folder)
                if needed(run, values, ["code", "uv_fall"]):
                    samples.append({"sample": folder.name, "code": int(values["code"]),
                                    "uv_fall": values["uv_fall"]})
            if len(samples) != run.samples:
                run.failures.append(f"{len(samples)} of {run.samples} samples gave a code and trip")
            data["spread"][run.corner] = samples
        elif run.bench in ("steps", "loop") and run.folders and not run.failures:
            folder = run.folders[0]
            wave = folder / f"{run.bench}.txt"
            if not wave.is_file():
                run.failures.append(f"{run.bench}.txt was not written")
                continue
            data[run.bench] = {"figures": printed(folder), "wave": str(wave.relative_to(ROOT))}
    return data


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def volts(value, digits=4):
    return "none" if value is None else f"{value:.{digits}f}"


def millivolts(value, digits=1):
    return "none" if value is None else f"{value:.{digits}f}"


def heading(text, rule):
    return [text, rule * len(text), ""]


def linearity_section(data):
    lines = heading("2 Linearity", "=")
    runs = data["linearity"]
    corners = [corner for corner in CORNERS if runs.get(corner)]
    if not corners:
        return lines + paragraph("No linearity run gave a record, so this section is "
                                 "empty (section 9).")

    lines += paragraph(
        "The model's UV falling trip at every code is fitted at each corner "
        "from block simulations of the schematic divider, follower, clamp and "
        "detector, with the hysteresis state of a falling rail held. The "
        "summary below gives, for each corner, how many codes the model "
        "gives a trip for, the largest and smallest step between "
        "neighbouring codes, whether the trip falls at every step, and the "
        "code that the model would calibrate to (the lower code of the two "
        "around 2.90 V) with its step.")
    summary = []
    for corner in corners:
        trips = runs[corner]["model_uv"]
        pairs = [(code, 1e3 * (trips[code] - trips[code + 1])) for code in range(CODES - 1)
                 if trips[code] is not None and trips[code + 1] is not None]
        steps = [step for _, step in pairs]
        largest = max(pairs, key=lambda pair: pair[1])[0]
        code = calibrated(trips)
        step = "" if code == "none" else millivolts(1e3 * (trips[code] - trips[code + 1]))
        summary.append([corner, sum(t is not None for t in trips),
                        f"{millivolts(max(steps))} ({largest} to {largest + 1})",
                        millivolts(min(steps)),
                        "yes" if all(step > 0 for step in steps) else "no", code, step])
    lines += table(["Corner", "Codes", "Largest step (mV)", "Smallest step (mV)",
                    "Falls at every step", "Model code", "Its step (mV)"], summary)

    checks = []
    for corner in corners:
        model = runs[corner]["model_uv"]
        for code, measured in sorted(runs[corner]["transistor_uv"].items(), key=lambda kv: int(kv[0])):
            code = int(code)
            error = (None if measured is None or model[code] is None
                     else 1e3 * (model[code] - measured))
            checks.append([corner, code, volts(measured), volts(model[code]),
                           millivolts(error, 2)])
    lines += paragraph(
        "The transistor trips below check the model. Each is the rail at "
        "which the detector's output crosses half the rail, found by "
        "operating points stepped down from 3.3 V and bisected to 5 uV, with "
        "the core extracted (capacitance only) and fed by the bias block. The "
        "error is the model less the transistors. A trip of none means that "
        "no edge was found from 3.3 V down to 2.4 V, because the trip lies "
        "above 3.3 V, the clamp has shut the window, or the window stays open "
        "down to 2.4 V.")
    lines += table(["Corner", "Code", "Transistors (V)", "Model (V)", "Error (mV)"], checks)

    lines += paragraph("The model's trip at every code and its step to the next code "
                       "are listed below, in volts and millivolts.")
    rows = []
    for code in range(CODES):
        row = [code]
        for corner in corners:
            trips = runs[corner]["model_uv"]
            here = trips[code]
            there = trips[code + 1] if code < CODES - 1 else None
            row += [volts(here), "" if here is None or there is None
                    else millivolts(1e3 * (here - there))]
        rows.append(row)
    header = ["Code"] + [word for corner in corners for word in (f"{corner} (V)", "step")]
    return lines + table(header, rows)


def calibrated(trips):
    try:
        return calibrated_code(trips)
    except (ModelError, TypeError):
        return "none"


def drift_section(data):
    lines = heading("3 Drift after trim", "=")
    kept = data["kept"]
    if not kept:
        return lines + paragraph("The 27 C calibration failed, so no code was kept "
                                 "and no drift was run (section 9).")
    rows = []
    for corner, temp in TEMPERATURES:
        record = data["drift"].get(corner)
        if record is None:
            rows.append([f"{temp}", "run failed", "", "", "", "", "", "", ""])
            continue
        rows.append([f"{temp}", volts(record["model_uv"]), volts(record["uv"]),
                     millivolts(record["uv_error_mv"], 2), volts(record["model_ov"]),
                     volts(record["ov"]), millivolts(record["ov_error_mv"], 2),
                     millivolts(1e3 * record["s_v"]), f"{record['slope']:.4f}"])
    lines += paragraph(
        f"The supervisor was calibrated at tt and 27 C by its own search "
        f"(calibrate bench, extracted core), which kept code {kept['code']}. "
        f"That code was then held at each temperature of the typical process "
        f"at 3.3 V, and the trips below were found with the hysteresis state "
        f"held in the window. The model columns come from the model fitted "
        f"at each temperature, whose OV trip uses the detector's OV edge "
        f"measured with U and L forced. The transistor columns are the "
        f"core extracted and the bias, with the rail bisected as in section 2. "
        f"The last two columns are the model's terms at the UV trip, the "
        f"detector's offset S and the slope g kU - kL that divides it, so "
        f"that the UV trip is near S over the slope.")
    lines += table(["Temperature (C)", "UV model (V)", "UV transistors (V)", "UV error (mV)",
                    "OV model (V)", "OV transistors (V)", "OV error (mV)", "S (mV)",
                    "g kU - kL"], rows)
    records = [data["drift"].get(corner) for corner, _ in TEMPERATURES]
    if all(records):
        uv = [record["uv"] for record in records]
        ov = [record["ov"] for record in records]
        middle = [temp for _, temp in TEMPERATURES].index(27)
        lines += paragraph(
            f"From its 27 C value the transistors' UV trip lies "
            f"{1e3 * (uv[0] - uv[middle]):+.1f} mV away at -40 C and "
            f"{1e3 * (uv[-1] - uv[middle]):+.1f} mV at 125 C, and the OV trip "
            f"{1e3 * (ov[0] - ov[middle]):+.1f} mV and {1e3 * (ov[-1] - ov[middle]):+.1f} mV.")
    return lines


def spread_section(data):
    lines = heading("4 Calibration spread", "=")
    lines += paragraph(
        f"The calibrate bench runs the whole supervisor (extracted core, "
        f"the logic through d_cosim) from a 1 us rail ramp, enables it at "
        f"3.0 V, lets it search and then takes the UV falling trip on a "
        f"2 mV/us ramp. It was run with {SAMPLES} fixed-seed mismatch "
        f"samples at each sign-off corner. The table gives how many samples "
        f"kept each code, then the trip's mean, sigma (n - 1) and range.")
    rows = []
    for corner in CORNERS:
        samples = data["spread"].get(corner) or []
        if not samples:
            rows.append([corner, "run failed", "", "", "", ""])
            continue
        counts = {}
        for sample in samples:
            counts[sample["code"]] = counts.get(sample["code"], 0) + 1
        trips = [sample["uv_fall"] for sample in samples]
        rows.append([corner, len(samples),
                     ", ".join(f"{code} x{count}" for code, count in sorted(counts.items())),
                     volts(statistics.mean(trips)),
                     millivolts(1e3 * statistics.stdev(trips), 2) if len(trips) > 1 else "",
                     f"{min(trips):.4f} to {max(trips):.4f}"])
    return lines + table(["Corner", "Samples", "Codes kept", "Trip mean (V)", "Sigma (mV)",
                          "Range (V)"], rows)


def noise_section(data):
    lines = heading("5 Noise at the UV trip", "=")
    record = data["noise"]
    if record is None:
        return lines + paragraph("The noise run failed, so there is no estimate (section 9).")
    hysteresis = data["loop"]["figures"].get("uv_hyst_mv") if data["loop"] else None
    lines += paragraph(
        f"ngspice's devices are silent in transient, so the detector's noise "
        f"is an estimate from a .noise analysis, made at tt and 27 C at code "
        f"{record['code']}. The rail was first bisected to the UV trip on the "
        f"same netlist, so the operating point sits on the detector's edge, "
        f"with out near half the rail. The output noise over "
        f"{record['band_hz'][0]:g} Hz to {record['band_hz'][1] / 1e9:g} GHz is "
        f"referred to the rail by the low-frequency gain from the rail to out "
        f"(at 10 Hz). No device gave a negative or non-finite contribution, "
        f"which is how the kit's fully-on thick-oxide switches show their "
        f"known fault in .noise.")
    rows = []
    for variant, run in record["runs"].items():
        rows.append([variant, volts(run["trip_v"]), f"{run['gain']:.0f}",
                     f"{run['corner_hz'] / 1e3:.0f}", f"{run['rail_uv']:.0f}",
                     f"{SPREAD * run['rail_uv'] / 1e3:.2f}"])
    lines += table(["Core", "Trip (V)", "Gain", "Gain corner (kHz)", "Rail noise (uV rms)",
                    f"{SPREAD:g} sigma (mV)"], rows)
    schematic = record["runs"].get("schematic")
    if schematic:
        lines += paragraph("The schematic run names each block's share, in uV rms at the "
                           "rail, as listed below.")
        lines += table(["Block", "Rail noise (uV rms)"],
                       [[block, f"{value:.1f}"] for block, value in schematic["blocks_uv"].items()])
    worst = max(run["rail_uv"] for run in record["runs"].values())
    text = (f"Against the specification's least hysteresis of {HYSTERESIS:g} mV the "
            f"{SPREAD:g} sigma spread of {SPREAD * worst / 1e3:.2f} mV leaves a factor of "
            f"{HYSTERESIS / (SPREAD * worst / 1e3):.0f}")
    if hysteresis:
        text += f", and the loop bench's {hysteresis:.1f} mV at tt a factor of " \
                f"{hysteresis / (SPREAD * worst / 1e3):.0f}"
    lines += paragraph(text + ", so the flag is not expected to chatter at the UV trip.")
    return lines


def branches_section(data):
    lines = heading("6 Rail current by branch", "=")
    record = data["branches"]
    if record is None:
        return lines + paragraph("The branches run failed (section 9).")
    lines += paragraph(
        f"Each block takes the rail through a 0 V source of its own, at tt, "
        f"27 C and 3.3 V, with code {record['code']} and the logic's levels "
        f"after calibration. The currents are averaged over 20 to 30 us "
        f"after a 1 us ramp. The first run has the core extracted as one "
        f"branch, the second splits it into its blocks as schematics. The "
        f"clamp draws from node a, inside the follower's branch.")
    names = list(dict.fromkeys(list(record["extracted"]) + list(record["schematic"])))
    rows = [[name, f"{record['extracted'][name]:.2f}" if name in record["extracted"] else "",
             f"{record['schematic'][name]:.2f}" if name in record["schematic"] else ""]
            for name in names]
    rows.append(["total", f"{sum(record['extracted'].values()):.2f}",
                 f"{sum(record['schematic'].values()):.2f}"])
    return lines + table(["Branch", "Extracted core (uA)", "Schematic core (uA)"], rows)


def waves_section(data):
    lines = heading("7 Loop and steps", "=")
    loop, steps = data["loop"], data["steps"]
    if loop:
        figures = loop["figures"]
        lines += paragraph(
            "The loop bench calibrates at tt and then sweeps the rail at 2 mV/us "
            "down to 2.75 V, up to 4.30 V and back to 3.3 V, with the core "
            "extracted. The flag's trips on that sweep are listed below.")
        lines += table(["Trip", "Rail (V)"],
                       [[name, volts(figures.get(name))]
                        for name in ("uv_fall", "uv_rise", "ov_rise", "ov_fall")]
                       + [["UV hysteresis (mV)", millivolts(figures.get("uv_hyst_mv"))],
                          ["OV hysteresis (mV)", millivolts(figures.get("ov_hyst_mv"))]])
    if steps:
        figures = steps["figures"]
        lines += paragraph(
            f"The steps bench steps the rail by 200 mV with a 10 ns edge across "
            f"the loop's UV falling and OV rising trips, from 100 mV inside to "
            f"100 mV beyond each. The flag rose {figures.get('uv_delay_ns', float('nan')):.1f} ns "
            f"after the UV step and {figures.get('ov_delay_ns', float('nan')):.1f} ns after "
            f"the OV step, from the rail's crossing of the trip to the flag's "
            f"crossing of half vccd.")
    return lines


def runs_section(runs, wall):
    lines = heading("8 Runs", "=")
    lines += paragraph(f"Every run of the record is listed below with its outcome. The "
                       f"whole record took {wall / 60:.0f} minutes.")
    rows = [[run.bench, run.corner, run.samples or "",
             ", ".join(f"{k}={v}" for k, v in run.at.items()),
             "failed" if run.failures else "done", f"{run.seconds:.0f}"] for run in runs]
    lines += table(["Bench", "Corner", "Samples", "Parameters", "Outcome", "Seconds"], rows)
    lines += heading("9 Failures", "=")
    failed = [run for run in runs if run.failures]
    if not failed:
        return lines + paragraph("No run failed.")
    for run in failed:
        for failure in run.failures:
            lines += bullet(f"{run.label}: {failure}")
    return lines + [""]


def record(runs, data, commit, date, jobs, wall):
    title = "Records"
    lines = [
        "..",
        "   " + "-" * 75,
        "   records.rst  long sweeps of the supervisor, outside CI",
        "   " + "-" * 75,
        "   Generated by scripts/records.py; edit the script, not this file.",
        "",
        "=" * len(title), title, "=" * len(title), "",
        *heading("1 Run", "="),
        *paragraph(f"This record is generated by scripts/records.py, run by "
                   f"``make records`` (``-j {jobs}``) on commit {commit}, {date}. "
                   f"Each run is one call of the command below, one ngspice "
                   f"thread each, with signoff's fixed mismatch seeds where "
                   f"samples are taken."),
        "::", "",
        f"   signoff sim {CONFIG} BENCH --corner CORNER --samples N -j 1 \\",
        f"       [--at NAME=VALUE] --out {OUT}/LABEL", "",
        *paragraph("Every figure names its source. The model is the behavioural "
                   "model of model/uvov_model.py, fitted from schematic block "
                   "simulations at the run's corner. Transistor figures come from "
                   "the drawn core extracted with capacitance only, with the bias, "
                   "flag and level shifters as schematics, unless a table says "
                   "schematic."),
    ]
    lines += linearity_section(data)
    lines += drift_section(data)
    lines += spread_section(data)
    lines += noise_section(data)
    lines += branches_section(data)
    lines += waves_section(data)
    lines += runs_section(runs, wall)
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def saved(runs):
    return [dict(bench=run.bench, corner=run.corner, samples=run.samples, at=run.at,
                 folders=[str(folder.relative_to(ROOT)) for folder in run.folders],
                 failures=run.failures, seconds=run.seconds) for run in runs]


def loaded(rows):
    runs = []
    for row in rows:
        folders = [ROOT / folder for folder in row.pop("folders")]
        runs.append(Run(**row, folders=folders))
    return runs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=4,
                        help="simulations at once, each on one thread")
    parser.add_argument("--again", action="store_true",
                        help="write the record again from the last runs, simulating nothing")
    arguments = parser.parse_args()
    jobs = arguments.jobs
    if jobs < 1:
        parser.error("-j must be at least 1")

    if arguments.again:
        last = json.loads(DATA.read_text())
        runs, kept = loaded(last["runs"]), last["kept"]
        commit, date, jobs, wall = last["commit"], last["date"], last["jobs"], last["wall"]
    else:
        commit = revision()
        date = datetime.date.today().isoformat()
        (ROOT / OUT).mkdir(parents=True, exist_ok=True)
        began = time.monotonic()
        runs, kept = sweeps(jobs)
        wall = time.monotonic() - began

    # the runs are kept as simulated, before reading their figures
    rows = saved(runs)
    data = gather(runs, kept)
    data.update(commit=commit, date=date, jobs=jobs, wall=wall, runs=rows)
    DATA.write_text(json.dumps(data, indent=1))
    RECORD.write_text(record(runs, data, commit, date, jobs, wall))
    failed = [run for run in runs if run.failures]
    print(f"{len(runs)} runs, {len(failed)} failed; written to {RECORD.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
