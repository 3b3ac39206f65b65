"""Figures of the whole-modulator transient: conversion, calibration, start-up, swing."""
from pathlib import Path

import numpy as np

from kauvet import measure, spice, split
from kauvet.measure import MeasureError

BAND_V = 0.05
B1 = 0.25          # Cs1/Cf1, the first integrator's DAC coefficient
TOP = "xk.xa."     # the analog top level inside the bench's kauvet instance


def _column(table, name):
    if name not in table:
        raise MeasureError(f"the waveform has no {name}")
    return table[name]


def ramp_end(table):
    """End of the supply ramp: where vdd first reaches 99.9% of its final value."""
    vdd = _column(table, "v(vdd)")
    return measure.first_crossing(table["time"], vdd, 0.999 * vdd[-1])


def reset_release(table):
    vdd = _column(table, "v(vdd)")[-1]
    return measure.first_crossing(table["time"], _column(table, "v(rst_n)"), vdd / 2)


def calibration_done(table):
    vdd = _column(table, "v(vdd)")[-1]
    return measure.first_crossing(table["time"], _column(table, "v(cal_done)"), vdd / 2)


def cal_clocks(table, tclk):
    return (calibration_done(table) - reset_release(table)) / tclk


def clock_edges(table, after, rising=True):
    vdd = _column(table, "v(vdd)")[-1]
    time = table["time"]
    clock = _column(table, "v(clk)") > vdd / 2
    if rising:
        steps = np.nonzero(~clock[:-1] & clock[1:])[0]
    else:
        steps = np.nonzero(clock[:-1] & ~clock[1:])[0]
    return time[steps + 1][time[steps + 1] > after]


def conversion_bits(table, tclk, cycles):
    """The first decisions after calibration.

    A decision is taken at the falling clock edge and is valid through phase 2, where the DAC
    uses it, so it is read a quarter clock after each falling edge.
    """
    vdd = _column(table, "v(vdd)")[-1]
    edges = clock_edges(table, calibration_done(table), rising=False)[:cycles]
    if edges.size < cycles:
        raise MeasureError(f"only {edges.size} clocks after calibration, {cycles} needed")
    return measure.sample_bits(table["time"], _column(table, "v(bitstream)"), edges + tclk / 4, vdd / 2)


def convert_error_mv(table, tclk, vin, cycles=256):
    bits = conversion_bits(table, tclk, cycles)
    vref = _column(table, "v(vrefp)")[-1] - _column(table, "v(vrefn)")[-1]
    return measure.conversion_error_mv(bits, vref, vin)


def late_bit_changes(table, tclk):
    """Conversion cycles whose bit changes between the end of its strobe and the end of the next
    phase 1.

    The strobe ends when phase 2 starts, within 30 ns of the falling edge at every corner, and
    the SR latch must hold the decision from then until the next strobe, so any change inside
    that span is a fault, of the circuit or of the integration.
    """
    vdd = _column(table, "v(vdd)")[-1]
    time = table["time"]
    level = _column(table, "v(bitstream)") > vdd / 2
    edges = clock_edges(table, calibration_done(table), rising=False)
    if edges.size < 2:
        raise MeasureError("fewer than two clocks after calibration")
    changes = 0
    for start, stop in zip(edges[:-1] + tclk / 40, edges[1:] - tclk / 20):
        held = level[(time >= start) & (time <= stop)]
        if held.size < 2:
            raise MeasureError("the waveform is too coarse to follow the bit through a cycle")
        changes += int(np.any(held != held[0]))
    return changes


def chopper_misses(table, tclk):
    """Clocks after calibration in which the chopper does not do what chop asks: exactly one
    change of chb from one rising clock edge to the next while chop is high, none while it is low.

    The span from cal_done to the first rising edge after it, where the chopper waits for its
    release in phase 1, and every clock that starts within one clock of a change of chop are left
    out; a change of chb inside the first of these spans counts as a miss.
    """
    vdd = _column(table, "v(vdd)")[-1]
    time = table["time"]
    done = calibration_done(table)
    rises = clock_edges(table, done)
    if rises.size < 3:
        raise MeasureError("fewer than two whole clocks after calibration")
    chb = measure.crossings(time, _column(table, f"v({TOP}chb)"), vdd / 2)
    chop = _column(table, "v(chop)")
    moves = measure.crossings(time, chop, vdd / 2)
    misses = int(np.any((chb >= done) & (chb < rises[0])))
    for first, second in zip(rises[:-1], rises[1:]):
        if np.any((moves > first - tclk) & (moves < second)):
            continue
        wanted = int(np.interp((first + second) / 2, time, chop) > vdd / 2)
        misses += int(np.count_nonzero((chb >= first) & (chb < second)) != wanted)
    return misses


def error_split(table, tclk, vin, cycles=256):
    """Conversion error split into its circuit and end-state parts, from integrator 1's steps.

    Integrator 1 holds its output through phase 1, so it is read an eighth of a clock before
    each decision; the bit of that decision drives the DAC in the phase 2 that follows.
    """
    vdd = _column(table, "v(vdd)")[-1]
    edges = clock_edges(table, calibration_done(table), rising=False)[:cycles + 1]
    if edges.size < cycles + 1:
        raise MeasureError(f"only {edges.size} clocks after calibration, {cycles + 1} needed")
    time = table["time"]
    out1 = np.interp(edges - tclk / 8, time, _column(table, f"v({TOP}out1p)") - _column(table, f"v({TOP}out1n)"))
    bits = measure.sample_bits(time, _column(table, "v(bitstream)"), edges[:-1] + tclk / 4, vdd / 2)
    vref = _column(table, "v(vrefp)")[-1] - _column(table, "v(vrefn)")[-1]
    return split.conversion_split(out1, (bits + 1) // 2, vref, vin, B1)


def _codes_at(table, instants):
    """The trim word at each instant; every trim level there must be a logic level."""
    vdd = _column(table, "v(vdd)")[-1]
    codes = np.zeros(len(instants), dtype=int)
    for bit in range(5, -1, -1):
        level = np.interp(instants, table["time"], _column(table, f"v({TOP}trim{bit})"))
        if np.any(np.abs(level - vdd / 2) < 0.3 * vdd):
            raise MeasureError(f"trim{bit} is not at a logic level")
        codes = 2 * codes + (level > vdd / 2)
    return codes


def held_code(table):
    """The trim word at the end of the run."""
    return int(_codes_at(table, [table["time"][-1]])[0])


def search_code(table, tclk):
    """The word the calibration search ends on, read at the middle of every clock from reset
    release to cal_done and checked as a search path, so that a logic output the circuit never
    saw fails here rather than pass as a different word.
    """
    instants = clock_edges(table, reset_release(table)) + tclk / 2
    instants = instants[instants < calibration_done(table)]
    if instants.size == 0:
        raise MeasureError("no clock between reset release and cal_done")
    return measure.sar_path(_codes_at(table, instants))


def calibrated_code(table, tclk):
    """The word the circuit holds at the end of the run, which must be the one its search ended on."""
    code = held_code(table)
    if search_code(table, tclk) != code:
        raise MeasureError(f"the circuit holds {code}, a word that its search did not end on")
    return code


def startup_clocks(table, tclk):
    """Clocks from the end of the supply ramp until both OTA output common modes stay within 50 mV of vdd/2.

    The common mode is read at the end of each half clock, where the switched-capacitor
    circuits have settled; the steps at the switching edges themselves are not counted.
    Before the clock starts it is read every half clock from the end of the ramp.
    """
    start = ramp_end(table)
    time = table["time"]
    instants = np.arange(start + tclk / 2, time[-1], tclk / 2) - tclk / 20
    target = np.interp(instants, time, _column(table, "v(vdd)")) / 2
    settled = []
    for stage in ("1", "2"):
        common = (_column(table, f"v({TOP}out{stage}p)") + _column(table, f"v({TOP}out{stage}n)")) / 2
        settled.append(measure.settle_time(instants, np.interp(instants, time, common), target, BAND_V, start))
    return (max(settled) - start) / tclk


def out1_peak_mv(table):
    """Largest excursion of either OTA1 output from VCMO while converting, in mV."""
    keep = table["time"] > calibration_done(table)
    vcmo = _column(table, f"v({TOP}vcmo)")[keep]
    swing = [np.abs(_column(table, name)[keep] - vcmo).max() for name in (f"v({TOP}out1p)", f"v({TOP}out1n)")]
    return float(max(swing) * 1e3)


def figures(table, tclk, vin):
    """Every figure that can be measured, and the reasons for those that cannot."""
    found, failed = {}, {}
    steps = {
        "convert_error_mv": lambda: convert_error_mv(table, tclk, vin),
        "cal_clocks": lambda: cal_clocks(table, tclk),
        "startup_clocks": lambda: startup_clocks(table, tclk),
        "held_code": lambda: held_code(table),
        "search_code": lambda: search_code(table, tclk),
        "out1_peak_mv": lambda: out1_peak_mv(table),
        "late_bit_changes": lambda: late_bit_changes(table, tclk),
        "chop_missed": lambda: chopper_misses(table, tclk),
    }
    for name, step in steps.items():
        try:
            found[name] = step()
        except (MeasureError, ValueError, IndexError) as error:
            failed[name] = str(error)
    try:
        parts = error_split(table, tclk, vin)
        for name in ("circuit_error_mv", "end_state_mv", "dac_share_error_pct", "fit_residual_mv"):
            found[name] = parts[name]
    except (MeasureError, ValueError, IndexError) as error:
        failed["circuit_error_mv"] = str(error)
    return found, failed


def deck(root, header, netlist, vin, clocks=None):
    """The modulator bench's own deck for a command bench: the corner's header and cells, the
    input at vin and, if given, a run cut to that many clocks after the supply ramp.
    """
    text = (Path(root) / "benches" / "modulator.sp").read_text()
    title, body = text.split("\n", 1)
    for setting in ("vin=0.4", "344*tclk"):
        if setting not in body:
            raise ValueError(f"the modulator deck no longer sets {setting}")
    body = body.replace("vin=0.4", f"vin={vin:.6g}")
    if clocks is not None:
        body = body.replace("344*tclk", f"{int(clocks)}*tclk")
    return "\n".join([title, f".include {header}", f".include {netlist}", spice.inline_root(body, root)])


def read(path):
    """The modulator deck's waveform, through the shared reader; a garbled time axis fails."""
    try:
        return spice.read_waveform(path)
    except ValueError as error:
        raise MeasureError(str(error)) from error
