"""Least-squares split of integrator 1's clock-to-clock step into input share and DAC share.

In every conversion cycle the first integrator's differential output moves by

    step[k] = input_share - dac_share * bit[k]        (bit[k] is 0 or 1)

where input_share = a1 * vin + b1 * vref and dac_share = 2 * b1 * vref for an ideal loop. Summed
over the window, the bitstream mean on a +1/-1 scale is

    mean = 2 * input_share / dac_share - 1 - 2 * (out[n] - out[0]) / (n * dac_share)

so the conversion error splits into a circuit part, set by the two shares, and an end-state part,
set by where the integrator happens to stand when the window closes. The end-state part can have
either sign, so only the circuit part says how much margin the circuit has.
"""
import numpy as np

from kauvet.measure import MeasureError, _finite


def fit_steps(out1, bits):
    """Input share and DAC share (V) from integrator 1's output before each decision and the bits.

    out1 holds n + 1 samples, one per cycle, and bits the n decisions (0 or 1) taken between them.
    Returns (input_share, dac_share, rms of the fit's residual).
    """
    out1 = _finite("integrator output", out1)
    bits = _finite("bits", bits)
    if out1.size != bits.size + 1:
        raise MeasureError(f"{out1.size} output samples for {bits.size} bits; one more is needed")
    if not np.all(np.isin(bits, (0, 1))):
        raise MeasureError("bits must be 0 or 1")
    if bits.size < 8 or bits.min() == bits.max():
        raise MeasureError("the window needs both bit values and at least 8 cycles")
    steps = np.diff(out1)
    design = np.column_stack([np.ones_like(bits), -bits])
    (input_share, dac_share), *_ = np.linalg.lstsq(design, steps, rcond=None)
    if dac_share <= 0:
        raise MeasureError("the DAC step has the wrong sign: the bit does not oppose the input")
    residual = steps - design @ np.array([input_share, dac_share])
    return float(input_share), float(dac_share), float(np.sqrt(np.mean(residual ** 2)))


def conversion_split(out1, bits, vref, vin, coefficient):
    """Split the signed conversion error (mV) into its circuit and end-state parts.

    coefficient is b1 = Cs1/Cf1, which sets the ideal DAC share 2 * b1 * vref.
    """
    if not vref > 0 or not coefficient > 0:
        raise MeasureError("VREF and the DAC coefficient must be positive")
    input_share, dac_share, residual = fit_steps(out1, bits)
    count = np.asarray(bits).size
    circuit = (2 * input_share / dac_share - 1) * vref - vin
    end_state = -2 * (out1[-1] - out1[0]) / (count * dac_share) * vref
    mean = 2 * np.mean(bits) - 1
    return {
        "error_mv": (mean * vref - vin) * 1e3,
        "circuit_error_mv": circuit * 1e3,
        "end_state_mv": end_state * 1e3,
        "dac_share_error_pct": (dac_share / (2 * coefficient * vref) - 1) * 100,
        "input_share_v": input_share,
        "dac_share_v": dac_share,
        "fit_residual_mv": residual * 1e3,
    }
