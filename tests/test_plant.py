import json
import sys
from pathlib import Path

import numpy as np
import pytest

LOGIC = Path(__file__).resolve().parent / "logic"
if str(LOGIC) not in sys.path:
    sys.path.insert(0, str(LOGIC))

from plant import (DECISIONS, FITS, NOISE, NOISE_BLOCK, REFERENCE_PERIOD, Plant, PlantError,  # noqa: E402
                   corner_noise, load_model, retimer_decision)

from ostrel.model import loop  # noqa: E402

SLOW = Plant("slow", noise_seed=None)
FAST = Plant("fast", noise_seed=None)


def quiet(corner, **changes):
    return Plant(corner, noise_seed=None, **changes)


def count_step(plant, low, high):
    """Phase between low and high where the held count steps, by bisection."""
    plant.phase = low
    before = plant.sample()[1]
    for _ in range(60):
        middle = (low + high) / 2
        plant.phase = middle
        if plant.sample()[1] == before:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_rate_is_the_fits_own_at_the_corner_temperature():
    dco = load_model("slow").dco
    # logic codes (31, 57, 20) connect band 0, 6 medium and 12 fine units
    period = dco.period(0, 6, 12, 100.0)
    assert SLOW.cycles_per_reference(31, 57, 20) == pytest.approx(REFERENCE_PERIOD / period, rel=1e-12)
    assert SLOW.cycles_per_reference(31, 57, 20) != pytest.approx(REFERENCE_PERIOD / dco.period(0, 6, 12, 0.0),
                                                                  rel=1e-3)
    assert FAST.cycles_per_reference(9, 31, 16) == pytest.approx(
        REFERENCE_PERIOD / load_model("fast").dco.period(22, 32, 16, 0.0), rel=1e-12)
    assert SLOW.duty == pytest.approx(dco.duty_at(100.0))


def test_codes_and_setpoint_as_the_loop_model_takes_them():
    for codes in [(31, 57, 16), (0, 0, 0), (12, 33, 31)]:
        period = loop.applied_period(*SLOW.fit, np.array(codes, dtype=float))
        assert SLOW.period(*codes) == pytest.approx(period, rel=1e-12)
    plant = quiet("fast")
    plant.advance(20.0)
    period = REFERENCE_PERIOD / 20.0
    for phase in (3.05, 3.2, 3.6, 3.95):
        plant.phase = phase
        error_s = loop.wrap((phase % 1.0) * period - plant.tdc.setpoint(), period)
        assert plant.deviation() == pytest.approx(-error_s / period, abs=1e-12)


def test_every_bank_raises_the_rate():
    rate = SLOW.cycles_per_reference(20, 40, 16)
    assert SLOW.cycles_per_reference(21, 40, 16) > rate
    assert SLOW.cycles_per_reference(20, 41, 16) > rate
    assert SLOW.cycles_per_reference(20, 40, 17) > rate
    low, high = SLOW.limits()
    assert low == SLOW.cycles_per_reference(0, 0, 0) and high == SLOW.cycles_per_reference(31, 63, 32)


def test_truths_match_the_model():
    codes = (31, 57, 16)
    _, gain, _ = SLOW.model.truth(codes, 100.0)
    assert SLOW.fine_gain(codes) == pytest.approx(gain, rel=1e-9)
    assert SLOW.node_ratios(codes) == pytest.approx(SLOW.model.node_ratios(codes, 100.0), rel=1e-9)
    assert SLOW.nearest_codes(20) == SLOW.model.nearest_codes(20, 100.0) == (31, 57, 16)
    assert SLOW.nearest_codes(20, coarse=31) == (31, 57, 16)
    coarse, medium, fine = SLOW.nearest_codes(16, coarse=31)
    assert SLOW.cycles_per_reference(coarse, medium, fine) < 16 < SLOW.cycles_per_reference(coarse, medium + 1, fine)\
        or SLOW.cycles_per_reference(coarse, medium - 1, fine) < 16 < SLOW.cycles_per_reference(coarse, medium, fine)


def test_word_at_a_known_phase():
    plant = quiet("slow")
    plant.advance(20.0)
    plant.phase = 7.3
    period = REFERENCE_PERIOD / 20.0
    word, count = plant.sample()
    assert word == plant.tdc.word(0.3, period, plant.duty)
    assert word != plant.tdc.word(0.35, period, plant.duty)
    assert count == 7


def test_dither_moves_the_word_and_not_the_count():
    plant = quiet("fast")
    plant.advance(20.0)
    period = REFERENCE_PERIOD / 20.0
    plant.phase = 12.2
    levels = (7 << 6) | (0 << 3) | 5
    delay = plant.clock_levels[0][5] + plant.clock_levels[2][7]
    # the dither bench's stages of 0.971 and 1.031 steps at fast and 0 C, whose levels spread by 7 %
    assert delay == pytest.approx((5 * 0.971 + 7 * 1.031) / 8 * plant.step, rel=0.03)
    word, count = plant.sample(levels)
    assert word == plant.tdc.word((12.2 + delay / period) % 1.0, period, plant.duty)
    assert word != plant.sample(0)[0]
    assert count == plant.sample(0)[1] == 12
    # each stage takes its own bits
    assert plant.clock_delay((5 << 6) | 7) == pytest.approx(plant.clock_levels[0][7] + plant.clock_levels[2][5])
    assert plant.clock_delay((5 << 6) | 7) == pytest.approx((7 * 0.971 + 5 * 1.031) / 8 * plant.step, rel=0.03)


def test_retimer_counts_the_next_edge_past_the_fall():
    plant = quiet("slow", retimer_offset=0.0)
    plant.advance(20.0)
    period = REFERENCE_PERIOD / 20.0
    # the count steps where SAFF 0 sees the ring fall at the level-0 clock edge
    step = count_step(plant, 3.0, 3.99)
    first = plant.tdc.rise[0] / period
    plant.phase = step - 0.01
    assert plant.sample()[1] == 3
    # the dither brings the SAFFs past the fall and the retimer stays before it
    assert plant.sample(0o777)[1] == 3
    plant.phase = step + 0.01
    assert plant.sample()[1] == 4
    delay = plant.delays[0] / period
    assert 3 + plant.duty < step + delay < 3 + plant.duty + first + 0.1
    late = quiet("slow", retimer_offset=0.02 * period)
    late.advance(20.0)
    assert count_step(late, 3.0, 3.99) == pytest.approx(step - 0.02, abs=1e-9)
    late.phase = step - 0.01
    assert late.sample()[1] == 4
    early = quiet("slow", retimer_offset=-0.02 * period)
    early.advance(20.0)
    early.phase = step + 0.01
    assert early.sample()[1] == 3


def test_count_advances_by_the_rate():
    plant = quiet("slow")
    plant.phase = 0.1
    counts = []
    for _ in range(6):
        counts.append(plant.sample()[1])
        plant.advance(20.25)
    steps = [(later - earlier) % 32 for earlier, later in zip(counts, counts[1:])]
    # four periods of 20.25 cycles bring the phase back to the same fraction, 81 cycles on
    assert sorted(steps[:4]) == [20, 20, 20, 21] and steps[4] == steps[0]


def test_misread_moves_one_count():
    plant = quiet("slow")
    plant.phase = 5.2
    plant.misread = 1
    assert plant.sample()[1] == 6
    assert plant.sample()[1] == 5


def test_deviation_is_zero_at_the_setpoint_and_positive_when_late():
    plant = quiet("slow")
    plant.advance(20.0)
    at = 4 + plant.setpoint * 20.0 / REFERENCE_PERIOD
    plant.phase = at
    assert plant.deviation() == pytest.approx(0.0, abs=1e-12)
    plant.phase = at - 0.1
    assert plant.deviation() == pytest.approx(0.1)
    plant.phase = at + 0.1
    assert plant.deviation() == pytest.approx(-0.1)


def test_perturbations_move_the_rate():
    plant = Plant("slow", ceiling=20.0)
    assert plant.cycles_per_reference(31, 63, 32) == 20.0
    assert plant.cycles_per_reference(31, 50, 16) == pytest.approx(Plant("slow").cycles_per_reference(31, 50, 16))
    plant = Plant("slow")
    rate = plant.cycles_per_reference(31, 57, 16)
    plant.rate_offset = -0.5
    assert plant.cycles_per_reference(31, 57, 16) == pytest.approx(rate - 0.5)
    assert Plant("slow", duty=0.4).duty == 0.4


@pytest.mark.parametrize("codes", [(32, 0, 0), (0, 64, 0), (0, 0, 33), (-1, 0, 0), (16, 32.5, 16)])
def test_bad_codes_fail(codes):
    with pytest.raises(PlantError, match="outside the banks"):
        SLOW.cycles_per_reference(*codes)


@pytest.mark.parametrize("levels", [-1, 512, 3.5])
def test_bad_dither_levels_fail(levels):
    with pytest.raises(PlantError, match="9-bit word"):
        SLOW.sample(levels)


def test_missing_corner_or_fit_fails(tmp_path):
    with pytest.raises(PlantError, match="no( fit of the)? nominal corner|defines no nominal corner"):
        Plant("nominal")
    record = json.loads(FITS.read_text())
    del record["fits"]["fast"]
    path = tmp_path / "fits.json"
    path.write_text(json.dumps(record))
    assert Plant("slow", fits=path).corner == "slow"
    with pytest.raises(PlantError, match="no fit of the fast corner"):
        Plant("fast", fits=path)
    with pytest.raises(PlantError, match="no model fits"):
        Plant("slow", fits=tmp_path / "absent.json")
    del record["fits"]["slow"]["tdc_fall"]
    path.write_text(json.dumps(record))
    with pytest.raises(PlantError, match="no tdc_fall"):
        Plant("slow", fits=path)


def test_garbled_settings_fail():
    with pytest.raises(PlantError, match="clock delays"):
        Plant("slow", clock_levels=np.zeros((3, 7)))
    with pytest.raises(PlantError, match="duty"):
        Plant("slow", duty=1.2)
    with pytest.raises(PlantError, match="rate ceiling"):
        Plant("slow", ceiling=-20.0)


def test_retimer_decision_is_the_tdc_benchs_own(tmp_path):
    record = json.loads(DECISIONS.read_text())["corners"]
    assert Plant("slow").retimer_offset == pytest.approx(record["slow"]["decision_ps"][-1] * 1e-12)
    assert Plant("fast").retimer_offset == pytest.approx(record["fast"]["decision_ps"][0] * 1e-12)
    # the decision lies ahead of the SAFF clock edge by under the four steps that the logic's guard spans
    for corner in ("slow", "fast", "typical"):
        for temp in (0.0, 100.0):
            plant = Plant(corner, temp=temp)
            assert -4 * plant.step < plant.retimer_offset < 0
    path = tmp_path / "decisions.json"
    path.write_text(json.dumps({"corners": {"slow": {"temps_c": [0.0, 100.0], "decision_ps": [-12.5, -10.5]}}}))
    assert retimer_decision("slow", 0.0, path) == pytest.approx(-12.5e-12)
    assert retimer_decision("slow", 75.0, path) == pytest.approx(-11.0e-12)
    with pytest.raises(PlantError, match="outside the slow decisions"):
        retimer_decision("slow", 101.0, path)
    with pytest.raises(PlantError, match="no retimer decisions of the fast corner"):
        retimer_decision("fast", 0.0, path)
    with pytest.raises(PlantError, match="no retimer decisions at"):
        retimer_decision("slow", 0.0, tmp_path / "absent.json")
    for garbled in ({"temps_c": [100.0], "decision_ps": [-16.3]}, {"temps_c": [100.0, 0.0], "decision_ps": [1, 2]},
                    {"temps_c": [0.0, 100.0], "decision_ps": [-16.3]}):
        path.write_text(json.dumps({"corners": {"slow": garbled}}))
        with pytest.raises(PlantError, match="two or more rising temperatures"):
            retimer_decision("slow", 50.0, path)
    path.write_text(json.dumps({"corners": {"slow": {"temp_c": 100.0}}}))
    with pytest.raises(PlantError, match="no retimer decisions of the slow corner"):
        retimer_decision("slow", 100.0, path)


def test_temperature_moves_the_ring_the_taps_and_the_retimer():
    model = load_model("slow")
    decisions = json.loads(DECISIONS.read_text())["corners"]["slow"]
    plant = Plant("slow", temp=0.0, noise_seed=None)
    assert plant.step == pytest.approx(model.tdc.at(0.0).mean_step, rel=1e-12)
    assert plant.step < SLOW.step
    assert plant.cycles_per_reference(31, 57, 20) == pytest.approx(
        REFERENCE_PERIOD / model.dco.period(0, 6, 12, 0.0), rel=1e-12)
    assert plant.retimer_offset == pytest.approx(decisions["decision_ps"][0] * 1e-12)
    plant.set_temperature(100.0)
    assert plant.step == pytest.approx(SLOW.step, rel=1e-12)
    assert plant.setpoint == pytest.approx(SLOW.setpoint, rel=1e-12)
    assert plant.cycles_per_reference(31, 57, 20) == pytest.approx(SLOW.cycles_per_reference(31, 57, 20), rel=1e-12)
    assert plant.clock_levels == pytest.approx(SLOW.clock_levels, abs=1e-20)
    assert plant.retimer_offset == pytest.approx(decisions["decision_ps"][1] * 1e-12)
    with pytest.raises(PlantError, match="leave the TDC fit"):
        plant.set_temperature(120.0)
    # a given duty ratio and retimer delay hold at every temperature
    fixed = Plant("fast", duty=0.45, retimer_offset=-3e-12, temp=100.0)
    fixed.set_temperature(0.0)
    assert (fixed.duty, fixed.retimer_offset) == (0.45, -3e-12)


def test_ring_noise_moves_the_phase_by_the_estimate():
    noise = corner_noise("slow", 5)
    plant = Plant("slow", noise_seed=5)
    plant.phase = 0.0
    for _ in range(NOISE_BLOCK + 3):
        plant.advance(20.0)
    drawn, _ = noise.draw(NOISE_BLOCK, seed=5 * 100003)
    following, _ = noise.draw(NOISE_BLOCK, seed=5 * 100003 + 1)
    assert plant.phase == pytest.approx(20.0 * (NOISE_BLOCK + 3) + drawn.sum() + following[:3].sum(), abs=1e-6)
    # thermal noise alone gives each period sqrt(c T) UI rms; the flicker adds to it
    spread = np.std(drawn)
    assert np.sqrt(noise.thermal_hz * REFERENCE_PERIOD) < spread < 1.5 * np.sqrt(noise.thermal_hz * REFERENCE_PERIOD)
    again = Plant("slow", noise_seed=5)
    again.phase = 0.0
    other = Plant("slow", noise_seed=6)
    other.phase = 0.0
    for _ in range(10):
        again.advance(20.0)
        other.advance(20.0)
    assert again.phase == pytest.approx(20.0 * 10 + drawn[:10].sum(), abs=1e-12)
    assert other.phase != pytest.approx(again.phase, abs=1e-6)


def test_tdc_noise_flips_a_tap_one_sigma_from_its_decision():
    plant = Plant("slow", noise_seed=3)
    sigma = corner_noise("slow", 3).tdc_rms_s
    plant.advance(20.0)
    period = REFERENCE_PERIOD / 20.0
    silent = quiet("slow")
    silent.advance(20.0)

    def word_at(phase):
        silent.phase = phase
        return silent.sample()[0]

    # the phase where the word changes first after 3.1, by bisection
    low, high = 3.1, 3.1 + 1.5 * plant.step / period
    before = word_at(low)
    assert word_at(high) != before
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if word_at(middle) == before else (low, middle)
    flips = 0
    for _ in range(4000):
        plant.phase = low - sigma / period
        flips += plant.sample()[0] != before
        plant.advance(20.0)
    # one sigma of noise carries the SAFFs past the decision on 15.9 % of the edges
    assert 0.13 < flips / 4000 < 0.19


def test_missing_or_garbled_noise_fails(tmp_path):
    with pytest.raises(PlantError, match="no noise estimates"):
        corner_noise("slow", 1, tmp_path / "absent.json")
    record = json.loads(NOISE.read_text())
    path = tmp_path / "noise.json"
    del record["corners"]["fast"]
    record["corners"]["slow"]["tdc_rms_s"] = -1.0
    del record["corners"]["typical"]["flicker_hz2"]
    path.write_text(json.dumps(record))
    with pytest.raises(PlantError, match="no noise of the fast corner"):
        corner_noise("fast", 1, path)
    with pytest.raises(PlantError, match="slow noise is garbled"):
        corner_noise("slow", 1, path)
    with pytest.raises(PlantError, match="typical noise has no flicker_hz2"):
        corner_noise("typical", 1, path)


def test_plant_takes_the_tdc_and_dither_at_its_own_temperature(tmp_path):
    record = json.loads(FITS.read_text())
    fit = record["fits"]["slow"]
    hot = load_model("slow").tdc.at(100.0)
    levels = np.array([np.arange(8) * 1.1e-12] * 3)
    # a cold line 20 % shorter and a dither half as large, which the slow corner's 100 C must not see
    fit.update(tdc_temps=[0.0, 100.0], tdc_rise=[list(0.8 * hot.rise), list(hot.rise)],
               tdc_fall=[list(0.8 * hot.fall), list(hot.fall)],
               clock_levels=[(levels / 2).tolist(), levels.tolist()])
    path = tmp_path / "fits.json"
    path.write_text(json.dumps(record))
    plant = Plant("slow", fits=path)
    assert plant.step == pytest.approx(hot.mean_step, rel=1e-12)
    assert plant.setpoint == pytest.approx(hot.setpoint(), rel=1e-12)
    assert plant.clock_levels == pytest.approx(levels, abs=1e-20)
    assert plant.clock_delay(0o777) == pytest.approx(3 * 7 * 1.1e-12)
    fit["tdc_temps"] = [0.0, 50.0, 100.0]
    path.write_text(json.dumps(record))
    with pytest.raises(PlantError, match="slow fit cannot be read"):
        Plant("slow", fits=path)
