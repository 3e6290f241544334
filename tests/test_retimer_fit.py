import numpy as np
import pytest

from ostrel.measure import MeasurementError
from ostrel.retimer_fit import (
    capture_falls,
    decision_bracket,
    decision_figures,
    latest_before,
    level_margin,
    lock_figures,
    OutsideWindow,
    RetimerDecision,
    paired_after,
    retimer_margin,
    source_delay,
    sweep_bracket,
)
from ostrel.tdc_fit import TAPS

PS = 1e-12
VDD = 0.7
EDGE = 4 * PS


# margin from the two phases

def test_margin_known_answer_on_the_late_side():
    margin, late, early = retimer_margin(110 * PS, 35 * PS, 250 * PS, 0.0)
    assert margin == pytest.approx(75 * PS)
    assert late == pytest.approx(75 * PS)
    assert early == pytest.approx(175 * PS)


def test_margin_known_answer_on_the_early_side():
    margin, late, early = retimer_margin(10 * PS, 35 * PS, 200 * PS, 0.0)
    assert margin == pytest.approx(25 * PS)
    assert late == pytest.approx(175 * PS)
    assert early == pytest.approx(25 * PS)


def test_margin_swapped_phases_move_the_side():
    _, late, early = retimer_margin(35 * PS, 110 * PS, 250 * PS, 0.0)
    assert late == pytest.approx(175 * PS)
    assert early == pytest.approx(75 * PS)


def test_margin_wraps_a_boundary_a_period_on():
    assert retimer_margin(310 * PS, 35 * PS, 250 * PS, 0.0)[0] == pytest.approx(25 * PS)
    assert retimer_margin(-140 * PS, 35 * PS, 250 * PS, 0.0)[0] == pytest.approx(75 * PS)


def test_margin_known_answer_with_a_dither_shift():
    margin, late, early = retimer_margin(110 * PS, 35 * PS, 250 * PS, 20 * PS)
    assert margin == pytest.approx(55 * PS)
    assert late == pytest.approx(55 * PS)
    assert early == pytest.approx(195 * PS)


def test_margin_shift_moves_the_lock_phase_later():
    # a later saff clock puts the held setpoint earlier in the run, closer to the decision
    _, late_later, early_later = retimer_margin(110 * PS, 35 * PS, 250 * PS, 20 * PS)
    _, late_earlier, early_earlier = retimer_margin(110 * PS, 35 * PS, 250 * PS, -20 * PS)
    assert late_later == pytest.approx(55 * PS)
    assert late_earlier == pytest.approx(95 * PS)
    assert early_later - early_earlier == pytest.approx(40 * PS)


@pytest.mark.parametrize("boundary, lock, period, shift", [
    (float("nan"), 35 * PS, 250 * PS, 0.0),
    (110 * PS, None, 250 * PS, 0.0),
    (110 * PS, 35 * PS, 0.0, 0.0),
    (110 * PS, 35 * PS, -250 * PS, 0.0),
    ("late", 35 * PS, 250 * PS, 0.0),
    (110 * PS, 35 * PS, 250 * PS, None),
    (110 * PS, 35 * PS, 250 * PS, float("nan")),
    (110 * PS, 35 * PS, 250 * PS, 130 * PS),
])
def test_margin_rejects_garbled_input(boundary, lock, period, shift):
    with pytest.raises(MeasurementError):
        retimer_margin(boundary, lock, period, shift)


def test_margin_needs_the_shift():
    with pytest.raises(TypeError):
        retimer_margin(110 * PS, 35 * PS, 250 * PS)


# delay of the saff clock from the source

def test_source_delay_known_answer():
    sources = 1e-9 * np.arange(1, 6)
    references = sources + np.array([60.1, 60.0, 59.9, 60.0, 60.2]) * PS
    assert source_delay(sources, references, 200 * PS, 1 * PS) == pytest.approx(60 * PS)


@pytest.mark.parametrize("change", ["spread", "short", "before", "nan"])
def test_source_delay_rejects_bad_edges(change):
    sources = 1e-9 * np.arange(1, 6)
    references = sources + 60 * PS
    if change == "spread":
        references[2] += 2 * PS
    elif change == "short":
        references = references[:-1]
    elif change == "before":
        references = sources - 5 * PS
    else:
        references[1] = np.nan
    with pytest.raises(MeasurementError):
        source_delay(sources, references, 200 * PS, 1 * PS)


# decision bracket from captures

FALLS = 100 * PS + 200 * PS * np.arange(60)


def ideal_captures(references, setup, falls=FALLS):
    """The first fall that the reference edge leads by more than setup."""
    return np.array([falls[falls - t > setup][0] for t in references])


def walk(leads):
    # one reference edge every second fall, ahead of it by each advance in turn
    return np.array([FALLS[4 + 2 * k] - lead for k, lead in enumerate(leads)])


@pytest.mark.parametrize("setup", [7 * PS, -7 * PS, 31 * PS])
def test_bracket_holds_a_known_setup_of_either_sign(setup):
    leads = setup + np.arange(11, -11, -2) * PS
    references = walk(leads)
    low, high = decision_bracket(references, ideal_captures(references, setup), 200 * PS, 3 * PS)
    assert low < setup < high
    assert high - low <= 2.01 * PS


@pytest.mark.parametrize("leads, caught", [(np.arange(40, 20, -2) * PS, True), (np.arange(0, -20, -2) * PS, False)])
def test_bracket_rejects_a_sweep_that_misses_the_boundary(leads, caught):
    references = walk(leads)
    with pytest.raises(OutsideWindow, match="does not cross") as outside:
        decision_bracket(references, ideal_captures(references, 7 * PS), 200 * PS, 3 * PS)
    # all caught leaves the leads in the window, all missed a period above it
    assert np.all(outside.value.leads < 100 * PS) == caught


def test_bracket_rejects_a_capture_a_period_late():
    references = walk(7 * PS + np.arange(11, -11, -2) * PS)
    captures = ideal_captures(references, 7 * PS)
    captures[1] += 200 * PS
    with pytest.raises(MeasurementError, match="disagree"):
        decision_bracket(references, captures, 200 * PS, 3 * PS)


@pytest.mark.parametrize("change", ["reversed", "short", "nan"])
def test_bracket_rejects_garbled_input(change):
    references = walk(7 * PS + np.arange(11, -11, -2) * PS)
    captures = ideal_captures(references, 7 * PS)
    if change == "reversed":
        references, captures = references[::-1], captures[::-1]
    elif change == "short":
        captures = captures[:-1]
    else:
        captures[3] = np.nan
    with pytest.raises(MeasurementError):
        decision_bracket(references, captures, 200 * PS, 3 * PS)


# coarse bracket from a sweep at one reference edge a period

def sampled_sweep(setup, fall_setup, walk=6 * PS, cycles=45, high=100 * PS):
    """A retimer that samples rising data setup ahead of each fall and falling data fall_setup
    ahead of it, fed a reference that repeats every period plus walk."""
    references = 150 * PS + (200 * PS + walk) * np.arange(cycles)
    levels = []
    for fall in FALLS[:cycles]:
        risen = references[references < fall - setup]
        fallen = references[references + high < fall - fall_setup]
        levels.append(risen.size > fallen.size)
    levels = np.array(levels)
    drops = np.nonzero(levels[:-1] & ~levels[1:])[0] + 1
    return references, FALLS[drops] + 40 * PS


@pytest.mark.parametrize("setup, fall_setup", [(7 * PS, 15 * PS), (-7 * PS, -20 * PS), (20 * PS, 2 * PS)])
def test_sweep_bracket_holds_the_rising_setup(setup, fall_setup):
    references, ckr_falls = sampled_sweep(setup, fall_setup)
    low, high = sweep_bracket(references, ckr_falls, FALLS, 200 * PS, 6 * PS)
    assert low <= setup < high
    assert high - low == pytest.approx(6 * PS)


def test_sweep_bracket_needs_a_ckr_fall():
    references, _ = sampled_sweep(7 * PS, 15 * PS)
    with pytest.raises(MeasurementError, match="ckr never fell"):
        sweep_bracket(references, [references[0] + 10 * PS], FALLS, 200 * PS, 6 * PS)


@pytest.mark.parametrize("walk", [0.0, -6 * PS, 60 * PS, float("nan")])
def test_sweep_bracket_rejects_a_bad_walk(walk):
    references, ckr_falls = sampled_sweep(7 * PS, 15 * PS)
    with pytest.raises(MeasurementError):
        sweep_bracket(references, ckr_falls, FALLS, 200 * PS, walk)


# pairing of edges

def test_capture_falls_finds_the_launching_fall():
    references = walk([20 * PS, -5 * PS])
    ckr = np.array([FALLS[4] + 30 * PS, FALLS[7] + 30 * PS])
    assert np.allclose(capture_falls(references, ckr, FALLS), [FALLS[4], FALLS[7]])


def test_capture_falls_needs_a_ckr_edge_for_every_reference():
    references = walk([20 * PS, 18 * PS, 16 * PS])
    ckr = np.array([FALLS[4] + 30 * PS, FALLS[8] + 30 * PS])
    with pytest.raises(MeasurementError, match="no ckr rise"):
        capture_falls(references, ckr, FALLS)


def test_paired_after_rejects_a_missing_last_event():
    with pytest.raises(MeasurementError):
        paired_after([1.0, 2.0], [1.5], "event")


def test_latest_before_rejects_an_event_ahead_of_every_edge():
    with pytest.raises(MeasurementError):
        latest_before([2.0, 3.0], [1.0], "edge")


@pytest.mark.parametrize("values", [[], [[1.0, 2.0]], [2.0, 1.0], [1.0, np.inf], ["a", "b"]])
def test_pairing_rejects_garbled_times(values):
    with pytest.raises(MeasurementError):
        paired_after(values, [5.0], "event")


# whole chain on synthetic waveforms

def logic(time, toggles, start_high=False):
    """A full-swing waveform that flips at each toggle, crossing vdd/2 there."""
    value = np.full(time.shape, VDD if start_high else 0.0)
    sign = -1 if start_high else 1
    for when in np.sort(toggles):
        value += sign * VDD * np.clip((time - when) / EDGE + 0.5, 0.0, 1.0)
        sign = -sign
    return value


def synthetic_run(period, duty, setup, step, leads, skew=1 * PS, delay=60 * PS):
    """A run whose source edges come delay ahead of the saff clock edges, which lead their ckv_c
    falls by leads; the retimer catches an edge on the first fall that it leads by more than setup."""
    time = np.arange(0.0, (len(leads) * 2 + 12) * period, 0.25 * PS)
    rises = 50 * PS + period * np.arange(int(time[-1] / period))
    falls = rises + duty * period
    waves = {
        "ckv_b": logic(time, np.concatenate([rises, falls])),
        "ckv_c": logic(time, np.concatenate([rises, falls]) + skew),
    }
    for k in range(TAPS):
        arrivals = np.concatenate([rises, falls]) + (k + 1) * step
        waves[f"tap{k}"] = logic(time, arrivals, start_high=k % 2 == 1)
    clock_falls = falls + skew
    references = np.array([clock_falls[4 + 2 * k] - lead for k, lead in enumerate(leads)])
    waves["fref_tdc"] = logic(time, np.concatenate([references, references + period]))
    captures = ideal_captures(references, setup, clock_falls)
    waves["ckr"] = logic(time, np.concatenate([captures + 30 * PS, captures + period + 30 * PS]))
    return time, waves, references - delay


def figures(run, period, points, sources=None):
    time, waves, own = run
    return lock_figures(time, waves, VDD / 2, period, points, 2.5 * PS, 4, own if sources is None else sources,
                        1 * PS)


def test_lock_figures_known_answer():
    period, duty, setup, step = 250 * PS, 0.45, 6 * PS, 7 * PS
    leads = setup + np.arange(8, -8, -1.5) * PS
    result = figures(synthetic_run(period, duty, setup, step, leads), period, len(leads))
    # lock at tap 4 is five steps after the rise; the boundary sits setup ahead of the ckv_c fall
    lock = 5 * step
    late = duty * period + 1 * PS - setup - lock
    assert result["lock"] == pytest.approx(lock, abs=0.2 * PS)
    assert result["high_time"] == pytest.approx(duty * period + 1 * PS, abs=0.2 * PS)
    assert result["setup"] == pytest.approx(setup, abs=1 * PS)
    assert result["delay"] == pytest.approx(60 * PS, abs=0.2 * PS)
    margin, result_late, _ = retimer_margin(result["boundary"], result["lock"], period, 0.0)
    assert result_late == pytest.approx(late, abs=1 * PS)
    assert margin == pytest.approx(min(late, period - late), abs=1 * PS)


def test_lock_figures_with_a_retimer_reference_ahead_of_the_saff_clock():
    # the capturing fall and its ckr edge come before the saff clock edge
    period, duty, setup, step = 200 * PS, 0.5, -60 * PS, 8 * PS
    leads = setup + np.arange(8, -8, -1.5) * PS
    result = figures(synthetic_run(period, duty, setup, step, leads, delay=90 * PS), period, len(leads))
    assert result["setup"] == pytest.approx(setup, abs=1 * PS)
    assert result["boundary"] == pytest.approx(duty * period + 1 * PS - setup, abs=1 * PS)


def test_lock_figures_early_side_sets_the_margin():
    # a late setpoint and a short high time leave the boundary close behind the lock phase
    period, duty, setup, step = 200 * PS, 0.3, 2 * PS, 16 * PS
    leads = setup + np.arange(8, -8, -1.5) * PS
    result = figures(synthetic_run(period, duty, setup, step, leads), period, len(leads))
    late = duty * period + 1 * PS - setup - 5 * step
    margin, result_late, _ = retimer_margin(result["boundary"], result["lock"], period, 0.0)
    assert result_late == pytest.approx(late % period, abs=1 * PS)
    assert margin == pytest.approx(min(late % period, period - late % period), abs=1 * PS)


def test_lock_figures_reject_a_missing_wave():
    run = synthetic_run(250 * PS, 0.45, 6 * PS, 7 * PS, 6 * PS + np.arange(8, -8, -1.5) * PS)
    del run[1]["ckr"]
    with pytest.raises(MeasurementError, match="ckr"):
        figures(run, 250 * PS, 11)


def test_lock_figures_reject_a_wrong_count_of_reference_edges():
    leads = 6 * PS + np.arange(8, -8, -1.5) * PS
    time, waves, sources = synthetic_run(250 * PS, 0.45, 6 * PS, 7 * PS, leads)
    sources = np.append(sources, sources[-1] + 750 * PS)
    with pytest.raises(MeasurementError, match="reference edges"):
        lock_figures(time, waves, VDD / 2, 250 * PS, len(leads) + 1, 2.5 * PS, 4, sources, 1 * PS)


def test_lock_figures_reject_missing_source_edges():
    leads = 6 * PS + np.arange(8, -8, -1.5) * PS
    run = synthetic_run(250 * PS, 0.45, 6 * PS, 7 * PS, leads)
    with pytest.raises(MeasurementError, match="source edges"):
        figures(run, 250 * PS, len(leads), sources=run[2][:-1])


@pytest.mark.parametrize("setup", [-12 * PS, 7 * PS])
def test_decision_figures_need_no_line(setup):
    leads = setup + np.arange(8, -8, -1.5) * PS
    time, waves, sources = synthetic_run(200 * PS, 0.5, setup, 8 * PS, leads, delay=88 * PS)
    bare = {name: waves[name] for name in ("ckv_c", "fref_tdc", "ckr")}
    result = decision_figures(time, bare, VDD / 2, 200 * PS, len(leads), 2.5 * PS, sources, 1 * PS)
    assert result["setup"] == pytest.approx(setup, abs=1 * PS)
    assert result["delay"] == pytest.approx(88 * PS, abs=0.2 * PS)


def test_decision_figures_report_the_delay_of_a_window_that_misses():
    leads = 20 * PS + np.arange(8, 0, -1.5) * PS
    time, waves, sources = synthetic_run(200 * PS, 0.5, 6 * PS, 8 * PS, leads, delay=88 * PS)
    with pytest.raises(OutsideWindow) as outside:
        decision_figures(time, waves, VDD / 2, 200 * PS, len(leads), 2.5 * PS, sources, 1 * PS)
    assert outside.value.delay == pytest.approx(88 * PS, abs=0.2 * PS)


@pytest.mark.parametrize("name", ["ckv_c", "fref_tdc", "ckr"])
def test_decision_figures_reject_a_missing_wave(name):
    time, waves, sources = synthetic_run(200 * PS, 0.5, 6 * PS, 8 * PS, 6 * PS + np.arange(8, -8, -1.5) * PS)
    del waves[name]
    with pytest.raises(MeasurementError, match=name):
        decision_figures(time, waves, VDD / 2, 200 * PS, 11, 2.5 * PS, sources, 1 * PS)


# margin at a dither level against level 0

PERIOD, DUTY, SETUP, STEP, DELAY, SHIFT = 200 * PS, 0.5, 8 * PS, 8 * PS, 60 * PS, 20 * PS


def level_run(setup, delay):
    leads = setup + np.arange(8, -8, -1.5) * PS
    return figures(synthetic_run(PERIOD, DUTY, setup, STEP, leads, delay=delay), PERIOD, len(leads))


def test_level_zero_against_itself_has_no_shift():
    level0 = level_run(SETUP, DELAY)
    result = level_margin(level0, level0)
    late = DUTY * PERIOD + 1 * PS - SETUP - 5 * STEP
    assert result["shift"] == 0.0
    assert result["late"] == pytest.approx(late, abs=1 * PS)
    assert result["decision"] == pytest.approx(SETUP, abs=1 * PS)


def test_level_margin_falls_by_the_shift_when_the_reference_follows_the_dither():
    # the retimer's reference moves with the saff clock, so its decision keeps the same lead on it
    level0 = level_margin(level_run(SETUP, DELAY), level_run(SETUP, DELAY))
    result = level_margin(level_run(SETUP, DELAY + SHIFT), level_run(SETUP, DELAY))
    assert result["shift"] == pytest.approx(SHIFT, abs=0.1 * PS)
    assert level0["margin"] - result["margin"] == pytest.approx(SHIFT, abs=1.5 * PS)
    assert result["decision"] == pytest.approx(SETUP + SHIFT, abs=1 * PS)


def test_level_margin_stays_when_the_reference_does_not_follow_the_dither():
    # the decision keeps its place against the source, SHIFT closer to the later saff clock
    level0 = level_margin(level_run(SETUP, DELAY), level_run(SETUP, DELAY))
    result = level_margin(level_run(SETUP - SHIFT, DELAY + SHIFT), level_run(SETUP, DELAY))
    assert result["shift"] == pytest.approx(SHIFT, abs=0.1 * PS)
    assert result["margin"] == pytest.approx(level0["margin"], abs=1.5 * PS)
    assert result["decision"] == pytest.approx(SETUP, abs=1 * PS)


def test_level_margin_shift_takes_the_level_zero_run_as_its_origin():
    # swapping the runs turns the sign of the shift
    result = level_margin(level_run(SETUP, DELAY), level_run(SETUP, DELAY + SHIFT))
    assert result["shift"] == pytest.approx(-SHIFT, abs=0.1 * PS)


@pytest.mark.parametrize("key", ["delay", "boundary", "lock", "period"])
def test_level_margin_rejects_a_missing_figure(key):
    level0 = level_run(SETUP, DELAY)
    run = dict(level0)
    del run[key]
    with pytest.raises(MeasurementError, match=key):
        level_margin(run, level0)
    with pytest.raises(MeasurementError, match=key):
        level_margin(level0, run)


def test_level_margin_rejects_runs_of_different_periods():
    level0 = level_run(SETUP, DELAY)
    with pytest.raises(MeasurementError, match="period"):
        level_margin(dict(level0, period=250 * PS), level0)


# decision over temperature

def test_decision_is_linear_between_the_measured_temperatures():
    decision = RetimerDecision([0.0, 100.0], [-12.02 * PS, -11.18 * PS])
    assert decision.at(25.0) == pytest.approx(-11.81 * PS)
    assert decision.at([0.0, 100.0]) == pytest.approx([-12.02 * PS, -11.18 * PS])
    with pytest.raises(MeasurementError, match="outside"):
        decision.at(-5.0)


@pytest.mark.parametrize("temps, decisions", [
    ([0.0], [1 * PS]),
    ([0.0, 100.0], [1 * PS]),
    ([100.0, 0.0], [1 * PS, 2 * PS]),
    ([0.0, 100.0], [1 * PS, float("nan")]),
    ([0.0, 100.0], ["early", 2 * PS]),
    (None, None),
])
def test_garbled_decisions_fail(temps, decisions):
    with pytest.raises(MeasurementError):
        RetimerDecision(temps, decisions)
