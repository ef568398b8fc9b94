# ------------------------------------------------------------------------------
# test_span.py  trim span bench on transistors
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import extract                                     # noqa: E402
import span                                        # noqa: E402

FIRST = 1 / 4.7          # 1/V at code 0
PER   = 0.0019           # 1/V per code


def trip(code):
    return 1 / (FIRST + PER * code)


def windows(ov, calls=None):
    """trip_of for a ladder whose window shuts where the UV trip reaches ov."""
    def trip_of(code, floor):
        if calls is not None:
            calls.append((code, floor))
        return trip(code) if trip(code) < ov else None
    return trip_of


# ------------------------------------------------------------------------------
# Lowest open code
# ------------------------------------------------------------------------------

def test_lowest_open_code_of_a_known_ladder():
    # 1/3.70 = FIRST + PER c at c = 30.3, so code 31 is the lowest below 3.70 V
    code, value = span.lowest_open(windows(3.70), 64, trip(64))
    assert code == 31
    assert value == pytest.approx(3.6810, abs=1e-4)
    assert trip(30) > 3.70 > trip(31)


def test_lowest_open_code_at_both_ends():
    assert span.lowest_open(windows(9.0), 64, trip(64)) == (0, trip(0))
    assert span.lowest_open(windows(trip(64) + 1e-6), 64, trip(64)) == (64, trip(64))

    # the boundary near either end, in both orders of the search
    assert span.lowest_open(windows(trip(3) + 1e-6), 64, trip(64))[0] == 3
    assert span.lowest_open(windows(trip(61) + 1e-6), 64, trip(64))[0] == 61


def test_each_scan_starts_at_the_nearest_open_trip_above():
    calls = []
    span.lowest_open(windows(3.70, calls), 64, trip(64))
    assert calls[0] == (31, trip(64))
    assert len(calls) <= 7
    for k, (code, floor) in enumerate(calls):
        opened = [c for c, _ in calls[:k] if trip(c) < 3.70]
        assert floor == trip(min(opened + [64]))


def test_a_trip_below_the_code_above_fails():
    def falling(code, floor):
        return floor - 0.01
    with pytest.raises(span.SpanError):
        span.lowest_open(falling, 64, trip(64))


# ------------------------------------------------------------------------------
# Span arithmetic
# ------------------------------------------------------------------------------

def test_spans_up_and_down():
    up, down = span.spans(3.0, 3.6, 2.3)
    assert (up, down) == pytest.approx((600.0, 700.0), abs=1e-9)
    up, down = span.spans(3.0, 3.7, 2.4)
    assert (up, down) == pytest.approx((700.0, 600.0), abs=1e-9)

    # the middle code open alone leaves no span above it
    assert span.spans(3.0, 3.0, 2.3)[0] == 0


def test_spans_out_of_order_fail():
    for mid, top, bottom in ((3.0, 2.3, 3.6), (3.0, 2.9, 2.3), (3.0, 3.6, 3.1)):
        with pytest.raises(span.SpanError):
            span.spans(mid, top, bottom)


# ------------------------------------------------------------------------------
# Simulation output
# ------------------------------------------------------------------------------

@pytest.fixture
def inputs(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return tmp_path


def printed(log, monkeypatch):
    monkeypatch.setattr(extract, "simulate", lambda *args: log)


def test_edge_read_from_the_scan(inputs, monkeypatch):
    printed("edge = 3.1\nedge_low_excess = 1.5\nedge_high_excess = -1.6\n", monkeypatch)
    assert span.edge(inputs, 64, 2.6, 0.005, 100, 1, "uv") == 3.1

    # the scan ran out without a crossing: the window is shut
    printed("edge = 0\nedge_low_excess = 1.5\nedge_high_excess = 0\n", monkeypatch)
    assert span.edge(inputs, 20, 3.6, 0.005, 100, 1, "uv") is None


def test_detector_on_side_at_the_start_fails(inputs, monkeypatch):
    printed("edge = 0\nedge_low_excess = -1.3\nedge_high_excess = 0\n", monkeypatch)
    with pytest.raises(span.SpanError):
        span.edge(inputs, 20, 3.6, 0.005, 100, 1, "uv")
    with pytest.raises(span.SpanError):
        span.edge(inputs, 127, 3.0, -0.02, 80, -1, "uv")


def test_missing_or_garbled_scan_fails(inputs, monkeypatch):
    for log in ("edge = 3.1\nedge_low_excess = 1.5\n", "edge = 3.1.2\nedge_low_excess = 1.5\n"
                "edge_high_excess = -1.6\n", ""):
        printed(log, monkeypatch)
        with pytest.raises(extract.SimulationError):
            span.edge(inputs, 64, 2.6, 0.005, 100, 1, "uv")


def test_middle_code_without_a_window_fails(inputs, monkeypatch):
    printed("edge = 0\nedge_low_excess = 1.5\nedge_high_excess = 0\n", monkeypatch)
    with pytest.raises(span.SpanError):
        span.figures(inputs)
