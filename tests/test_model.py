import math
from pathlib import Path

import numpy as np
import pytest

from kauvet import model
from kauvet.spectrum import windowed_power
from kauvet.model import Chopped, ModelError, Parameters, VREF

CASES = Path(__file__).parent / "cases"


def block_figures(**changes):
    """Block figures of a plausible corner: flat gains, fast settling, no offsets."""
    levels = list(np.linspace(-1.0, 1.0, 41))
    frequency = list(np.geomspace(0.1, 1e8, 91))
    psd = [1e-16 + 1e-12 / f for f in frequency]
    figures = {
        "cs1_f": 4e-12, "cf1_f": 16e-12, "cp1_f": 0.2e-12, "cs2_f": 0.5e-12, "cd2_f": 0.25e-12, "cf2_f": 1e-12,
        "ota1_level_v": levels, "ota1_gain": [3000.0] * 41,
        "ota2_level_v": levels, "ota2_gain": [1000.0] * 41,
        "ota1_slew_v_per_s": 2e6, "ota1_tau_s": 80e-9, "ota2_slew_v_per_s": 1e6, "ota2_tau_s": 120e-9,
        "ota1_offset_v": 0.0, "ota2_offset_v": 0.0, "comparator_offset_v": 0.0,
        "ota1_noise_hz": frequency, "ota1_noise_v2_hz": psd, "ota1_noise_bandwidth_hz": 2e6,
        "ota2_noise_hz": frequency, "ota2_noise_v2_hz": psd, "ota2_noise_bandwidth_hz": 1e6,
        "ota1_offset_b_v": 0.0, "ota1_chopped_noise_v2_hz": [0.8 * value for value in psd],
    }
    figures.update(changes)
    return figures


def test_ideal_loop_shapes_its_error_by_second_difference():
    params = Parameters.ideal()
    cycles = 3000
    vin = 0.3 * np.sin(2 * np.pi * np.arange(cycles) / 700)
    bits, out1, out2 = model.run(params, vin, cycles)
    error = bits - out2 / (0.25 * 0.5 * VREF)
    shaped = error[2:] - 2 * error[1:-1] + error[:-2]
    assert np.allclose(bits[2:], vin[:-2] / VREF + shaped, atol=1e-9)


@pytest.mark.parametrize("vin", [0.4, -0.4, 0.0, 0.123])
def test_ideal_mean_is_input_over_vref(vin):
    bits = model.simulate(Parameters.ideal(), vin, 8192)
    assert np.mean(bits) * VREF == pytest.approx(vin, abs=0.5e-3)


def test_gain_lowered_by_four_raises_leak_by_four():
    levels, a = np.array([-1.0, 0.0, 1.0]), 0.25
    high = model.Integrator(a, 0.0, 1.0, levels, np.full(3, 2000.0), 1e12, 1e-15, 0.0)
    low = model.Integrator(a, 0.0, 1.0, levels, np.full(3, 500.0), 1e12, 1e-15, 0.0)
    leak = lambda integrator: 1 - integrator.step(0.2, 0.0) / 0.2
    assert leak(high) == pytest.approx(a / (2000 + 1 + a), rel=1e-3)
    assert leak(low) / leak(high) == pytest.approx(4.0, rel=2e-3)
    assert low.leak() / high.leak() == pytest.approx(4.0, rel=2e-3)


def test_leak_grows_where_gain_falls():
    levels = np.linspace(-1, 1, 21)
    gains = 3000 * np.exp(-(levels / 0.5) ** 4)
    integrator = model.Integrator(0.25, 0.0, 1.0, levels, gains, 1e12, 1e-15, 0.0)
    assert integrator.leak(0.8) > 5 * integrator.leak(0.0)
    step_out = lambda level: 1 - integrator.step(level, 0.0) / level
    assert step_out(0.8) > 5 * step_out(0.05)


def test_leak_counts_the_dac_capacitor():
    # Cs = Cd = 1, Cf = 2, A = 100: Ctotal/Cf = 1, so 1 - p = 1/(100 + 1 + 1)
    integrator = model.Integrator(1.0, 1.0, 2.0, [-1, 0, 1], [100.0] * 3, 1e12, 1e-15, 0.0)
    assert integrator.leak() == pytest.approx(1 / 102, rel=1e-9)
    assert integrator.leak(0.5) == pytest.approx(1 / 102, rel=1e-9)
    assert 1 - integrator.step(0.2, 0.0) / 0.2 == pytest.approx(1 / 102, rel=1e-6)
    assert 1 - integrator.step(-0.4, 0.0) / -0.4 == pytest.approx(1 / 102, rel=1e-6)


def test_leak_counts_the_parasitic_capacitance():
    # Cs = 1, Cp = 1, Cf = 2, A = 100: the same leak as a DAC capacitor of 1
    integrator = model.Integrator(1.0, 0.0, 2.0, [-1, 0, 1], [100.0] * 3, 1e12, 1e-15, 0.0, "ota1", 1.0)
    assert integrator.leak() == pytest.approx(1 / 102, rel=1e-9)
    assert 1 - integrator.step(0.2, 0.0) / 0.2 == pytest.approx(1 / 102, rel=1e-6)
    # the charge still moves the output by q/Cf
    assert integrator.step(0.0, 0.2) == pytest.approx(0.1 * 100 / 102, rel=1e-6)


def test_block_figures_carry_the_parasitic_capacitance():
    params = Parameters.from_blocks(block_figures(cp1_f=0.8e-12), 27.0)
    assert params.first.parasitic_f == 0.8e-12
    assert params.second.parasitic_f == 0.0
    # Ctotal/Cf = 4.8/16 = 0.3 at a gain of 3000
    assert params.first.leak() == pytest.approx(0.3 / 3001.3, rel=1e-3)


@pytest.mark.parametrize("level", [-0.8234, -0.3123, 0.0173, 0.4321, 0.7712])
def test_leak_is_the_slope_of_the_step(level):
    levels = np.linspace(-1, 1, 21)
    gains = 3000 * np.exp(-(levels / 0.5) ** 4)
    integrator = model.Integrator(0.5, 0.25, 1.0, levels, gains, 1e12, 1e-15, 0.0)
    h = 1e-5
    slope = (integrator.step(level + h, 0.0) - integrator.step(level - h, 0.0)) / (2 * h)
    assert integrator.leak(level) == pytest.approx(1 - slope, rel=1e-6)


def test_step_moves_by_the_charge_ratio():
    integrator = model.Integrator(4e-12, 0.0, 16e-12, [-1, 0, 1], [1e9, 1e9, 1e9], 1e12, 1e-15, 0.0)
    assert integrator.step(0.1, 4e-12 * 0.2) == pytest.approx(0.15, abs=1e-7)
    assert integrator.step(0.1, -4e-12 * 0.2) == pytest.approx(0.05, abs=1e-7)


def test_settling_error_slew_then_pole():
    integrator = model.Integrator(1.0, 0.0, 1.0, [-1, 0, 1], [1e9] * 3, 0.1e6, 100e-9, 0.0)
    # slewing all of phase 2: 0.1 V/us for 1.85 us
    assert integrator.settling_error(0.4) == pytest.approx(0.4 - 0.185, rel=1e-9)
    assert integrator.settling_error(-0.4) == pytest.approx(-(0.4 - 0.185), rel=1e-9)
    # within slew times tau: one pole from the start
    assert integrator.settling_error(5e-3) == pytest.approx(5e-3 * math.exp(-18.5), rel=1e-9)
    # slewing for 0.9 us, then settling for 0.95 us from 10 mV
    assert integrator.settling_error(0.1) == pytest.approx(0.01 * math.exp(-9.5), rel=1e-6)


def test_first_offset_shifts_the_mean_by_its_negative():
    params = Parameters.from_blocks(block_figures(ota1_offset_v=5e-3), 27.0)
    bits = model.simulate(params, 0.2, 16384)
    assert np.mean(bits) * VREF == pytest.approx(0.2 - 5e-3, abs=0.3e-3)


def test_block_figures_give_a_working_loop():
    params = Parameters.from_blocks(block_figures(), 27.0)
    assert params.first.sample_f / params.first.feedback_f == pytest.approx(0.25)
    bits = model.simulate(params, -0.4, 8192)
    assert np.mean(bits) * VREF == pytest.approx(-0.4, abs=1e-3)


@pytest.mark.parametrize("name", ["cs1_f", "cp1_f", "ota1_gain", "ota2_tau_s", "comparator_offset_v", "ota1_noise_hz"])
def test_missing_block_figure_fails(name):
    figures = block_figures()
    del figures[name]
    with pytest.raises(ModelError, match=name):
        Parameters.from_blocks(figures, 27.0)


@pytest.mark.parametrize("changes", [
    {"ota1_slew_v_per_s": "fast"},
    {"ota1_tau_s": float("nan")},
    {"cf1_f": -16e-12},
    {"cp1_f": -0.2e-12},
    {"cp1_f": "none"},
    {"ota2_gain": [1000.0] * 40},
    {"ota1_gain": [3000.0] * 40 + [0.0]},
    {"ota1_level_v": list(np.linspace(0.1, 1.0, 41))},
])
def test_garbled_block_figure_fails(changes):
    with pytest.raises(ModelError):
        Parameters.from_blocks(block_figures(**changes), 27.0)


def spectrum(**changes):
    """OTA1's noise density of block_figures with some points changed."""
    psd = [1e-16 + 1e-12 / f for f in np.geomspace(0.1, 1e8, 91)]
    for index, value in changes.items():
        psd[int(index[1:])] = value
    return psd


@pytest.mark.parametrize("name, changes", [
    ("ota1_noise_v2_hz", {"ota1_noise_v2_hz": [0.0] * 91}),
    ("ota1_noise_v2_hz", {"ota1_noise_v2_hz": spectrum(p60=-1e-15)}),
    ("ota1_noise_v2_hz", {"ota1_noise_v2_hz": spectrum(p0=0.0)}),
    ("ota2_noise_v2_hz", {"ota2_noise_v2_hz": spectrum(p45=float("nan"))}),
    ("ota2_noise_v2_hz", {"ota2_noise_v2_hz": spectrum(p90=float("inf"))}),
    ("ota1_noise_v2_hz", {"ota1_noise_v2_hz": spectrum()[:90]}),
    ("ota1_noise_hz", {"ota1_noise_hz": list(np.geomspace(0.1, 1e8, 91)[[0, 2, 1] + list(range(3, 91))])}),
    ("ota1_noise_hz", {"ota1_noise_hz": [0.0] + list(np.geomspace(0.1, 1e8, 91)[1:])}),
    ("ota2_noise_hz", {"ota2_noise_hz": list(np.geomspace(0.1, 1e8, 91)[::-1])}),
    ("ota1_noise_hz", {"ota1_noise_hz": list(np.geomspace(0.1, 5e3, 91))}),
    ("ota2_noise_bandwidth_hz", {"ota2_noise_bandwidth_hz": float("inf")}),
    ("ota1_gain", {"ota1_gain": [3000.0] * 20 + [float("nan")] + [3000.0] * 20}),
    ("ota2_gain", {"ota2_gain": [1000.0] * 40 + [-1.0]}),
    ("ota2_level_v", {"ota2_level_v": list(np.linspace(-1.0, 1.0, 40)) + [float("inf")]}),
    ("ota1_level_v", {"ota1_level_v": [0.0] + list(np.linspace(-1.0, 1.0, 41)[1:])}),
    ("ota1_offset_v", {"ota1_offset_v": float("-inf")}),
    ("ota2_slew_v_per_s", {"ota2_slew_v_per_s": float("inf")}),
    ("comparator_offset_v", {"comparator_offset_v": float("nan")}),
])
def test_bad_block_table_or_figure_is_named(name, changes):
    with pytest.raises(ModelError, match=name):
        Parameters.from_blocks(block_figures(**changes), 27.0)


@pytest.mark.parametrize("temperature", [float("nan"), float("inf"), -273.15, -300.0, "warm", None])
def test_bad_temperature_fails(temperature):
    with pytest.raises(ModelError, match="temperature_c"):
        Parameters.from_blocks(block_figures(), temperature)


def test_parameters_built_directly_check_their_noise_and_temperature():
    params = Parameters.from_blocks(block_figures(), 27.0)
    frequency, psd, bandwidth = params.noise["ota1"]
    with pytest.raises(ModelError, match="ota1_noise_v2_hz"):
        Parameters(params.first, params.second, 0.0, 27.0,
                   {"ota1": (frequency, np.zeros_like(psd), bandwidth), "ota2": params.noise["ota2"]})
    with pytest.raises(ModelError, match="temperature_c"):
        Parameters(params.first, params.second, 0.0, float("nan"), params.noise)
    with pytest.raises(ModelError, match="noise figures for ota1"):
        model.simulate(Parameters.ideal(), 0.1, 64, noise=True)


@pytest.mark.parametrize("changes", [
    {"gain": [1e3, float("nan"), 1e3]},
    {"level_v": [-1.0, float("nan"), 1.0]},
    {"tau_s": float("nan")},
    {"slew_v_per_s": float("inf")},
    {"offset_v": float("nan")},
    {"dac_f": float("nan")},
    {"feedback_f": float("inf")},
])
def test_integrator_rejects_values_that_are_not_finite(changes):
    figures = dict(sample_f=1.0, dac_f=0.5, feedback_f=2.0, level_v=[-1.0, 0.0, 1.0], gain=[1e3] * 3,
                   slew_v_per_s=1e12, tau_s=1e-15, offset_v=0.0, stage="ota2")
    figures.update(changes)
    with pytest.raises(ModelError, match="ota2"):
        model.Integrator(**figures)


@pytest.mark.parametrize("vin", [
    np.where(np.arange(400) == 100, np.nan, 0.1),
    np.where(np.arange(400) == 100, np.inf, 0.1),
    float("nan"),
    float("-inf"),
])
def test_input_that_is_not_finite_fails(vin):
    params = Parameters.from_blocks(block_figures(), 27.0)
    for noise in (False, True):
        with pytest.raises(ModelError, match="vin is not finite at clock"):
            model.simulate(params, vin, 400, noise=noise)


def test_input_of_the_wrong_length_fails():
    with pytest.raises(ModelError, match="vin holds 399 values for 400 clocks"):
        model.simulate(Parameters.ideal(), np.zeros(399), 400)


def test_flicker_sequence_carries_its_band_power():
    rng = np.random.default_rng(7)
    frequency = np.geomspace(0.1, 1e8, 91)
    floor, corner = 1e-16, 1e-12
    psd = floor + corner / frequency
    count = 2 ** 16
    low, high = model.FS / count, model.FS / 2
    powers = [np.var(model.flicker_sequence(frequency, psd, floor, count, rng)) for _ in range(20)]
    assert np.mean(powers) == pytest.approx(corner * math.log(high / low), rel=0.1)


def test_noise_of_the_first_stage_matches_kt_over_c_and_floor():
    params = Parameters.from_blocks(block_figures(), 27.0)
    e1, inside, _ = model.noise_sequences(params, 2 ** 16, seed=3)
    assert not inside.any()
    kelvin = 300.15
    white = 4 * 1.380649e-23 * kelvin / 4e-12 + 1e-16 * 2e6
    high = e1 - np.convolve(e1, np.ones(64) / 64, mode="same")
    assert np.var(high[100:-100]) == pytest.approx(white * 63 / 64, rel=0.1)


def test_noise_is_seeded():
    params = Parameters.from_blocks(block_figures(), 27.0)
    first = model.simulate(params, 0.1, 4096, noise=True, seed=5)
    again = model.simulate(params, 0.1, 4096, noise=True, seed=5)
    other = model.simulate(params, 0.1, 4096, noise=True, seed=6)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def spectrum_of_ota1(scale):
    """OTA1's density of block_figures times scale."""
    return [scale * (1e-16 + 1e-12 / f) for f in np.geomspace(0.1, 1e8, 91)]


def test_unchopped_bits_are_those_before_the_chopper():
    # written by the model of the commit before the chopper, with the same figures and seed, and
    # without a parasitic capacitance at the summing node, which that model did not have
    params = Parameters.from_blocks(block_figures(ota1_offset_v=2e-4, ota2_offset_v=1e-3, comparator_offset_v=3e-3,
                                                  ota1_offset_b_v=-4e-4, cp1_f=0.0), 27.0)
    vin = 0.5 * np.sin(2 * np.pi * 37 * np.arange(4096) / 4096)
    bits = model.simulate(params, vin, 4096, noise=True, seed=9)
    before = (CASES / "model_bits_unchopped.txt").read_text().strip()
    assert "".join("1" if bit > 0 else "0" for bit in bits) == before
    assert np.array_equal(model.simulate(params, vin, 4096, noise=True, seed=9, chop=False), bits)
    assert not np.array_equal(model.simulate(params, vin, 4096, noise=True, seed=9, chop=True), bits)


def test_chopper_alternates_from_state_a():
    assert list(model.chopper_sign(5, True)) == [1, -1, 1, -1, 1]
    assert list(model.chopper_sign(5, False)) == [1] * 5


@pytest.mark.parametrize("state_a, state_b", [(5e-3, -3e-3), (-3e-3, 5e-3)])
def test_chopped_offset_leaves_the_outside_part(state_a, state_b):
    # offsets held in states A and B: i + o and -i + o; chopped, only o = (A + B)/2 stays
    params = Parameters.from_blocks(block_figures(ota1_offset_v=state_a, ota1_offset_b_v=state_b), 27.0)
    unchopped = np.mean(model.simulate(params, 0.2, 16384)) * VREF
    chopped = np.mean(model.simulate(params, 0.2, 16384, chop=True)) * VREF
    assert unchopped == pytest.approx(0.2 - state_a, abs=0.2e-3)
    assert chopped == pytest.approx(0.2 - (state_a + state_b) / 2, abs=0.2e-3)


def test_chopping_moves_flicker_out_of_the_band():
    # OTA1's whole noise is a pure 1/f of the chopped devices, and with its noise bandwidth at
    # fs/2 the model's sampled sequence keeps exactly that density up to fs/2
    corner = 5e-7
    frequency = np.geomspace(0.1, 1e8, 91)
    flicker = corner / frequency
    ideal = Parameters.ideal()
    noise = {"ota1": (frequency, flicker, model.FS / 2), "ota2": (frequency, np.full(91, 1e-40), 1.0)}
    params = Parameters(ideal.first, ideal.second, 0.0, 27.0, noise, Chopped(0.0, flicker))

    count, low, high = 2 ** 18, 20.0, 250.0
    bins = np.arange(count // 2 + 1) * model.FS / count
    band = (bins >= low) & (bins <= high)
    powers = {}
    for chop in (False, True):
        bits = model.simulate(params, 0.1, count, noise=True, seed=4, chop=chop)
        powers[chop] = windowed_power(bits * VREF)[band].sum()

    # in band against fs/2 less the band: K ln(high/low) over K ln((fs/2 - low)/(fs/2 - high))
    half = model.FS / 2
    expected = math.log(high / low) / math.log((half - low) / (half - high))
    assert expected == pytest.approx(1406, rel=0.01)
    # within 35%, which leaves room for the spread of 235 bins and catches a factor of 2
    assert powers[False] / powers[True] == pytest.approx(expected, rel=0.35, abs=0)


@pytest.mark.parametrize("changes, name", [
    ({"ota1_offset_b_v": None}, "ota1_offset_b_v"),
    ({"ota1_chopped_noise_v2_hz": None}, "ota1_chopped_noise_v2_hz"),
    ({"ota1_offset_b_v": float("nan")}, "ota1_offset_b_v"),
    ({"ota1_offset_b_v": "low"}, "ota1_offset_b_v"),
    ({"ota1_chopped_noise_v2_hz": spectrum_of_ota1(0.8)[:90]}, "ota1_chopped_noise_v2_hz"),
    ({"ota1_chopped_noise_v2_hz": spectrum_of_ota1(1.1)}, "ota1_chopped_noise_v2_hz"),
    ({"ota1_chopped_noise_v2_hz": spectrum_of_ota1(-0.1)}, "ota1_chopped_noise_v2_hz"),
    ({"ota1_chopped_noise_v2_hz": [float("nan")] * 91}, "ota1_chopped_noise_v2_hz"),
])
def test_missing_or_garbled_chopped_part_fails(changes, name):
    figures = block_figures(**{key: value for key, value in changes.items() if value is not None})
    for key in [key for key, value in changes.items() if value is None]:
        del figures[key]
    with pytest.raises(ModelError, match=name):
        Parameters.from_blocks(figures, 27.0)


def test_chopped_run_without_its_part_fails():
    with pytest.raises(ModelError, match="chopped part"):
        model.simulate(Parameters.ideal(), 0.1, 64, chop=True)
