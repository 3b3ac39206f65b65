import numpy as np
import pytest

from kauvet import spectrum
from kauvet.measure import MeasureError

FS = 256e3
COUNT = 2 ** 14


def sine(amplitude, k, count=COUNT):
    return amplitude * np.sin(2 * np.pi * k * np.arange(count) / count + 0.3)


def test_sine_power_over_its_bins():
    power = spectrum.windowed_power(sine(0.5, 101))
    assert power[100:103].sum() == pytest.approx(0.5 ** 2 / 2, rel=1e-9)
    assert power[:99].sum() < 1e-20


def test_known_snr_with_white_noise():
    rng = np.random.default_rng(3)
    sigma = 1e-3
    record = sine(0.5, 11) + sigma * rng.standard_normal(COUNT)
    found = spectrum.band_figures(record, 11, 32.0, 2000, FS)
    band_noise = sigma * np.sqrt((2000 - 32) / (FS / 2))
    assert found["noise_vrms"] == pytest.approx(band_noise, rel=0.15)
    assert found["signal_vrms"] == pytest.approx(0.5 / np.sqrt(2), rel=1e-3)
    expected = 20 * np.log10(0.5 / np.sqrt(2) / band_noise)
    assert found["sndr_db"] == pytest.approx(expected, abs=1.0)


def test_double_amplitude_is_six_db():
    rng = np.random.default_rng(4)
    noise = 1e-3 * rng.standard_normal(COUNT)
    low = spectrum.band_figures(sine(0.25, 11) + noise, 11, 32.0, 2000, FS)["sndr_db"]
    high = spectrum.band_figures(sine(0.5, 11) + noise, 11, 32.0, 2000, FS)["sndr_db"]
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_dc_level_is_not_noise():
    rng = np.random.default_rng(5)
    record = sine(0.5, 11) + 1e-4 * rng.standard_normal(COUNT)
    plain = spectrum.band_figures(record, 11, 32.0, 2000, FS)
    shifted = spectrum.band_figures(record + 0.05, 11, 32.0, 2000, FS)
    assert shifted["sndr_db"] == pytest.approx(plain["sndr_db"], abs=1e-6)


def test_harmonic_counts_in_sndr_not_noise():
    record = sine(0.5, 11) + sine(0.005, 33)
    found = spectrum.band_figures(record, 11, 32.0, 2000, FS)
    assert found["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert found["noise_vrms"] < 1e-9


def test_band_reaching_bin_one_fails():
    with pytest.raises(MeasureError):
        spectrum.band_figures(sine(0.5, 11), 11, 0.5, 2000, FS)


def test_signal_outside_band_fails():
    with pytest.raises(MeasureError):
        spectrum.band_figures(sine(0.5, 301), 301, 32.0, 2000, FS)


def test_garbled_record_fails():
    record = sine(0.5, 11)
    record[5] = np.nan
    with pytest.raises(MeasureError):
        spectrum.windowed_power(record)
    with pytest.raises(MeasureError):
        spectrum.windowed_power([])


def test_coherent_bin_is_odd():
    assert spectrum.coherent_bin(60.0, FS, 2 ** 18) == 61
    assert spectrum.coherent_bin(30.0, FS, 2 ** 18) % 2 == 1
