import numpy as np
import pytest

from kauvet import split
from kauvet.measure import MeasureError

VREF = 0.9


def record(input_share, dac_share, cycles=256, start=0.0):
    """Integrator output before each decision and the decisions of a first-order loop."""
    out1, bits = [start], []
    for _ in range(cycles):
        bit = 1 if out1[-1] > 0 else 0
        bits.append(bit)
        out1.append(out1[-1] + input_share - dac_share * bit)
    return np.array(out1), np.array(bits)


def test_shares_are_found():
    out1, bits = record(0.3250, 0.4500)
    input_share, dac_share, residual = split.fit_steps(out1, bits)
    assert input_share == pytest.approx(0.3250, abs=1e-12)
    assert dac_share == pytest.approx(0.4500, abs=1e-12)
    assert residual == pytest.approx(0, abs=1e-12)


def test_short_dac_step_is_circuit_error():
    # a DAC step 3% short reads as a larger input: (2 * 0.325 / 0.4365 - 1) * 0.9 - 0.4
    out1, bits = record(0.3250, 0.4365)
    parts = split.conversion_split(out1, bits, VREF, 0.4, 0.25)
    assert parts["dac_share_error_pct"] == pytest.approx(-3.0, abs=1e-9)
    assert parts["circuit_error_mv"] == pytest.approx(((2 * 0.325 / 0.4365 - 1) * 0.9 - 0.4) * 1e3, abs=1e-9)
    assert parts["error_mv"] == pytest.approx(parts["circuit_error_mv"] + parts["end_state_mv"], abs=1e-9)


@pytest.mark.parametrize("start", [-0.2, 0.2])
def test_end_state_takes_either_sign(start):
    # an ideal loop has no circuit error; the window's end state alone makes the error
    out1, bits = record(0.3250, 0.4500, cycles=100, start=start)
    parts = split.conversion_split(out1, bits, VREF, 0.4, 0.25)
    assert parts["circuit_error_mv"] == pytest.approx(0, abs=1e-9)
    expected = -2 * (out1[-1] - out1[0]) / (100 * 0.45) * VREF * 1e3
    assert parts["end_state_mv"] == pytest.approx(expected, abs=1e-9)
    assert parts["error_mv"] == pytest.approx(expected, abs=1e-9)


def test_end_state_of_both_signs():
    # the same ideal loop closed after 98 and after 100 cycles: +4.082 and -4.000 mV
    after_98 = split.conversion_split(*record(0.3250, 0.4500, cycles=98), VREF, 0.4, 0.25)
    after_100 = split.conversion_split(*record(0.3250, 0.4500, cycles=100), VREF, 0.4, 0.25)
    assert after_98["end_state_mv"] == pytest.approx(4.0816, abs=1e-3)
    assert after_100["end_state_mv"] == pytest.approx(-4.0, abs=1e-9)
    assert after_98["circuit_error_mv"] == pytest.approx(0, abs=1e-9)
    assert after_100["circuit_error_mv"] == pytest.approx(0, abs=1e-9)


def test_garbled_records_fail():
    out1, bits = record(0.3250, 0.4500)
    with pytest.raises(MeasureError):
        split.fit_steps(out1[:-1], bits)
    with pytest.raises(MeasureError):
        split.fit_steps(out1, bits * 2 - 1)
    broken = out1.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        split.fit_steps(broken, bits)
    with pytest.raises(MeasureError):
        split.fit_steps(out1, np.ones_like(bits))
    with pytest.raises(MeasureError):
        split.fit_steps(-out1, bits)
