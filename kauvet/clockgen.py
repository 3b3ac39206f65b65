"""Comparator strobe figures of the clockgen bench: pulses, decisions and their timing."""
import numpy as np

from kauvet import measure
from kauvet.measure import MeasureError


def _column(table, name):
    if name not in table:
        raise MeasureError(f"the waveform has no {name}")
    return table[name]


def figures(table, tclk):
    """Pulse counts, widths and decisions of the strobe.

    The search runs from reset release until cal falls. While converting, each clock from one
    falling edge to the next must hold exactly one pulse, starting within a tenth of a clock of
    the falling edge, and the latched bit after it must follow the sign of the comparator input.
    overlap_ns is how long the last pulse of a clock outlasts the rise of s2.
    """
    time = _column(table, "time")
    vdd = _column(table, "v(vdd)")[-1]
    half = vdd / 2
    release = measure.first_crossing(time, _column(table, "v(rst_n)"), half)
    search_end = measure.first_crossing(time, _column(table, "v(cal)"), half, rising=False,
                                        after=release)
    done = measure.first_crossing(time, _column(table, "v(cal_done)"), half)
    starts, ends = measure.pulses(time, _column(table, "v(strobe)"), half)
    if starts.size == 0:
        raise MeasureError("the strobe never pulses")
    phase2, _ = measure.pulses(time, _column(table, "v(s2)"), half)
    difference = _column(table, "v(cmpp)") - _column(table, "v(cmpn)")
    bit = _column(table, "v(q)")

    clock = _column(table, "v(clk)") > half
    falls = time[np.nonzero(clock[:-1] & ~clock[1:])[0] + 1]
    falls = falls[falls > done]
    if falls.size < 3:
        raise MeasureError("fewer than two whole clocks after calibration")

    missed = 0
    wrong = 0
    late = 0.0
    overlap = -np.inf
    for first, second in zip(falls[:-1], falls[1:]):
        inside = np.nonzero((starts >= first - 0.1 * tclk) & (starts < second - 0.1 * tclk))[0]
        if inside.size != 1:
            missed += 1
            continue
        start, end = starts[inside[0]], ends[inside[0]]
        late = max(late, float(start - first))
        rises = phase2[(phase2 > start) & (phase2 < second)]
        if rises.size == 0:
            raise MeasureError(f"no phase 2 after the strobe at {start * 1e6:.3f} us")
        overlap = max(overlap, float(end - rises[0]))
        sign = np.interp(start, time, difference) > 0
        latched = np.interp(end + 0.25 * tclk, time, bit) > half
        wrong += int(sign != latched)

    in_calibration = (starts > release) & (starts < search_end)
    widths = ends - starts
    return {
        "cal_pulses": int(np.count_nonzero(in_calibration)),
        "convert_clocks": int(falls.size - 1),
        "convert_missed": missed,
        "wrong_decisions": wrong,
        "width_min_ns": float(widths.min() * 1e9),
        "width_max_ns": float(widths.max() * 1e9),
        "start_delay_max_ns": late * 1e9,
        "overlap_ns": overlap * 1e9,
    }
