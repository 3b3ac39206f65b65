"""Block simulations that give the error and noise model its parameters at one corner.

Sign conventions. An OTA's output level is v(outp) - v(outn), and its input is v(inp) - v(inn)
at its own gates, where inp is the gate that raises outp (xp of its integrator). Its gain is
d(level)/d(input), which is positive, and its offset is the input at which the level is zero.
The comparator's offset is v(inp) - v(inn) at its inputs at which its decision flips, with q
high above it. Slew rates are positive and in V/s of the level, time constants in s,
capacitances in F per side, noise densities in V^2/Hz at the OTA's input.
"""
import re
import subprocess
from pathlib import Path

import numpy as np

from kauvet import noise
from kauvet.measure import MeasureError
from kauvet.spice import SPICEINIT, figures, read_table, subckt_devices

TCLK = 3.90625e-6
MEASURED_PHASE = 7 * TCLK           # the phase 2 of clocked.sp that holds both steps
GRID_START = MEASURED_PHASE - 50e-9
GRID_STEP = 5e-9
GRID_POINTS = 420
STEPS = {"1": 0.4, "2": 0.3}        # the steps clocked.sp applies, in V of level
LEVEL_STEP = 0.04
PLATEAU = 1e-6
RAMP = 20e-9
NOISE_REFERENCE = 250.0             # in-band frequency for the noise bandwidth, as in the noise bench
FAILED = re.compile(r"^(Error\b|.*\baborted\b|.*[Tt]imestep too small)", re.MULTILINE)


class BlockError(RuntimeError):
    """A block simulation that failed or left a figure missing."""


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    steps = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return time[steps] + (level - values[steps]) * (time[steps + 1] - time[steps]) / (values[steps + 1] - values[steps])


def phase_window(time, phase, vdd):
    """Start and end of the last complete high pulse of a phase signal."""
    rises = crossings(time, phase, vdd / 2, rising=True)
    falls = crossings(time, phase, vdd / 2, rising=False)
    for start in rises[::-1]:
        later = falls[falls > start]
        if later.size:
            return float(start), float(later[0])
    raise MeasureError("the phase has no complete high pulse")


def settled_difference(time, first, second, start, stop):
    """Mean of first - second over [start, stop], resampled evenly."""
    time = _checked("time", time)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the averaging window lies outside the waveform")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, _checked("first", first)) - np.interp(grid, time, _checked("second", second))))


def step_figures(time, level, start, stop):
    """Slew rate and time constant of the step that level takes between start and stop.

    The waveform is resampled every nanosecond, and its final value is the level at stop. A
    step into an integrator first moves the wrong way while the sampling capacitor's charge
    couples through, so the step is measured from that extreme. The slew rate is the largest
    slope between 10% and 90% of the way from the extreme to the final value. The time constant
    is fitted to the logarithm of the remaining error where it falls from 0.5% to 0.03% of that
    swing, which leaves out the knee at the end of slewing and a slower part of a few tens of
    microvolts that follows. Returns (slew rate, time constant).
    """
    time = _checked("time", time)
    level = _checked("level", level)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the step window lies outside the waveform")
    grid = np.arange(start, stop, 1e-9)
    if grid.size < 50:
        raise MeasureError("the step window is shorter than 50 ns")
    trace = np.interp(grid, time, level)
    final = trace[-1]
    if abs(final - trace[0]) < 10e-3:
        raise MeasureError("the level moves by less than 10 mV")
    sign = np.sign(final - trace[0])

    # slewing, from the wrong-way extreme
    extreme = int(np.argmin(sign * trace))
    swing = abs(final - trace[extreme])
    slope = sign * np.gradient(trace, grid)
    progress = sign * (trace - trace[extreme]) / swing
    slewing = (np.arange(grid.size) > extreme) & (progress > 0.1) & (progress < 0.9)
    if not np.any(slewing):
        raise MeasureError("the step has no slewing part")
    peak = int(np.nonzero(slewing)[0][np.argmax(slope[slewing])])
    rate = slope[peak]
    if rate <= 0:
        raise MeasureError("the level does not move toward its final value")

    # linear tail
    # An overshoot crosses the final value on its way, so the tail starts where the level
    # enters the 0.5% band for the last time.
    error = np.abs(final - trace[peak:])
    outside = np.nonzero(error >= 5e-3 * swing)[0]
    first = int(outside[-1]) + 1 if outside.size else 0
    if first >= error.size:
        raise MeasureError("the step does not settle to 0.5% of its swing")
    last = np.nonzero(error[first:] < 3e-4 * swing)[0]
    if last.size == 0 or last[0] < 10:
        raise MeasureError("the step's tail does not fall from 0.5% to 0.03% of its swing")
    window = slice(peak + first, peak + first + last[0])
    slope_fit = np.polyfit(grid[window] - grid[window][0], np.log(error[first:first + last[0]]), 1)[0]
    if slope_fit >= 0:
        raise MeasureError("the step's tail does not decay")
    return float(rate), float(-1 / slope_fit)


def comparator_threshold(time, strobe, difference, decision, vdd):
    """Input at which the comparator's decision flips, and the width of its bracket.

    The input is read at each rising strobe edge and the decision halfway to the next one (or
    half a period later for the last). The highest input decided low and the lowest decided
    high bracket the threshold, which is their midpoint.
    """
    time = _checked("time", time)
    edges = crossings(time, _checked("strobe", strobe), vdd / 2, rising=True)
    if edges.size < 4:
        raise MeasureError("fewer than four strobes")
    period = float(np.median(np.diff(edges)))
    reads = np.append((edges[:-1] + edges[1:]) / 2, edges[-1] + period / 2)
    if reads[-1] > time[-1]:
        edges, reads = edges[:-1], reads[:-1]
    inputs = np.interp(edges, time, _checked("difference", difference))
    high = np.interp(reads, time, _checked("decision", decision)) > vdd / 2
    if high.all() or not high.any():
        raise MeasureError("every decision has the same sign, so the threshold is out of reach")
    below, above = inputs[~high].max(), inputs[high].min()
    if below >= above:
        raise MeasureError("the decisions do not bracket one threshold")
    return float((below + above) / 2), float(above - below)


def staircase(vdd):
    """Levels of the DC staircase, its PWL text and its length: 40 mV steps out to 0.9 vdd."""
    count = int(np.floor(0.9 * vdd / LEVEL_STEP + 1e-9))
    levels = LEVEL_STEP * np.arange(-count, count + 1)
    points = []
    for index, value in enumerate(levels):
        points.append((index * PLATEAU + (RAMP if index else 0.0), value))
        points.append(((index + 1) * PLATEAU, value))
    text = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
    return levels, text, levels.size * PLATEAU


def plateau_ends(time, values, count):
    """Values at the end of each staircase plateau, 2 ns before the next ramp."""
    time = _checked("time", time)
    ends = (np.arange(count) + 1) * PLATEAU - 2e-9
    if time[-1] < ends[-1]:
        raise MeasureError("the staircase is cut short")
    return np.interp(ends, time, _checked("values", values))


def dc_transfer(level, inputs):
    """Gain d(level)/d(input) at each point of a DC transfer that rises in both."""
    level = _checked("level", level)
    inputs = _checked("inputs", inputs)
    if level.size < 3 or level.shape != inputs.shape:
        raise MeasureError("the transfer is missing or its columns differ in length")
    if np.any(np.diff(level) <= 0) or np.any(np.diff(inputs) <= 0):
        raise MeasureError("the transfer does not rise in both level and input")
    return np.gradient(level, inputs)


def offset_at_zero(level, inputs):
    """Input at which the level crosses zero, by linear interpolation."""
    level = _checked("level", level)
    inputs = _checked("inputs", inputs)
    if np.any(np.diff(level) <= 0) or not level[0] < 0 < level[-1]:
        raise MeasureError("the level does not rise through zero")
    return float(np.interp(0.0, level, inputs))


def integrator1_capacitors(folder, header, netlist, root):
    """Cs1, Cf1 and the parasitic capacitance of integrator 1's summing node, in F per side.

    benches/blocks/caps.sp reads them from AC currents on the block alone, so wiring and plate
    coupling of an extracted block count where the charge goes: into Cs1 between the sampled
    and the input plate, into Cf1 between the summing node and the output, and into cp1_f for
    the rest of the summing node in phase 2.
    """
    folder, root = Path(folder), Path(root)
    logs = _run_pair(folder, root, {"caps": {"HEADER": str(header), "NETLIST": str(netlist)}})
    found = figures(logs["caps"])
    results = {}
    for name in ("cs1_f", "cf1_f", "cp1_f"):
        if name not in found:
            raise BlockError(f"blocks: caps.sp printed no {name}")
        results[name] = found[name]
    for name in ("cs1_f", "cf1_f"):
        if not 0 < results[name] < 1e-9:
            raise BlockError(f"blocks: {name} reads {results[name]} F")
    if not 0 <= results["cp1_f"] < results["cs1_f"]:
        raise BlockError(f"blocks: integrator 1's summing node reads {results['cp1_f']} F besides Cs1 and Cf1")
    return results


def simulate(folder, header, netlist, root, vdd, code):
    """Run the block decks of benches/blocks in folder and return their figures.

    header and netlist are the models and cells to include ($SIGNOFF_HEADER, $SIGNOFF_NETLIST),
    root is the project's root, vdd the corner's supply and code the trim word forced on OTA1
    (0 to 63, 32 at mid-scale). Raises BlockError when a simulation fails or a figure is missing.

    OTA1's offset is held in both states of its choppers (ota1_offset_v in state A, the one
    calibration holds, and ota1_offset_b_v in state B), and the noise of its chopped devices is
    split from its total by their own .noise contributions (ota1_chopped_noise_v2_hz).

    Each deck is its own ngspice run and would draw its own mismatch sample, so the figures are
    meant for runs without mismatch. There the offset read from the staircase must agree with
    the held operating point, and a disagreement is an error.
    """
    folder, root = Path(folder), Path(root)
    if not 0 <= int(code) <= 63 or int(code) != code:
        raise ValueError(f"trim code {code} is not in 0 to 63")
    gear = re.search(r"method\s*=\s*gear", Path(header).read_text(), re.IGNORECASE)
    common = {"HEADER": str(header), "NETLIST": str(netlist), "GEAR": "" if gear else ".options method=gear"}
    trims = dict(common, **{f"TRIM{bit}": "{vdd}" if int(code) >> bit & 1 else "0" for bit in range(6)})
    (folder / ".spiceinit").write_text(SPICEINIT)

    grid = " ".join(f"{GRID_START + k * GRID_STEP:.9g} {k % 2}" for k in range(GRID_POINTS))
    _run_pair(folder, root, {"clocked": dict(trims, TIMEGRID=grid), "comparator": common})
    results = {}
    deltas = {}
    try:
        clocked = read_table(folder / "clocked.dat")
        time = clocked["time"]
        release = crossings(time, clocked["v(int_reset)"], vdd / 2, rising=False)
        if release.size != 1:
            raise MeasureError("int_reset does not fall once")
        start, stop = phase_window(time, clocked["v(s2)"], vdd)
        if abs(start - MEASURED_PHASE) > 0.1e-6 or stop - 20e-9 > GRID_START + GRID_POINTS * GRID_STEP:
            raise MeasureError(f"the measured phase 2 runs from {start * 1e6:.3f} us, outside the time grid")
        for ota in "12":
            deltas[ota] = settled_difference(time, clocked[f"cmc{ota}"], clocked[f"v(cm{ota})"], release[0] - TCLK, release[0])
            level = clocked[f"l{ota}"]
            step = np.interp(stop - 20e-9, time, level) - np.interp(start, time, level)
            if abs(step - STEPS[ota]) > 0.5 * STEPS[ota]:
                raise MeasureError(f"integrator {ota} stepped by {step:.3f} V, not about {STEPS[ota]} V")
            rate, tau = step_figures(time, level, start, stop - 20e-9)
            results[f"ota{ota}_slew_v_per_s"] = rate
            results[f"ota{ota}_tau_s"] = tau

        comparator = read_table(folder / "comparator.dat")
        threshold, bracket = comparator_threshold(comparator["time"], comparator["v(strobe)"],
                                                  comparator["v(thr)"], comparator["v(q)"], vdd)
        if bracket > 50e-6:
            raise MeasureError(f"the comparator's threshold is bracketed to {bracket * 1e6:.0f} uV only")
        results["comparator_offset_v"] = threshold
    except (MeasureError, KeyError, ValueError, OSError) as error:
        raise BlockError(f"blocks: clocked runs: {error}") from error

    levels, stairs, length = staircase(vdd)
    settled = {f"DELTA{ota}": f"{deltas[ota]:.9g}" for ota in "12"}
    logs = _run_pair(folder, root, {"sweep": dict(trims, STAIRCASE=stairs, TEND=f"{length:.9g}", **settled),
                                    "held": dict(trims, **settled)})
    found = figures(logs["held"])
    try:
        sweep = read_table(folder / "sweep.dat")
        for ota in "12":
            level = plateau_ends(sweep["time"], sweep[f"level{ota}"], levels.size)
            inputs = plateau_ends(sweep["time"], sweep[f"input{ota}"], levels.size)
            gain = dc_transfer(level, inputs)
            if not ((level[0] <= -0.9 or gain[0] < 10) and (level[-1] >= 0.9 or gain[-1] < 10)):
                raise MeasureError(f"OTA{ota}'s transfer stops at {level[0]:.2f} and {level[-1]:.2f} V with gain above 10")
            offset = offset_at_zero(level, inputs)
            held = found[f"held_input{ota}_v"]
            if abs(offset - held) > 5e-6 + 0.01 * abs(offset):
                raise MeasureError(f"OTA{ota}'s offset is {offset:.4g} V from the staircase and {held:.4g} V held")
            results[f"ota{ota}_level_v"] = level.tolist()
            results[f"ota{ota}_gain"] = gain.tolist()
            results[f"ota{ota}_offset_v"] = offset

            spectrum = read_table(folder / f"noise{ota}.dat")
            response = read_table(folder / f"gain{ota}.dat")
            frequency = spectrum["frequency"]
            if not (frequency[0] <= 0.1 and frequency[-1] >= 1e8 and np.array_equal(frequency, response["frequency"])):
                raise MeasureError(f"OTA{ota}'s noise or gain does not span 0.1 Hz to 100 MHz")
            density = _checked("noise", spectrum["inoise_spectrum"])
            if np.any(density <= 0):
                raise MeasureError(f"OTA{ota}'s noise density is not positive")
            results[f"ota{ota}_noise_hz"] = frequency.tolist()
            results[f"ota{ota}_noise_v2_hz"] = density.tolist()
            results[f"ota{ota}_noise_bandwidth_hz"] = noise.noise_bandwidth(
                frequency, response["real(gain)"] + 1j * response["imag(gain)"], NOISE_REFERENCE)

        # OTA1 inside its choppers: the offset in state B and the chopped devices' noise
        if found["held_chb_v"] < 0.9 * vdd:
            raise MeasureError("OTA1's choppers did not reach state B")
        results["ota1_offset_b_v"] = found["held_input1_b_v"]
        vectors = read_table(folder / "noise1_devices.dat")
        response = read_table(folder / "gain1.dat")
        if not np.array_equal(vectors["frequency"], response["frequency"]):
            raise MeasureError("OTA1's device noise and its gain differ in frequency")
        devices = subckt_devices(Path(netlist).read_text(), "ota1")
        chopped = noise.chopped_density(vectors, response["real(gain)"] + 1j * response["imag(gain)"], devices)
        results["ota1_chopped_noise_v2_hz"] = chopped.tolist()
        for name in ("cs2", "cd2", "cf2"):
            if not 0 < found[f"{name}_f"] < 1e-9:
                raise MeasureError(f"{name} reads {found[f'{name}_f']} F")
            results[f"{name}_f"] = found[f"{name}_f"]
    except (MeasureError, KeyError, ValueError, OSError) as error:
        raise BlockError(f"blocks: held runs: {error}") from error
    results.update(integrator1_capacitors(folder, header, netlist, root))
    return results


def _checked(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} is empty or not finite")
    return array


def _render(root, name, values):
    text = (root / "benches" / "blocks" / f"{name}.sp").read_text()
    for key, value in values.items():
        pattern = re.compile(rf"\b{key}\b")
        if not pattern.search(text):
            raise BlockError(f"blocks: {name}.sp has no {key}")
        text = pattern.sub(lambda match: value, text)
    return text


def _run_pair(folder, root, decks):
    """Run up to two decks at once; return their logs, or raise when either fails."""
    running = {}
    try:
        for name, values in decks.items():
            (folder / f"{name}.cir").write_text(_render(root, name, values))
            with open(folder / f"{name}.log", "w") as log:
                running[name] = subprocess.Popen(["ngspice", "-b", f"{name}.cir"], cwd=folder,
                                                 stdout=log, stderr=subprocess.STDOUT)
        logs = {}
        for name, process in running.items():
            code = process.wait()
            logs[name] = (folder / f"{name}.log").read_text()
            failure = FAILED.search(logs[name])
            if code != 0 or failure:
                reason = failure.group(0) if failure else f"exit code {code}"
                raise BlockError(f"blocks: ngspice failed in {name} ({reason}), see {folder / (name + '.log')}")
        return logs
    finally:
        for process in running.values():
            if process.poll() is None:
                process.kill()
                process.wait()
