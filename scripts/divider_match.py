# ------------------------------------------------------------------------------
# divider_match.py  Rtop-to-string mismatch of the drawn divider
# ------------------------------------------------------------------------------

import importlib.util
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"

V_UV   = 2.90             # calibrated UV trip
SIGMAS = 3
WIDTH_BODY = -0.001       # kit's res_high_po: body width W - 0.001 um,
WIDTH_HEAD = 0.1558       # head width that plus 0.1558 um, one square long


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_figures():
    """Mismatch coefficients of the res_high_po body and head, and the head's
    sheet resistance, as the kit's model files give them."""
    text = (KIT / "models_global.spice").read_text() + (KIT / "models_resistors.spice").read_text()
    found = {}
    for key in ("sw_mm_sky130_fd_pr__res_high_po", "sw_mm_sky130_fd_pr__res_generic_po_head",
                "rhead_ps"):
        match = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise RuntimeError(f"{key} not found in {KIT}")
        found[key] = float(match.group(1))
    return found


def strip_sigma(l, kit, divider):
    """Sigma in ohm of one strip: body over sqrt(W L), head over sqrt(W)."""
    w = divider.RES_W
    head = kit["rhead_ps"] / (w + WIDTH_BODY + WIDTH_HEAD)
    body = divider.ohms(l) - head
    return ((body * kit["sw_mm_sky130_fd_pr__res_high_po"] / (w * l) ** 0.5) ** 2
            + (head * kit["sw_mm_sky130_fd_pr__res_generic_po_head"] / w ** 0.5) ** 2) ** 0.5


def figures():
    """Worst figures over every code of the UV falling trip, hysteresis on."""
    divider = load("gen_divider", ROOT / "cells" / "gen_divider.py")
    drawing = load("uvov_core_layout", ROOT / "layout" / "uvov_core.py")
    drawing.draw()
    kit = kit_figures()
    drawn = {device: (x, y, l) for device, x, y, l in drawing.STRIPS if device}
    segments = drawing.segments()
    fixed = drawing.XU + drawing.UL + drawing.LOW
    bits = sorted({int(k[-1]) for k in segments if k[-1].isdigit()})

    def moments(names):
        r = sum(divider.ohms(drawn[k][2]) for k in names)
        x = sum(divider.ohms(drawn[k][2]) * drawn[k][0] for k in names) / r
        y = sum(divider.ohms(drawn[k][2]) * drawn[k][1] for k in names) / r
        var = sum(strip_sigma(drawn[k][2], kit, divider) ** 2 for k in names)
        return r, x, y, var

    r_top, x_top, y_top, var_top = moments(drawing.TOP)
    worst = dict(trim_mv=(0, 0), all_mv=(0, 0), dx_um=(0, 0), dy_um=(0, 0))
    for code in range(2 ** (max(bits) + 1)):
        ladder = [k for bit in bits for k in
                  segments[f"xdiv_xr{'d' if code >> bit & 1 else 'u'}{bit}"]]
        ladder += segments["xdiv_xrdh"]
        r_trim, _, _, var_trim = moments(ladder)
        r_string, x_string, y_string, var_string = moments(fixed + ladder)
        r_string += divider.PAIRS * divider.R_ON
        spread = V_UV * r_top / (r_top + r_string) * SIGMAS * 1e3
        found = dict(trim_mv=spread * var_trim ** 0.5 / r_string,
                     all_mv=spread * (var_string / r_string ** 2 + var_top / r_top ** 2) ** 0.5,
                     dx_um=abs(x_string - x_top), dy_um=abs(y_string - y_top))
        for key, value in found.items():
            if value > worst[key][0]:
                worst[key] = (value, code)
    # UV trip moved by a sheet gradient of 1%/mm along the worst offset
    k_x = r_string / (r_string + r_top)
    offset = max(worst["dx_um"][0], worst["dy_um"][0])
    worst["gradient_uv"] = (V_UV * (1 - k_x) * 1e-5 * offset * 1e6, None)
    return kit, worst


if __name__ == "__main__":
    kit, worst = figures()
    for key, value in kit.items():
        print(f"{key:<40} {value:g}")
    for key, (value, code) in worst.items():
        print(f"{key:<40} {value:.4g}" + (f"  at code {code}" if code is not None else ""))
