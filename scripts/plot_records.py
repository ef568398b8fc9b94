#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_records.py  datasheet plots from the records' runs
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "build" / "records" / "records.json"
DOC  = ROOT / "doc"

CORNERS = ["ss_cold", "tt", "ff_hot"]
WIDTH   = 5.0             # in
HEIGHT  = 3.4
DPI     = 110


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}")


def waveform(data, bench):
    """A waveform bench's figures, time, rail and flag, or None if it did not run."""
    record = data.get(bench)
    if not record:
        return None
    lines = (ROOT / record["wave"]).read_text().splitlines()
    table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    return record["figures"], table[:, 0], table[:, 1], table[:, 2]


# ------------------------------------------------------------------------------
# UV trip against code
# ------------------------------------------------------------------------------

def trip_vs_code(data):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for corner in CORNERS:
        record = data["linearity"].get(corner)
        if not record:
            continue
        codes = [code for code, trip in enumerate(record["model_uv"]) if trip is not None]
        trips = [record["model_uv"][code] for code in codes]
        line, = axes.plot(codes, trips, linewidth=1, label=f"{corner} model")
        checked = [(int(code), trip) for code, trip in record["transistor_uv"].items()
                   if trip is not None]
        if checked:
            axes.plot(*zip(*checked), "o", markersize=4, color=line.get_color(),
                      markerfacecolor="none", label=f"{corner} transistors")
    axes.axhspan(2.86, 2.94, color="0.88", label="2.90 V within 40 mV")
    axes.set_xlabel("trim code")
    axes.set_ylabel("UV falling trip (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, "trip_vs_code.png")


# ------------------------------------------------------------------------------
# Trips against temperature after trim
# ------------------------------------------------------------------------------

def drift(data):
    rows = sorted((record["temp"], record) for record in data["drift"].values() if record)
    if not rows:
        return
    temps = [temp for temp, _ in rows]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH, HEIGHT + 0.8), sharex=True)
    for axes, trip, limits in ((upper, "ov", (3.45, 4.15)), (lower, "uv", (2.86, 2.94))):
        axes.plot(temps, [record[f"model_{trip}"] for _, record in rows], linewidth=1,
                  label="model")
        axes.plot(temps, [record[trip] for _, record in rows], "o", markersize=4,
                  markerfacecolor="none", label="transistors")
        axes.set_ylabel(f"{trip.upper()} trip (V)")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    lower.axhspan(2.86, 2.94, color="0.88")
    lower.set_xlabel("temperature (C)")
    upper.set_title(f"tt, 3.3 V, code {rows[0][1]['code']} kept from 27 C", fontsize=8)
    save(figure, "drift.png")


# ------------------------------------------------------------------------------
# Flag after the UV and OV steps
# ------------------------------------------------------------------------------

def steps(data):
    found = waveform(data, "steps")
    if found is None:
        return
    figures, time, rail, flag = found
    figure, panels = plt.subplots(1, 2, figsize=(WIDTH + 1.0, HEIGHT), sharey=False)
    for axes, name, start in ((panels[0], "uv", 100e-6), (panels[1], "ov", 200e-6)):
        keep = (time > start - 0.3e-6) & (time < start + 0.7e-6)
        shown = 1e9 * (time[keep] - start)
        axes.plot(shown, rail[keep], linewidth=1, label="rail (V)")
        axes.plot(shown, flag[keep], linewidth=1, label="fault (V)")
        step = 1e9 * (figures[f"t_{name}_step"] - start)
        flagged = 1e9 * (figures[f"t_{name}_flag"] - start)
        for at in (step, flagged):
            axes.axvline(at, color="0.5", linewidth=0.6, linestyle="--")
        axes.annotate(f"{figures[f'{name}_delay_ns']:.0f} ns", xy=(flagged, 0.9),
                      xytext=(flagged + 40, 1.2), fontsize=8,
                      arrowprops=dict(arrowstyle="->", linewidth=0.6))
        axes.set_title(f"{name.upper()} step, tt", fontsize=8)
        axes.set_xlabel("time after the step (ns)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("V")
    panels[0].legend(fontsize=7, loc="center right")
    save(figure, "steps.png")


# ------------------------------------------------------------------------------
# Hysteresis loop
# ------------------------------------------------------------------------------

def loop(data):
    found = waveform(data, "loop")
    if found is None:
        return
    figures, time, rail, flag = found
    keep = time > 60e-6
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    axes.plot(rail[keep], flag[keep], linewidth=1)
    for name, shift in (("uv_fall", -0.06), ("uv_rise", 0.01), ("ov_rise", 0.01), ("ov_fall", -0.07)):
        if name in figures:
            axes.annotate(f"{name.replace('_', ' ')}\n{figures[name]:.3f} V",
                          xy=(figures[name], 0.9), xytext=(figures[name] + shift, 1.05 if
                          "fall" in name else 0.55), fontsize=7)
    axes.set_xlabel("rail (V), swept at 2 mV/us")
    axes.set_ylabel("fault (V)")
    axes.set_title("tt, calibrated, extracted core", fontsize=8)
    axes.grid(True, linewidth=0.3)
    save(figure, "loop.png")


def main():
    if not DATA.is_file():
        print(f"{DATA.relative_to(ROOT)} is missing; run make records", file=sys.stderr)
        return 1
    data = json.loads(DATA.read_text())
    for plot in (trip_vs_code, drift, steps, loop):
        plot(data)
    return 0


if __name__ == "__main__":
    sys.exit(main())
