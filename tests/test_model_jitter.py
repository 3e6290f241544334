from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from ostrel import loop as linear
from ostrel.model import loop
from ostrel.model.figures import ModelError
from ostrel.model.jitter import closed_on, jitter_figures, model_noise
from ostrel.model.noise import ModelNoise, band

from tests.test_model_loop import MODEL

POINTS = np.geomspace(0.3e6, 60e6, 16)


def measured(gain=1.0, delay=2, scale=1.0):
    response = scale * linear.closed_loop(POINTS, loop.ALPHA, loop.RHO, delay, gain)
    return SimpleNamespace(frequencies_hz=POINTS, response=response, fit_gain=gain, fit_delay=delay)


def test_closed_on_follows_the_points_inside_and_the_fit_outside():
    f = band()
    exact = linear.closed_loop(f, loop.ALPHA, loop.RHO, 2, 1.0)
    assert np.max(np.abs(closed_on(measured(), f) - exact)) < 0.02
    # points at half the loop's response show inside the span only
    halved = closed_on(measured(scale=0.5), f)
    inside = (f > 1e6) & (f < 50e6)
    assert np.allclose(halved[inside], 0.5 * exact[inside], atol=0.02)
    assert np.allclose(halved[f < 0.2e6], exact[f < 0.2e6])


def test_closed_on_refuses_garbled_points():
    with pytest.raises(ModelError):
        closed_on(SimpleNamespace(frequencies_hz=POINTS[::-1], response=measured().response, fit_gain=1.0,
                                  fit_delay=2), band())
    with pytest.raises(ModelError):
        closed_on(SimpleNamespace(frequencies_hz=POINTS, response=measured().response[:-1], fit_gain=1.0,
                                  fit_delay=2), band())


def test_model_noise_sums_the_sources():
    ring = SimpleNamespace(thermal={"a": 1.0, "b": 2.0}, flicker={"a": 5.0, "b": 0.0})
    noise = model_noise(ring, SimpleNamespace(input_rms_s=1e-13))
    assert (noise.thermal_hz, noise.flicker_hz2, noise.tdc_rms_s) == (3.0, 5.0, 1e-13)


def test_edge_run_agrees_with_the_sum_by_source():
    # a ring about 8 dB noisier than the estimate at typical, so its terms stand clear of quantisation
    model = replace(MODEL, noise=ModelNoise(thermal_hz=2e4, flicker_hz2=2e4 * 3e5, tdc_rms_s=0.5e-12))
    figures, f, curves = jitter_figures(model, 25.0, measured())
    assert figures["jitter_edge_ps"] == pytest.approx(figures["jitter_ps"], rel=0.15)
    assert figures["jitter_dco_thermal_ps"] > figures["jitter_tdc_noise_ps"]
    assert curves["total"].shape == f.shape and np.all(np.isfinite(curves["total"]))


def test_no_noise_no_jitter():
    with pytest.raises(ModelError, match="no noise"):
        jitter_figures(MODEL, 25.0, measured())
