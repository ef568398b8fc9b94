# ------------------------------------------------------------------------------
# spice.py  runs a block deck at one corner of the kit
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

CORNERS = {
    "tt":      dict(process="tt", res="nom",  vdd=3.3, temp=27,  vlogic=1.8),
    "ss_cold": dict(process="ss", res="high", vdd=3.1, temp=-40, vlogic=1.62),
    "ff_hot":  dict(process="ff", res="low",  vdd=3.4, temp=125, vlogic=1.98),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def model_lines(process, res="nom"):
    # Device, resistor and capacitor corners are picked apart, as the kit's
    # own sections do, so a device corner can carry high or low passives.
    base = KIT_LIB.parent
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {base}/continuous/parameters_fet_{process}.spice",
              f".include {base}/continuous/parameters_res_{res}.spice",
              f".include {base}/continuous/parameters_cap_{res}.spice"]
    for part in ("global", "fet", "diodes", "resistors", "capacitors"):
        lines.append(f".include {base}/continuous/models_{part}.spice")
    return lines


def run(deck_text, corner="tt", cells=(), params=None, timeout=600, keep=None):
    """Run a deck body at a corner and return the figures it prints."""
    spec = dict(CORNERS[corner])
    spec.update(params or {})
    head = [f"* {corner} block run"]
    head += model_lines(spec["process"], spec["res"])
    head += [f".temp {spec['temp']}",
             f".param vdd={spec['vdd']} vlogic={spec['vlogic']} vref=1.2"]
    head += [f".include {ROOT / 'cells' / (name + '.spice')}" for name in cells]
    text = "\n".join(head) + "\n" + deck_text + "\n.end\n"

    folder = Path(keep) if keep else Path(tempfile.mkdtemp(prefix="block_"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"^Error|fatal|singular matrix|Timestep too small", log, re.M | re.I):
        raise SimulationError(f"ngspice failed in {folder}")

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
