import numpy as np
import pytest

from kauvet import measure
from kauvet.measure import MeasureError


def test_bitstream_mean_and_error():
    bits = np.array([1, 1, 1, -1] * 64)
    assert measure.bitstream_mean(bits) == pytest.approx(0.5)
    assert measure.conversion_error_mv(bits, 0.9, 0.45) == pytest.approx(0.0, abs=1e-9)
    # a factor of two in VREF or a sign slip shows
    assert measure.conversion_error_mv(bits, 1.8, 0.45) == pytest.approx(450.0)
    assert measure.conversion_error_mv(-bits, 0.9, 0.45) == pytest.approx(900.0)


def test_bitstream_rejects_garbage():
    with pytest.raises(MeasureError):
        measure.bitstream_mean([])
    with pytest.raises(MeasureError):
        measure.bitstream_mean([1, 0, -1])
    with pytest.raises(MeasureError):
        measure.bitstream_mean([1, np.nan])


def test_sample_bits_reads_the_level_at_each_instant():
    time = np.linspace(0, 10, 1001)
    level = np.where((time > 2) & (time < 6), 1.8, 0.0)
    bits = measure.sample_bits(time, level, [1, 3, 5, 7], 0.9)
    assert list(bits) == [-1, 1, 1, -1]
    with pytest.raises(MeasureError):
        measure.sample_bits(time, level, [11], 0.9)


def test_first_crossing_direction():
    time = np.linspace(0, 4, 401)
    values = np.sin(np.pi * time / 2)   # up through 0.5 at t=1/3, down at t=5/3
    assert measure.first_crossing(time, values, 0.5, rising=True) == pytest.approx(1 / 3, abs=2e-3)
    assert measure.first_crossing(time, values, 0.5, rising=False) == pytest.approx(5 / 3, abs=2e-3)
    with pytest.raises(MeasureError):
        measure.first_crossing(time, values, 2.0)


def test_settle_time_is_last_exit():
    time = np.arange(0, 100.0)
    values = np.full(100, 0.9)
    values[10] = 1.0   # out of a 50 mV band
    values[40] = 0.8   # out again, later
    assert measure.settle_time(time, values, 0.9, 0.05, start=5) == pytest.approx(41)
    values[40] = 0.9
    assert measure.settle_time(time, values, 0.9, 0.05, start=5) == pytest.approx(11)
    values[-1] = 0.5
    with pytest.raises(MeasureError):
        measure.settle_time(time, values, 0.9, 0.05, start=5)


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_known_loops():
    frequency = np.geomspace(1, 1e9, 4001)
    # one pole: 90 degrees
    single = 1000 / (1 + 1j * frequency / 1e3)
    assert measure.phase_margin_deg(frequency, single) == pytest.approx(90, abs=0.5)
    # second pole at the unity-gain frequency of the first: about 52 degrees
    loop = two_pole(frequency, 1000, 1e3, 1e6)
    assert measure.phase_margin_deg(frequency, loop) == pytest.approx(51.8, abs=0.5)
    assert measure.unity_gain_frequency(frequency, loop) == pytest.approx(786e3, rel=0.02)
    # the inverted loop is positive feedback and must not read as a margin
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(frequency, -loop)


def test_phase_margin_rejects_bad_input():
    frequency = np.geomspace(1, 1e6, 100)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(frequency, np.full(100, 0.5 + 0j))
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(frequency, np.full(100, 10 + 0j))
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(frequency, np.full(99, 10 + 0j))


def test_worst_in_both_orders():
    assert measure.worst([70, 55]) == 55
    assert measure.worst([55, 70]) == 55
    assert measure.worst([3, 9], lowest=False) == 9
    assert measure.worst([9, 3], lowest=False) == 9
    with pytest.raises(MeasureError):
        measure.worst([])


def test_servo_offset_sign_and_window():
    time = np.linspace(0, 10, 101)
    servo = np.where(time > 5, -1.5e-3, 0.0)   # the servo settles at -1.5 mV, so the offset is +1.5 mV
    assert measure.servo_offset_mv(time, servo, 6, 10) == pytest.approx(1.5)
    assert measure.servo_offset_mv(time, -servo, 6, 10) == pytest.approx(-1.5)
    with pytest.raises(MeasureError):
        measure.servo_offset_mv(time, servo, 20, 30)


def test_sar_path_follows_a_search_and_returns_its_last_word():
    # bit 5 cleared, 4 kept, 3 cleared, 2 kept, 1 kept, 0 cleared: 32 16 24 20 22 23 22
    codes = [32, 32, 16, 16, 24, 20, 20, 22, 23, 22, 22]
    assert measure.sar_path(codes) == 22
    # the last bit kept leaves the word as it was
    assert measure.sar_path([32, 48, 56, 60, 62, 63]) == 63
    assert measure.sar_path([32, 16, 8, 4, 2, 1, 0]) == 0


def test_sar_path_fails_on_a_lost_output():
    # the trial bit 4 never reached the circuit: 32 went to 0, not 16
    with pytest.raises(MeasureError, match="lost"):
        measure.sar_path([32, 0, 8, 12, 8, 9])
    # the reset word itself lost
    with pytest.raises(MeasureError, match="mid-scale"):
        measure.sar_path([0, 16, 24])
    # two decisions in one step, and a change after the last decision
    with pytest.raises(MeasureError):
        measure.sar_path([32, 8])
    with pytest.raises(MeasureError, match="after the last"):
        measure.sar_path([32, 16, 8, 4, 2, 1, 0, 1])
    with pytest.raises(MeasureError):
        measure.sar_path([])
