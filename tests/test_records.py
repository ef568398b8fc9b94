# ------------------------------------------------------------------------------
# test_records.py  readers and writer of the records
# ------------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/records"
sys.path.insert(0, str(ROOT / "scripts"))
SPEC = importlib.util.spec_from_file_location("records", ROOT / "scripts/records.py")
records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(records)


# ------------------------------------------------------------------------------
# Reading a deck's log
# ------------------------------------------------------------------------------

def test_printed_reads_meas_and_print_lines():
    values = records.printed(CASES / "tt")
    assert values["code"] == 47
    assert values["cal_cycles"] == 37
    assert values["uv_fall"] == 2.889608
    assert values["t_cal"] == 3.6089e-05
    assert "t_late" not in values


def test_missing_figures_fail_the_run():
    run = records.Run("calibrate", "tt")
    assert not records.needed(run, records.printed(CASES / "tt"), ["code", "ov_rise"])
    assert run.failures == ["not printed: ov_rise"]


def test_a_missing_log_gives_no_figure(tmp_path):
    assert records.printed(tmp_path) == {}


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def trips():
    # about 10 mV a code, steps shrinking with code; 2.90 V lies between 81 and 82
    return [3.70 - 0.01 * code + 5e-6 * (127 - code) ** 2 for code in range(128)]


def data():
    linearity = {"model_uv": trips(), "transistor_uv": {"0": None, "64": 3.081}}
    drift = {"code": 81, "model_uv": 2.90, "model_ov": 3.73, "uv": 2.901, "ov": 3.731,
             "s_v": 0.37, "gain": 0.6, "slope": 0.12,
             "uv_error_mv": -1.0, "ov_error_mv": -1.0, "temp": 27.0}
    return {"kept": {"code": 81}, "linearity": {"tt": linearity}, "drift": {"tt": drift},
            "spread": {"tt": [{"code": 81, "uv_fall": 2.90}, {"code": 82, "uv_fall": 2.89}]},
            "noise": None, "branches": None, "steps": None, "loop": None}


def test_record_lists_figures_and_failures():
    failed = records.Run("noise", "tt", at={"code": 81}, failures=["exited with 1"])
    text = records.record([records.Run("linearity", "tt"), failed], data(), "abc1234",
                          "2026-01-01", 4, 600)
    assert "commit abc1234, 2026-01-01" in text
    assert "tt.noise.code81: exited with 1" in text
    # the model calibrates to code 81, 2.90 V; code 0 has no transistor trip
    rows = [" ".join(line.split()) for line in text.splitlines()]
    assert "tt 128 11.3 (0 to 1) 10.0 yes 81 10.5" in rows
    assert "tt 0 none 3.7806 none" in rows
    assert "tt 64 3.0810 3.0798 -1.15" in rows
    assert "127 2.4300" in rows
    assert "The noise run failed" in text
    assert "81 x1, 82 x1" in text


def test_record_without_a_kept_code_says_so():
    empty = dict(data(), kept={}, linearity={}, drift={}, spread={})
    text = records.record([], empty, "abc1234", "2026-01-01", 4, 60)
    assert "No linearity run gave a record" in text
    assert "no drift was run" in text
    assert "No run failed." in text
