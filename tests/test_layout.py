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

def test_resistor_array_is_symmetric_about_its_centre():
    module = load_drawing()
    divider = module.ARRAY[1:module.ARRAY.index("D", 1)]
    assert divider == divider[::-1].replace("X", "#").replace("P", "X").replace("#", "P")
    counts = Counter(module.ARRAY)
    for letter, units in module.CHAINS.items():
        assert counts[letter] == len(units), letter


def test_unit_row_alternates_limit_and_sink_units():
    module = load_drawing()
    names = [item[0] for item in module.ROW_UNITS if isinstance(item[0], str)]
    units = [n for n in names if n.startswith("xfol_x")]
    kinds = "".join(n[6] for n in units)
    assert kinds == "rs" * 8 + "r"
