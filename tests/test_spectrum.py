# ------------------------------------------------------------------------------
# test_spectrum.py  tone fit and in-band ratio
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from samos import spectrum


def uneven_time(stop, count, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def test_fit_finds_amplitude_beside_offset_and_harmonic():
    frequency = 15.625e3
    time = uneven_time(4 / frequency, 4000)
    signal = 0.55 + 0.2 * np.sin(2 * np.pi * frequency * time + 0.3) + 0.01 * np.sin(6 * np.pi * frequency * time)
    assert spectrum.tone_amplitude(time, signal, frequency, 1 / frequency, 3 / frequency) == pytest.approx(0.2, rel=1e-4)


def test_fit_needs_whole_periods():
    time = np.linspace(0, 1e-3, 2000)
    with pytest.raises(spectrum.SpectrumError, match="whole number"):
        spectrum.tone_amplitude(time, np.sin(2 * np.pi * 5e3 * time), 5e3, 0, 0.5e-3 + 0.3e-4)


def test_error_sign_follows_the_measurement():
    assert spectrum.error_db(1.1, 1.0) == pytest.approx(0.8279, abs=1e-4)
    assert spectrum.error_db(1.0, 1.1) == pytest.approx(-0.8279, abs=1e-4)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.error_db(0.0, 1.0)


def test_inband_ratio_counts_only_the_band():
    length = 4096
    n = np.arange(length)
    tone = 1.0 * np.sin(2 * np.pi * 5 * n / length)
    inband = 1e-3 * np.sin(2 * np.pi * 30 * n / length)
    outband = 0.5 * np.sin(2 * np.pi * 1000 * n / length)
    assert spectrum.inband_ratio_db(tone + inband + outband, 5, 0.01) == pytest.approx(60.0, abs=1e-6)
    assert spectrum.inband_ratio_db(tone + 2 * inband, 5, 0.01) == pytest.approx(53.98, abs=0.01)


def test_inband_ratio_refuses_a_tone_outside_the_band():
    with pytest.raises(spectrum.SpectrumError, match="outside the band"):
        spectrum.inband_ratio_db(np.ones(4096), 100, 0.01)
