import numpy as np
import pytest

from ostrel.model import loop
from test_model_normaliser import MODELS

FAST_HOME = 0.0
SLOW_HOME = 100.0
CHANGE = 3000
CYCLES = 8000
# a fine step is 0.09 % of 4 GHz, and the dither moves the code by one either way
FREQUENCY_LIMIT = 0.002
TAIL = 500
ERROR_LIMIT_PS = 5.0


def tail_frequency(model, out, temp):
    coarse, medium, fine = np.round(out["codes"][-TAIL:].mean(axis=0)).astype(int)
    return model.dco.frequency(31 - coarse, 63 - medium, 32 - fine, temp)


def locked_at_the_word(model, out, fcw, temp):
    assert out["results"][loop.FAILED] == 0
    assert out["locked"][-1] == 1
    assert np.all(out["states"][-TAIL:] == loop.TRACK)
    assert tail_frequency(model, out, temp) == pytest.approx(fcw * loop.REFERENCE_HZ, rel=FREQUENCY_LIMIT)
    assert np.max(np.abs(out["error_s"][-TAIL:])) < ERROR_LIMIT_PS * 1e-12


def test_preset_searches_for_a_new_word():
    model = MODELS["fast"]
    codes = model.search_codes(20, FAST_HOME)
    seeds = model.truth(codes, FAST_HOME)
    temps = np.full(CYCLES, FAST_HOME)
    steady = model.run(temps, 20, cold=False, preset=codes, seeds=seeds)
    assert steady["results"][loop.SEARCHES] == 0
    locked_at_the_word(model, steady, 20, FAST_HOME)

    words = np.full(CYCLES, 20.0)
    words[CHANGE:] = 16
    out = model.run(temps, words, cold=False, preset=codes, seeds=seeds)
    assert out["locked"][CHANGE - 1] == 1
    assert out["results"][loop.SEARCHES] == 1
    assert np.all(out["states"][:CHANGE] != loop.BAND_SEARCH)
    assert out["states"][CHANGE + 1] == loop.BAND_SEARCH
    locked_at_the_word(model, out, 16, FAST_HOME)


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_preset_three_percent_off_ends_locked_at_the_word(sign):
    model = MODELS["fast"]
    codes = model.search_codes(20 * (1 + 0.03 * sign), FAST_HOME)
    start = model.dco.frequency(31 - codes[0], 63 - codes[1], 16, FAST_HOME) / (20 * loop.REFERENCE_HZ) - 1
    assert abs(start - 0.03 * sign) < 0.01
    out = model.run(np.full(CYCLES, FAST_HOME), 20, cold=False, preset=codes, seeds=model.truth(codes, FAST_HOME))
    locked_at_the_word(model, out, 20, FAST_HOME)


def test_ratio_floor_known_answer():
    ratios = np.array([10.0, 12.0, 0.0])
    loop.floor_ratios(ratios)
    assert ratios == pytest.approx([10.0, 12.0, 5.5])
    ratios = np.array([0.0, 12.0, 10.0])
    loop.floor_ratios(ratios)
    assert ratios == pytest.approx([5.5, 12.0, 10.0])
    ratios = np.array([10.0, 4.0, 14.0])
    loop.floor_ratios(ratios)
    assert ratios == pytest.approx([10.0, 6.0, 14.0])
    ratios = np.zeros(loop.NODES)
    loop.floor_ratios(ratios)
    assert np.all(ratios == loop.RATIO_MIN)
    ratios = np.array([1.0, 3.0, 0.5])
    loop.floor_ratios(ratios)
    assert ratios == pytest.approx([2.0, 3.0, 2.0])


def test_node_ratio_seeded_at_zero_rises_through_the_floor():
    # cooling from 100 C makes the slow ring spill up, first on node a
    model = MODELS["slow"]
    codes = model.search_codes(20, SLOW_HOME)
    period, gain, _ = model.truth(codes, SLOW_HOME)
    ratios = model.node_ratios(codes, SLOW_HOME)
    seeds = ratios.copy()
    seeds[0] = 0.0
    temps = np.concatenate([np.full(2000, SLOW_HOME), np.linspace(SLOW_HOME, 70.0, 60000)])
    out = model.run(temps, 20, cold=False, preset=codes, seeds=(period, gain, seeds))
    node = out["ratios"][:, 0]
    floors = out["ratios"][:, 1:].mean(axis=1) / 2
    assert node[0] == pytest.approx(ratios[1:].mean() / 2)
    # the logic's floor truncates to its 2^-16 lsb
    assert np.all(node >= floors - 2**-16)
    assert np.count_nonzero(np.diff(node) > 0) >= 2
    truth = model.node_ratios(out["codes"][-1].astype(int), temps[-1])
    assert node[-1] == pytest.approx(truth[0], rel=0.02)
    assert out["results"][loop.SEARCHES] == 0
