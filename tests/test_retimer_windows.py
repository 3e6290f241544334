import numpy as np
import pytest

from ostrel import tdc_runs
from ostrel.measure import MeasurementError
from ostrel.retimer_fit import OutsideWindow

PS = 1e-12


def fake_run(setup, calls):
    """A retimer run whose captures follow a known setup, logging each window's leads."""
    def measure(corner, folder, fcw, placing, centre, points, delta):
        period = 1 / (fcw * tdc_runs.FREF)
        leads = centre + (points - 1) * delta / 2 - delta * np.arange(points)
        calls.append((fcw, leads))
        caught = leads > setup
        if caught.all() or not caught.any():
            raise OutsideWindow("outside", np.where(caught, leads, leads + period))
        return dict(setup=(leads[caught].min() + leads[~caught].max()) / 2)
    return measure


# a coarse bracket of 0 to 6 ps gives windows of 6 points, 10 ps across, centred at 6 ps; two
# moves reach from -19 to 31 ps
@pytest.mark.parametrize("setup", [6 * PS, 28 * PS, -16 * PS])
def test_windows_find_the_setup_at_both_words(monkeypatch, setup):
    calls = []
    monkeypatch.setattr(tdc_runs, "measure_retimer", fake_run(setup, calls))
    results = tdc_runs.measure_retimer_margins(None, None, dict(setup=(0.0, 6 * PS)))
    assert sorted(results) == [16, 20]
    for fcw in (16, 20):
        assert results[fcw]["setup"] == pytest.approx(setup, abs=tdc_runs.RETIMER_DELTA)
    assert [fcw for fcw, _ in calls][0] == 20


def test_windows_give_up_after_their_moves(monkeypatch):
    calls = []
    monkeypatch.setattr(tdc_runs, "measure_retimer", fake_run(200 * PS, calls))
    with pytest.raises(MeasurementError, match="no window"):
        tdc_runs.measure_retimer_margins(None, None, dict(setup=(0.0, 6 * PS)))
    assert len(calls) == tdc_runs.RETIMER_MOVES + 1
