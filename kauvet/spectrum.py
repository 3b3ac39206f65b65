"""SNDR and in-band noise of a coherently sampled sine, through a Hann window."""
import numpy as np

from kauvet.measure import MeasureError

# a coherent sine's power falls in its own bin and the two beside it
SIGNAL_HALF_WIDTH = 1


def windowed_power(samples):
    """One-sided power of each bin, in V^2, through a periodic Hann window.

    A bin's power is scaled so that a coherent sine of amplitude A gives A^2/2 over its three
    bins. A DC level stays in bins 0 and 1.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 64:
        raise MeasureError("the record is missing or too short")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds a value that is not finite")
    count = samples.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2
    return 2 * spectrum / (count * np.sum(window ** 2))


def band_figures(samples, signal_bin, low, high, fs, harmonics=5):
    """SNDR (dB) and the band's noise without harmonics (Vrms) for a sine in bin signal_bin.

    The band runs from low to high (Hz). The signal's bins are its own and the two beside it;
    harmonics 2 to `harmonics` (with the same width) count in the SNDR but not in the noise.
    Bins 0 and 1 hold the DC level and the slow drift of the integrators' end states, so the
    band must start above bin 1.
    """
    power = windowed_power(samples)
    count = len(samples)
    frequency = np.arange(power.size) * fs / count
    band = (frequency >= low) & (frequency <= high)
    if low <= fs / count:
        raise MeasureError("the record is too short for the band's lower edge")
    if not (low <= signal_bin * fs / count <= high):
        raise MeasureError("the signal's bin lies outside the band")
    near = lambda centre: np.abs(np.arange(power.size) - centre) <= SIGNAL_HALF_WIDTH
    signal = near(signal_bin)
    distortion = np.zeros(power.size, dtype=bool)
    for order in range(2, harmonics + 1):
        distortion |= near(order * signal_bin)
    signal_power = power[signal].sum()
    rest = band & ~signal
    if signal_power <= 0 or not np.any(rest):
        raise MeasureError("no signal or no band left to measure")
    noise_distortion = power[rest].sum()
    noise = power[rest & ~distortion].sum()
    return {
        "sndr_db": float(10 * np.log10(signal_power / noise_distortion)),
        "signal_vrms": float(np.sqrt(signal_power)),
        "noise_vrms": float(np.sqrt(noise)),
    }


def coherent_bin(frequency, fs, count):
    """The bin nearest a wanted frequency, made odd so that the sine has no common factor with 2^k."""
    k = int(round(frequency * count / fs))
    return k if k % 2 else k + 1
