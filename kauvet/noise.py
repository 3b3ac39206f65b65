"""In-band input-referred noise estimate for a sampled integrator.

ngspice has no periodic noise analysis, so the figure is an estimate: the OTA's
input-referred spectrum from .noise integrated over the band, its white floor
folded by the ratio of the loop's noise bandwidth (that of its dominant pole) to
fs/2, and the sampled kT/C noise of the input capacitors, 4kT/(Cs OSR).
"""
import numpy as np

BOLTZMANN = 1.380649e-23


def band_power(frequency, psd, low, high):
    """Integral of a power spectral density (V^2/Hz) from low to high, trapezoids on a log grid."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.size < 2 or frequency.shape != psd.shape:
        raise ValueError("the spectrum is missing or its columns differ in length")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise ValueError("the spectrum holds a negative or non-finite density")
    if low < frequency[0] or high > frequency[-1]:
        raise ValueError("the band reaches outside the simulated spectrum")
    grid = np.geomspace(low, high, 2001)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, 1e-300))))
    return float(np.trapezoid(density, grid))


def noise_bandwidth(frequency, gain, reference):
    """Equivalent noise bandwidth of the loop's dominant pole: pi/2 times its -3 dB frequency.

    The -3 dB point is taken against the gain at the in-band frequency `reference`, and found
    by interpolation on a log frequency axis. The response above the pole is not integrated:
    with the noise source in series with OTA1's gate, the capacitive feedthrough from that
    source reaches the output at tens to hundreds of MHz, and that path belongs to the way the
    noise is referred to the gate, not to the sampled noise of the loop.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    if frequency.size < 2 or magnitude.shape != frequency.shape or not np.all(np.isfinite(magnitude)):
        raise ValueError("the response is missing or not finite")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise ValueError("the frequencies are not positive and rising")
    if not frequency[0] <= reference <= frequency[-1]:
        raise ValueError("the reference frequency lies outside the response")
    level = np.interp(np.log(reference), np.log(frequency), magnitude)
    if level <= 0:
        raise ValueError("the response is zero at the reference frequency")
    below = np.nonzero((frequency > reference) & (magnitude < level / np.sqrt(2)))[0]
    if below.size == 0:
        raise ValueError("the response has not fallen by 3 dB by the last frequency")
    k = below[0]
    # the point before k lies above the -3 dB level (or is the reference itself)
    f0, f1 = np.log(max(frequency[k - 1], reference)), np.log(frequency[k])
    m0 = magnitude[k - 1] if frequency[k - 1] > reference else level
    m1 = magnitude[k]
    corner = np.exp(f0 + (m0 - level / np.sqrt(2)) / (m0 - m1) * (f1 - f0))
    return float(np.pi / 2 * corner)


def white_floor(frequency, psd, low, high):
    """Lowest density between low and high: the thermal floor above the flicker corner."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    keep = (frequency >= low) & (frequency <= high)
    if not np.any(keep):
        raise ValueError("no spectrum between %g and %g Hz" % (low, high))
    return float(psd[keep].min())


def ktc_power(capacitance, temperature_c, oversampling):
    """In-band sampled kT/C noise power, 4kT/(Cs OSR), of a differential sampling input."""
    if capacitance <= 0 or oversampling <= 0:
        raise ValueError("capacitance and oversampling ratio must be positive")
    return 4 * BOLTZMANN * (temperature_c + 273.15) / (capacitance * oversampling)


def inband_estimate(frequency, psd, gain, capacitance, temperature_c, fs, low, high):
    """Input-referred in-band noise in Vrms and its parts in V^2."""
    direct = band_power(frequency, psd, low, high)
    floor = white_floor(frequency, psd, 10e3, fs)
    folded = floor * (high - low) * noise_bandwidth(frequency, gain, high) / (fs / 2)
    sampled = ktc_power(capacitance, temperature_c, fs / (2 * high))
    parts = {"direct": direct, "folded": folded, "ktc": sampled}
    return float(np.sqrt(direct + folded + sampled)), parts
