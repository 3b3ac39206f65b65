"""Figures taken from simulated waveforms."""
import numpy as np


class MeasureError(ValueError):
    """A figure that cannot be taken from the data it was given."""


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def sample_bits(time, level, edges, threshold):
    """Read a logic level at each of the given instants, as +1 and -1."""
    time = _finite("time", time)
    level = _finite("level", level)
    edges = _finite("edges", edges)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("a sampling instant lies outside the waveform")
    values = np.interp(edges, time, level)
    return np.where(values > threshold, 1, -1)


def bitstream_mean(bits):
    """Mean of a +1/-1 bitstream."""
    bits = _finite("bits", bits)
    if not np.all(np.isin(bits, (-1, 1))):
        raise MeasureError("bits must be +1 or -1")
    return float(np.mean(bits))


def conversion_error_mv(bits, vref, vin):
    """Magnitude of the bitstream mean times VREF against the input, in mV."""
    if not vref > 0:
        raise MeasureError("VREF must be positive")
    return abs(bitstream_mean(bits) * vref - vin) * 1e3


def first_crossing(time, values, level, rising=True, after=None):
    """Time at which values first cross level in the given direction (linear interpolation)."""
    time = _finite("time", time)
    values = _finite("values", values)
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = values[start:] > level
    if rising:
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    if steps.size == 0:
        raise MeasureError("no crossing of %g" % level)
    i = start + steps[0]
    t0, t1, v0, v1 = time[i], time[i + 1], values[i], values[i + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def settle_time(time, values, target, band, start):
    """Time after start from which values stay within target +/- band for good.

    It is the last exit from the band; a waveform that is inside the band from start on
    settles at start, and one that ends outside it never settles.
    """
    time = _finite("time", time)
    values = _finite("values", values)
    if np.ndim(target) == 0:
        target = np.full_like(values, float(target))
    target = _finite("target", target)
    keep = time >= start
    if not np.any(keep):
        raise MeasureError("no data after the start")
    outside = np.abs(values[keep] - target[keep]) > band
    if outside[-1]:
        raise MeasureError("the waveform ends outside the band")
    if not np.any(outside):
        return float(start)
    last = np.nonzero(outside)[0][-1]
    return float(time[keep][last + 1])


def phase_margin_deg(frequency, loop_gain):
    """Phase margin of a loop gain T(f), in degrees, at its first unity-gain crossing.

    T is the return ratio of a negative-feedback loop, positive at low frequency, and the
    margin is 180 degrees plus its phase, unwrapped from low frequency.
    """
    frequency = _finite("frequency", frequency)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequency.shape or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain is missing or not finite")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to one")
    i = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    if abs(phase[0]) > np.pi / 2:
        raise MeasureError("the loop gain is not positive at low frequency (sign of the loop?)")
    f0, f1 = np.log(frequency[i - 1]), np.log(frequency[i])
    m0, m1 = np.log(magnitude[i - 1]), np.log(magnitude[i])
    share = (0 - m0) / (m1 - m0)
    crossing_phase = phase[i - 1] + share * (phase[i] - phase[i - 1])
    return float(180.0 + np.degrees(crossing_phase))


def unity_gain_frequency(frequency, loop_gain):
    """Frequency of the first unity-gain crossing of |T|."""
    frequency = _finite("frequency", frequency)
    magnitude = np.abs(np.asarray(loop_gain, dtype=complex))
    below = np.nonzero(magnitude <= 1)[0]
    if magnitude[0] <= 1 or below.size == 0:
        raise MeasureError("no unity-gain crossing")
    i = below[0]
    f0, f1 = np.log(frequency[i - 1]), np.log(frequency[i])
    m0, m1 = np.log(magnitude[i - 1]), np.log(magnitude[i])
    return float(np.exp(f0 + (0 - m0) * (f1 - f0) / (m1 - m0)))


def worst(values, lowest=True):
    """The worst of several figures: the lowest for a floor, the highest for a ceiling."""
    values = _finite("values", values)
    return float(values.min() if lowest else values.max())


def servo_offset_mv(time, nulling_input, start, stop):
    """Input-referred offset read from a nulling servo: minus the mean differential input that
    holds the output at null over a window, in mV.
    """
    time = _finite("time", time)
    nulling_input = _finite("nulling input", nulling_input)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("the servo window holds too few points")
    return float(-np.mean(nulling_input[keep]) * 1e3)


def crossings(time, values, level):
    """Times at which values cross level, either way, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or not np.all(np.isfinite(values)) or np.any(np.diff(time) <= 0):
        raise MeasureError("a waveform is not finite, differs in length from time, or time does not rise")
    above = values > level
    steps = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1, v0, v1 = time[steps], time[steps + 1], values[steps], values[steps + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(time, values, level):
    """Start and end of every pulse above level, as two arrays (linear interpolation).

    A waveform that starts or ends above the level has an open pulse there, which is left out.
    """
    time = _finite("time", time)
    values = _finite("values", values)
    if time.shape != values.shape:
        raise MeasureError("time and values differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    above = values > level

    def crossing(i):
        t0, t1, v0, v1 = time[i], time[i + 1], values[i], values[i + 1]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)

    starts = [crossing(i) for i in np.nonzero(~above[:-1] & above[1:])[0]]
    ends = [crossing(i) for i in np.nonzero(above[:-1] & ~above[1:])[0]]
    if ends and starts and ends[0] < starts[0]:
        ends = ends[1:]
    starts = starts[:len(ends)]
    return np.array(starts), np.array(ends)


def sar_path(codes, bits=6):
    """The word a successive-approximation search ends on, from the trim code read once a clock.

    The search starts at mid-scale. Each decision keeps or clears the bit under test and sets
    the next one, so the code read once a clock runs through at most bits + 1 distinct words,
    each a legal step from the one before (the last decision sets no new bit and may leave the
    word as it is). A word that is no legal step means that the circuit did not see an output of
    the logic, and the search fails rather than report a word.
    """
    codes = [int(code) for code in codes]
    if not codes:
        raise MeasureError("no trim code was read during the search")
    words = [codes[0]]
    for code in codes[1:]:
        if code != words[-1]:
            words.append(code)
    if words[0] != 1 << (bits - 1):
        raise MeasureError(f"the search starts at {words[0]}, not at mid-scale {1 << (bits - 1)}")
    pointer = 1 << (bits - 1)
    for before, after in zip(words[:-1], words[1:]):
        if pointer == 0:
            raise MeasureError(f"the trim word changes from {before} to {after} after the last decision")
        legal = {(before & ~pointer) | (pointer >> 1), before | (pointer >> 1)}
        if pointer == 1:
            legal = {before & ~1}
        if after not in legal:
            raise MeasureError(f"the trim word steps from {before} to {after}, which no decision on bit "
                               f"{pointer.bit_length() - 1} makes: an output of the logic was lost")
        pointer >>= 1
    return words[-1]
