import pytest
from numba.core.errors import TypingError

from ostrel.model.logic.loop_filter import FINE_CENTRE, FINE_TOP, LoopFilter
from ostrel.model.logic.package import RATIO_MIN, RATIO_WINDOW
from ostrel.model.logic.spill_ratio import SpillRatio

CODE = 1 << 16
UI = 1 << 16
ALPHA = 6029
RHO = 1426


def filter_inputs(hold_mid=0, load_preset=0, search=0, search_coarse=0, search_medium=0, search_fine=0,
                  search_integral=0, align=0, acquire=0, engage=0, track=0, wide_gear=0, alpha=ALPHA, rho=RHO,
                  preset_codes=0, preset_fraction=0, error=0, inv_gain=1 << 20, ratio_up=12 * CODE,
                  ratio_down=10 * CODE):
    return (hold_mid, load_preset, search, search_coarse, search_medium, search_fine, search_integral, align,
            acquire, engage, track, wide_gear, alpha, rho, preset_codes, preset_fraction, error, inv_gain,
            ratio_up, ratio_down)


def filter_outputs(loop, **inputs):
    names = ("coarse_code", "medium_code", "fine_code", "dither", "code_offset", "saturated", "bank_limit",
             "spilled_up", "spilled_down", "integral_before", "integral_after")
    return dict(zip(names, loop.outputs(*filter_inputs(**inputs))))


def plain_filter(gain_p=0, gain_i=0, integral=FINE_CENTRE, medium=32):
    loop = LoopFilter()
    loop.gain_p = gain_p
    loop.gain_i = gain_i
    loop.integral = integral
    loop.medium_code = medium
    return loop


# loop filter

def test_reset_holds_mid_codes_and_a_zero_offset():
    loop = LoopFilter()
    out = filter_outputs(loop)
    assert (out["coarse_code"], out["medium_code"], out["fine_code"]) == (16, 32, 16)
    assert out["code_offset"] == 0 and out["integral_after"] == FINE_CENTRE
    assert (loop.prbs, loop.prbs_last, loop.gain_select) == (0x7FFF, 1, 0)


def test_gains_refresh_on_alternate_cycles():
    loop = LoopFilter()
    loop.clock(*filter_inputs())
    assert (loop.gain_p, loop.gain_i, loop.gain_select) == (ALPHA << 8, 0, 1)
    loop.clock(*filter_inputs())
    assert (loop.gain_p, loop.gain_i, loop.gain_select) == (ALPHA << 8, RHO << 12, 0)


def test_wide_gear_takes_four_times_rho():
    loop = LoopFilter()
    loop.clock(*filter_inputs(wide_gear=1))
    loop.clock(*filter_inputs(wide_gear=1))
    assert (loop.gain_p, loop.gain_i) == (ALPHA << 8, RHO << 14)


def test_gain_saturates_past_its_width():
    loop = LoopFilter()
    loop.clock(*filter_inputs(alpha=0xFFFF, inv_gain=(1 << 25) - 1))
    loop.clock(*filter_inputs(rho=0xFFFF, inv_gain=(1 << 25) - 1))
    assert (loop.gain_p, loop.gain_i) == ((1 << 24) - 1, (1 << 28) - 1)


@pytest.mark.parametrize("error, fine", [(UI, 18), (-UI, 14)])
def test_acquisition_doubles_the_proportional_term(error, fine):
    loop = plain_filter(gain_p=CODE)
    loop.clock(*filter_inputs(acquire=1, error=error))
    assert (loop.fine_code, loop.integral, loop.dither, loop.saturated) == (fine, FINE_CENTRE, 0, 0)


@pytest.mark.parametrize("wide_gear, fine", [(0, 16), (1, 17)])
def test_tracking_code_takes_the_proportional_term_and_the_dither(wide_gear, fine):
    # the prbs seed gives a first dither of -1
    loop = plain_filter(gain_p=CODE)
    loop.clock(*filter_inputs(track=1, wide_gear=wide_gear, error=UI))
    assert (loop.fine_code, loop.dither) == (fine, -1)
    assert (loop.prbs, loop.prbs_last) == (0x7FFE, 0)


def test_fine_fraction_carries_to_the_next_cycle():
    loop = plain_filter(integral=FINE_CENTRE + CODE // 2)
    loop.clock(*filter_inputs(acquire=1))
    assert (loop.fine_code, loop.residual) == (16, 0x8000)
    loop.clock(*filter_inputs(acquire=1))
    assert (loop.fine_code, loop.residual) == (17, 0)


@pytest.mark.parametrize("error, integral", [(UI, FINE_CENTRE + CODE), (-2 * UI, FINE_CENTRE - 2 * CODE)])
def test_integral_steps_by_gain_times_error(error, integral):
    loop = plain_filter(gain_i=1 << 24)
    out = filter_outputs(loop, track=1, error=error)
    assert out["integral_before"] == integral and out["integral_after"] == integral
    loop.clock(*filter_inputs(track=1, error=error))
    assert loop.integral == integral


def test_integral_is_held_outside_tracking():
    loop = plain_filter(gain_i=1 << 24)
    assert filter_outputs(loop, acquire=1, error=UI)["integral_after"] == FINE_CENTRE
    loop.clock(*filter_inputs(acquire=1, error=UI))
    assert loop.integral == FINE_CENTRE


def test_spill_up_takes_the_up_ratio():
    # ratio up 12 codes, so the threshold lies 8 codes above the centre
    edge = FINE_CENTRE + 8 * CODE
    out = filter_outputs(plain_filter(integral=edge), track=1)
    assert (out["spilled_up"], out["spilled_down"]) == (0, 0)
    loop = plain_filter(integral=edge + 1)
    out = filter_outputs(loop, track=1)
    assert (out["spilled_up"], out["spilled_down"], out["integral_after"]) == (1, 0, edge + 1 - 12 * CODE)
    loop.clock(*filter_inputs(track=1))
    assert (loop.medium_code, loop.integral) == (33, edge + 1 - 12 * CODE)


def test_spill_down_takes_the_down_ratio():
    # ratio down 10 codes, so the threshold lies 7 codes below the centre
    edge = FINE_CENTRE - 7 * CODE
    assert filter_outputs(plain_filter(integral=edge), track=1)["spilled_down"] == 0
    loop = plain_filter(integral=edge - 1)
    out = filter_outputs(loop, track=1)
    assert (out["spilled_up"], out["spilled_down"]) == (0, 1)
    loop.clock(*filter_inputs(track=1))
    assert (loop.medium_code, loop.integral) == (31, edge - 1 + 10 * CODE)


def test_spill_is_not_flagged_outside_tracking():
    out = filter_outputs(plain_filter(integral=FINE_CENTRE + 9 * CODE), acquire=1)
    assert (out["spilled_up"], out["spilled_down"]) == (0, 0)


@pytest.mark.parametrize("medium, error, integral", [(63, UI, FINE_TOP), (0, -UI, 0)])
def test_integral_clamps_at_a_bank_end(medium, error, integral):
    loop = plain_filter(gain_i=1 << 24, integral=FINE_TOP - CODE // 2 if error > 0 else CODE // 2, medium=medium)
    loop.clock(*filter_inputs(track=1, error=error))
    assert (loop.medium_code, loop.integral, loop.bank_limit, loop.saturated) == (medium, integral, 1, 1)


def test_dither_is_dropped_at_the_bottom_of_the_bank():
    loop = plain_filter(integral=0, medium=0)
    loop.clock(*filter_inputs(track=1))
    assert (loop.fine_code, loop.dither, loop.saturated) == (0, 0, 0)


def test_preset_loads_its_codes_and_fraction():
    loop = LoopFilter()
    codes = (20 << 11) | (40 << 5) | 7
    loop.clock(*filter_inputs(load_preset=1, hold_mid=1, preset_codes=codes, preset_fraction=0x80))
    assert (loop.coarse_code, loop.medium_code, loop.fine_code) == (20, 40, 7)
    assert loop.integral == 7 * CODE + CODE // 2
    assert filter_outputs(loop)["code_offset"] == -0x80


def test_search_loads_a_negative_integral():
    loop = LoopFilter()
    loop.clock(*filter_inputs(search=1, search_coarse=3, search_medium=5, search_fine=63, search_integral=-2 * CODE))
    assert (loop.coarse_code, loop.medium_code, loop.fine_code, loop.integral) == (3, 5, 63, -2 * CODE)
    assert filter_outputs(loop)["code_offset"] == 0x3FFF


def test_code_offset_saturates_low():
    loop = plain_filter(integral=0x40_0001)
    loop.fine_code = 0
    assert filter_outputs(loop)["code_offset"] == -0x4000


@pytest.mark.parametrize("integral, error, engaged", [(FINE_CENTRE, -2 * UI, FINE_CENTRE - 2 * CODE),
                                                      (CODE, -2 * UI, 0), (FINE_TOP - CODE, 2 * UI, FINE_TOP)])
def test_engage_folds_the_proportional_term_into_the_integral(integral, error, engaged):
    loop = plain_filter(gain_p=CODE, integral=integral)
    assert filter_outputs(loop, acquire=1, engage=1, error=error)["integral_after"] == engaged
    loop.clock(*filter_inputs(acquire=1, engage=1, error=error))
    assert loop.integral == engaged


def test_filter_refuses_a_fractional_error():
    with pytest.raises(TypingError):
        LoopFilter().outputs(*filter_inputs(error=0.5))


def test_filter_refuses_a_missing_input():
    with pytest.raises(TypingError):
        LoopFilter().clock(*filter_inputs()[:-1])


# spill ratio

def ratio_inputs(load_seeds=0, ratio_seed=0, learn=0, load_ratio=0, ratio_load=0, ratio_node=0, ratio_value=0,
                 running=0, medium_code=32, spill_up=0, spill_down=0, integral_before=0, integral_after=0):
    return (load_seeds, ratio_seed, learn, load_ratio, ratio_load, ratio_node, ratio_value, running, medium_code,
            spill_up, spill_down, integral_before, integral_after)


def seeded(seed_codes=12):
    ratio = SpillRatio()
    ratio.clock(*ratio_inputs(load_seeds=1, ratio_seed=seed_codes << 8))
    return ratio


def mean_after(ratio, cycles):
    for _ in range(cycles):
        ratio.clock(*ratio_inputs())
    return ratio.outputs(*ratio_inputs())[2]


def test_reset_ratios_rise_to_the_least_ratio_one_node_a_cycle():
    ratio = SpillRatio()
    assert ratio.outputs(*ratio_inputs()) == (0, 0, 0)
    ratio.clock(*ratio_inputs())
    assert list(ratio.ratio) == [RATIO_MIN, 0, 0]
    ratio.clock(*ratio_inputs())
    ratio.clock(*ratio_inputs())
    assert list(ratio.ratio) == [RATIO_MIN] * 3
    # the sum taken on the first edge was zero, and the floors' sum is taken on the 11th and lands on the 21st
    assert mean_after(ratio, 17) == 0
    assert mean_after(ratio, 1) == 2 << 8


def test_seed_sets_every_node_and_the_mean_within_twenty_cycles():
    ratio = seeded(12)
    assert list(ratio.ratio) == [12 * CODE] * 3
    assert mean_after(ratio, 19) == 0
    assert mean_after(ratio, 1) == 12 << 8


@pytest.mark.parametrize("medium, up, down", [(32, 0, 1), (0, 2, 0), (63, 1, 0)])
def test_each_direction_reads_its_own_node(medium, up, down):
    # at 63 the unit below wraps in 7 bits, so the up node is 127 mod 3
    ratio = SpillRatio()
    ratio.ratio[:] = [10 * CODE, 11 * CODE, 13 * CODE]
    ratio_up, ratio_down, _ = ratio.outputs(*ratio_inputs(medium_code=medium))
    assert (ratio_up, ratio_down) == (ratio.ratio[up], ratio.ratio[down])
    assert mean_after(ratio, 20) == 2901


def test_search_hands_on_one_node_at_a_time():
    ratio = seeded(12)
    ratio.clock(*ratio_inputs(learn=1, ratio_load=1, ratio_node=2, ratio_value=14 * CODE))
    assert list(ratio.ratio) == [12 * CODE, 12 * CODE, 14 * CODE]
    ratio.clock(*ratio_inputs(learn=1, ratio_load=1, ratio_node=0, ratio_value=5 * CODE))
    assert list(ratio.ratio) == [5 * CODE, 12 * CODE, 14 * CODE]


def test_search_ratios_are_floored_once_the_search_ends():
    ratio = seeded(12)
    for node, value in [(0, 0), (1, 10 * CODE), (2, 14 * CODE)]:
        ratio.clock(*ratio_inputs(learn=1, ratio_load=1, ratio_node=node, ratio_value=value))
    for _ in range(6):
        ratio.clock(*ratio_inputs(learn=1))
    assert list(ratio.ratio) == [0, 10 * CODE, 14 * CODE]
    for _ in range(3):
        ratio.clock(*ratio_inputs())
    assert list(ratio.ratio) == [6 * CODE, 10 * CODE, 14 * CODE]


def test_search_clears_what_was_learned_at_its_end():
    ratio = seeded(12)
    ratio.learned = 7
    ratio.clock(*ratio_inputs(learn=1, load_ratio=1))
    assert ratio.learned == 0 and list(ratio.ratio) == [12 * CODE] * 3


def measure(ratio, before, middle, after, rising=True, medium=32):
    """A spill, then the integral at the two window ends."""
    spill = dict(spill_up=1) if rising else dict(spill_down=1)
    ratio.clock(*ratio_inputs(running=1, medium_code=medium, integral_before=before, **spill))
    medium += 1 if rising else -1
    for age in range(1, 2 * RATIO_WINDOW + 1):
        value = middle if age == RATIO_WINDOW else after
        ratio.clock(*ratio_inputs(running=1, medium_code=medium, integral_after=value))
    assert ratio.measuring == 0 and ratio.spill_age == 2 * RATIO_WINDOW


@pytest.mark.parametrize("slope", [0, 3 * CODE, -3 * CODE])
def test_first_measurement_replaces_the_seed(slope):
    # a spill up at 32 switches unit 30 off, on node 0; the slope is taken out
    ratio = seeded(12)
    before = 20 * CODE
    measure(ratio, before, before - 13 * CODE - slope, before - 13 * CODE - 2 * slope)
    assert list(ratio.ratio) == [13 * CODE, 12 * CODE, 12 * CODE]
    assert ratio.learned == 1 and ratio.spill_rising == 1 and ratio.spill_node == 0


def test_first_measurement_of_a_spill_down():
    # a spill down at 32 switches unit 31 on, on node 1
    ratio = seeded(12)
    before = 10 * CODE
    measure(ratio, before, before + 11 * CODE, before + 11 * CODE, rising=False)
    assert list(ratio.ratio) == [12 * CODE, 11 * CODE, 12 * CODE]
    assert ratio.learned == 2 and ratio.spill_rising == 0


@pytest.mark.parametrize("measured", [25, 6])
def test_first_measurement_beyond_a_factor_of_2_is_refused(measured):
    ratio = seeded(12)
    measure(ratio, 20 * CODE, (20 - measured) * CODE, (20 - measured) * CODE)
    assert list(ratio.ratio) == [12 * CODE] * 3 and ratio.learned == 0


@pytest.mark.parametrize("measured, moved, shared", [(13 * CODE + CODE // 2, 13 * CODE + CODE // 4, CODE // 8),
                                                     (13 * CODE - CODE // 2, 13 * CODE - CODE // 4, -CODE // 8),
                                                     (15 * CODE, 13 * CODE, 0), (11 * CODE, 13 * CODE, 0)])
def test_learned_ratio_takes_half_of_a_near_measurement_and_the_others_a_quarter(measured, moved, shared):
    ratio = seeded(12)
    measure(ratio, 20 * CODE, 7 * CODE, 7 * CODE)
    # the same node spills up again three units on
    others = list(ratio.ratio[1:])
    measure(ratio, 20 * CODE, 20 * CODE - measured, 20 * CODE - measured, medium=35)
    assert ratio.ratio[0] == moved and ratio.learned == 1
    assert list(ratio.ratio[1:]) == [other + shared for other in others]


def spill_and_back(ratio, travel):
    ratio.clock(*ratio_inputs(running=1, medium_code=32, spill_up=1, integral_before=20 * CODE))
    ratio.clock(*ratio_inputs(running=1, medium_code=33, spill_down=1, integral_before=20 * CODE - travel))


@pytest.mark.parametrize("travel, raised", [(10 * CODE, 12 * CODE), (14 * CODE, 14 * CODE), (20 * CODE, 15 * CODE)])
def test_spill_back_raises_the_ratio_by_a_quarter_at_most(travel, raised):
    ratio = seeded(12)
    spill_and_back(ratio, travel)
    assert list(ratio.ratio) == [raised, 12 * CODE, 12 * CODE]
    assert ratio.spill_rising == 0 and ratio.measuring == 0


def test_floor_lifts_a_node_to_half_the_mean_of_the_others():
    ratio = SpillRatio()
    ratio.ratio[:] = [CODE, 20 * CODE, 16 * CODE]
    ratio.clock(*ratio_inputs())
    assert list(ratio.ratio) == [9 * CODE, 20 * CODE, 16 * CODE]
