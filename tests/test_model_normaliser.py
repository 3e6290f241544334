import json
from pathlib import Path

import numpy as np
import pytest

from ostrel.model import loop
from ostrel.model.figures import Model, ModelError, clock_sizes
from ostrel.model.fits import read_fit
from ostrel.retimer_fit import RetimerDecision

CASES = Path(__file__).resolve().parent / "cases" / "model_fits.json"
DECISIONS = CASES.parent / "retimer_decisions.json"
HOME = {"typical": 25.0, "slow": 100.0, "fast": 0.0}
OPTIONS = loop.ALL_TERMS
OFFSET = 0.4
# stages of 0.8, 1.2 and 0.8 steps, each level up to a fifth of a level off
SIZES = (0.8, 1.2, 0.8)
SPREAD_SEED = 7
HOLD = 4000
SWING = 60.0
LEG = 150000
TAIL = 20000
PERIOD_LIMIT = 0.03
GAIN_LIMIT = 0.07
RATIO_LIMIT = 0.02
SIZE_LIMIT = 0.05
TYPICAL_SIZES = (0.957, 0.962, 1.019)
# cases that miss a budget stay listed here with their cause; they run, and fail as expected
MISSES = {}


def load_model(corner):
    if not CASES.is_file():
        raise FileNotFoundError(f"no model fits at {CASES}")
    record = json.loads(CASES.read_text())
    fits = record.get("fits", {})
    if corner not in fits:
        raise KeyError(f"{CASES.name} holds no fit of the {corner} corner")
    decisions = json.loads(DECISIONS.read_text())["corners"][corner]
    retimer = RetimerDecision(decisions["temps_c"], np.asarray(decisions["decision_ps"]) * 1e-12)
    return Model(*read_fit(fits[corner]), retimer=retimer)


MODELS = {corner: load_model(corner) for corner in HOME}


def profile(home):
    """A hold at home, then a swing of SWING toward mid-range and back at 0.1 C/us, and a hold."""
    far = home + SWING if home + SWING <= 100 else home - SWING
    return np.concatenate([np.full(HOLD, home), np.linspace(home, far, LEG), np.linspace(far, home, LEG),
                           np.full(TAIL, home)])


def levels(model, temp):
    spread = np.random.default_rng(SPREAD_SEED).uniform(-0.2, 0.2, (loop.CLOCK_STAGES, loop.CLOCK_LEVELS))
    spread[:, 0] = 0.0
    return model.clock_levels(SIZES, spread, temp)


def normaliser_run(corner, fcw, sign):
    model = MODELS[corner]
    home = HOME[corner]
    period, gain, ratio = model.true_seeds(fcw, home)
    factor = 1 + sign * OFFSET
    clock = levels(model, home)
    out = model.run(profile(home), fcw, cold=True, seeds=(period * factor, gain * factor, ratio * factor),
                    options=OPTIONS, clock_levels=clock, upset_cycle=HOLD - 1000, upset=(factor, factor))
    codes = out["codes"][-1].astype(int)
    true_period, true_gain, _ = model.truth(codes, home)
    tail = out["estimates"][-TAIL:].mean(axis=0)
    return dict(out=out,
                period=tail[loop.PERIOD_COLUMN] / true_period - 1,
                gain=tail[loop.GAIN_COLUMN] / true_gain - 1,
                ratio=out["ratios"][-1] / model.node_ratios(codes, home) - 1,
                size=tail[loop.CLOCK_SIZE_COLUMN:loop.CLOCK_SIZE_COLUMN + loop.CLOCK_STAGES]
                / clock_sizes(model, clock, home) - 1)


CASE_IDS = [(corner, fcw, sign) for corner in HOME for fcw in (16, 20) for sign in (1, -1)]


@pytest.mark.parametrize("corner, fcw, sign", CASE_IDS, ids=[f"{c}-{f}-{'high' if s > 0 else 'low'}"
                                                             for c, f, s in CASE_IDS])
def test_estimates_within_budget(corner, fcw, sign):
    case = f"{corner}-{fcw}-{'high' if sign > 0 else 'low'}"
    try:
        check_estimates(case, corner, fcw, sign)
    except AssertionError:
        if case in MISSES:
            pytest.xfail(MISSES[case])
        raise


def check_estimates(case, corner, fcw, sign):
    run = normaliser_run(corner, fcw, sign)
    results = run["out"]["results"]
    print(f"{case}: period {run['period']:+.2%} gain {run['gain']:+.2%} ratio "
          f"{' '.join(f'{r:+.2%}' for r in run['ratio'])} size {' '.join(f'{s:+.2%}' for s in run['size'])} "
          f"losses {int(results[loop.LOSSES])}")
    assert results[loop.FAILED] == 0
    assert results[loop.SEARCHES] == 1
    assert results[loop.DUTY_LEARNED] == 1
    assert results[loop.RATIO_MEASURED] >= loop.NODES
    assert abs(run["period"]) < PERIOD_LIMIT
    assert abs(run["gain"]) < GAIN_LIMIT
    assert np.all(np.abs(run["ratio"]) < RATIO_LIMIT)
    assert np.all(np.abs(run["size"]) < SIZE_LIMIT)


def test_one_stage_off_size_biases_the_gain():
    # one stage of 0.8 steps leaves the mean reading steeper than the line where the loop parks,
    # which the three stages of the design smooth out
    model = MODELS["typical"]
    codes = model.nearest_codes(20, 25.0)
    seeds = model.truth(codes, 25.0)
    out = model.run(np.full(200000, 25.0), 20, cold=False, preset=codes, seeds=seeds,
                    clock_levels=model.clock_levels((0.8, 0.8, 0.8), temp=25.0), clock_stages=1,
                    controller="equations")
    gain = out["estimates"][-TAIL:, loop.GAIN_COLUMN].mean() / seeds[1]
    assert gain > 1 + GAIN_LIMIT


def test_design_as_built_has_the_ratio_correction_and_the_clock_dither():
    assert loop.ALL_TERMS & loop.CLOCK_DITHER != 0
    assert loop.ALL_TERMS & loop.RATIO_CORRECTION != 0
    model = MODELS["typical"]
    # the dither bench's stage sizes at typical and 25 C
    assert clock_sizes(model, model.clock_levels(temp=25.0), 25.0) == pytest.approx(TYPICAL_SIZES, abs=0.002)
    codes = model.nearest_codes(20, 25.0)
    seeds = model.truth(codes, 25.0)
    out = model.run(np.full(2000, 25.0), 20, cold=False, preset=codes, seeds=seeds)
    tracking = out["states"] == loop.TRACK
    assert tracking.sum() > 1000
    sizes = out["estimates"][:, loop.CLOCK_SIZE_COLUMN:loop.CLOCK_SIZE_COLUMN + loop.CLOCK_STAGES]
    assert np.all(sizes[~tracking] == 1.0)
    assert np.all(sizes[-1] != 1.0)
    # the ratio seed port's lsb is 2^-8
    assert np.all(np.abs(out["ratios"] - seeds[2]) <= 2**-9)


def test_clock_sizes_of_known_levels():
    model = MODELS["typical"]
    for temp in (0.0, 25.0, 100.0):
        for sizes in ((0.8, 1.2, 2.0), (2.0, 1.2, 0.8)):
            assert clock_sizes(model, model.clock_levels(sizes, temp=temp), temp) == pytest.approx(sizes)
    # the step grows when hot, so the same delays read fewer steps
    hot = clock_sizes(model, model.clock_levels((1.0, 1.0, 1.0), temp=0.0), 100.0)
    assert np.all(hot < 0.95)
    # a reversed line reads negative
    reversed_levels = model.clock_levels((1.0, 1.0, 1.0), temp=25.0)[:, ::-1]
    assert clock_sizes(model, reversed_levels, 25.0) == pytest.approx([-1.0, -1.0, -1.0])
    with pytest.raises(ModelError, match="need one"):
        clock_sizes(model, reversed_levels)


def test_node_ratios_follow_each_node():
    model = MODELS["fast"]
    codes = model.nearest_codes(20, 0.0)
    ratios = model.node_ratios(codes, 0.0)
    # node b's unit is the largest at every corner, and the mean matches the band search's truth
    assert np.argmax(ratios) == 1
    assert ratios.mean() == pytest.approx(model.truth(codes, 0.0)[2], rel=0.02)
    with pytest.raises(ModelError):
        model.node_ratios((codes[0], 63, 16), 0.0)


def test_garbled_dither_and_upset_are_refused():
    model = MODELS["typical"]
    temps = np.full(10, 25.0)
    with pytest.raises(ModelError):
        model.run(temps, 20, clock_levels=np.zeros(loop.CLOCK_LEVELS))
    with pytest.raises(ModelError):
        model.run(temps, 20, clock_levels=np.full((loop.CLOCK_STAGES, loop.CLOCK_LEVELS), np.nan))
    with pytest.raises(ModelError):
        model.run(temps, 20, clock_stages=loop.CLOCK_STAGES + 1)
    with pytest.raises(ModelError):
        model.run(temps, 20, upset=(0.0, 1.0))
    with pytest.raises(ModelError):
        model.clock_levels((1.0, -1.0, 1.0), temp=25.0)
    with pytest.raises(ModelError):
        clock_sizes(model, np.zeros((1, loop.CLOCK_LEVELS)), 25.0)


def test_missing_fits_fail_clearly(tmp_path, monkeypatch):
    monkeypatch.setattr(__import__(__name__), "CASES", tmp_path / "absent.json")
    with pytest.raises(FileNotFoundError, match="no model fits"):
        load_model("typical")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"fits": {}}))
    monkeypatch.setattr(__import__(__name__), "CASES", garbled)
    with pytest.raises(KeyError, match="no fit of the fast corner"):
        load_model("fast")
