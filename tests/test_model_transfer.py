import numpy as np
import pytest

from ostrel import loop as linear
from ostrel.model import loop, transfer
from ostrel.model.figures import ModelError
from ostrel.model.transfer import (Transfer, bandwidth_hz, fit_loop, measure_transfer, peak, read_tones, summary,
                                   tones, transfer_cases)

from tests.test_model_loop import LINEAR, MODEL

# the synthetic ring with perfect estimates, no quantisation, dither or lms
QUIET = dict(blocks=2, controller="equations", options=LINEAR)
GRID = np.geomspace(0.3e6, 60e6, 40)
# the measured points lie within 0.002 of the sampled loop; a loop of twice the gain or one more
# cycle of delay misses by 0.13 or more
MATCH = 0.01


def closed(frequencies, delay=2, gain=1.0):
    return linear.closed_loop(frequencies, loop.ALPHA, loop.RHO, delay, gain)


@pytest.fixture(scope="module")
def exact():
    return measure_transfer(MODEL, 20, 25.0, offset=0.0, **QUIET)


def test_measured_transfer_is_the_sampled_loop(exact):
    f = exact.frequencies_hz
    assert f.size >= 12 and f[0] <= 0.31e6 and f[-1] >= 59e6
    assert np.max(np.abs(exact.response - closed(f))) < MATCH
    assert np.max(np.abs(exact.response - closed(f, gain=2.0))) > 10 * MATCH
    assert np.max(np.abs(exact.response - closed(f, delay=3))) > 10 * MATCH
    # the error's transfer, or H with its phase reversed, is far off
    assert np.max(np.abs(exact.response - (1 - closed(f)))) > 1
    assert np.max(np.abs(exact.response - np.conj(closed(f)))) > 1


def test_fitted_loop_and_figures(exact):
    assert exact.fit_delay == 2
    assert exact.fit_gain == pytest.approx(1.0, abs=0.01)
    assert exact.bandwidth_mhz == pytest.approx(linear.bandwidth_hz(loop.ALPHA, loop.RHO, 2, 1.0) / 1e6, rel=0.01)
    assert exact.peaking_db == pytest.approx(linear.peaking_db(loop.ALPHA, loop.RHO, 2, 1.0), abs=0.02)
    assert abs(exact.bandwidth_difference_mhz) < 0.03
    assert abs(exact.peaking_difference_db) < 0.02
    assert exact.losses == 0


def test_doubled_gain_is_measured():
    # the gain seed at half the truth, which the loop keeps without its lms
    doubled = measure_transfer(MODEL, 20, 25.0, offset=(0.0, -0.5, 0.0), **QUIET)
    assert doubled.fit_gain == pytest.approx(2.0, rel=0.01)
    assert doubled.fit_delay == 2
    assert np.max(np.abs(doubled.response - closed(doubled.frequencies_hz))) > 10 * MATCH
    assert doubled.bandwidth_mhz > 10


def test_bandwidth_and_peak_of_the_sampled_loop():
    for gain in (0.6, 1.0, 1.7):
        response = closed(GRID, gain=gain)
        assert bandwidth_hz(GRID, response) == pytest.approx(
            linear.bandwidth_hz(loop.ALPHA, loop.RHO, 2, gain), rel=0.005)
        assert peak(GRID, response)[0] == pytest.approx(linear.peaking_db(loop.ALPHA, loop.RHO, 2, gain), abs=0.01)


def test_bandwidth_and_peak_of_a_resonance():
    # second order, natural frequency 3 MHz, damping 0.5: peak 1/(2 z sqrt(1 - z^2)) at
    # fn sqrt(1 - 2 z^2), -3 dB where the known quadratic in (f / fn)^2 gives it
    natural, damping = 3e6, 0.5
    s = 1j * GRID / natural
    response = 1 / (s**2 + 2 * damping * s + 1)
    level, where = peak(GRID, response)
    assert level == pytest.approx(20 * np.log10(1 / (2 * damping * np.sqrt(1 - damping**2))), abs=0.02)
    # the quadratic in log frequency leans toward the slower side of the peak, here by 6 %
    assert where == pytest.approx(natural * np.sqrt(1 - 2 * damping**2), rel=0.1)
    b = 1 - 2 * damping**2
    expected = natural * np.sqrt(b + np.sqrt(b**2 + 1))
    assert bandwidth_hz(GRID, response) == pytest.approx(expected, rel=0.005)
    # a first-order curve has no peak above its first point
    first = 1 / (1 + 1j * GRID / 5e6)
    assert peak(GRID, first)[1] == GRID[0]
    assert bandwidth_hz(GRID, first) == pytest.approx(5e6, rel=0.005)


def test_fit_finds_gain_and_delay():
    for delay, gain in ((2, 1.3), (3, 0.8), (1, 2.0)):
        found = fit_loop(GRID, closed(GRID, delay, gain))
        assert found[0] == pytest.approx(gain, rel=1e-3)
        assert found[1] == delay
        assert found[2] < 1e-4


def test_tones_are_read_back():
    frequencies = transfer.base_grid()
    modulation = tones(frequencies, 1e-11, 100, blocks=3)
    assert modulation.size == 100 + transfer.LEAD_CYCLES + 3 * transfer.BLOCK_CYCLES
    assert not modulation[:100].any()
    assert np.sqrt(np.mean(modulation[-transfer.BLOCK_CYCLES:] ** 2)) == pytest.approx(1e-11, rel=1e-6)
    # an error that is half the modulation, one cycle late, plus an offset: H = 1 - z^-1 / 2
    error = 0.5 * np.roll(modulation, 1) + 3e-12
    response, spread = read_tones(error, modulation, frequencies, blocks=3)
    expected = 1 - 0.5 * np.exp(-2j * np.pi * frequencies / loop.REFERENCE_HZ)
    assert np.max(np.abs(response - expected)) < 1e-9
    assert np.max(spread) < 1e-9


def case(fcw, temperature, bandwidth, peaking, gain=1.0):
    return Transfer(fcw=fcw, temperature=temperature, amplitude_s=1e-11, frequencies_hz=GRID,
                    response=closed(GRID, gain=gain), response_error=np.full(GRID.size, 1e-3),
                    bandwidth_mhz=bandwidth, peaking_db=peaking, peak_mhz=1.0, fit_gain=gain, fit_delay=2,
                    fit_residual=0.002, loop_bandwidth_mhz=5.0, loop_peaking_db=0.95,
                    loop_phase_margin_deg=linear.phase_margin_deg(loop.ALPHA, loop.RHO, 2, gain),
                    estimate_ratio=gain, losses=0, cycles=1)


def test_summary_picks_the_worst_in_both_orders():
    cases = [case(16, 0.0, 4.3, 0.9, gain=0.8), case(20, 100.0, 5.5, 1.2, gain=1.2)]
    for ordered in (cases, cases[::-1]):
        figures = summary(ordered)
        # 4.3 MHz lies further from 5 MHz than 5.5 MHz does
        assert figures["bandwidth_mhz"] == 4.3
        assert figures["bandwidth_least_mhz"] == 4.3
        assert figures["bandwidth_greatest_mhz"] == 5.5
        assert figures["peaking_db"] == 1.2
        assert figures["phase_margin_deg"] == pytest.approx(
            min(c.loop_phase_margin_deg for c in cases))
        assert figures["transfer_bandwidth_mhz_16_0c"] == 4.3
        assert figures["loop_fit_gain_20_100c"] == 1.2
    high = [case(16, 0.0, 4.8, 0.9), case(20, 0.0, 5.9, 0.9)]
    for ordered in (high, high[::-1]):
        assert summary(ordered)["bandwidth_mhz"] == 5.9


def test_garbled_input_fails_clearly():
    with pytest.raises(ModelError, match="three or more"):
        bandwidth_hz(GRID[:2], closed(GRID[:2]))
    with pytest.raises(ModelError, match="one complex response"):
        bandwidth_hz(GRID, closed(GRID)[:-1])
    with pytest.raises(ModelError, match="finite"):
        peak(GRID, np.where(GRID > 1e6, np.nan, 1.0))
    with pytest.raises(ModelError, match="rise"):
        fit_loop(GRID[::-1], closed(GRID))
    with pytest.raises(ModelError, match="stays above -3 dB"):
        bandwidth_hz(GRID[:10], closed(GRID[:10]))
    with pytest.raises(ModelError, match="below -3 dB at the lowest"):
        bandwidth_hz(GRID, 0.1 * closed(GRID))
    with pytest.raises(ModelError, match="no stable sampled loop"):
        fit_loop(GRID, np.full(GRID.size, 5.0 + 0j))
    with pytest.raises(ModelError, match="cycles of error"):
        read_tones(np.zeros(100), np.zeros(100), transfer.base_grid())
    with pytest.raises(ModelError, match="same bin"):
        tones([1e6, 1.001e6], 1e-11, 0)
    with pytest.raises(ModelError, match="seed offset"):
        measure_transfer(MODEL, 20, 25.0, offset=-1.0, **QUIET)
    with pytest.raises(ModelError, match="seed offset"):
        measure_transfer(MODEL, 20, 25.0, offset=(0.1, 0.2), **QUIET)
    with pytest.raises(ModelError, match="amplitude"):
        measure_transfer(MODEL, 20, 25.0, amplitude_steps=0.0, **QUIET)
    with pytest.raises(ModelError, match="one or more"):
        summary([])
    with pytest.raises(ModelError, match="repeat"):
        summary([case(16, 0.0, 5.0, 0.9), case(16, 0.0, 5.1, 0.9)])


def test_a_case_that_cannot_be_measured_leaves_no_figures():
    # no band of the synthetic ring reaches fcw 8
    figures, transfers, failures = transfer_cases(MODEL, fcws=(8,), temperatures=(25.0,), **QUIET)
    assert figures == {} and transfers == []
    assert len(failures) == 1 and "fcw 8" in failures[0]
