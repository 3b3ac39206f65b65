import numpy as np
import pytest

from kauvet import offset
from kauvet.measure import MeasureError


def servo_trace(levels_mv):
    time = np.arange(0, offset.START + len(offset.SEQUENCE) * offset.SEGMENT, offset.TCLK / 20)
    servo = np.zeros_like(time)
    for index, level in enumerate(levels_mv):
        begin = offset.START + index * offset.SEGMENT
        servo[time >= begin] = -level * 1e-3
    return time, servo


def test_offsets_per_code():
    time, servo = servo_trace([0.2, -0.09, 0.05, -1.5, -8.0, 7.0])
    found = offset.segment_offsets_mv(time, servo)
    assert found["held"] == pytest.approx(0.2)
    assert found["chopped"] == pytest.approx(-0.09)
    assert found["after"] == pytest.approx(0.05)
    assert found["mid"] == pytest.approx(-1.5)
    figures = offset.figures(found)
    assert figures["trimmed_mv"] == pytest.approx(0.2)
    assert figures["trimmed_signed_mv"] == pytest.approx(0.2)
    assert figures["trimmed_chopped_mv"] == pytest.approx(0.09)
    assert figures["trimmed_chopped_signed_mv"] == pytest.approx(-0.09)
    assert figures["trimmed_after_chop_mv"] == pytest.approx(0.05)
    assert figures["untrimmed_mv"] == pytest.approx(-1.5)
    assert figures["trim_half_range_mv"] == pytest.approx(7.5)


def test_trimmed_is_a_magnitude_and_range_order_free():
    time, servo = servo_trace([-0.3, 0.4, -0.1, 1.0, 7.0, -8.0])
    figures = offset.figures(offset.segment_offsets_mv(time, servo))
    assert figures["trimmed_mv"] == pytest.approx(0.3)
    assert figures["trimmed_signed_mv"] == pytest.approx(-0.3)
    assert figures["trim_half_range_mv"] == pytest.approx(7.5)


def test_short_trace_fails():
    time, servo = servo_trace([0.2, -0.09, 0.05, -1.5, -8.0, 7.0])
    keep = time < offset.START + 4.5 * offset.SEGMENT
    with pytest.raises(MeasureError):
        offset.segment_offsets_mv(time[keep], servo[keep])


def test_code_from_levels_msb_first():
    assert offset.code_from_levels([1.8, 0, 0, 0, 0, 0], 1.8) == 32
    assert offset.code_from_levels([0, 0, 0, 0, 0, 1.8], 1.8) == 1
    assert offset.code_from_levels([1.62] * 6, 1.62) == 63


def test_code_from_levels_rejects_unread_or_middle_levels():
    with pytest.raises(ValueError):
        offset.code_from_levels([-1.0, 0, 0, 0, 0, 0], 1.8)
    with pytest.raises(ValueError):
        offset.code_from_levels([0.9, 0, 0, 0, 0, 0], 1.8)
    with pytest.raises(ValueError):
        offset.code_from_levels([0, 0, 0], 1.8)


def _search_waveforms(words):
    """Six trim waveforms holding each word for one clock from the first clock on."""
    edges = offset.TRAMP + offset.TCLK * np.arange(len(words) + 1)
    time = np.column_stack([edges[:-1], edges[1:] - 1e-9]).ravel()
    trims = []
    for bit in range(5, -1, -1):
        levels = np.repeat([1.8 * ((word >> bit) & 1) for word in words], 2)
        trims.append(levels)
    return time, trims, offset.TRAMP + offset.TCLK * len(words)


def test_search_word_reads_the_path_once_a_clock():
    time, trims, done = _search_waveforms([32, 32, 48, 40, 44, 46, 45, 45])
    assert offset.search_word(time, trims, done, 1.8) == 45


def test_search_word_fails_on_a_lost_bit_or_a_missing_waveform():
    time, trims, done = _search_waveforms([32, 0, 8, 12])
    with pytest.raises(MeasureError):
        offset.search_word(time, trims, done, 1.8)
    time, trims, done = _search_waveforms([32, 16])
    with pytest.raises(ValueError):
        offset.search_word(time, trims[:5], done, 1.8)


def _chopper_trace(first_b, last_b, also=()):
    """chb high for every other clock from clock first_b to last_b of the chopped segment."""
    time = np.arange(0, offset.END, offset.TCLK / 20)
    chb = np.zeros_like(time)
    start = offset.START + offset.SEGMENT
    for clock in range(first_b, last_b, 2):
        chb[(time > start + (clock + 0.1) * offset.TCLK) & (time < start + (clock + 0.9) * offset.TCLK)] = 1.8
    for begin in also:
        chb[(time > begin) & (time < begin + 0.8 * offset.TCLK)] = 1.8
    return time, chb


def test_chopper_pulses_are_counted_in_the_chopped_segment():
    time, chb = _chopper_trace(1, offset.SEGMENT_CLOCKS + 1)
    assert offset.chopper_states(time, chb, 1.8) == (offset.SEGMENT_CLOCKS // 2, False, 0)


def test_chopper_left_in_state_b_is_caught():
    late = offset.START + 3 * offset.SEGMENT - 2 * offset.TCLK
    time, chb = _chopper_trace(1, offset.SEGMENT_CLOCKS + 1, also=[late])
    assert offset.chopper_states(time, chb, 1.8) == (offset.SEGMENT_CLOCKS // 2, True, 0)
    early = offset.START + 0.5 * offset.SEGMENT
    time, chb = _chopper_trace(1, offset.SEGMENT_CLOCKS + 1, also=[early])
    assert offset.chopper_states(time, chb, 1.8) == (offset.SEGMENT_CLOCKS // 2, True, 0)


def test_chopper_that_never_ran_counts_none():
    time, chb = _chopper_trace(0, 0)
    assert offset.chopper_states(time, chb, 1.8) == (0, False, 0)


def test_chopper_stuck_in_state_b_to_the_end_is_caught():
    time, chb = _chopper_trace(1, offset.SEGMENT_CLOCKS + 1)
    chb[time > offset.START + 2 * offset.SEGMENT + offset.TCLK / 2] = 1.8
    assert offset.chopper_states(time, chb, 1.8)[1] is True


def test_chopper_that_changes_twice_a_clock_is_caught():
    time = np.arange(0, offset.END, offset.TCLK / 20)
    chb = np.zeros_like(time)
    start = offset.START + offset.SEGMENT
    for clock in range(offset.SEGMENT_CLOCKS):
        chb[(time > start + clock * offset.TCLK) & (time < start + (clock + 0.5) * offset.TCLK)] = 1.8
    pulses, stuck, short = offset.chopper_states(time, chb, 1.8)
    assert pulses == offset.SEGMENT_CLOCKS
    assert short == offset.SEGMENT_CLOCKS
    assert stuck is False
