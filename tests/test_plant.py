import json
import sys
from pathlib import Path

import numpy as np
import pytest

LOGIC = Path(__file__).resolve().parent / "logic"
if str(LOGIC) not in sys.path:
    sys.path.insert(0, str(LOGIC))

from plant import DECISIONS, FITS, REFERENCE_PERIOD, Plant, PlantError, load_model, retimer_decision  # noqa: E402

from ostrel.model import loop  # noqa: E402
from ostrel.model.tdc import held_count  # noqa: E402

SLOW = Plant("slow")
FAST = Plant("fast")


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
    plant = Plant("fast")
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
    plant = Plant("slow")
    plant.advance(20.0)
    plant.phase = 7.3
    period = REFERENCE_PERIOD / 20.0
    word, count = plant.sample()
    assert word == plant.tdc.word(0.3, period, plant.duty)
    assert word != plant.tdc.word(0.35, period, plant.duty)
    assert count == 7


def test_dither_moves_the_word_and_not_the_count():
    plant = Plant("fast")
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
    plant = Plant("slow", retimer_offset=0.0)
    plant.advance(20.0)
    period = REFERENCE_PERIOD / 20.0
    fall = plant.duty
    plant.phase = 3 + fall - 0.01
    assert plant.sample()[1] == 3
    # the dither brings the SAFFs past the fall and the retimer stays before it
    assert plant.sample(0o777)[1] == 3
    plant.phase = 3 + fall + 0.01
    assert plant.sample()[1] == 4
    late = Plant("slow", retimer_offset=0.02 * period)
    late.advance(20.0)
    late.phase = 3 + fall - 0.01
    assert late.sample()[1] == 4
    early = Plant("slow", retimer_offset=-0.02 * period)
    early.advance(20.0)
    early.phase = 3 + fall + 0.01
    assert early.sample()[1] == 3


def test_count_advances_by_the_rate():
    plant = Plant("slow")
    plant.phase = 0.1
    counts = []
    for _ in range(6):
        counts.append(plant.sample()[1])
        plant.advance(20.25)
    expected = [held_count(0.1 + 20.25 * n, plant.duty) for n in range(6)]
    assert counts == expected
    assert [(later - earlier) % 32 for earlier, later in zip(counts, counts[1:])] == [20, 21, 20, 20, 20]


def test_misread_moves_one_count():
    plant = Plant("slow")
    plant.phase = 5.2
    plant.misread = 1
    assert plant.sample()[1] == 6
    assert plant.sample()[1] == 5


def test_deviation_is_zero_at_the_setpoint_and_positive_when_late():
    plant = Plant("slow")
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
    with pytest.raises(PlantError, match="defines no nominal corner"):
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
    record = json.loads(DECISIONS.read_text())
    assert Plant("slow").retimer_offset == pytest.approx(record["corners"]["slow"]["decision_ps"] * 1e-12)
    assert Plant("fast").retimer_offset == pytest.approx(record["corners"]["fast"]["decision_ps"] * 1e-12)
    # the decision lies ahead of the SAFF clock edge by under the four steps that the logic's guard spans
    for corner in ("slow", "fast"):
        plant = Plant(corner)
        assert -4 * plant.step < plant.retimer_offset < 0
    path = tmp_path / "decisions.json"
    path.write_text(json.dumps({"corners": {"slow": {"decision_ps": -12.5}}}))
    assert retimer_decision("slow", path) == pytest.approx(-12.5e-12)
    with pytest.raises(PlantError, match="no retimer decision of the fast corner"):
        retimer_decision("fast", path)
    with pytest.raises(PlantError, match="no retimer decisions"):
        retimer_decision("slow", tmp_path / "absent.json")
    path.write_text(json.dumps({"corners": {"slow": {"temp_c": 100.0}}}))
    with pytest.raises(PlantError, match="no retimer decision of the slow corner"):
        retimer_decision("slow", path)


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
