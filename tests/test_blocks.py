from pathlib import Path

import numpy as np
import pytest

from kauvet import blocks
from kauvet.measure import MeasureError
from kauvet.spice import read_table

CASES = Path(__file__).parent / "cases"


def integrator_step(rate=4e6, tau=40e-9, start=0.15, final=0.55, dip=-0.55, slow=20e-6):
    """A phase-2 step: wrong-way dip, slewing at rate, then exponential settling with tau."""
    time = np.arange(0, 1.9e-6, 0.5e-9)
    level = np.full_like(time, start)
    sign = np.sign(final - start)
    kick = time >= 10e-9
    level[kick] = dip + (start - dip) * np.exp(-(time[kick] - 10e-9) / 2e-9)
    # slewing from the dip until the error is rate * tau, then linear settling
    begin = 25e-9
    knee = begin + (abs(final - dip) - rate * tau) / rate
    slewing = (time >= begin) & (time < knee)
    level[slewing] = dip + sign * rate * (time[slewing] - begin)
    settling = time >= knee
    level[settling] = final - sign * rate * tau * np.exp(-(time[settling] - knee) / tau)
    level[settling] -= sign * slow * np.exp(-(time[settling] - knee) / 500e-9)
    return time, level


def test_step_figures_of_a_slewing_step():
    time, level = integrator_step()
    rate, tau = blocks.step_figures(time, level, 5e-9, time[-1])
    assert rate == pytest.approx(4e6, rel=0.01)
    assert tau == pytest.approx(40e-9, rel=0.03)


def test_step_figures_of_a_falling_step():
    time, level = integrator_step(rate=2e6, tau=80e-9, start=-0.1, final=-0.4, dip=0.1)
    rate, tau = blocks.step_figures(time, level, 5e-9, time[-1])
    assert rate == pytest.approx(2e6, rel=0.01)
    assert tau == pytest.approx(80e-9, rel=0.03)


def test_step_figures_of_a_linear_step():
    # no slewing: the steepest slope past 10% is 90% of the swing over tau
    time = np.arange(0, 1.9e-6, 0.5e-9)
    level = 0.3 * (1 - np.exp(-np.maximum(time - 20e-9, 0) / 50e-9))
    rate, tau = blocks.step_figures(time, level, 0, time[-1])
    assert rate == pytest.approx(0.9 * 0.3 / 50e-9, rel=0.02)
    assert tau == pytest.approx(50e-9, rel=0.02)


def test_step_figures_fail_on_bad_steps():
    time, level = integrator_step()
    with pytest.raises(MeasureError):
        blocks.step_figures(time, np.full_like(level, 0.2), 0, time[-1])
    with pytest.raises(MeasureError):
        blocks.step_figures(time, np.where(time > 1e-6, np.nan, level), 0, time[-1])
    with pytest.raises(MeasureError):
        blocks.step_figures(time, level, 0, 2 * time[-1])
    with pytest.raises(MeasureError):
        # cut off before it settles
        blocks.step_figures(time, level, 0, 200e-9)


def test_phase_window_is_the_last_complete_pulse():
    time = np.arange(0, 21e-6, 1e-9)
    phase = np.where((time % 4e-6) > 2e-6, 1.8, 0.0)
    start, stop = blocks.phase_window(time, phase, 1.8)
    assert (start, stop) == (pytest.approx(18e-6, abs=2e-9), pytest.approx(20e-6, abs=2e-9))
    # the pulse that the data cut is not complete
    cut = time < 19e-6
    start, stop = blocks.phase_window(time[cut], phase[cut], 1.8)
    assert (start, stop) == (pytest.approx(14e-6, abs=2e-9), pytest.approx(16e-6, abs=2e-9))
    with pytest.raises(MeasureError):
        blocks.phase_window(time, np.zeros_like(time), 1.8)


def search(threshold, vdd=1.8, swapped=False, reach=8e-3, clocks=12):
    """A SAR-like search on a comparator with the given threshold, sampled every 10 ns."""
    period = 3.90625e-6
    time = np.arange(0, clocks * period, 10e-9)
    strobe = np.where((time % period) > period / 2, vdd, 0.0)
    difference = np.zeros_like(time)
    decision = np.zeros_like(time)
    value, step = 0.0, reach
    for index in range(clocks):
        edge = (index + 0.5) * period
        difference[(time >= edge - period / 2) & (time < edge + period / 2)] = value
        high = (value > threshold) != swapped
        decision[(time >= edge + 1e-9) & (time < edge + period + 1e-9)] = vdd if high else 0.0
        value += -step if value > threshold else step
        step /= 2
    return time, strobe, difference, decision


def test_comparator_threshold_is_bracketed():
    time, strobe, difference, decision = search(1.234e-3)
    threshold, bracket = blocks.comparator_threshold(time, strobe, difference, decision, 1.8)
    assert abs(threshold - 1.234e-3) <= bracket / 2
    assert bracket < 20e-6
    time, strobe, difference, decision = search(-3.5e-3)
    threshold, bracket = blocks.comparator_threshold(time, strobe, difference, decision, 1.8)
    assert abs(threshold + 3.5e-3) <= bracket / 2


def test_comparator_threshold_fails_when_not_bracketed():
    # out of reach: every decision has one sign
    with pytest.raises(MeasureError):
        blocks.comparator_threshold(*search(30e-3), 1.8)
    # decision read with the wrong sign
    with pytest.raises(MeasureError):
        blocks.comparator_threshold(*search(1e-3, swapped=True), 1.8)


def soft_transfer(vdd, offset=0.3e-3, gain=1e4, limit=1.5):
    """The sweep deck's staircase applied to an OTA in unity feedback whose level is
    limit x / sqrt(1 + x^2), x = gain (input - offset) / limit."""
    levels, _, length = blocks.staircase(vdd)
    time = np.linspace(0, length, 16001)
    target = levels[np.minimum((time // blocks.PLATEAU).astype(int), levels.size - 1)]
    # lev - level = input, solved for level by bisection
    low, high = np.full_like(time, -limit), np.full_like(time, limit)
    for _ in range(80):
        middle = (low + high) / 2
        x = gain * (target - middle - offset) / limit
        excess = middle - limit * x / np.sqrt(1 + x ** 2)
        low, high = np.where(excess > 0, low, middle), np.where(excess > 0, middle, high)
    level = (low + high) / 2
    return time, level, target - level, levels.size


def test_dc_transfer_of_a_soft_limiter():
    time, level, inputs, count = soft_transfer(1.8)
    ends = blocks.plateau_ends(time, level, count)
    reads = blocks.plateau_ends(time, inputs, count)
    gain = blocks.dc_transfer(ends, reads)
    expected = 1e4 * (1 - (ends / 1.5) ** 2) ** 1.5
    middle = np.abs(ends) < 1.0
    assert gain[middle] == pytest.approx(expected[middle], rel=0.02)
    assert np.all(gain > 0)
    assert blocks.offset_at_zero(ends, reads) == pytest.approx(0.3e-3, abs=1e-9)


def test_dc_transfer_fails_on_bad_sweeps():
    time, level, inputs, count = soft_transfer(1.8)
    ends = blocks.plateau_ends(time, level, count)
    reads = blocks.plateau_ends(time, inputs, count)
    with pytest.raises(MeasureError):
        blocks.dc_transfer(ends, -reads)
    with pytest.raises(MeasureError):
        blocks.dc_transfer(ends[:10], reads)
    with pytest.raises(MeasureError):
        blocks.offset_at_zero(ends[ends > 0.1], reads[ends > 0.1])
    with pytest.raises(MeasureError):
        blocks.plateau_ends(time[: time.size // 2], level[: time.size // 2], count)


def test_staircase_spans_the_swing():
    levels, text, length = blocks.staircase(1.62)
    assert levels[0] == pytest.approx(-levels[-1])
    assert np.diff(levels) == pytest.approx(np.full(levels.size - 1, 0.04))
    assert 0.9 * 1.62 - 0.04 < levels[-1] <= 0.9 * 1.62
    points = np.array(text.split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(points[:, 0]) > 0)
    assert points[-1, 0] == pytest.approx(length)


def test_settled_difference_averages_the_ripple():
    time = np.linspace(0, 8e-6, 8001)
    first = 0.67 + 3e-3 * np.sin(2 * np.pi * time / 3.90625e-6)
    second = np.full_like(time, 0.9)
    assert blocks.settled_difference(time, first, second, 0, 3.90625e-6) == pytest.approx(-0.23, abs=1e-5)
    with pytest.raises(MeasureError):
        blocks.settled_difference(time, first, second, 6e-6, 10e-6)


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        read_table(CASES / "blocks_garbled.dat")


def test_failed_runs_are_recognised():
    for log in ("Error: unknown parameter on .tran - ignored", "tran simulation(s) aborted",
                "doAnalyses: TRAN:  Timestep too small; time = 1e-06"):
        assert blocks.FAILED.search("Circuit: x\n" + log + "\n")
    assert not blocks.FAILED.search("Warning: singular matrix:  check node thr\nNote: Dynamic gmin stepping completed\n")


def test_deck_without_its_placeholder_fails(tmp_path):
    (tmp_path / "benches" / "blocks").mkdir(parents=True)
    (tmp_path / "benches" / "blocks" / "deck.sp").write_text("title\n.include HEADER\n.end\n")
    assert ".include models.spice" in blocks._render(tmp_path, "deck", {"HEADER": "models.spice"})
    with pytest.raises(blocks.BlockError):
        blocks._render(tmp_path, "deck", {"HEADER": "models.spice", "NETLIST": "cells.spice"})


def test_trim_code_out_of_range_fails(tmp_path):
    with pytest.raises(ValueError):
        blocks.simulate(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 64)


def test_step_figures_of_a_step_that_overshoots():
    # slewing past the final value by 3% of the swing, then an exponential return with tau
    time = np.arange(0, 1.9e-6, 0.5e-9)
    rate, tau, final, over = 4e6, 40e-9, 0.55, 0.03 * 0.4
    level = np.full_like(time, 0.15)
    knee = 25e-9 + (final + over - 0.15) / rate
    slewing = (time >= 25e-9) & (time < knee)
    level[slewing] = 0.15 + rate * (time[slewing] - 25e-9)
    level[time >= knee] = final + over * np.exp(-(time[time >= knee] - knee) / tau)
    found_rate, found_tau = blocks.step_figures(time, level, 5e-9, time[-1])
    assert found_rate == pytest.approx(rate, rel=0.01)
    assert found_tau == pytest.approx(tau, rel=0.03)


ROOT = Path(__file__).parent.parent
PORTS = ("vdd vss inp inn vrefp vrefn vcmi xp xn outp outn s1 s1d s1db s2 s2d s2db "
         "dacp dacpb dacn dacnb cal ota_reset int_reset")


def ideal_integrator(folder, sampled=(4e-12, 4e-12), integrating=(4e-12, 4e-12), parasitic=0.2e-12):
    """Header and an integrator1 of ideal capacitors, wired as caps.sp sees each phase.

    sampled is Cs between vcmi and each input (phase 1), integrating is Cs between each summing
    node and its reference (phase 2), with Cf of 16 pF to the output and parasitic to vss.
    """
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = folder / "integrator1.spice"
    netlist.write_text(f""".subckt integrator1 {PORTS}
Csp vcmi inp {sampled[0]}
Csn vcmi inn {sampled[1]}
Cip xn vrefp {integrating[0]}
Cin xp vrefn {integrating[1]}
Cfp xn outp 16p
Cfn xp outn 16p
Cpp xn vss {parasitic}
Cpn xp vss {parasitic}
.ends integrator1
""")
    return header, netlist


def test_integrator1_capacitors_of_ideal_capacitors(tmp_path):
    header, netlist = ideal_integrator(tmp_path)
    found = blocks.integrator1_capacitors(tmp_path, header, netlist, ROOT)
    assert found["cs1_f"] == pytest.approx(4e-12, rel=1e-4)
    assert found["cf1_f"] == pytest.approx(16e-12, rel=1e-4)
    assert found["cp1_f"] == pytest.approx(0.2e-12, rel=1e-3)


def test_integrator1_capacitors_average_the_sides(tmp_path):
    header, netlist = ideal_integrator(tmp_path, sampled=(4e-12, 4.4e-12), integrating=(4e-12, 4.4e-12))
    found = blocks.integrator1_capacitors(tmp_path, header, netlist, ROOT)
    assert found["cs1_f"] == pytest.approx(4.2e-12, rel=1e-4)
    assert found["cp1_f"] == pytest.approx(0.2e-12, rel=1e-3)


def test_integrator1_capacitors_take_cs1_from_phase_one(tmp_path):
    # what couples to the input plate only in phase 2 counts as parasitic
    header, netlist = ideal_integrator(tmp_path, integrating=(4.5e-12, 4.5e-12))
    found = blocks.integrator1_capacitors(tmp_path, header, netlist, ROOT)
    assert found["cs1_f"] == pytest.approx(4e-12, rel=1e-4)
    assert found["cp1_f"] == pytest.approx(0.7e-12, rel=1e-3)


def test_integrator1_capacitors_fail_on_a_negative_parasitic(tmp_path):
    header, netlist = ideal_integrator(tmp_path, integrating=(3e-12, 3e-12))
    with pytest.raises(blocks.BlockError, match="summing node"):
        blocks.integrator1_capacitors(tmp_path, header, netlist, ROOT)


def test_integrator1_capacitors_fail_without_the_block(tmp_path):
    header, netlist = ideal_integrator(tmp_path)
    netlist.write_text("* no subcircuit here\n")
    with pytest.raises(blocks.BlockError):
        blocks.integrator1_capacitors(tmp_path, header, netlist, ROOT)
