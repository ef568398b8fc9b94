#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# span.py  trim span about the middle code on transistors
# ------------------------------------------------------------------------------

import math
import sys

import extract
from uvov_model import CODES, MID_CODE

# ------------------------------------------------------------------------------
# Rail scans
# ------------------------------------------------------------------------------

MID_START   = 2.6                  # middle code's UV trip, searched up, V
EDGE_STEP   = extract.RAIL_STEP    # edges of a wide open window, V
EDGE_STEPS  = 80
# A window is looked for in 5 mV steps, so one 5 mV wide or more always has
# a point inside it. A narrower window that is missed moves the lowest open
# code up by one, which reads the span short, never long.
WINDOW_STEP = 0.005                # V


class SpanError(RuntimeError):
    pass


def edge(folder, code, start, step, count, sense, name):
    """Rail where out first crosses half the rail, scanning from start; None
    when it never does. Out must start on the near side: high (detector
    off) for sense 1, low (detector on) for sense -1."""
    lines = extract.head(f"core and bias, {name} at code {code}") + extract.core_lines(code)
    lines += [".control", "set num_threads=1", "set numdgt=12"]
    lines += extract.defaults("edge")
    lines += extract.edge_search("vrail", f"{start:.6f}", step, count, "edge", sense=sense)
    lines += extract.report("edge") + [".endc"]
    values = extract.printed(extract.simulate(folder, name, lines), extract.figures_of("edge"))
    if values["edge_low_excess"] <= 0:
        state = "conducts" if sense > 0 else "is off"
        raise SpanError(f"{name}: the detector {state} at code {code} at the scan's start, {start:.4f} V")
    return extract.bracketed(values, "edge")


# ------------------------------------------------------------------------------
# Lowest open code
# ------------------------------------------------------------------------------

def lowest_open(trip_of, high, high_trip, low=0):
    """Lowest code from low to high whose window is open, and its UV trip.

    high's window is open at high_trip. trip_of(code, floor) gives the UV
    trip of a lower code, scanned up from just below floor, or None when
    its window is shut. The open codes must run without a gap up to high,
    and their trips must rise as the code falls.
    """
    shut, open_code, open_trip = low - 1, high, high_trip
    while open_code - shut > 1:
        code = (shut + open_code) // 2
        trip = trip_of(code, open_trip)
        if trip is None:
            shut = code
        elif trip <= open_trip:
            raise SpanError(f"code {code} trips at {trip:.4f} V, not above code {open_code}'s "
                            f"{open_trip:.4f} V")
        else:
            open_code, open_trip = code, trip
    return open_code, open_trip


def spans(mid_trip, top_trip, bottom_trip):
    """Span above and below the middle code, mV."""
    if not bottom_trip < mid_trip <= top_trip:
        raise SpanError(f"trips out of order: lowest open code {top_trip:.4f} V, middle "
                        f"{mid_trip:.4f} V, highest code {bottom_trip:.4f} V")
    return 1e3 * (top_trip - mid_trip), 1e3 * (mid_trip - bottom_trip)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def figures(folder):
    top = CODES - 1

    # Middle code up from below its UV trip, then on up to its OV trip
    mid_trip = edge(folder, MID_CODE, MID_START, EDGE_STEP, EDGE_STEPS, 1, "uv_mid")
    if mid_trip is None:
        raise SpanError(f"code {MID_CODE} has no window from {MID_START} V up")
    mid_ov = edge(folder, MID_CODE, mid_trip + EDGE_STEP, EDGE_STEP, EDGE_STEPS, -1, "ov_mid")
    if mid_ov is None:
        raise SpanError(f"code {MID_CODE}: no OV trip within {EDGE_STEP * EDGE_STEPS:.1f} V")

    # Highest code down from inside its window, which holds the middle trip
    bottom_trip = edge(folder, top, mid_trip, -EDGE_STEP, EDGE_STEPS, -1, "uv_top_code")
    if bottom_trip is None:
        raise SpanError(f"code {top}: no UV trip within {EDGE_STEP * EDGE_STEPS:.1f} V below "
                        f"{mid_trip:.4f} V")

    # A lower code sets U lower at every rail, so its window lies inside the
    # middle code's and the scan stops one step past the middle OV trip.
    stop = mid_ov + EDGE_STEP

    def trip_of(code, floor):
        start = floor - WINDOW_STEP
        count = math.ceil((stop - start) / WINDOW_STEP)
        return edge(folder, code, start, WINDOW_STEP, count, 1, f"window_{code}")

    open_code, open_trip = lowest_open(trip_of, MID_CODE, mid_trip)
    up, down = spans(mid_trip, open_trip, bottom_trip)
    return {
        "span_up_mv":          up,
        "span_down_mv":        down,
        f"trip{MID_CODE}_v":   mid_trip,
        f"trip{top}_v":        bottom_trip,
        "lowest_open_code":    open_code,
        "lowest_open_trip_v":  open_trip,
        f"ov{MID_CODE}_v":     mid_ov,
    }


if __name__ == "__main__":
    sys.exit(extract.run_bench("span", figures, (SpanError,)))
