#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flop_resolution.py  metastability time constant of the kit's det flop
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

KIT   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
FLOP  = "sky130_fd_sc_hd__dfrtp_1"
CELLS = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# name: process, temperature in C, vccd in V
CORNERS = {
    "tt":      ("tt", 27,  1.80),
    "ss_hot":  ("ss", 125, 1.62),
    "ss_cold": ("ss", -40, 1.62),
}

CLOCK_EDGE = 6.025e-9   # midpoint of the second rising clock edge, s
BISECTIONS = 34          # brackets the balance point to 0.07 as
OFFSETS    = [10.0 ** (-step / 2) for step in range(22, 35)]   # 10 ps to 10 as
FIT_RANGE  = (1e-16, 1.01e-12)

MEASURED = re.compile(r"^tq\s*=\s*([-+0-9.eE]+)", re.M)


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# D falls near the second clock edge after the first has stored a 1. The
# kit's combined library costs 12 s a load, so the continuous model files are
# included directly, with the special NMOS of the cell library beside them.

def deck(process, temperature, supply, d_edge):
    models = KIT / "libs.tech/combined/continuous"
    special = KIT / "libs.ref/sky130_fd_pr/spice"
    lines = [
        "det flop resolution",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
        ".param process_mc_factor=1 mismatch_factor=1",
        f".include {models}/parameters_fet_{process}.spice",
        f".include {models}/parameters_res_nom.spice",
        f".include {models}/parameters_cap_nom.spice",
    ]
    lines += [f".include {models}/models_{part}.spice"
              for part in ("global", "fet", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {special}/sky130_fd_pr__special_nfet_01v8__{process}.pm3.spice",
        f".include {special}/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice",
        f".include {CELLS}",
        f".temp {temperature}",
        f"vpwr  vpwr 0 {supply}",
        f"vrst  rb   0 {supply}",
        f"vclk  clk  0 pulse(0 {supply} 2n 50p 50p 1.95n 4n)",
        f"vd    d    0 pwl(0 {supply} {d_edge:.18e} {supply} {d_edge + 50e-12:.18e} 0)",
        f"xflop clk d rb 0 0 vpwr vpwr q {FLOP}",
        "cq    q    0 5f",
        # Tighter tolerances than these stop the run at the clock's fall.
        ".option reltol=1e-6 abstol=1e-15 vntol=1e-9",
        ".control",
        "set num_threads=1",
        "tran 1p 20n 0 2p",
        f"meas tran tq when v(q)={supply / 2} fall=1 from=6n to=9.9n",
        "print tq",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fall_time(corner, d_edge, folder):
    """Time at which Q falls through half the supply, or None if it holds."""
    process, temperature, supply = CORNERS[corner]
    path = folder / f"{corner}.sp"
    path.write_text(deck(process, temperature, supply, d_edge))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"Timestep too small|unknown subckt", log):
        raise SimulationError(f"ngspice failed on {path}")
    found = MEASURED.search(done.stdout)
    return float(found.group(1)) if found else None


# ------------------------------------------------------------------------------
# Resolution curve
# ------------------------------------------------------------------------------

def balance_point(corner, folder):
    early, late = CLOCK_EDGE - 1e-9, CLOCK_EDGE + 0.2e-9
    if fall_time(corner, early, folder) is None or fall_time(corner, late, folder) is not None:
        raise SimulationError(f"{corner}: the D edge is not bracketed")
    for _ in range(BISECTIONS):
        middle = 0.5 * (early + late)
        if fall_time(corner, middle, folder) is None:
            late = middle
        else:
            early = middle
    return early


def slope_per_ln(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    return (sum((x - mean_x) * (y - mean_y) for x, y in points)
            / sum((x - mean_x) ** 2 for x, _ in points))


def measure(corner, folder):
    critical = balance_point(corner, folder)
    points = []
    for offset in OFFSETS:
        fall = fall_time(corner, critical - offset, folder)
        if fall is None:
            raise SimulationError(f"{corner}: no capture {offset:.1e} s before the balance point")
        points.append((math.log(offset), fall - CLOCK_EDGE))

    fitted = [point for point in points if FIT_RANGE[0] <= math.exp(point[0]) <= FIT_RANGE[1]]
    steepest = max(-(b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(points, points[1:]))
    return {
        "balance_ps":   (CLOCK_EDGE - critical - 25e-12) * 1e12,
        "clk_q_ns":     points[0][1] * 1e9,
        "clk_q_end_ns": points[-1][1] * 1e9,
        "tau_fit_ps":   -slope_per_ln(fitted) * 1e12,
        "tau_max_ps":   steepest * 1e12,
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Time constant of the det flop")
    parser.add_argument("corners", nargs="*", metavar="corner",
                        help="any of " + ", ".join(CORNERS) + "; all by default")
    arguments = parser.parse_args()
    unknown = [corner for corner in arguments.corners if corner not in CORNERS]
    if unknown:
        parser.error("unknown corner: " + ", ".join(unknown))

    with tempfile.TemporaryDirectory(prefix="flop_") as work:
        for corner in arguments.corners or list(CORNERS):
            for name, value in measure(corner, Path(work)).items():
                print(f"{corner}_{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, subprocess.TimeoutExpired, OSError) as error:
        print(f"flop_resolution: {error}", file=sys.stderr)
        sys.exit(1)
