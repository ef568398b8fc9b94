#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# records.py  model and transistor trips for the records
# ------------------------------------------------------------------------------

import json
import math
import os
import sys
from pathlib import Path

import extract
from uvov_model import CODES, TARGET_V, ModelError, calibrated_code

CHECK_CODES = (0, 32, 63, 64, 65, 96, 127)
UV_START    = 3.3         # transistor rail search, down from inside the window, V
UV_STEP     = -0.02
UV_STEPS    = 45          # down to 2.4 V
RECORD      = "record.json"
NOISE_BAND  = (1.0, 1e9)  # Hz
GAIN_AT     = 10.0        # Hz
SETTLED     = (20e-6, 30e-6)   # current average, s


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def linearity(folder):
    model = extract.fit(folder)
    trips, notes = [], []
    for code in range(CODES):
        try:
            trips.append(model.trip(code))
        except ModelError as error:
            trips.append(None)
            notes.append(str(error))

    # A code with no edge from 3.3 V down to 2.4 V has no transistor trip, so
    # its entry stays None and the record says so.
    measured = {code: extract.core_trips(folder, code, UV_START, UV_STEPS, step=UV_STEP)["uv"]
                for code in CHECK_CODES}

    steps = [1e3 * (trips[code] - trips[code + 1]) for code in range(CODES - 1)
             if trips[code] is not None and trips[code + 1] is not None]
    errors = [1e3 * abs(trips[code] - value) for code, value in measured.items()
              if value is not None and trips[code] is not None]
    figures = {
        "model_codes":      sum(trip is not None for trip in trips),
        "largest_step_mv":  max(steps),
        "smallest_step_mv": min(steps),
        "monotonic":        int(all(step > 0 for step in steps)),
        "calibrated_code":  calibrated_code(trips, TARGET_V) if None not in trips else math.nan,
        "checked_codes":    len(errors),
        "worst_error_mv":   max(errors) if errors else math.nan,
    }
    record = {"model_uv": trips, "transistor_uv": measured, "notes": notes}
    return figures, record


# ------------------------------------------------------------------------------
# Drift at a kept code
# ------------------------------------------------------------------------------

def kept_code():
    # signoff passes --at code=47 as SIGNOFF_CODE=47.0
    return int(round(float(extract.setting("SIGNOFF_CODE"))))


def drift(folder):
    code = kept_code()
    model = extract.fit(folder, over=True)
    measured = extract.core_trips(folder, code, UV_START, UV_STEPS, over=True, step=UV_STEP)
    missing = [name for name, value in measured.items() if value is None]
    if missing:
        raise extract.SimulationError(f"code {code}: no {' or '.join(missing)} edge on the transistors")

    model_uv, model_ov = model.trip(code), model.ov_trip(code)
    level = model.trip_level(code, model_uv)
    figures = {
        "code":        code,
        "model_uv":    model_uv,
        "model_ov":    model_ov,
        "uv":          measured["uv"],
        "ov":          measured["ov"],
        "uv_error_mv": 1e3 * (model_uv - measured["uv"]),
        "ov_error_mv": 1e3 * (model_ov - measured["ov"]),
        "s_v":         model.s(level, model_uv),
        "gain":        model.g(level, model_uv),
        "slope":       model.g(level, model_uv) * model.ku(code, model_uv) - model.kl(code, model_uv),
    }
    return figures, dict(figures)


# ------------------------------------------------------------------------------
# Noise at the UV trip
# ------------------------------------------------------------------------------

def schematic_head(title):
    # The same corner with the core's blocks as schematics, to name each
    # contribution by block; the extracted netlist numbers its devices.
    lines = [title, f".include {extract.setting('SIGNOFF_HEADER')}"]
    return lines + [f".include {extract.ROOT / 'cells' / (name + '.spice')}"
                    for name in ("uvov_bias", "uvov_flag", "uvov_lsup") + extract.BLOCKS]


def noise_deck(lines, code, rail, name):
    low, high = NOISE_BAND
    return lines + extract.core_lines(code, f"dc {rail:.12g} ac 1") + [
                    ".control", "set num_threads=1", "set numdgt=12",
                    "op", "let out_v = v(out)", "let rail_v = v(vdd)", "print out_v rail_v",
                    f"ac dec 20 {low} {high}",
                    "let gain_mag = abs(v(out))",
                    f"meas ac gain find gain_mag at={GAIN_AT}",
                    "meas ac corner_hz when gain_mag=gain/sqrt(2) fall=1",
                    f"noise v(out) vrail dec 20 {low} {high} 1",
                    "setplot noise2", "set wr_vecnames", f"wrdata {name}.txt all",
                    ".endc"]


def noise_totals(folder, name):
    path = Path(folder) / f"{name}.txt"
    if not path.is_file():
        raise extract.SimulationError(f"{path.name} was not written")
    header, values = path.read_text().split("\n")[:2]
    table = dict(zip(header.split(), (float(value) for value in values.split())))
    # one entry a device, not its separate generators; the summary
    # interval of the noise line makes ngspice keep them
    devices = {key.split(".", 1)[1]: value for key, value in table.items()
               if key.startswith("onoise_total.") and key.endswith(("v5", "nvt"))}
    devices.update({key[len("onoise_total_"):]: value for key, value in table.items()
                    if key.startswith("onoise_total_r")
                    and not key.endswith(("_thermal", "_1overf"))})
    # each generator is checked, since a negative thermal term of a
    # fully-on switch can hide inside a positive device total
    bad = [key for key, value in table.items()
           if key.startswith("onoise_total") and (not math.isfinite(value) or value < 0)]
    return table["onoise_total"], devices, bad


def block_of(device, named):
    # The extracted core numbers its devices, so only the schematic run
    # is split by block inside the core.
    path = [part for part in device.split(".") if part.startswith("x")]
    if path[:1] == ["xcore"] and len(path) > 2 and named:
        return path[1]
    if path[:1] == ["xbias"]:
        return "xbias"
    return "xcore" if path else device


def noise(folder):
    code = kept_code()
    runs = {}
    for variant, title in (("extracted", extract.head), ("schematic", schematic_head)):
        lines = title(f"core and bias, noise at the UV trip, code {code}")
        # the edge is found on the same netlist, so the op sits on it
        trip = extract.core_trips(folder, code, UV_START, UV_STEPS, title=lines, step=UV_STEP,
                                  name=f"edge_{variant}")["uv"]
        if trip is None:
            raise extract.SimulationError(f"code {code}: no UV edge on the {variant} core")
        log = extract.simulate(folder, f"noise_{variant}", noise_deck(lines, code, trip, f"noise_{variant}"))
        values = extract.printed(log, ["out_v", "rail_v", "gain", "corner_hz"])
        output, devices, bad = noise_totals(folder, f"noise_{variant}")
        if bad:
            raise extract.SimulationError(f"{variant}: negative or nan noise from {', '.join(bad[:5])}")
        blocks = {}
        for device, value in devices.items():
            block = block_of(device, variant == "schematic")
            blocks[block] = blocks.get(block, 0.0) + value ** 2
        runs[variant] = {
            "trip_v":     trip,
            "out_v":      values["out_v"],
            "gain":       values["gain"],
            "corner_hz":  values["corner_hz"],
            "output_v":   output,
            "rail_uv":    1e6 * output / values["gain"],
            "blocks_uv":  {block: 1e6 * math.sqrt(value) / values["gain"]
                           for block, value in sorted(blocks.items(), key=lambda kv: -kv[1])},
            "devices":    len(devices),
        }

    figures = {f"{variant}_rail_uv": run["rail_uv"] for variant, run in runs.items()}
    figures.update({f"{variant}_gain": run["gain"] for variant, run in runs.items()})
    figures["code"] = code
    return figures, {"code": code, "band_hz": NOISE_BAND, "runs": runs}


# ------------------------------------------------------------------------------
# Rail current by branch
# ------------------------------------------------------------------------------

SHIFTERS = [f"trim_n{bit} trim_p{bit}" for bit in extract.trim_bits()] + ["cal_n cal", "hold_n hold"]


def branch_deck(lines, code, split):
    # Each block takes the rail through its own 0 V source. The shifters'
    # inputs are the logic's levels after calibration: the code, cal and
    # hold low, ready high.
    low_bits = [1 - ((code >> bit) & 1) for bit in extract.trim_bits()] + [1, 1]
    lines = lines + ["vrail  vdd 0 pwl(0 0 1u 3.3)",
                     "vvccd  vccd 0 1.8",
                     "vvref  vref_src 0 1.2",
                     "rvref  vref_src vref 200",
                     "vready ready 0 1.8"]
    for name in ("bias", "flag", "shifters") + (("divider", "follower", "detector") if split else ("core",)):
        lines.append(f"vi_{name} vdd vdd_{name} 0")
    trims = " ".join([f"trim_{side}{bit}" for side in "pn" for bit in extract.trim_bits()])
    if split:
        lines += [f"xdiv vdd_divider 0 vref x u l cal cal_n hyst hyst_n {trims} uvov_divider",
                  "xfol vdd_follower 0 u a nbias pbias ncas dcas uvov_follower",
                  "xclp a vref 0 uvov_clamp",
                  "xdet vdd_detector 0 a l out hyst hyst_n nbias pbias ncas pcas dcas uvov_detector"]
    else:
        lines.append(f"xcore vdd_core 0 vref out hyst hyst_n cal cal_n {trims} nbias pbias ncas pcas uvov_core")
    lines += ["xbias vdd_bias 0 nbias pbias ncas pcas bias_ok uvov_bias",
              "xflag vdd_flag 0 vccd out hold ready in_window hyst hyst_n det fault bias_ok "
              "rail_ok search_ok uvov_flag"]
    for index, (outputs, high) in enumerate(zip(SHIFTERS, low_bits)):
        lines += [f"vin{index} in{index} 0 {1.8 * high}",
                  f"xls{index} vdd_shifters 0 vccd in{index} {outputs} uvov_lsup"]

    names = [line.split()[0][3:] for line in lines if line.startswith("vi_")]
    start, stop = SETTLED
    lines += [".control", "set num_threads=1", "set numdgt=12",
              f"tran 0.1u {stop}"]
    lines += [f"meas tran i_{name} avg i(vi_{name}) from={start} to={stop}" for name in names]
    lines += ["meas tran fault_v find v(fault) at=" + str(stop),
              "meas tran hyst_v find v(hyst) at=" + str(stop),
              "print " + " ".join(f"i_{name}" for name in names) + " fault_v hyst_v", ".endc"]
    return lines, names


def branches(folder):
    code = kept_code()
    figures, record = {"code": code}, {"code": code}
    for variant, split in (("extracted", False), ("schematic", True)):
        title = extract.head if variant == "extracted" else schematic_head
        lines, names = branch_deck(title(f"rail current by branch at code {code}"), code, split)
        values = extract.printed(extract.simulate(folder, f"branches_{variant}", lines),
                                 [f"i_{name}" for name in names] + ["fault_v", "hyst_v"])
        # in the window, with the flag low and the hysteresis state set
        if values["fault_v"] > 0.9 or values["hyst_v"] < 1.65:
            raise extract.SimulationError(f"{variant}: not settled in the window at 3.3 V")
        currents = {name: 1e6 * values[f"i_{name}"] for name in names}
        record[variant] = currents
        figures[f"{variant}_total_ua"] = sum(currents.values())
    return figures, record


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

MODES = {"linearity": linearity, "drift": drift, "noise": noise, "branches": branches}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        print(f"usage: records.py {'|'.join(MODES)}", file=sys.stderr)
        return 2
    try:
        folder = extract.folder()
        figures, record = MODES[sys.argv[1]](folder)
    except (extract.SimulationError, ModelError, OSError, ValueError) as error:
        print(f"records bench failed: {error}", file=sys.stderr)
        return 1

    record.update(corner=os.environ.get("SIGNOFF_CORNER"),
                  temp=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    (Path(folder) / RECORD).write_text(json.dumps(record, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
