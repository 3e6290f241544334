import numpy as np
import pytest

from ostrel import tdc_runs
from ostrel.measure import MeasurementError
from ostrel.model import runs
from ostrel.retimer_fit import OutsideWindow
from ostrel.spice import CORNERS, Corner

PS = 1e-12
CORNER = Corner(**CORNERS["typical"])
NOMINAL = runs.RETIMER_PLACING["reference"]


def fake_runs(monkeypatch, setups, calls, delays=None):
    """Retimer runs whose captures follow a known setup at each temperature. A SAFF clock delay
    above the placing's puts every edge later, so that its lead on the capturing fall is that
    much smaller. Each call logs its temperature, placing, leads and whether the line was in."""
    delays = delays or {temp: NOMINAL for temp in setups}

    def measure(corner, folder, fcw, placing, centre, points, delta, dither_level=0, line=True):
        temp = float(corner.temp)
        leads = centre + (points - 1) * delta / 2 - delta * np.arange(points)
        leads = leads - (delays[temp] - placing["reference"])
        calls.append(dict(temp=temp, reference=placing["reference"], leads=leads, line=line, fcw=fcw,
                          level=dither_level))
        caught = leads > setups[temp]
        if caught.all() or not caught.any():
            # an edge that misses its fall is caught by the next one, a period on
            raise OutsideWindow("outside", np.where(caught, leads, leads + 1 / (fcw * tdc_runs.FREF)), delays[temp])
        return dict(setup=(leads[caught].min() + leads[~caught].max()) / 2, delay=delays[temp])

    monkeypatch.setattr(tdc_runs, "measure_retimer", measure)


@pytest.mark.parametrize("setups", [(-13.3 * PS, -12.1 * PS, -9.3 * PS), (-9.3 * PS, -12.1 * PS, -13.3 * PS)])
def test_decision_at_each_temperature(monkeypatch, tmp_path, setups):
    calls = []
    fake_runs(monkeypatch, dict(zip((0.0, 25.0, 100.0), setups)), calls)
    decision = runs.measure_retimer(CORNER, tmp_path)
    assert decision.temps_c == (0.0, 25.0, 100.0)
    assert decision.decisions_s == pytest.approx(setups, abs=tdc_runs.RETIMER_DELTA / 2 + 1e-15)
    assert [call["temp"] for call in calls] == [0.0, 25.0, 100.0]
    assert all(call["fcw"] == 20 and call["level"] == 0 and not call["line"] for call in calls)


def test_each_window_lies_around_the_decision_before_at_its_measured_delay(monkeypatch, tmp_path):
    calls = []
    delays = {0.0: 85 * PS, 25.0: 87 * PS, 100.0: 93 * PS}
    fake_runs(monkeypatch, {0.0: -12 * PS, 25.0: -11.5 * PS, 100.0: -10 * PS}, calls, delays)
    decision = runs.measure_retimer(CORNER, tmp_path)
    assert [call["reference"] for call in calls] == [NOMINAL, 85 * PS, 87 * PS]
    # the first window around the nominal centre, each later one around the decision before
    aims = [call["leads"].mean() + delays[call["temp"]] - call["reference"] for call in calls]
    assert aims == pytest.approx([runs.RETIMER_CENTRE, *decision.decisions_s[:2]])
    assert [np.ptp(call["leads"]) for call in calls] == pytest.approx([runs.RETIMER_WIDTH] * 3)


def test_a_placing_far_off_costs_a_move(monkeypatch, tmp_path):
    calls = []
    late = NOMINAL + 20 * PS
    fake_runs(monkeypatch, {0.0: -12 * PS, 25.0: -12 * PS, 100.0: -11 * PS}, calls,
              {0.0: late, 25.0: late, 100.0: late})
    decision = runs.measure_retimer(CORNER, tmp_path)
    assert decision.decisions_s[0] == pytest.approx(-12 * PS, abs=tdc_runs.RETIMER_DELTA / 2 + 1e-15)
    assert [call["temp"] for call in calls] == [0.0, 0.0, 25.0, 100.0]


def test_a_decision_no_window_reaches_fails(monkeypatch, tmp_path):
    calls = []
    fake_runs(monkeypatch, {0.0: -12 * PS, 25.0: -12 * PS, 100.0: 150 * PS}, calls)
    with pytest.raises(MeasurementError, match="no window"):
        runs.measure_retimer(CORNER, tmp_path)
    assert len([call for call in calls if call["temp"] == 100.0]) == tdc_runs.RETIMER_MOVES + 1


def test_a_failed_run_fails(monkeypatch, tmp_path):
    def measure(*args, **kwargs):
        raise MeasurementError("the retimer run lacks ckr")

    monkeypatch.setattr(tdc_runs, "measure_retimer", measure)
    with pytest.raises(MeasurementError, match="lacks ckr"):
        runs.measure_retimer(CORNER, tmp_path)


def test_a_garbled_decision_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(tdc_runs, "find_decision", lambda *args, **kwargs: dict(setup=float("nan"), delay=NOMINAL))
    with pytest.raises(MeasurementError):
        runs.measure_retimer(CORNER, tmp_path)
