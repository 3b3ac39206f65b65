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


def chopper_figures(table, tclk):
    """Chopper clock figures: idle through calibration, one change a clock in the gap between
    phase 2 and phase 1 while chop is high, and state A once chop has fallen.

    chop is high from the start, so every change of chb before cal_done is wrong. The chopper
    must not move between cal_done and the next rising clock edge, and from there until chop
    falls each clock from one rising edge to the next must hold exactly one change of chb. after_phase2_ns is the least time from s2 falling to the first of cha and
    chb crossing mid-supply, before_phase1_ns the least time from the later of the two crossings
    to s1 rising. left_in_b is 1 if chb is high anywhere from 20 ns after chop falls.
    """
    time = _column(table, "time")
    half = _column(table, "v(vdd)")[-1] / 2
    done = measure.first_crossing(time, _column(table, "v(cal_done)"), half)
    chop_fall = measure.first_crossing(time, _column(table, "v(chop)"), half, rising=False, after=done)
    cha_changes = measure.crossings(time, _column(table, "v(cha)"), half)
    chb = _column(table, "v(chb)")
    chb_changes = measure.crossings(time, chb, half)
    s2_starts, s2_ends = measure.pulses(time, _column(table, "v(s2)"), half)
    s1_starts, _ = measure.pulses(time, _column(table, "v(s1)"), half)

    clock = _column(table, "v(clk)") > half
    rises = time[np.nonzero(~clock[:-1] & clock[1:])[0] + 1]
    rises = rises[(rises > done) & (rises < chop_fall)]
    if rises.size < 3:
        raise MeasureError("fewer than two whole clocks with the chopper running")

    missed = int(np.any((chb_changes >= done) & (chb_changes < rises[0])))
    after_phase2 = np.inf
    before_phase1 = np.inf
    for first, second in zip(rises[:-1], rises[1:]):
        inside = chb_changes[(chb_changes >= first) & (chb_changes < second)]
        if inside.size != 1:
            missed += 1
            continue
        near = cha_changes[np.abs(cha_changes - inside[0]) < 0.1 * tclk]
        if near.size != 1:
            missed += 1
            continue
        earlier, later = min(near[0], inside[0]), max(near[0], inside[0])
        ended = s2_ends[np.abs(s2_ends - first) < tclk / 4]
        started = s1_starts[(s1_starts > first) & (s1_starts < first + tclk / 2)]
        if ended.size != 1 or started.size != 1:
            raise MeasureError(f"no single phase 2 end and phase 1 start in the clock at {first * 1e6:.3f} us")
        after_phase2 = min(after_phase2, float(earlier - ended[0]))
        before_phase1 = min(before_phase1, float(started[0] - later))

    settled = time >= chop_fall + 20e-9
    if not np.any(settled):
        raise MeasureError("the waveform ends before chop has fallen")
    return {
        "chop_cal_changes": int(np.count_nonzero(chb_changes < done)),
        "chop_clocks": int(rises.size - 1),
        "chop_missed": missed,
        "chop_after_phase2_ns": after_phase2 * 1e9,
        "chop_before_phase1_ns": before_phase1 * 1e9,
        "chop_left_in_b": int(np.any(chb[settled] > half)),
    }
