import numpy as np
import pytest

from kauvet import noise


def test_white_band_power():
    frequency = np.geomspace(0.1, 1e6, 300)
    psd = np.full_like(frequency, 1e-16)
    assert noise.band_power(frequency, psd, 0.5, 250) == pytest.approx(1e-16 * 249.5, rel=1e-3)


def test_flicker_band_power():
    frequency = np.geomspace(0.1, 1e6, 300)
    psd = 1e-12 / frequency
    assert noise.band_power(frequency, psd, 0.5, 250) == pytest.approx(1e-12 * np.log(500), rel=1e-3)


def test_band_outside_spectrum_fails():
    frequency = np.geomspace(1, 1e6, 300)
    with pytest.raises(ValueError):
        noise.band_power(frequency, np.full_like(frequency, 1e-16), 0.5, 250)
    with pytest.raises(ValueError):
        noise.band_power(frequency, np.full_like(frequency, -1e-16), 1, 250)


def test_noise_bandwidth_of_one_pole():
    frequency = np.geomspace(0.1, 1e9, 400)
    gain = 2.0 / (1 + 1j * frequency / 1e6)
    assert noise.noise_bandwidth(frequency, gain, 250) == pytest.approx(np.pi / 2 * 1e6, rel=0.01)
    slower = 2.0 / (1 + 1j * frequency / 0.5e6)
    assert noise.noise_bandwidth(frequency, slower, 250) == pytest.approx(np.pi / 4 * 1e6, rel=0.01)


def test_noise_bandwidth_ignores_hold_and_feedthrough():
    # a low-frequency rise from the bench's holds and a feedthrough floor far above the pole
    frequency = np.geomspace(0.1, 1e9, 400)
    gain = 1.25 / (1 + 1j * frequency / 4e6) * (1 + 0.2 / (1 + frequency / 0.3)) + 0.3 * (frequency > 5e7)
    assert noise.noise_bandwidth(frequency, gain, 250) == pytest.approx(np.pi / 2 * 4e6, rel=0.02)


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
    assert np.sqrt(noise.ktc_power(4e-12, 70, 512)) == pytest.approx(3.04e-6, rel=0.01)
    assert np.sqrt(noise.ktc_power(2e-12, 70, 512)) == pytest.approx(3.04e-6 * np.sqrt(2), rel=0.01)
    with pytest.raises(ValueError):
        noise.ktc_power(0, 27, 512)


def test_estimate_adds_its_parts():
    frequency = np.geomspace(0.1, 1e9, 2000)
    psd = 1e-16 * (1 + 100 / frequency)
    gain = 1 / (1 + 1j * frequency / 1e6)
    total, parts = noise.inband_estimate(frequency, psd, gain, 4e-12, 27, 256e3, 0.5, 250)
    assert parts["folded"] == pytest.approx(1e-16 * 249.5 * (np.pi / 2 * 1e6) / 128e3, rel=0.02)
    assert total ** 2 == pytest.approx(sum(parts.values()), rel=1e-9)
