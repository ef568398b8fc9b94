# ------------------------------------------------------------------------------
# test_crossings.py  reader and record of the crossings runs
# ------------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/crossings"
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "scripts/crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)


def parse(case, bench, corner, status):
    return crossings.parse((CASES / case).read_text(), bench, corner, status)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_rows_met():
    run = parse("current_tt.txt", "current", "tt", 0)
    assert run.figures["i_rail_ua"] == "44.768"
    assert run.figures["i_avg"] == "-4.4768e-05"
    assert run.rows == [("rail_current", "met on the schematic",
                         "44.76836 uA (at most 60) at tt")]
    assert run.failures == []
    assert run.outcome() == "rows met"


def test_figures_without_rows():
    run = parse("trip_ss_res_low.txt", "trip", "ss_res_low", 0)
    assert len(run.figures) == 17
    assert run.figures["code"] == "63"
    assert run.figures["uv_hyst_mv"] == "201.8"
    assert run.figures["uv_fall"] == "2.9697"
    assert run.rows == []
    assert run.outcome() == "no row judged"


def test_missed_rows():
    run = parse("delay_tt.txt", "delay", "tt", 1)
    assert run.figures["uv_delay_ns"] == "486.8"
    assert run.figures["ov_delay_ns"] == "109.6"
    assert [row[0] for row in run.rows_not_met()] == [
        "flag_delay_uv", "flag_delay_uv_fast", "flag_delay_ov_fast"]
    assert run.rows[1] == ("flag_delay_ov", "met on the schematic",
                           "109.6 ns (at most 250) at tt")
    assert run.failures == []
    assert run.outcome() == "rows not met: 3 of 4"


# ------------------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------------------


def test_failed_run():
    run = parse("current_failed.txt", "current", "ss_hot", 1)
    assert run.figures == {}
    assert run.failures[0].startswith("ngspice: exit code 1")
    assert run.rows_not_met()[0][:2] == ("rail_current", "not measured")
    assert run.outcome() == "run failed"


def test_failed_measure():
    run = parse("delay_failed.txt", "delay", "ss_cold_high_logic", 1)
    assert run.figures == {}
    assert run.failures[0].startswith("the measure uv_trip, t_uv_step found nothing")
    assert len(run.rows_not_met()) == 4
    assert run.outcome() == "run failed"


def test_failed_command():
    run = parse("model_failed.txt", "model", "ff_res_high", 1)
    assert run.figures == {}
    assert "rail 2.2743 V outside the divider's sweep" in run.failures[0]
    assert [row[1] for row in run.rows] == ["not measured"] * 4
    assert run.outcome() == "run failed"


def test_bench_not_in_configuration():
    run = parse("guard_missing.txt", "guard", "ss_hot", 2)
    assert run.failures == [(CASES / "guard_missing.txt").read_text().strip()]
    assert run.outcome() == "run failed"


def test_garbled_figure_fails():
    run = parse("trip_garbled.txt", "trip", "ff_cold", 0)
    assert run.figures == {}
    assert run.failures[0].startswith("vl=1.98, uv_fall=2.91#6")
    assert "the output ends before signoff's closing line" in run.failures
    assert run.outcome() == "run failed"


def test_unread_line_fails():
    run = parse("trip_truncated.txt", "trip", "ff_cold", 1)
    assert run.figures["ov_fall"] == "3.5645"
    assert run.failures[0] == "unread line: Traceback (most recent call last):"
    assert run.outcome() == "run failed"


def test_empty_output_fails():
    run = parse("empty.txt", "trip", "ff_cold", 0)
    assert run.failures == ["the output ends before signoff's closing line"]
    assert run.outcome() == "run failed"


def test_exit_status_without_reason_fails():
    run = parse("current_tt.txt", "current", "tt", 1)
    assert run.failures == ["signoff exited with status 1"]
    assert run.outcome() == "run failed"


def test_other_bench_line_is_not_taken():
    run = parse("current_tt.txt", "current", "ss_hot", 0)
    assert run.figures == {}
    assert run.failures[0].startswith("unread line: current tt:")
    assert run.outcome() == "run failed"


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

CORNERS = [
    {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27,
     "params": {"vlogic": 1.8, "vref": 1.2}},
    {"name": "ss_hot", "process": "ss", "vdd": 3.1, "temp": 125, "res": "high",
     "cap": "high", "params": {"vlogic": 1.62, "vref": 1.2}},
]


def test_record_states_failures_and_passes():
    runs = [parse("delay_tt.txt", "delay", "tt", 1),
            parse("current_tt.txt", "current", "tt", 0),
            parse("current_failed.txt", "current", "ss_hot", 1),
            parse("guard_missing.txt", "guard", "ss_hot", 2)]
    text = crossings.record(runs, CORNERS, ["delay", "current", "guard"],
                            "abc1234 with uncommitted changes", "2026-12-25", 4)

    assert "scripts/crossings.py" in text
    assert "``make crossings``" in text
    assert "abc1234 with uncommitted changes, 2026-12-25" in text
    assert "row flag_delay_uv, missed on the schematic: 486.8 ns" in text
    assert "row rail_current, met on the schematic: 44.76836 uA" in text
    assert "* failure: SIGNOFF ERROR: there is no bench guard" in text

    summary = text.split("2 Summary")[1].split("3 Crossings")[0]
    cells = [re.split(r"\s{2,}", line) for line in summary.splitlines()]
    assert ["delay", "rows not met: 3 of 4", "not run"] in cells
    assert ["current", "rows met", "run failed"] in cells
    assert ["guard", "not run", "run failed"] in cells
    assert ["delay.uv_delay_ns", "486.8", "not run"] in cells
    assert ["current.i_rail_ua", "44.768", "run failed"] in cells


def test_configured_crossings():
    names = [corner["name"] for corner in crossings.crossings()]
    assert names == ["ss_hot", "ff_cold", "ff_hot_low_rail", "ff_res_high",
                     "ss_res_low", "ss_cold_high_logic"]


def test_log_end_of_a_failed_deck(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 5396\nuv_fall left its band\nngspice-45 done\n")
    assert crossings.log_end(f"trip tt: ngspice: exit code 1; see {log}") == "uv_fall left its band"
    assert crossings.log_end(f"trip tt: ngspice: exit code 1; see {tmp_path}/none/run.log") is None
    assert crossings.log_end("SIGNOFF ERROR: there is no bench guard") is None
    assert crossings.log_end(f"trip tt: the measure uv_rise found nothing; see {log}") is None


# ------------------------------------------------------------------------------
# Ranges and row parameters
# ------------------------------------------------------------------------------


def test_range_of_a_repeated_measure():
    run = parse("biasstep_ss_hot.txt", "biasstep", "ss_hot", 0)
    assert run.figures["bias_step_pct"] == "0.44483"
    assert run.figures["settled"] == "-1.1989e-06..0.10176"
    assert run.failures == []
    assert run.outcome() == "rows met"


def test_figures_of_each_row_parameter():
    run = parse("repower_ss_hot.txt", "repower", "ss_hot", 0)
    assert run.figures["repower_error[t_off=5u]"] == "0"
    assert run.figures["code_repower[t_off=1m]"] == "43"
    assert run.figures["code_cold"] == "43"
    assert "code_cold[t_off=5u]" in run.figures
    assert run.failures == []
    assert run.outcome() == "rows met"


def test_row_parameter_of_another_corner_is_unread():
    text = (CASES / "repower_ss_hot.txt").read_text().replace("ss_hot t_off=5u:", "ff_cold t_off=5u:")
    run = crossings.parse(text, "repower", "ss_hot", 0)
    assert any(failure.startswith("unread line: repower ff_cold") for failure in run.failures)
    assert run.outcome() == "run failed"
