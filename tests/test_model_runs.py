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


class FakeBench:
    """Ring periods from a known model: each band slows with temperature by its own share, so
    that the ratio between bands is not linear, and the units add their own periods."""
    fastest = 151 * PS
    node_unit = np.array([0.9, 1.0, 1.1]) * PS
    fine_unit = 0.1 * PS

    def __init__(self):
        self.calls = []

    def period(self, coarse, medium, fine, temp):
        slowing = 1 + 8e-4 * (temp - 25) * (1 + (coarse / 31) ** 2)
        units = np.dot(self.node_unit, runs.node_counts(medium) - runs.node_counts(runs.MEDIUM_MID))
        return (151 + 4 * coarse) * PS * slowing + units + self.fine_unit * (fine - runs.FINE_MID)

    def periods(self, temp, name, deck, counted):
        self.calls.append((temp, deck, counted))
        earlier = set()
        for tag, _, estimate in deck:
            named = {word[3:] for word in estimate.replace("*", " ").replace("-", " ").split() if word.startswith("$p_")}
            assert named <= earlier, f"{tag} takes its estimate from a run not before it"
            earlier.add(tag)
        return {tag: self.period(*code, temp) for tag, code, _ in deck}

    def duty(self, tag, counted):
        return 0.5


def test_the_dco_fit_runs_no_code_twice_and_keeps_every_band(tmp_path):
    bench = FakeBench()
    dco, chosen = runs.fit_dco(CORNER, tmp_path, log=lambda text: None, bench=bench)
    assert chosen == [12, 25]

    simulated = [(temp, code, counted) for temp, deck, counted in bench.calls for _, code, _ in deck]
    assert len(simulated) == len(set(simulated))
    mid_runs = {(temp, code[0]) for temp, code, counted in simulated
                if code[1:] == (runs.MEDIUM_MID, runs.FINE_MID) and counted == runs.BAND_PERIODS}
    assert {(temp, band) for temp in (0.0, 25.0, 100.0) for band in chosen} <= mid_runs

    # away from the corner's temperature the bands scale by the ratio interpolated between the
    # spot bands and both reference bands
    home = np.array([bench.period(c, runs.MEDIUM_MID, runs.FINE_MID, 25.0) for c in range(runs.BANDS)])
    places = sorted(set(runs.SPOT_BANDS) | set(chosen))
    for row, temp in enumerate(dco.temps):
        if temp == 25.0:
            continue
        ratio = [bench.period(c, runs.MEDIUM_MID, runs.FINE_MID, temp) / home[c] for c in places]
        expected = home * np.interp(np.arange(runs.BANDS), places, ratio)
        np.testing.assert_allclose(dco.band_period[row], expected, rtol=1e-9)
        np.testing.assert_allclose(dco.reference_period[row], expected[chosen], rtol=1e-9)
    row = list(dco.temps).index(25.0)
    np.testing.assert_allclose(dco.medium_unit[row, 0], bench.node_unit, rtol=1e-6)
    np.testing.assert_allclose(dco.fine_unit[row], [bench.fine_unit] * 2, rtol=1e-6)


def tap_times(first, step):
    return {sense: first + offset + step * np.arange(33) for sense, offset in (("rise", 0), ("fall", 3 * PS))}


def test_the_tdc_fit_takes_the_given_line_at_the_corner_temperature(monkeypatch, tmp_path):
    decks = []

    def line_edges(corner, folder, high):
        decks.append(float(corner.temp))
        return tap_times(110 * PS, 8 * PS), {"rise": 100 * PS, "fall": 100 * PS}, 0.0

    monkeypatch.setattr(tdc_runs, "line_edges", line_edges)
    monkeypatch.setattr(runs.dither_runs, "measure_level_delays",
                        lambda corner, folder: np.tile(np.arange(8) * PS, (3, 1)))
    given = (tap_times(106 * PS, 7 * PS), {"rise": 99 * PS, "fall": 98 * PS})
    tdc = runs.fit_tdc(CORNER, tmp_path, home_line=given)
    assert decks == [0.0, 100.0]
    assert tdc.at(25.0).mean_step == pytest.approx(7 * PS)
    assert tdc.at(0.0).mean_step == pytest.approx(8 * PS)
    assert float(tdc.at(25.0).rise[0]) == pytest.approx(106 * PS + 3.5 * PS - 99 * PS)

    decks.clear()
    runs.fit_tdc(CORNER, tmp_path)
    assert decks == [0.0, 25.0, 100.0]
