"""In-band input-referred noise estimate for a sampled integrator.

ngspice has no periodic noise analysis, so the figure is an estimate: the OTA's
input-referred spectrum from .noise integrated over the band, its white floor
folded by the ratio of the loop's noise bandwidth (that of its dominant pole) to
fs/2, and the sampled kT/C noise of the input capacitors, 4kT/(Cs OSR).

In the chopped mode the devices inside OTA1's choppers see their noise multiplied by
+1, -1, +1, ... once a clock, which moves the band onto fs/2. Their in-band density is
then taken as their density at fs/2, and everything else stays as it is.
"""
import re

import numpy as np

BOLTZMANN = 1.380649e-23

# nets inside OTA1's choppers: the pair's gates, the folding nodes and the trim DAC's own nets
OTA1_BOUNDARY = ("g1", "g2", "foldp", "foldn")
OTA1_CHOPPED_NET = re.compile(r"(g[12]|fold[pn]|dacb|cell\w*|trim\db)")
NOISY_MODEL = re.compile(r"fet|res")
TOTAL_NAME = re.compile(r"onoise[._](.+)")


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


def inband_estimate(frequency, psd, gain, capacitance, temperature_c, fs, low, high, chopped=None):
    """Input-referred in-band noise in Vrms and its parts in V^2.

    With chopped, the input-referred density of the chopped devices (a part of psd), the
    estimate is the chopped mode's: that part's in-band density becomes its density at fs/2.
    """
    if chopped is None:
        direct = band_power(frequency, psd, low, high)
    else:
        direct = chopped_band_power(frequency, psd, chopped, fs, low, high)
    floor = white_floor(frequency, psd, 10e3, fs)
    folded = floor * (high - low) * noise_bandwidth(frequency, gain, high) / (fs / 2)
    sampled = ktc_power(capacitance, temperature_c, fs / (2 * high))
    parts = {"direct": direct, "folded": folded, "ktc": sampled}
    return float(np.sqrt(direct + folded + sampled)), parts


def device_densities(vectors):
    """Each device's output noise density from ngspice's noise1 plot, {element: V^2/Hz}.

    vectors holds the plot's vectors by name, with onoise_spectrum among them. A device's total
    is the vector that its generators' vectors (total.id, total_thermal, ...) extend, and the
    totals must add up to onoise_spectrum.
    """
    if "onoise_spectrum" not in vectors:
        raise ValueError("the noise plot has no onoise_spectrum")
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    generators = {name for name in names for cut in range(7, len(name))
                  if name[cut] in "._" and name[:cut] in known}
    totals = {}
    for name in names:
        if name in generators:
            continue
        match = TOTAL_NAME.fullmatch(name)
        if not match:
            raise ValueError(f"the noise vector {name} names no device")
        totals[match.group(1)] = np.asarray(vectors[name], dtype=float)
    if not totals:
        raise ValueError("the noise plot holds no device contributions; was pts_per_summary given?")

    total = np.asarray(vectors["onoise_spectrum"], dtype=float)
    for element, density in totals.items():
        if density.shape != total.shape:
            raise ValueError(f"the noise of {element} has {density.size} points for {total.size}")
        if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
            raise ValueError(f"the noise of {element} is negative or not finite")
    if not (np.all(np.isfinite(total)) and np.all(total > 0)):
        raise ValueError("onoise_spectrum is not positive and finite")
    error = np.max(np.abs(sum(totals.values()) / total - 1))
    if error > 1e-4:
        raise ValueError(f"the devices' noise misses the total by {error:.2g} of it")
    return totals


def chopped_devices(elements, devices, instance="xota1"):
    """The elements of OTA1 inside its choppers, from the nets of OTA1's devices.

    elements are ngspice's names (m.xota1.xm1_1.msky130_fd_pr__pfet_01v8), devices the
    subcircuit's devices as spice.subckt_devices gives them. A device is chopped when any of
    its nets lies inside the choppers; elements outside the instance are never chopped. An
    element of the instance that the netlist lacks, or a noisy device of the netlist without
    an element, is an error, so that a renamed or added device cannot fall out of the split.
    """
    nets = {net.split("__")[0] for _, terminals in devices.values() for net in terminals}
    missing = [net for net in OTA1_BOUNDARY if net not in nets]
    if missing:
        raise ValueError(f"{instance} has no net {', '.join(missing)}, so its choppers cannot be placed")

    chopped, seen = set(), set()
    for element in elements:
        path = element.lower().split(".")
        if len(path) < 3 or path[1] != instance:
            continue
        name = path[2]
        if name not in devices:
            raise ValueError(f"the element {element} is no device of {instance}'s netlist")
        seen.add(name)
        if any(OTA1_CHOPPED_NET.fullmatch(net.split("__")[0]) for net in devices[name][1]):
            chopped.add(element)

    noisy = {name for name, (model, _) in devices.items() if name[0] == "r" or NOISY_MODEL.search(model)}
    absent = sorted(noisy - seen)
    if absent:
        raise ValueError(f"no noise was reported for {instance}'s {', '.join(absent)}")
    return chopped


def density_at(frequency, psd, point):
    """A density at one frequency, interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"{point:g} Hz lies outside the spectrum")
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(np.maximum(psd, 1e-300)))))


def chopped_band_power(frequency, psd, chopped, fs, low, high):
    """In-band power of psd with its chopped part moved away: the rest as it is, plus the
    chopped part's density at fs/2 across the band.

    The chopper multiplies that part by +1, -1, ... once a clock, which shifts the band onto
    fs/2 plus or minus the band edge. We read the density at fs/2 itself, because at 250 Hz
    either side of 128 kHz a density left with a trace of flicker is flat to well under 1%.
    """
    psd = np.asarray(psd, dtype=float)
    chopped = np.asarray(chopped, dtype=float)
    if chopped.shape != psd.shape or not np.all(np.isfinite(chopped)) or np.any(chopped < 0):
        raise ValueError("the chopped density is negative, not finite or of another length")
    rest = psd - chopped
    if np.any(rest < -1e-6 * psd):
        raise ValueError("the chopped density exceeds the total")
    shifted = density_at(frequency, chopped, fs / 2) * (high - low)
    return band_power(frequency, np.maximum(rest, 0.0), low, high) + shifted


def chopped_density(vectors, gain, devices, instance="xota1"):
    """Input-referred density of the devices inside OTA1's choppers, in V^2/Hz.

    vectors is the noise1 plot with every device's contribution, gain the response from the
    noise source in series with the gate to the output at the same frequencies, and devices
    OTA1's netlist (spice.subckt_devices). The output densities are referred to the input as
    ngspice refers its total, by the squared magnitude of that gain.
    """
    densities = device_densities(vectors)
    gain = np.asarray(gain, dtype=complex)
    size = next(iter(densities.values())).size
    if gain.shape != (size,) or not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise ValueError("the gain is missing, zero or not finite at the noise frequencies")
    inside = chopped_devices(densities, devices, instance)
    return sum((densities[element] for element in inside), np.zeros(size)) / np.abs(gain) ** 2
