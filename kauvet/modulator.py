"""Figures of the whole-modulator transient: conversion, calibration, start-up, swing."""
import numpy as np

from kauvet import measure
from kauvet.measure import MeasureError

BAND_V = 0.05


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


def held_code(table):
    vdd = _column(table, "v(vdd)")[-1]
    code = 0
    for bit in range(5, -1, -1):
        level = _column(table, f"v(xk.trim{bit})")[-1]
        if abs(level - vdd / 2) < 0.3 * vdd:
            raise MeasureError(f"trim{bit} is not at a logic level")
        code = 2 * code + (1 if level > vdd / 2 else 0)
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
        common = (_column(table, f"v(xk.out{stage}p)") + _column(table, f"v(xk.out{stage}n)")) / 2
        settled.append(measure.settle_time(instants, np.interp(instants, time, common), target, BAND_V, start))
    return (max(settled) - start) / tclk


def out1_peak_mv(table):
    """Largest excursion of either OTA1 output from VCMO while converting, in mV."""
    keep = table["time"] > calibration_done(table)
    vcmo = _column(table, "v(xk.vcmo)")[keep]
    swing = [np.abs(_column(table, name)[keep] - vcmo).max() for name in ("v(xk.out1p)", "v(xk.out1n)")]
    return float(max(swing) * 1e3)


def figures(table, tclk, vin):
    """Every figure that can be measured, and the reasons for those that cannot."""
    found, failed = {}, {}
    steps = {
        "convert_error_mv": lambda: convert_error_mv(table, tclk, vin),
        "cal_clocks": lambda: cal_clocks(table, tclk),
        "startup_clocks": lambda: startup_clocks(table, tclk),
        "held_code": lambda: held_code(table),
        "out1_peak_mv": lambda: out1_peak_mv(table),
    }
    for name, step in steps.items():
        try:
            found[name] = step()
        except (MeasureError, ValueError, IndexError) as error:
            failed[name] = str(error)
    return found, failed
