# ------------------------------------------------------------------------------
# test_layout.py  placement of the drawn core against its netlists
# ------------------------------------------------------------------------------

import importlib.util
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_drawing():
    spec = importlib.util.spec_from_file_location("uvov_core_layout", ROOT / "layout" / "uvov_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def drawn():
    """Every device the script draws, recorded as it is drawn. The script
    draws each row once into a scratch cell to learn its nets, so only
    shapes in the core's own cell count."""
    module = load_drawing()
    placed = {"fet": Counter(), "res": Counter(), "cap": Counter()}
    mos, resistor, mim = module.mos, module.resistor, module.mim

    def real():
        return module.cell.name == "uvov_core"

    def record_mos(x0, y0, spec, nf=1, flip=False):
        model, nets, w, l = spec
        if real():
            placed.setdefault("at", []).append((spec, x0, y0))
        if real() and set(nets) != {"vss"}:
            placed["fet"][(model, tuple(nets), l)] += w
        return mos(x0, y0, spec, nf, flip)

    def record_resistor(x0, y0, length, top, bottom):
        if real() and {top, bottom} != {"vss"}:
            placed["res"][(length, frozenset((top, bottom)))] += 1
        return resistor(x0, y0, length, top, bottom)

    def record_mim(x0, y0, side, top, bottom):
        if real():
            placed["cap"][(side, top, bottom)] += 1
        return mim(x0, y0, side, top, bottom)

    module.mos, module.resistor, module.mim = record_mos, record_resistor, record_mim
    module.draw()
    return module, placed


# ------------------------------------------------------------------------------
# Every device once, at its size
# ------------------------------------------------------------------------------

def test_every_fet_is_drawn_at_its_width(drawn):
    module, placed = drawn
    wanted = Counter()
    for model, nets, w, l in module.DEV.values():
        if "fet" in model:
            wanted[(model, tuple(nets), l)] += w
    assert set(placed["fet"]) == set(wanted)
    for key, w in wanted.items():
        assert placed["fet"][key] == pytest.approx(w), key


def test_every_resistor_is_drawn_once(drawn):
    module, placed = drawn
    wanted = Counter()
    for model, nets, w, l in module.DEV.values():
        if model.startswith("res"):
            wanted[(l, frozenset(nets[:2]))] += 1
    assert placed["res"] == wanted


def test_every_capacitor_is_drawn_top_plate_first(drawn):
    module, placed = drawn
    wanted = Counter((w, nets[0], nets[1]) for model, nets, w, l in module.DEV.values()
                     if model.startswith("cap"))
    assert placed["cap"] == wanted


# ------------------------------------------------------------------------------
# Matching groups
# ------------------------------------------------------------------------------

def test_divider_groups_and_segments_sit_on_the_array_centre(drawn):
    module, placed = drawn
    at = {device: (x, y) for device, x, y, l in module.STRIPS if device}
    divider = [k for k in module.SERIES]
    centre = (min(at[k][0] for k in divider) + max(at[k][0] for k in divider)) / 2
    units = [module.TOP, module.XU, module.UL, module.LOW]
    segments = [names for names in module.segments().values() if len(names) > 1]
    pitch = module.RES_W + module.RES_GAP

    # odd groups past the smallest keep one unit a column left of the centre
    beside = sorted((names for names in units if len(names) % 2), key=len)[1:]
    for names in units + segments:
        shift = -pitch / len(names) if names in beside else 0
        assert sum(at[k][0] for k in names) / len(names) == pytest.approx(centre + shift, abs=0.01), names
    assert len({round(at[k][1], 3) for k in divider}) == 1


def test_divider_units_share_one_length():
    module = load_drawing()
    lengths = {module.DEV[k][3] for k in module.TOP + module.XU + module.UL + module.LOW}
    assert len(lengths) == 1


def test_trim_share_of_rtop_mismatch_is_within_4_mv():
    spec = importlib.util.spec_from_file_location("divider_match", ROOT / "scripts" / "divider_match.py")
    match = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(match)
    kit, worst = match.figures()
    assert worst["trim_mv"][0] <= 4.0
    # R_UL's odd unit beside the centre moves the string's centroid by 0.05 um
    assert worst["dx_um"][0] < 0.1 and worst["dy_um"][0] < 0.05


def test_unit_row_alternates_limit_and_sink_units():
    module = load_drawing()
    names = [item[0] for item in module.ROW_UNITS if isinstance(item[0], str)]
    units = [n for n in names if n.startswith("xfol_x")]
    kinds = "".join(n[6] for n in units)
    assert kinds == "rs" * 8 + "r"


def test_l_sink_has_a_dummy_at_each_end():
    module = load_drawing()
    sink = {tuple(module.DEV[k][1]) for k in module.SINK}
    row = [tuple(item[0][1]) if not isinstance(item[0], str) else None for item in module.ROW_UNITS]
    inside = [k for k, nets in enumerate(row) if nets in sink]
    assert inside == list(range(inside[0], inside[-1] + 1))
    for k in (inside[0] - 1, inside[-1] + 1):
        assert row[k] is not None and set(row[k]) == {"vss"}


def test_clamp_sits_on_the_detector_centroid(drawn):
    module, placed = drawn
    def columns(name):
        return [x for spec, x, y in placed["at"] if spec[1] == module.DEV[name][1]]

    detector, clamp = columns("xdet_xm1a"), columns("xclp_xc")
    assert len(detector) == 4 and len(clamp) == 1
    assert sum(detector) / 4 == pytest.approx(clamp[0], abs=0.01)


def test_clamp_tap_groups_share_the_tap_centre(drawn):
    module, placed = drawn
    at = {device: x for device, x, y, l in module.STRIPS if device}
    tap = module.CLAMP_UNITS["A"] + module.CLAMP_UNITS["B"]
    clamp_l = module.DEV[tap[0]][3]
    columns = [x for device, x, y, l in module.STRIPS if l == clamp_l]
    centre = (min(columns) + max(columns)) / 2
    for names in module.CLAMP_UNITS.values():
        assert sum(at[k] for k in names) / len(names) == pytest.approx(centre, abs=0.01), names
