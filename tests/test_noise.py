import numpy as np
import pytest

from kauvet import noise


def test_white_band_power():
    frequency = np.geomspace(0.1, 1e6, 300)
    psd = np.full_like(frequency, 1e-16)
    assert noise.band_power(frequency, psd, 0.5, 250) == pytest.approx(1e-16 * 249.5, rel=1e-3, abs=0)


def test_flicker_band_power():
    frequency = np.geomspace(0.1, 1e6, 300)
    psd = 1e-12 / frequency
    assert noise.band_power(frequency, psd, 0.5, 250) == pytest.approx(1e-12 * np.log(500), rel=1e-3, abs=0)


def test_band_outside_spectrum_fails():
    frequency = np.geomspace(1, 1e6, 300)
    with pytest.raises(ValueError):
        noise.band_power(frequency, np.full_like(frequency, 1e-16), 0.5, 250)
    with pytest.raises(ValueError):
        noise.band_power(frequency, np.full_like(frequency, -1e-16), 1, 250)


def test_noise_bandwidth_of_one_pole():
    frequency = np.geomspace(0.1, 1e9, 400)
    gain = 2.0 / (1 + 1j * frequency / 1e6)
    assert noise.noise_bandwidth(frequency, gain, 250) == pytest.approx(np.pi / 2 * 1e6, rel=0.01, abs=0)
    slower = 2.0 / (1 + 1j * frequency / 0.5e6)
    assert noise.noise_bandwidth(frequency, slower, 250) == pytest.approx(np.pi / 4 * 1e6, rel=0.01, abs=0)


def test_noise_bandwidth_ignores_hold_and_feedthrough():
    # a low-frequency rise from the bench's holds and a feedthrough floor far above the pole
    frequency = np.geomspace(0.1, 1e9, 400)
    gain = 1.25 / (1 + 1j * frequency / 4e6) * (1 + 0.2 / (1 + frequency / 0.3)) + 0.3 * (frequency > 5e7)
    assert noise.noise_bandwidth(frequency, gain, 250) == pytest.approx(np.pi / 2 * 4e6, rel=0.02, abs=0)


def test_noise_bandwidth_fails_on_bad_response():
    frequency = np.geomspace(0.1, 1e9, 400)
    flat = np.full(frequency.shape, 1.25, dtype=complex)
    with pytest.raises(ValueError):
        noise.noise_bandwidth(frequency, flat, 250)
    gain = 2.0 / (1 + 1j * frequency / 1e6)
    with pytest.raises(ValueError):
        noise.noise_bandwidth(frequency[:10], gain, 250)
    with pytest.raises(ValueError):
        noise.noise_bandwidth(frequency[::-1], gain[::-1], 250)
    with pytest.raises(ValueError):
        noise.noise_bandwidth(frequency, gain * np.nan, 250)
    with pytest.raises(ValueError):
        noise.noise_bandwidth(frequency, gain, 1e10)


def test_ktc_of_four_picofarads():
    # 4kT/(Cs OSR) at 70 C with 4 pF and OSR 512 is about 3.0 uVrms
    assert np.sqrt(noise.ktc_power(4e-12, 70, 512)) == pytest.approx(3.04e-6, rel=0.01, abs=0)
    assert np.sqrt(noise.ktc_power(2e-12, 70, 512)) == pytest.approx(3.04e-6 * np.sqrt(2), rel=0.01, abs=0)
    with pytest.raises(ValueError):
        noise.ktc_power(0, 27, 512)


def test_estimate_adds_its_parts():
    frequency = np.geomspace(0.1, 1e9, 2000)
    psd = 1e-16 * (1 + 100 / frequency)
    gain = 1 / (1 + 1j * frequency / 1e6)
    total, parts = noise.inband_estimate(frequency, psd, gain, 4e-12, 27, 256e3, 0.5, 250)
    assert parts["folded"] == pytest.approx(1e-16 * 249.5 * (np.pi / 2 * 1e6) / 128e3, rel=0.02, abs=0)
    assert total ** 2 == pytest.approx(sum(parts.values()), rel=1e-9, abs=0)


PFET = "msky130_fd_pr__pfet_01v8"
NFET = "msky130_fd_pr__nfet_01v8"
OTA1 = {
    "xm1_1": ("sky130_fd_pr__pfet_01v8", ("foldn", "g1", "tail", "tail")),
    "xm2_1": ("sky130_fd_pr__pfet_01v8", ("foldp", "g2", "tail", "tail")),
    "xm3": ("sky130_fd_pr__pfet_01v8", ("tail", "cmc", "vdd", "vdd")),
    "xc1": ("sky130_fd_pr__cap_mim_m3_1", ("outp", "vss")),
}


def noise_plot(frequency, gain, flicker=1e-12, white=1e-16, switch=4e-17, changes=None):
    """A noise1 plot: a pure 1/f pair device inside the choppers, a white tail outside and a
    white integrator switch, each with two generators, as output densities through gain."""
    squared = np.abs(gain) ** 2
    inputs = {f"m.xota1.xm1_1.{PFET}": flicker / frequency,
              f"m.xota1.xm2_1.{PFET}": np.zeros_like(frequency),
              f"m.xota1.xm3.{PFET}": np.full_like(frequency, white),
              f"m.xint1.xm1p.{NFET}": np.full_like(frequency, switch)}
    vectors = {"frequency": frequency}
    for element, density in inputs.items():
        vectors[f"onoise.{element}"] = density * squared
        vectors[f"onoise.{element}.id"] = 0.25 * density * squared
        vectors[f"onoise.{element}.1overf"] = 0.75 * density * squared
    vectors["onoise_spectrum"] = sum(density for density in inputs.values()) * squared
    vectors.update(changes or {})
    return vectors


def test_chopped_density_of_the_pair_alone():
    frequency = np.geomspace(0.1, 1e9, 400)
    gain = 2.0 / (1 + 1j * frequency / 1e6)
    chopped = noise.chopped_density(noise_plot(frequency, gain), gain, OTA1)
    assert chopped == pytest.approx(1e-12 / frequency, rel=1e-9, abs=0)


def test_chopped_band_power_moves_the_flicker_to_half_the_clock():
    # in band: the white parts over 249.5 Hz, and the pair's 1e-12/f read at 128 kHz
    frequency = np.geomspace(0.1, 1e9, 400)
    gain = 2.0 / (1 + 1j * frequency / 1e6)
    vectors = noise_plot(frequency, gain)
    psd = vectors["onoise_spectrum"] / np.abs(gain) ** 2
    chopped = noise.chopped_density(vectors, gain, OTA1)
    found = noise.chopped_band_power(frequency, psd, chopped, 256e3, 0.5, 250)
    assert found == pytest.approx((1e-16 + 4e-17 + 1e-12 / 128e3) * 249.5, rel=1e-3, abs=0)
    unchopped = noise.band_power(frequency, psd, 0.5, 250)
    assert unchopped == pytest.approx((1e-16 + 4e-17) * 249.5 + 1e-12 * np.log(500), rel=1e-3, abs=0)


def test_chopped_estimate_keeps_folded_and_ktc():
    frequency = np.geomspace(0.1, 1e9, 2000)
    gain = 1 / (1 + 1j * frequency / 1e6)
    vectors = noise_plot(frequency, gain)
    psd = vectors["onoise_spectrum"] / np.abs(gain) ** 2
    chopped = noise.chopped_density(vectors, gain, OTA1)
    _, plain = noise.inband_estimate(frequency, psd, gain, 4e-12, 27, 256e3, 0.5, 250)
    total, parts = noise.inband_estimate(frequency, psd, gain, 4e-12, 27, 256e3, 0.5, 250, chopped=chopped)
    assert parts["folded"] == plain["folded"] and parts["ktc"] == plain["ktc"]
    assert parts["direct"] < plain["direct"] / 20
    assert total ** 2 == pytest.approx(sum(parts.values()), rel=1e-9, abs=0)


@pytest.mark.parametrize("element, name", [(f"m.xota1.xm99.{NFET}", "xm99"), (f"m.xota1.x7.{NFET}", "x7")])
def test_device_unknown_to_the_netlist_fails(element, name):
    frequency = np.geomspace(0.1, 1e9, 50)
    gain = np.full(frequency.shape, 2.0, dtype=complex)
    vectors = noise_plot(frequency, gain)
    vectors[f"onoise.{element}"] = np.full_like(frequency, 1e-20)
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] + 1e-20
    with pytest.raises(ValueError, match=name):
        noise.chopped_density(vectors, gain, OTA1)


def test_device_without_noise_fails():
    frequency = np.geomspace(0.1, 1e9, 50)
    gain = np.full(frequency.shape, 2.0, dtype=complex)
    vectors = noise_plot(frequency, gain)
    for suffix in ("", ".id", ".1overf"):
        del vectors[f"onoise.m.xota1.xm2_1.{PFET}{suffix}"]
    with pytest.raises(ValueError, match="xm2_1"):
        noise.chopped_density(vectors, gain, OTA1)
    without_gate = dict(OTA1, xm70=("sky130_fd_pr__nfet_01v8", ("g1", "cha", "inp", "vss")))
    with pytest.raises(ValueError, match="xm70"):
        noise.chopped_density(noise_plot(frequency, gain), gain, without_gate)


def test_netlist_without_the_chopper_fails():
    frequency = np.geomspace(0.1, 1e9, 50)
    gain = np.full(frequency.shape, 2.0, dtype=complex)
    unchopped = {name: (model, tuple("inp" if net == "g1" else net for net in nets))
                 for name, (model, nets) in OTA1.items()}
    with pytest.raises(ValueError, match="g1"):
        noise.chopped_density(noise_plot(frequency, gain), gain, unchopped)


@pytest.mark.parametrize("changes", [
    {"onoise_spectrum": None},
    {f"onoise.m.xota1.xm3.{PFET}": np.full(50, np.nan)},
    {f"onoise.m.xota1.xm3.{PFET}": np.full(49, 4e-16)},
    {f"onoise.m.xota1.xm3.{PFET}": np.full(50, -4e-16)},
    {f"onoise.m.xota1.xm3.{PFET}": np.full(50, 8e-16)},
    {"onoisexm5": np.full(50, 1e-20)},
])
def test_garbled_noise_plot_fails(changes):
    frequency = np.geomspace(0.1, 1e9, 50)
    gain = np.full(frequency.shape, 2.0, dtype=complex)
    vectors = noise_plot(frequency, gain, changes=changes)
    vectors = {name: value for name, value in vectors.items() if value is not None}
    with pytest.raises(ValueError):
        noise.chopped_density(vectors, gain, OTA1)


def test_noise_plot_without_devices_or_gain_fails():
    frequency = np.geomspace(0.1, 1e9, 50)
    gain = np.full(frequency.shape, 2.0, dtype=complex)
    vectors = noise_plot(frequency, gain)
    totals_only = {"frequency": frequency, "onoise_spectrum": vectors["onoise_spectrum"]}
    with pytest.raises(ValueError, match="pts_per_summary"):
        noise.chopped_density(totals_only, gain, OTA1)
    with pytest.raises(ValueError, match="gain"):
        noise.chopped_density(vectors, gain[:-1], OTA1)
    with pytest.raises(ValueError, match="gain"):
        noise.chopped_density(vectors, gain * 0, OTA1)


def test_chopped_part_above_the_total_fails():
    frequency = np.geomspace(0.1, 1e9, 300)
    psd = np.full_like(frequency, 1e-16)
    with pytest.raises(ValueError, match="exceeds"):
        noise.chopped_band_power(frequency, psd, 2 * psd, 256e3, 0.5, 250)
    with pytest.raises(ValueError):
        noise.chopped_band_power(frequency, psd, psd[:-1], 256e3, 0.5, 250)
