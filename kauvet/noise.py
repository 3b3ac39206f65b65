"""In-band input-referred noise estimate for a sampled integrator.

ngspice has no periodic noise analysis, so the figure is an estimate: the OTA's
input-referred spectrum from .noise integrated over the band, its white floor
folded by the ratio of the loop's noise bandwidth to fs/2, and the sampled kT/C
noise of the input capacitors, 4kT/(Cs OSR).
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


def noise_bandwidth(frequency, gain):
    """Equivalent noise bandwidth of a low-pass response: the integral of |H/H(0)|^2."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.abs(np.asarray(gain, dtype=complex)) ** 2
    if frequency.size < 2 or power.shape != frequency.shape or not np.all(np.isfinite(power)):
        raise ValueError("the response is missing or not finite")
    if power[-1] > 0.01 * power[0]:
        raise ValueError("the response has not rolled off by the last frequency")
    return float(np.trapezoid(power / power[0], frequency))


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
    folded = floor * (high - low) * noise_bandwidth(frequency, gain) / (fs / 2)
    sampled = ktc_power(capacitance, temperature_c, fs / (2 * high))
    parts = {"direct": direct, "folded": folded, "ktc": sampled}
    return float(np.sqrt(direct + folded + sampled)), parts
