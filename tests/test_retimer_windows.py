import numpy as np
import pytest

from ostrel import tdc_runs
from ostrel.measure import MeasurementError
from ostrel.retimer_fit import OutsideWindow

PS = 1e-12
DELAY = 70 * PS


def fake_run(setup, calls, shift=0.0, follows=False, offset=0.0):
    """A retimer run whose captures follow a known setup, logging each window's leads. Every
    dither level above 0 delays the saff clock by shift; a decision that follows the dither keeps
    its lead on the saff clock, one that does not keeps its place against the source, there
    moved by offset."""
    def measure(corner, folder, fcw, placing, centre, points, delta, dither_level=0, line=True):
        period = 1 / (fcw * tdc_runs.FREF)
        moved = shift if dither_level else 0.0
        leads = centre + (points - 1) * delta / 2 - delta * np.arange(points) - moved
        boundary = setup if follows else setup - moved + (offset if dither_level else 0.0)
        calls.append((fcw, dither_level, leads))
        caught = leads > boundary
        if caught.all() or not caught.any():
            raise OutsideWindow("outside", np.where(caught, leads, leads + period), DELAY + moved)
        found = (leads[caught].min() + leads[~caught].max()) / 2
        return dict(setup=found, boundary=period / 2 - found, lock=40 * PS, period=period, delay=DELAY + moved)
    return measure


# a coarse bracket of 0 to 6 ps gives windows of 6 points, 10 ps across, centred at 6 ps; three
# moves of 8 ps reach from -23 to 35 ps
@pytest.mark.parametrize("setup", [6 * PS, 28 * PS, -16 * PS])
def test_windows_find_the_setup_at_both_words_and_levels(monkeypatch, setup):
    calls = []
    monkeypatch.setattr(tdc_runs, "measure_retimer", fake_run(setup, calls, shift=20 * PS))
    results = tdc_runs.measure_retimer_margins(None, None, dict(setup=(0.0, 6 * PS)))
    assert sorted(results) == [16, 20]
    for fcw in (16, 20):
        assert sorted(results[fcw]) == [0, 7]
        assert results[fcw][0]["decision"] == pytest.approx(setup, abs=tdc_runs.RETIMER_DELTA)
        assert results[fcw][7]["decision"] == pytest.approx(setup, abs=tdc_runs.RETIMER_DELTA)
        assert results[fcw][7]["shift"] == pytest.approx(20 * PS)
    assert [(fcw, level) for fcw, level, _ in calls][0] == (20, 0)


def test_level_seven_window_lands_on_a_decision_that_keeps_its_place(monkeypatch):
    calls = []
    monkeypatch.setattr(tdc_runs, "measure_retimer", fake_run(6 * PS, calls, shift=26 * PS))
    tdc_runs.measure_retimer_margins(None, None, dict(setup=(0.0, 6 * PS)))
    # one run a word and level once the first window has crossed the decision
    assert [(fcw, level) for fcw, level, _ in calls] == [(20, 0), (20, 7), (16, 0), (16, 7)]


def test_level_seven_window_follows_a_decision_that_moves_with_the_dither(monkeypatch):
    calls = []
    monkeypatch.setattr(tdc_runs, "measure_retimer", fake_run(6 * PS, calls, shift=26 * PS, follows=True))
    results = tdc_runs.measure_retimer_margins(None, None, dict(setup=(0.0, 6 * PS)))
    # a step up, then the jump to the following decision
    assert [(fcw, level) for fcw, level, _ in calls] == [(20, 0)] + [(20, 7)] * 3 + [(16, 0)] + [(16, 7)] * 3
    for fcw in (16, 20):
        assert results[fcw][7]["decision"] == pytest.approx(6 * PS + 26 * PS, abs=tdc_runs.RETIMER_DELTA)
        assert results[fcw][0]["margin"] - results[fcw][7]["margin"] == pytest.approx(26 * PS,
                                                                                       abs=tdc_runs.RETIMER_DELTA)


@pytest.mark.parametrize("offset", [-5.5 * PS, 5.5 * PS])
def test_level_seven_window_steps_to_a_decision_just_outside_it(monkeypatch, offset):
    # a decision a little outside the first window is reached by one step, either way
    calls = []
    monkeypatch.setattr(tdc_runs, "measure_retimer", fake_run(6 * PS, calls, shift=21 * PS, offset=offset))
    results = tdc_runs.measure_retimer_margins(None, None, dict(setup=(0.0, 6 * PS)))
    assert [(fcw, level) for fcw, level, _ in calls] == [(20, 0), (20, 7), (20, 7), (16, 0), (16, 7), (16, 7)]
    for fcw in (16, 20):
        assert results[fcw][7]["decision"] == pytest.approx(6 * PS + offset, abs=tdc_runs.RETIMER_DELTA)


def test_step_overlaps_a_window_that_missed_at_its_edge(monkeypatch):
    # the saff clock's delay moves by a fraction of a ps from run to run, so a decision just
    # below the first window's lowest lead can sit just above the next window's highest
    calls = []
    measure = fake_run(6 * PS, calls, shift=21 * PS, offset=-4.02 * PS)

    def run(corner, folder, fcw, placing, centre, points, delta, dither_level=0, line=True):
        if calls:
            centre -= 0.05 * PS
        return measure(corner, folder, fcw, placing, centre, points, delta, dither_level)

    monkeypatch.setattr(tdc_runs, "measure_retimer", run)
    level0 = dict(setup=6 * PS, delay=70 * PS)
    result = tdc_runs.find_decision(None, None, 20, 7, None, 6 * PS, tdc_runs.RETIMER_LEVEL_WIDTH, level0)
    assert result["setup"] == pytest.approx(6 * PS - 4.02 * PS - 21 * PS, abs=tdc_runs.RETIMER_DELTA)
    assert len(calls) == 2


def test_windows_give_up_after_their_moves(monkeypatch):
    calls = []
    monkeypatch.setattr(tdc_runs, "measure_retimer", fake_run(200 * PS, calls))
    with pytest.raises(MeasurementError, match="no window"):
        tdc_runs.measure_retimer_margins(None, None, dict(setup=(0.0, 6 * PS)))
    assert len(calls) == tdc_runs.RETIMER_MOVES + 1


@pytest.mark.parametrize("dither_level", [-1, 8, 2.5, True, None])
def test_dither_bits_reject_a_level_outside_the_stage(dither_level):
    with pytest.raises(MeasurementError):
        tdc_runs.dither_bits(dither_level)


def test_dither_bits_known_answer():
    assert tdc_runs.dither_bits(0) == [0] * 9
    assert tdc_runs.dither_bits(7) == [1] * 9
    assert tdc_runs.dither_bits(6) == [0, 1, 1] * 3
    assert tdc_runs.dither_bits(1) == [1, 0, 0] * 3

