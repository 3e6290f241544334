import numpy as np
import pytest

from ostrel import loop as linear
from ostrel.model import loop
from ostrel.model.figures import ModelError

from tests.test_model_loop import LINEAR, MODEL, locked_run

PS = 1e-12
CYCLES = 1500


def run(options=LINEAR, **disturbances):
    fcw, temp = 20, 25.0
    codes = MODEL.nearest_codes(fcw, temp)
    seeds = MODEL.truth(codes, temp)
    controller = "logic" if options == loop.ALL_TERMS else "equations"
    return MODEL.run(np.full(CYCLES, temp), fcw, cold=False, preset=codes, seeds=seeds, options=options,
                     controller=controller, **disturbances)


def test_nothing_added_changes_nothing():
    plain = run()
    zero = run(reference_s=np.zeros(CYCLES), tdc_s=np.zeros(CYCLES), dco_ui=np.zeros(CYCLES))
    assert np.array_equal(plain["error_s"], zero["error_s"])


@pytest.mark.parametrize("options", [LINEAR, loop.ALL_TERMS])
def test_late_reference_is_followed(options):
    # a reference 5 ps late shows as the dco early at once, then the loop pulls it back
    step = np.zeros(CYCLES)
    step[1000:] = 5 * PS
    plain, moved = run(options), run(options, reference_s=step)
    jump = moved["error_s"][1000] - plain["error_s"][1000]
    assert 4 * PS < jump < 6 * PS
    assert abs(np.mean(moved["error_s"][1400:] - plain["error_s"][1400:])) < 1 * PS


def test_reference_modulation_above_the_bandwidth_is_not_followed():
    # at 50 MHz the loop barely moves the dco, so the error carries the whole modulation
    cycles = np.arange(CYCLES)
    wave = 3 * PS * np.sin(2 * np.pi * 50e6 / loop.REFERENCE_HZ * cycles)
    out = run(reference_s=wave)
    error = out["error_s"][500:] - np.mean(out["error_s"][500:])
    amplitude = np.sqrt(2) * np.std(error)
    expected = abs(1 - linear.closed_loop(np.array([50e6]), loop.ALPHA, loop.RHO, 2, 1.0)[0])
    assert amplitude == pytest.approx(3 * PS * expected, rel=0.1)


@pytest.mark.parametrize("options, within", [(LINEAR, 0.3 * PS), (loop.ALL_TERMS, 1.5 * PS)])
def test_tdc_offset_moves_the_dco_the_other_way(options, within):
    # the loop brings what the tdc sees to the setpoint, so the true error settles at minus the offset
    offset = np.full(CYCLES, 4 * PS)
    moved, plain = run(options, tdc_s=offset), run(options)
    settled = np.mean(moved["error_s"][1000:] - plain["error_s"][1000:])
    assert settled == pytest.approx(-4 * PS, abs=within)


def test_dco_frequency_offset_is_taken_up_by_the_integral():
    # a ring 1 MHz fast gains 1e6 / 250e6 UI a reference period; the integral takes it up
    gained = np.full(CYCLES, 1e6 / loop.REFERENCE_HZ)
    plain, fast = run(), run(dco_ui=gained)
    assert fast["results"][loop.INTEGRAL] < plain["results"][loop.INTEGRAL]
    assert abs(np.mean(fast["error_s"][1200:] - plain["error_s"][1200:])) < 1 * PS


def test_disturbance_of_the_wrong_length_fails():
    with pytest.raises(ModelError, match="dco_ui"):
        run(dco_ui=np.zeros(CYCLES - 1))
    with pytest.raises(ModelError, match="reference_s"):
        run(reference_s=np.full(CYCLES, np.nan))


def test_model_noise_is_drawn_with_its_seed():
    from dataclasses import replace

    from ostrel.model.noise import ModelNoise

    noisy = replace(MODEL, noise=ModelNoise(thermal_hz=2e3, flicker_hz2=0.0, tdc_rms_s=1e-12, seed=5))
    fcw, temp = 20, 25.0
    codes = MODEL.nearest_codes(fcw, temp)
    seeds = MODEL.truth(codes, temp)
    kwargs = dict(cold=False, preset=codes, seeds=seeds, options=LINEAR, controller="equations")
    temps = np.full(CYCLES, temp)
    first, again = noisy.run(temps, fcw, **kwargs), noisy.run(temps, fcw, **kwargs)
    other = noisy.run(temps, fcw, noise_seed=6, **kwargs)
    quiet = MODEL.run(temps, fcw, **kwargs)
    assert np.array_equal(first["error_s"], again["error_s"])
    assert not np.array_equal(first["error_s"], other["error_s"])
    assert np.std(first["error_s"][500:]) > 2 * np.std(quiet["error_s"][500:]) + 0.1 * PS
