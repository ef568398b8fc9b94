# ------------------------------------------------------------------------------
# test_tables.py  device table lookups against synthetic tables
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tables"))
import lookup  # noqa: E402

GMID_HEADER = "corner,temp,device,l_um,vsb,vgs,id_per_w,gm_id,gds_id"
DELAY_HEADER = "corner,temp,cell,wn_um,wp_um,load_ff,vdd,tpd_rise_ns,tpd_fall_ns,tran_rise_ns,tran_fall_ns"


# ------------------------------------------------------------------------------
# Synthetic tables
# ------------------------------------------------------------------------------

# Id/W = 1e-7 / L * exp((Vgs - 0.3 - 0.2 Vsb) / 0.05), gm/ID = 28 - 20 Vgs - 2 L
def synthetic_gmid_rows():
    rows = []
    for l in (1, 2):
        for vsb in (0.0, 0.3, 0.6):
            for vgs in np.round(np.arange(0.0, 1.0001, 0.01), 3):
                density = 1e-7 / l * math.exp((vgs - 0.3 - 0.2 * vsb) / 0.05)
                rows.append(f"tt,27,nvt,{l},{vsb},{vgs},{density:.6e},{28 - 20 * vgs - 2 * l:.6g},{0.1 * l}")
    return rows


def write(path, header, rows, banner=lookup.BANNER):
    path.write_text("\n".join([banner, header] + rows) + "\n")
    return path


@pytest.fixture(params=["ascending", "descending"])
def tables(request, tmp_path):
    gmid = synthetic_gmid_rows()
    delays = ["tt,27,inv_g5v0,1,2,10,3.3,0.2,0.1,0.3,0.25",
              "tt,27,inv_g5v0,1,2,50,3.3,0.6,0.5,0.9,0.75",
              "tt,27,inv_g5v0,4,8,10,3.3,0.1,0.05,0.2,0.2",
              "tt,27,inv_g5v0,4,8,50,3.3,0.3,0.2,0.4,0.4"]
    if request.param == "descending":
        gmid, delays = gmid[::-1], delays[::-1]
    write(tmp_path / "gmid_nvt.csv", GMID_HEADER, gmid)
    write(tmp_path / "delay_inv.csv", DELAY_HEADER, delays)
    return tmp_path


# ------------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------------

def test_vgs_from_current_density(tables):
    assert lookup.vgs_at("nvt", "tt", 27, 1, 0.0, id_per_w=1e-7, folder=tables) == pytest.approx(0.300, abs=1e-3)
    assert lookup.vgs_at("nvt", "tt", 27, 2, 0.0, id_per_w=1e-7, folder=tables) == pytest.approx(0.3347, abs=1e-3)
    assert lookup.vgs_at("nvt", "tt", 27, 1, 0.6, id_per_w=1e-7, folder=tables) == pytest.approx(0.420, abs=1e-3)


def test_vsb_between_tables_is_interpolated(tables):
    assert lookup.vgs_at("nvt", "tt", 27, 1, 0.45, id_per_w=1e-7, folder=tables) == pytest.approx(0.390, abs=1e-3)


def test_current_density_from_vgs(tables):
    expected = 1e-7 / 2 * math.exp(0.2 / 0.05)
    assert lookup.id_per_w_at("nvt", "tt", 27, 2, 0.0, vgs=0.5, folder=tables) == pytest.approx(expected, rel=2e-3)


def test_gm_id_both_ways(tables):
    assert lookup.gm_id_at("nvt", "tt", 27, 1, 0.0, vgs=0.4, folder=tables) == pytest.approx(18.0, abs=1e-6)
    assert lookup.vgs_at("nvt", "tt", 27, 2, 0.0, gm_id=20.0, folder=tables) == pytest.approx(0.2, abs=1e-6)
    density = lookup.id_per_w_at("nvt", "tt", 27, 1, 0.3, gm_id=16.0, folder=tables)
    assert lookup.vgs_at("nvt", "tt", 27, 1, 0.3, id_per_w=density, folder=tables) == pytest.approx(0.5, abs=1e-3)


def test_out_of_range_and_unknown_raise(tables):
    with pytest.raises(ValueError):
        lookup.vgs_at("nvt", "tt", 27, 1, 0.0, id_per_w=1.0, folder=tables)
    with pytest.raises(ValueError):
        lookup.vgs_at("nvt", "tt", 27, 1, 0.9, id_per_w=1e-7, folder=tables)
    with pytest.raises(KeyError):
        lookup.vgs_at("nvt", "ss", 27, 1, 0.0, id_per_w=1e-7, folder=tables)
    with pytest.raises(TypeError):
        lookup.vgs_at("nvt", "tt", 27, 1, 0.0, folder=tables)


def test_delay_interpolates_in_load(tables):
    times = lookup.delay("inv_g5v0", "tt", 27, 3.3, 30, wn=1, folder=tables)
    assert times["tpd_rise_ns"] == pytest.approx(0.4)
    assert times["tran_fall_ns"] == pytest.approx(0.5)
    assert lookup.delay("inv_g5v0", "tt", 27, 3.3, 10, wn=4, folder=tables)["tpd_fall_ns"] == pytest.approx(0.05)
    with pytest.raises(KeyError):
        lookup.delay("inv_g5v0", "tt", 27, 3.3, 30, folder=tables)


# ------------------------------------------------------------------------------
# Broken tables
# ------------------------------------------------------------------------------

def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        lookup.vgs_at("nvt", "tt", 27, 1, 0.0, id_per_w=1e-7, folder=tmp_path)


@pytest.mark.parametrize("banner, header, row", [
    ("corner,temp", GMID_HEADER, "tt,27,nvt,1,0,0.3,1e-7,20,0.1"),
    (lookup.BANNER, GMID_HEADER, "tt,27,nvt,1,0,0.3,1e-7,twenty,0.1"),
    (lookup.BANNER, GMID_HEADER, "tt,27,nvt,1,0,0.3,1e-7,20"),
    (lookup.BANNER, GMID_HEADER.replace("gm_id", "gm"), "tt,27,nvt,1,0,0.3,1e-7,20,0.1"),
    (lookup.BANNER, GMID_HEADER, "tt,27,nvt,1,0,0.3,nan,20,0.1"),
])
def test_garbled_table_raises(tmp_path, banner, header, row):
    write(tmp_path / "gmid_nvt.csv", header, [row], banner=banner)
    with pytest.raises(lookup.TableError):
        lookup.vgs_at("nvt", "tt", 27, 1, 0.0, id_per_w=1e-7, folder=tmp_path)


# ------------------------------------------------------------------------------
# Generated tables
# ------------------------------------------------------------------------------

def test_generated_tables_cover_every_condition():
    for device in ("nvt", "nfet5", "pfet5"):
        table = lookup.read(lookup.FOLDER / f"gmid_{device}.csv")
        found = set(zip(table["corner"], table["temp"].astype(int)))
        assert found == set(lookup.CONDITIONS)
    assert 0.1 < lookup.vgs_at("nvt", "tt", 27, 2, 0.3, id_per_w=1e-7) < 0.35
