import math

import numpy as np
import pytest

from ostrel.model.noise import (BAND_HIGH_HZ, BAND_LOW_HZ, REFERENCE_HZ, REFERENCE_PERIOD, ModelNoise, NoiseError,
                                band, edge_jitter_ps, integrated_ps, jitter_terms)

CARRIER = 5e9
CYCLES = 1 << 17


def phase_spectrum(increments):
    """One-sided spectrum of the summed increments, UI^2/Hz, averaged over 16 segments."""
    phase = np.cumsum(increments)
    segments = phase[: phase.size // 16 * 16].reshape(16, -1)
    window = np.hanning(segments.shape[1])
    bins = np.fft.rfft((segments - segments.mean(axis=1, keepdims=True)) * window, axis=1)
    spectrum = 2 * np.mean(np.abs(bins) ** 2, axis=0) / (REFERENCE_HZ * np.sum(window**2))
    return np.fft.rfftfreq(segments.shape[1], REFERENCE_PERIOD), spectrum


def band_mean(f, spectrum, low, high):
    inside = (f >= low) & (f <= high)
    return np.mean(spectrum[inside] * f[inside] ** 2), np.mean(spectrum[inside] * f[inside] ** 3)


def test_thermal_draw_has_its_phase_noise():
    noise = ModelNoise(thermal_hz=1e3, flicker_hz2=0.0, tdc_rms_s=0.0)
    increments, tdc = noise.draw(CYCLES)
    assert np.std(increments) == pytest.approx(math.sqrt(1e3 * REFERENCE_PERIOD), rel=0.02)
    assert np.all(tdc == 0)
    f, spectrum = phase_spectrum(increments)
    # L f^2 = c, and the phase spectrum in UI^2/Hz is 2 L / (2 pi)^2
    level, _ = band_mean(f, spectrum, 1e6, 10e6)
    assert level * (2 * math.pi) ** 2 / 2 == pytest.approx(1e3, rel=0.15)


def test_flicker_draw_has_its_phase_noise():
    noise = ModelNoise(thermal_hz=0.0, flicker_hz2=1e9, tdc_rms_s=0.0)
    increments, _ = noise.draw(CYCLES)
    f, spectrum = phase_spectrum(increments)
    for low, high in ((0.3e6, 1e6), (3e6, 10e6)):
        _, level = band_mean(f, spectrum, low, high)
        assert level * (2 * math.pi) ** 2 / 2 == pytest.approx(1e9, rel=0.25)


def test_draws_are_seeded():
    noise = ModelNoise(1e3, 1e9, 1e-12, seed=7)
    first, second = noise.draw(4096), noise.draw(4096)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])
    assert not np.array_equal(first[0], noise.draw(4096, seed=8)[0])
    assert np.std(noise.draw(CYCLES)[1]) == pytest.approx(1e-12, rel=0.02)


def test_open_loop_thermal_integral():
    f = band()
    terms, _ = jitter_terms(f, np.zeros(f.size), CARRIER, ModelNoise(1e3, 0.0, 0.0), 8e-12, 3.5e6, dither_on=False)
    expected = math.sqrt(2 * 1e3 / (2 * math.pi * CARRIER) ** 2 * (1 / BAND_LOW_HZ - 1 / f[-1])) * 1e12
    assert terms["dco_thermal"] == pytest.approx(expected, rel=1e-3)
    # every detector term sees H = 0, so it vanishes
    assert terms["tdc_quantisation"] == 0 and terms["tdc_noise"] == 0 and terms["gain_dither"] == 0


def test_detector_terms_pass_a_wide_loop():
    f = band()
    terms, _ = jitter_terms(f, np.ones(f.size), CARRIER, ModelNoise(1e3, 1e9, 1e-12), 8e-12, 3.5e6)
    # uniform over one step, nearly the whole band
    assert terms["tdc_quantisation"] == pytest.approx(8 / math.sqrt(12), rel=1e-3)
    assert terms["tdc_noise"] == pytest.approx(1.0, rel=1e-3)
    assert terms["dco_thermal"] == 0 and terms["dco_flicker"] == 0


def test_fine_code_terms_against_the_budget():
    # a 3.5 MHz step over one reference period is 0.014 UI: the dither's 0 or 1 leaves 1.4 ps at 5 GHz
    f = band()
    terms, _ = jitter_terms(f, np.zeros(f.size), CARRIER, ModelNoise(0.0, 0.0, 0.0), 8e-12, 3.5e6)
    assert terms["gain_dither"] == pytest.approx(1.4, rel=0.01)
    assert terms["fine_quantisation"] == pytest.approx(1.4 / math.sqrt(3), rel=0.01)
    assert terms["total"] == pytest.approx(math.hypot(terms["gain_dither"], terms["fine_quantisation"]))


def test_edge_jitter_of_known_signals():
    k = np.arange(1 << 16)
    tone = 2e-12 * np.sin(2 * math.pi * 1.0e6 * k * REFERENCE_PERIOD)
    assert edge_jitter_ps(tone) == pytest.approx(2 / math.sqrt(2), rel=0.02)
    slow = 2e-12 * np.sin(2 * math.pi * 2e3 * k * REFERENCE_PERIOD)
    assert edge_jitter_ps(slow) < 0.1
    white = np.random.default_rng(3).normal(0, 1e-12, k.size)
    assert edge_jitter_ps(white) == pytest.approx(1.0, rel=0.03)


def test_bad_input_fails():
    with pytest.raises(NoiseError):
        ModelNoise(-1.0, 0.0, 0.0)
    with pytest.raises(NoiseError):
        ModelNoise(float("nan"), 0.0, 0.0)
    with pytest.raises(NoiseError):
        ModelNoise(1.0, 0.0, 0.0).draw(0)
    with pytest.raises(NoiseError):
        edge_jitter_ps(np.zeros(100))
    with pytest.raises(NoiseError):
        integrated_ps([1.0, 2.0], [1.0])
    f = band()
    with pytest.raises(NoiseError):
        jitter_terms(f, np.zeros(f.size - 1), CARRIER, ModelNoise(0.0, 0.0, 0.0), 8e-12, 3.5e6)
    with pytest.raises(NoiseError):
        jitter_terms(f, np.zeros(f.size), CARRIER, ModelNoise(0.0, 0.0, 0.0), 0.0, 3.5e6)
