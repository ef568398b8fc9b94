# ------------------------------------------------------------------------------
# plot_trip.py  UV trip against trim code, datasheet figure
# ------------------------------------------------------------------------------
# Sweeps the rail over the core and bias at fixed codes, with the hysteresis
# state held as in calibration, and writes doc/trip_vs_code.png.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "blocks"))
import spice  # noqa: E402

CELLS   = ["uvov_bias", "uvov_divider", "uvov_follower", "uvov_clamp",
           "uvov_detector", "uvov_core"]
CODES   = [20, 24, 28, 32, 36, 40, 44, 48, 52, 56, 60, 63]  # the window closes below 20 at ss_cold
CORNERS = ["ss_cold", "tt", "ff_hot"]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(code):
    drive = []

    def level(node, high):
        drive.append(f"e{node} {node} 0 vdd 0 {1 if high else 0}")

    level("cal", False)
    level("cal_n", True)
    level("hyst", True)
    level("hyst_n", False)
    for bit in range(5, -1, -1):
        level(f"tp{bit}", (code >> bit) & 1)
        level(f"tn{bit}", not (code >> bit) & 1)

    set_bits   = " ".join(f"tp{bit}" for bit in range(5, -1, -1))
    clear_bits = " ".join(f"tn{bit}" for bit in range(5, -1, -1))
    return "\n".join(["vrail vdd 0 3.3", "vref vref 0 1.2", *drive,
                      "xbias vdd 0 nbias pbias ncas pcas bias_ok uvov_bias",
                      f"xcore vdd 0 vref out hyst hyst_n cal cal_n {set_bits} {clear_bits}"
                      " nbias pbias ncas pcas uvov_core",
                      ".control", "set num_threads=1", "dc vrail 2.3 5.0 0.002",
                      "let ratio = v(out)/v(vdd)",
                      "meas dc uv_fall find v(vdd) when ratio=0.5 fall=1",
                      ".endc"])


# ------------------------------------------------------------------------------
# Sweep and plot
# ------------------------------------------------------------------------------

def trips(corner):
    points = []
    for code in CODES:
        figures = spice.run(deck(code), corner=corner, cells=CELLS)
        if "uv_fall" not in figures:
            raise spice.SimulationError(f"no UV trip at code {code}, {corner}")
        points.append((code, figures["uv_fall"]))
    return points


def main():
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    for corner in CORNERS:
        codes, volts = zip(*trips(corner))
        axes.plot(codes, volts, marker="o", markersize=3, label=corner)
    axes.axhspan(2.86, 2.94, color="0.85", label="2.90 V within 40 mV")
    axes.set_xlabel("trim code")
    axes.set_ylabel("UV falling trip (V)")
    axes.set_xlim(18, 64)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    target = ROOT / "doc" / "trip_vs_code.png"
    figure.savefig(target)
    print(f"wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
