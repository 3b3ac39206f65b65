import numpy as np
import pytest

from kauvet import clockgen, measure
from kauvet.measure import MeasureError

TCLK = 4e-6
VDD = 1.8
STEP = 0.5e-9
PHASE2 = 12e-9


def square(time, start, period, width):
    phase = np.mod(time - start, period)
    return np.where((time >= start) & (phase < width), VDD, 0.0)


def bench(pulse_width=10e-9, skip=None, extra=None, cal_pulses=6, wrong_at=None):
    """A synthetic clockgen waveform: reset released at 10 us, cal falls at 50 us, cal_done at 60 us.

    The comparator input alternates sign every clock and the bit follows it after each pulse.
    """
    time = np.arange(0, 100e-6, STEP)
    clk = square(time, 0.0, TCLK, TCLK / 2)
    falls = np.arange(TCLK / 2, 100e-6, TCLK)
    phase2 = square(time, TCLK / 2 + PHASE2, TCLK, TCLK / 2 - PHASE2)
    difference = np.where(np.floor(time / TCLK) % 2 == 0, 0.02, -0.02)
    strobe = np.zeros_like(time)
    bit = np.zeros_like(time)
    decisions = [f for f in falls if 10e-6 < f < 50e-6][:cal_pulses]
    converting = [f for f in falls if f > 50e-6]
    for index, fall in enumerate(decisions + converting):
        if skip is not None and fall > 60e-6 and index == skip:
            continue
        strobe[(time >= fall) & (time < fall + pulse_width)] = VDD
        level = VDD if np.interp(fall, time, difference) > 0 else 0.0
        if wrong_at is not None and abs(fall - wrong_at) < TCLK / 2:
            level = VDD - level
        bit[time >= fall + 1e-9] = level
    if extra is not None:
        strobe[(time >= extra) & (time < extra + 5e-9)] = VDD
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": clk,
        "v(rst_n)": np.where(time > 10e-6, VDD, 0.0),
        "v(cal)": np.where(time < 50e-6, VDD, 0.0),
        "v(cal_done)": np.where(time > 60e-6, VDD, 0.0),
        "v(strobe)": strobe,
        "v(s2)": phase2,
        "v(cmpp)": 0.9 + difference / 2,
        "v(cmpn)": 0.9 - difference / 2,
        "v(q)": bit,
    }


def test_pulses_known_edges():
    time = np.linspace(0, 10, 1001)
    values = np.where((time > 2) & (time < 3), 1.0, 0.0) + np.where((time > 6) & (time < 8.5), 1.0, 0.0)
    starts, ends = measure.pulses(time, values, 0.5)
    assert starts == pytest.approx([2.005, 6.005], abs=0.01)
    assert ends - starts == pytest.approx([1.0, 2.5], abs=0.02)


def test_pulses_leave_out_open_ends():
    time = np.linspace(0, 10, 1001)
    values = np.where((time < 1) | ((time > 4) & (time < 5)) | (time > 9), 1.0, 0.0)
    starts, ends = measure.pulses(time, values, 0.5)
    assert len(starts) == 1 and starts[0] == pytest.approx(4.005, abs=0.01)


def test_pulses_reject_garbage():
    with pytest.raises(MeasureError):
        measure.pulses([0, 1, 2], [0, np.nan, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.pulses([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.pulses([0, 1], [0, 1, 0], 0.5)


def test_figures_of_a_good_strobe():
    found = clockgen.figures(bench(), TCLK)
    assert found["cal_pulses"] == 6
    assert found["convert_missed"] == 0
    assert found["wrong_decisions"] == 0
    assert found["convert_clocks"] == 9
    assert found["width_min_ns"] == pytest.approx(10, abs=1)
    assert found["width_max_ns"] == pytest.approx(10, abs=1)
    assert found["overlap_ns"] == pytest.approx(-2, abs=1)
    assert found["start_delay_max_ns"] < 1


def test_figures_see_a_missing_an_extra_pulse_and_a_wrong_bit():
    assert clockgen.figures(bench(skip=10), TCLK)["convert_missed"] == 1
    assert clockgen.figures(bench(extra=75e-6), TCLK)["convert_missed"] == 1
    assert clockgen.figures(bench(cal_pulses=4), TCLK)["cal_pulses"] == 4
    assert clockgen.figures(bench(wrong_at=70e-6), TCLK)["wrong_decisions"] == 1


def test_figures_overlap_of_a_long_pulse():
    found = clockgen.figures(bench(pulse_width=150e-9), TCLK)
    assert found["overlap_ns"] == pytest.approx(138, abs=1)


def test_figures_width_both_orders():
    table = bench()
    fall = 70e-6
    table["v(strobe)"][(table["time"] >= fall + 10e-9) & (table["time"] < fall + 20e-9)] = VDD
    found = clockgen.figures(table, TCLK)
    assert found["width_max_ns"] == pytest.approx(20, abs=1)
    assert found["width_min_ns"] == pytest.approx(10, abs=1)
    table = bench(pulse_width=20e-9)
    table["v(strobe)"][(table["time"] >= fall + 10e-9) & (table["time"] < fall + 20e-9)] = 0.0
    found = clockgen.figures(table, TCLK)
    assert found["width_max_ns"] == pytest.approx(20, abs=1)
    assert found["width_min_ns"] == pytest.approx(10, abs=1)


def test_figures_reject_a_missing_column():
    table = bench()
    del table["v(cal)"]
    with pytest.raises(MeasureError):
        clockgen.figures(table, TCLK)
    table = bench()
    table["v(strobe)"][:] = 0.0
    with pytest.raises(MeasureError):
        clockgen.figures(table, TCLK)


def chopper_bench(delay=3e-9, skip=None, early=False, stuck=False, odd=True):
    """A synthetic chopper waveform: cal_done at 60.5 us, chop high from the start until 90.5 us
    (seven changes, so an unreset divider would be left in state B) or 94.5 us (eight).

    Phase 2 holds while the clock is low and ends at each rising edge, phase 1 starts 12 ns
    after it, and chb changes `delay` after each rising edge from the first one after cal_done.
    """
    time = np.arange(0, 100e-6, STEP)
    clk = square(time, 0.0, TCLK, TCLK / 2)
    phase2 = square(time, TCLK / 2 + 2e-9, TCLK, TCLK / 2 - 2e-9)
    phase1 = square(time, PHASE2, TCLK, TCLK / 2 - PHASE2)
    chop_fall = 90.5e-6 if odd else 94.5e-6
    state = np.zeros_like(time)
    rises = [edge for edge in np.arange(0, 100e-6, TCLK) if 60e-6 < edge < chop_fall]
    for index, edge in enumerate(rises):
        if skip is not None and index == skip:
            continue
        state[time >= edge + delay] = 1 - state[np.searchsorted(time, edge + delay) - 1]
    if early:
        state[(time > 61e-6) & (time < 62e-6)] = 1 - state[(time > 61e-6) & (time < 62e-6)]
    if not stuck:
        state[time > chop_fall + 5e-9] = 0
    chb = state * VDD
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": clk,
        "v(cal_done)": np.where(time > 60.5e-6, VDD, 0.0),
        "v(chop)": np.where(time < chop_fall, VDD, 0.0),
        "v(s2)": phase2,
        "v(s1)": phase1,
        "v(chb)": chb,
        "v(cha)": VDD - chb,
    }


def test_chopper_figures_of_a_good_divider():
    found = clockgen.chopper_figures(chopper_bench(), TCLK)
    assert found["chop_cal_changes"] == 0
    assert found["chop_clocks"] == 6
    assert found["chop_missed"] == 0
    assert found["chop_after_phase2_ns"] == pytest.approx(3, abs=0.6)
    assert found["chop_before_phase1_ns"] == pytest.approx(9, abs=0.6)
    assert found["chop_left_in_b"] == 0


def test_chopper_figures_see_a_missed_change_an_early_one_and_a_stuck_state():
    assert clockgen.chopper_figures(chopper_bench(skip=3), TCLK)["chop_missed"] >= 1
    assert clockgen.chopper_figures(chopper_bench(early=True), TCLK)["chop_missed"] >= 1
    assert clockgen.chopper_figures(chopper_bench(stuck=True), TCLK)["chop_left_in_b"] == 1


def test_chopper_change_inside_a_phase_has_a_negative_margin():
    late = clockgen.chopper_figures(chopper_bench(delay=20e-9), TCLK)
    assert late["chop_before_phase1_ns"] == pytest.approx(-8, abs=0.6)
    early = clockgen.chopper_figures(chopper_bench(delay=1e-9), TCLK)
    assert early["chop_after_phase2_ns"] == pytest.approx(1, abs=0.6)


def test_chopper_figures_reject_a_missing_column():
    table = chopper_bench()
    del table["v(cha)"]
    with pytest.raises(MeasureError):
        clockgen.chopper_figures(table, TCLK)
