# ------------------------------------------------------------------------------
# test_crossings.py  reader and record of the crossings runs
# ------------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest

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
    text, problems = crossings.record(runs, CORNERS, "abc1234 with uncommitted changes",
                                      "2026-12-25", 4)

    assert "scripts/crossings.py" in text
    assert "``make crossings``" in text
    assert "abc1234 with uncommitted changes, 2026-12-25" in text
    assert "row flag_delay_uv, missed on the schematic: 486.8 ns" in text
    assert "row rail_current, met on the schematic: 44.76836 uA" in text
    assert "* failure: SIGNOFF ERROR: there is no bench guard" in text

    summary = text.split("3 Summary")[1].split("4 Crossings")[0]
    cells = [re.split(r"\s{2,}", line) for line in summary.splitlines()]
    assert ["delay", "rows not met: 3 of 4", "not run"] in cells
    assert ["current", "rows met", "run failed"] in cells
    assert ["guard", "not run", "run failed"] in cells
    assert ["delay.uv_delay_ns", "486.8", "not run"] in cells
    assert ["current.i_rail_ua", "44.768", "run failed"] in cells


    # neither crossing ran the trim pair
    assert "ss_hot: trip and room were not both run" in problems
    assert "--schematic" not in text


def test_configured_crossings():
    names = [corner["name"] for corner in crossings.crossings()]
    assert names[:6] == ["ss_hot", "ff_cold", "ff_hot_low_rail", "ff_res_high",
                         "ss_res_low", "ss_cold_high_logic"]
    assert len(names) == 26
    assert crossings.grid_errors(crossings.every_corner()) == []


def test_grid_of_every_process():
    points = {(process, temp) for process, temp, _ in crossings.GRID}
    assert points == {(process, 27) for process in ("tt", "ss", "ff", "sf", "fs")} | {
        (process, temp) for process in ("ss", "ff") for temp in (-40, 125)}
    plan = crossings.chosen(crossings.every_corner())
    assert len(plan) == 29
    benches = {corner["name"]: benches for corner, benches in plan}
    assert benches["ss_hot"] == crossings.BENCHES
    assert benches["fs_res_low"] == ["trip", "room"]
    assert benches["tt"] == ["trip", "room"]


def test_grid_point_of_the_wrong_corner():
    corners = [dict(corner) for corner in crossings.every_corner()]
    for corner in corners:
        if corner["name"] == "sf_res_high":
            corner["res"] = "low"
    assert crossings.grid_errors(corners) == ["sf_res_high: not sf at 27 C with high passives"]
    corners = [corner for corner in corners if corner["name"] != "ff_cold"]
    assert "ff_cold: no such corner" in crossings.grid_errors(corners)


def test_subset_of_crossings():
    plan = crossings.chosen(crossings.every_corner(), ["sf_res_high", "fs_res_low"])
    assert [corner["name"] for corner, _ in plan] == ["sf_res_high", "fs_res_low"]
    with pytest.raises(ValueError):
        crossings.chosen(crossings.every_corner(), ["nokit_res_low"])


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


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------


def test_code_from_seven_trim_lines():
    run = parse("trip_seven_lines.txt", "trip", "tt", 0)
    assert run.failures == []
    assert run.figures["code_end"] == "81"
    assert crossings.trip_code(run.figures) == (81, None)

    figures = dict(run.figures, code="80")
    assert crossings.trip_code(figures) == (None, "code 80 printed, 81 on the trim lines")
    figures = {name: value for name, value in run.figures.items()
               if not re.fullmatch(r"b\d", name)}
    assert crossings.trip_code(figures) == (81, None)


def test_six_trim_lines_give_no_code():
    run = parse("trip_ss_res_low.txt", "trip", "ss_res_low", 0)
    assert crossings.trip_code(run.figures) == (None, "code read from 6 trim lines")


def test_trim_row():
    trip = parse("trip_seven_lines.txt", "trip", "tt", 0)
    room = parse("room_tt.txt", "room", "tt", 0)
    assert room.failures == []
    row, problems = crossings.trim({"trip": trip, "room": room})
    assert problems == []
    assert (row["code"], row["spare_low"], row["spare_high"]) == (81, 66, 37)
    assert row["room_mv"] == 213.25
    assert row["trip_code"] == 81
    assert (row["uv_fall"], row["uv_hyst_mv"], row["ov_rise"], row["ov_hyst_mv"]) == (
        2.8798, 91.4, 3.8011, 90.8)


def test_trim_of_a_six_line_trip():
    trip = parse("trip_seven_lines.txt", "trip", "tt", 0)
    trip.figures.pop("b6")
    row, problems = crossings.trim({"trip": trip, "room": parse("room_tt.txt", "room", "tt", 0)})
    assert row["code"] == 81
    assert row["trip_code"] == "code read from 6 trim lines"
    assert problems == []


def test_trim_of_failed_and_disagreeing_runs():
    trip = parse("trip_seven_lines.txt", "trip", "tt", 0)
    room = parse("room_tt.txt", "room", "tt", 0)
    room.figures["code"] = "82"
    row, problems = crossings.trim({"trip": trip, "room": room})
    assert problems == ["trip calibrated to 81, room to 82"]
    assert row["spare_high"] == 36

    failed = parse("current_failed.txt", "trip", "ss_hot", 1)
    row, problems = crossings.trim({"trip": failed, "room": room})
    assert "trip run failed" in problems
    assert row["uv_fall"] == "run failed"
    assert row["code"] == 82


def test_record_of_the_trim():
    runs = [parse("trip_seven_lines.txt", "trip", "tt", 0), parse("room_tt.txt", "room", "tt", 0)]
    text, problems = crossings.record(runs, CORNERS, "abc1234", "2026-12-25", 2, schematic=True)
    assert problems == []
    assert "(``--schematic``)" in text
    trim = text.split("2 Trim")[1].split("3 Summary")[0]
    rows = [re.split(r"\s{2,}", line) for line in trim.splitlines()]
    assert ["tt", "81", "66", "37", "2.8798", "91.4", "3.8011", "90.8", "213.2 (81)", "81"] in rows
    assert ["tt", "27 C", "not run", "81 (213)", "not run"] in rows
    assert "No crossing of this run ran every bench." in text


def test_search_codes_from_the_logic(tmp_path):
    assert crossings.search_codes() == (15, 118)
    logic = tmp_path / "ctrl.sv"
    logic.write_text("localparam logic [6:0] LOWER_BASE  = 7'd15;\n")
    with pytest.raises(ValueError):
        crossings.search_codes(logic)
