import numpy as np
import pytest

from ostrel.model.logic.clock_dither import ClockDither
from ostrel.model.logic.normalise import DUTY_HALF, DUTY_HIGH, DUTY_LOW, GAIN_FLOOR, PERIOD_FLOOR, Normalise
from ostrel.model.logic.package import DITHER_SIZE_HIGH, DITHER_SIZE_LOW, GAIN_GEAR_CYCLES, GAIN_MIN, PERIOD_MIN
from ostrel.model.logic.reciprocal import Reciprocal

SIZE_ONE = 1 << 24


def inverse_period():
    return Reciprocal(16, 24, 32, PERIOD_MIN)


def inverse_gain():
    return Reciprocal(16, 25, 30, GAIN_MIN)


def settled(result, value, shift):
    """Within two lsbs of the 2^-18 residual and two of the result, of the exact reciprocal."""
    exact = 2**shift / value
    return abs(result - exact) <= exact * 2**-17 + 2


def stepped(reciprocal, value, cycles):
    for _ in range(cycles):
        reciprocal.clock(value)
    return reciprocal.result


# reciprocal

def test_reciprocal_seeds_then_takes_a_newton_step_on_a_power_of_two():
    reciprocal = inverse_period()
    # leading one at bit 12 and 00 below it: 228 << (32 - 8 - 12)
    assert stepped(reciprocal, 4096, 1) == 228 << 12
    # 2^32 - 4096 * 933888 over 2^14
    reciprocal.clock(4096)
    assert (reciprocal.residual, reciprocal.correct_phase) == (28672, 1)
    # 933888 + 28672 * 933888 / 2^18
    reciprocal.clock(4096)
    assert (reciprocal.result, reciprocal.correct_phase) == (1036032, 0)


@pytest.mark.parametrize("value", [4096, 3584, 5096, 40000, 65535])
def test_reciprocal_settles_on_2_to_the_32_over_its_input(value):
    assert settled(stepped(inverse_period(), value, 11), value, 32)


def test_reciprocal_of_a_gain_uses_its_own_shift_and_width():
    reciprocal = inverse_gain()
    assert stepped(reciprocal, 64, 1) == 228 << 16
    # 2^24 needs the 25th bit
    assert settled(stepped(reciprocal, 64, 10), 64, 30)
    assert stepped(reciprocal, 64, 1) > 2**24 - 2**8


def test_reciprocal_correction_is_floored_when_the_seed_is_high():
    reciprocal = inverse_period()
    reciprocal.clock(5096)
    reciprocal.clock(5096)
    # (2^32 - 5096 * 933888) / 2^14
    assert reciprocal.residual == -28328
    # 933888 - 28328 * 933888 / 2^18, which is 100918.5 below
    reciprocal.clock(5096)
    assert reciprocal.result == 832969


def test_reciprocal_holds_its_floor():
    low = inverse_period()
    floor = inverse_period()
    assert stepped(low, 0, 11) == stepped(floor, PERIOD_MIN, 11)
    assert settled(low.result, PERIOD_MIN, 32)


def test_reciprocal_reseeds_on_a_value_out_of_its_newton_range():
    reciprocal = inverse_period()
    stepped(reciprocal, 4096, 11)
    assert reciprocal.correct_phase == 0
    assert stepped(reciprocal, 8192, 1) == 228 << 11
    reciprocal.reset()
    assert (reciprocal.result, reciprocal.residual, reciprocal.correct_phase) == (0, 0, 0)


# normaliser

POSITION = np.array([3, 15, 29], dtype=np.int64)
WHOLE = 0b111
HALF = 0b011


def normaliser_inputs(load_seeds=0, load_duty=0, track=0, tracking=0, restart=0, learn=0, follow=0, load_gain=0,
                      gain_value=0, period_seed=6400, gain_seed=1573, duty_seed=0x8000, position=POSITION,
                      valid=0, rising=0, phase_step=0, phase_valid=0, dither=0, code_offset=0):
    return (load_seeds, load_duty, track, tracking, restart, learn, follow, load_gain, gain_value, period_seed,
            gain_seed, duty_seed, np.asarray(position, dtype=np.int64), valid, rising, phase_step, phase_valid,
            dither, code_offset)


def seeded(**seeds):
    normaliser = Normalise()
    normaliser.clock(*normaliser_inputs(load_seeds=1, **seeds))
    return normaliser


def test_normaliser_resets_to_its_floors():
    normaliser = Normalise()
    assert normaliser.outputs(*normaliser_inputs()) == (1024, 512, 0, 64, 0)
    assert (normaliser.period_acc, normaliser.duty_acc, normaliser.gain_acc) == (PERIOD_FLOOR, DUTY_HALF, GAIN_FLOOR)


def test_seeds_load_with_their_floors_and_duty_limits():
    normaliser = seeded(period_seed=6400, gain_seed=1573)
    assert normaliser.outputs(*normaliser_inputs())[::3] == (6400, 1573)
    assert (normaliser.duty_acc, normaliser.duty_samples) == (DUTY_HALF, 0)
    normaliser = seeded(period_seed=1000, gain_seed=50)
    assert (normaliser.period_acc, normaliser.gain_acc) == (PERIOD_FLOOR, GAIN_FLOOR)
    assert seeded(load_duty=1, duty_seed=0x7333).duty_acc == 0x733300
    assert seeded(load_duty=1, duty_seed=0x7333).duty_samples == 63
    assert seeded(load_duty=1, duty_seed=0x2000).duty_acc == DUTY_LOW
    assert seeded(load_duty=1, duty_seed=0xF000).duty_acc == DUTY_HIGH


def test_high_steps_are_the_duty_share_of_the_period():
    normaliser = seeded(load_duty=1, duty_seed=0x7333)
    # 29491 * 6400 / 2^16 = 2879.98
    assert normaliser.outputs(*normaliser_inputs())[1] == 2879


def test_whole_period_moves_the_period_and_duty():
    # span 26 steps against 25: an error of 256 over 2^5, and the high time of 14 steps against 12.5
    normaliser = seeded()
    normaliser.clock(*normaliser_inputs(track=1, valid=WHOLE, rising=0b101))
    assert normaliser.period_acc == 6400 * 256 + 2048
    assert normaliser.duty_acc == DUTY_HALF + 384 * 32
    assert normaliser.duty_samples == 1


def test_whole_period_that_opens_on_a_fall_reads_the_first_span_as_high():
    normaliser = seeded()
    normaliser.clock(*normaliser_inputs(track=1, valid=WHOLE, rising=0b010))
    assert normaliser.duty_acc == DUTY_HALF - 128 * 32


def test_half_period_counts_in_tracking_only_once_the_duty_is_learned():
    position = [0, 14, 0]
    unlearned = seeded(duty_seed=0x7333)
    unlearned.clock(*normaliser_inputs(track=1, valid=HALF, rising=0b01, position=position))
    assert unlearned.period_acc == 6400 * 256

    # a low half of 14 steps against 3521, then a high half of 11 against 2879
    learned = seeded(load_duty=1, duty_seed=0x7333)
    learned.clock(*normaliser_inputs(track=1, valid=HALF, rising=0b01, position=position))
    assert learned.period_acc == 6400 * 256 + 1008
    learned = seeded(load_duty=1, duty_seed=0x7333)
    learned.clock(*normaliser_inputs(track=1, valid=HALF, rising=0b10, position=[0, 11, 0]))
    assert learned.period_acc == 6400 * 256 - 1008
    assert learned.duty_acc == 0x733300


@pytest.mark.parametrize("rising, duty_change", [(0b01, 128 * 32), (0b10, -128 * 32)])
def test_search_learns_the_duty_from_either_half(rising, duty_change):
    normaliser = seeded()
    normaliser.clock(*normaliser_inputs(learn=1, valid=HALF, rising=rising, position=[0, 12, 0]))
    assert normaliser.duty_acc == DUTY_HALF + duty_change
    assert normaliser.duty_samples == 1


@pytest.mark.parametrize("follow, period_change", [(0, -2048), (1, -32768)])
def test_search_follows_the_period_faster_in_the_binary_search(follow, period_change):
    # a half of 12 steps against 12.5, doubled
    normaliser = seeded()
    normaliser.clock(*normaliser_inputs(learn=1, follow=follow, valid=HALF, rising=0b01, position=[0, 12, 0]))
    assert normaliser.period_acc == 6400 * 256 + period_change


def test_period_stops_at_its_floor():
    normaliser = Normalise()
    normaliser.clock(*normaliser_inputs(learn=1, follow=1, valid=WHOLE, position=[0, 1, 2]))
    assert normaliser.period_acc == PERIOD_FLOOR


def test_duty_stops_at_its_limits():
    normaliser = seeded(load_duty=1, duty_seed=0xBFFF)
    normaliser.clock(*normaliser_inputs(track=1, valid=WHOLE, rising=0b010, position=[0, 31, 31]))
    assert normaliser.duty_acc == DUTY_HIGH
    normaliser = seeded(load_duty=1, duty_seed=0x4001)
    normaliser.clock(*normaliser_inputs(track=1, valid=WHOLE, rising=0b010, position=[0, 0, 31]))
    assert normaliser.duty_acc == DUTY_LOW


def gain_after(dither, phase_step, gear_cycles=0, gain_seed=1573):
    normaliser = seeded(gain_seed=gain_seed)
    for _ in range(gear_cycles):
        normaliser.clock(*normaliser_inputs(tracking=1))
    normaliser.clock(*normaliser_inputs(track=1, tracking=1, dither=dither, code_offset=100))
    assert (normaliser.code_increment, normaliser.interval_dither) == ((gain_seed * 100) >> 10, dither)
    normaliser.clock(*normaliser_inputs(track=1, tracking=1, phase_valid=1, phase_step=phase_step))
    return normaliser.gain_acc - (gain_seed << 8)


@pytest.mark.parametrize("dither, phase_step, change", [(1, 200, 23), (-1, 200, -23), (1, 100, -27), (-1, 100, 27)])
def test_gain_lms_steps_by_half_its_error_signed_by_the_dither(dither, phase_step, change):
    # increment 1573 * 100 / 2^10 = 153.6, errors of 47 and -53, floored at 2^-1
    assert gain_after(dither, phase_step) == change


def test_gain_lms_waits_for_a_dither():
    assert gain_after(0, 200) == 0


def test_gain_lms_steps_down_after_its_gear_cycles():
    # the cycle that registers the increment tracks too
    assert gain_after(1, 200, GAIN_GEAR_CYCLES - 2) == 23
    assert gain_after(1, 200, GAIN_GEAR_CYCLES - 1) == 5
    assert gain_after(1, 100, GAIN_GEAR_CYCLES - 1) == -7


def test_gear_count_restarts_and_holds():
    normaliser = seeded()
    for _ in range(GAIN_GEAR_CYCLES + 5):
        normaliser.clock(*normaliser_inputs(tracking=1))
    assert normaliser.gear_count == GAIN_GEAR_CYCLES
    normaliser.clock(*normaliser_inputs(tracking=1, restart=1))
    assert normaliser.gear_count == 0


def test_gain_stops_at_its_floor():
    assert gain_after(1, -3000, gain_seed=GAIN_MIN) == 0


def test_search_loads_its_gain_with_the_floor():
    normaliser = seeded()
    normaliser.clock(*normaliser_inputs(learn=1, load_gain=1, gain_value=1000))
    assert normaliser.gain_acc == 1000 << 8
    normaliser.clock(*normaliser_inputs(learn=1, load_gain=1, gain_value=30))
    assert normaliser.gain_acc == GAIN_FLOOR


def test_reciprocals_follow_the_estimates():
    normaliser = seeded(period_seed=4096, gain_seed=64)
    period = inverse_period()
    gain = inverse_gain()
    for _ in range(11):
        normaliser.clock(*normaliser_inputs())
        period.clock(4096)
        gain.clock(64)
    outputs = normaliser.outputs(*normaliser_inputs())
    assert (outputs[2], outputs[4]) == (period.result, gain.result)
    assert settled(outputs[2], 4096, 32) and settled(outputs[4], 64, 30)


# clock dither

def prbs_levels(cycles):
    """Levels of each falling edge from the PRBS23 bit by bit, s[n] = s[n - 23] ^ s[n - 18]."""
    bits = [1] * 23
    words = []
    for _ in range(cycles):
        word = 0
        for stage in range(3):
            for _ in range(3):
                bits.append(bits[-23] ^ bits[-18])
            word |= (bits[-1] | bits[-2] << 1 | bits[-3] << 2) << (3 * stage)
        words.append(word)
    return words


def test_levels_run_the_prbs23_three_bits_a_stage():
    dither = ClockDither()
    seen = []
    for _ in range(60):
        levels, _ = dither.outputs(1, 1, 0, 0, 0)
        dither.clock(1, 1, 0, 0, 0)
        assert dither.levels == levels
        seen.append(levels)
    assert seen == prbs_levels(60)
    assert len(set(seen)) > 20


def test_levels_drop_and_the_prbs_holds_without_enable_and_track():
    dither = ClockDither()
    for _ in range(30):
        dither.clock(1, 1, 0, 0, 0)
    prbs = dither.prbs
    levels = dither.levels
    assert levels != 0
    for enable, track in ((0, 1), (1, 0)):
        assert dither.outputs(enable, track, 0, 0, 0)[0] == 0
    dither.clock(1, 0, 0, 0, 0)
    assert (dither.prbs, dither.levels, dither.word_levels) == (prbs, 0, levels)


@pytest.mark.parametrize("sizes, levels, steps", [
    ((SIZE_ONE,) * 3, 0o777, 672),
    ((SIZE_ONE,) * 3, 0o001, 32),
    ((SIZE_ONE,) * 3, 0o100, 32),
    ((0xC0_0000, SIZE_ONE, SIZE_ONE), 0o003, 72),
    ((SIZE_ONE + 0x4_0000, SIZE_ONE, SIZE_ONE), 0o001, 33),
])
def test_subtraction_is_each_level_times_its_size_over_eight(sizes, levels, steps):
    # 21 eighths of a step is 672 in Q4.8, and 32.5 rounds up
    dither = ClockDither()
    dither.size[:] = sizes
    dither.levels = levels
    assert dither.outputs(0, 0, 0, 0, 0)[1] == steps


def block(dither, levels, phase_step, period_est, words=32):
    """words words on the given levels, each level set before the falling edge that takes it."""
    for _ in range(words):
        dither.levels = levels
        dither.clock(1, 1, 1, phase_step, period_est)


def idle(dither, cycles, period_est=0):
    for _ in range(cycles):
        dither.clock(1, 1, 0, 0, period_est)


def test_sizes_learn_from_the_levels_of_the_words_of_a_block():
    # stage 0 at level 7, the others at 0: 32 * 7 * 256 * 6400 / 2^12
    dither = ClockDither()
    block(dither, 0o007, 256, 6400)
    assert list(dither.held) == [32 * 7 * 256, (-32 * 7 * 256) & (2**24 - 1), (-32 * 7 * 256) & (2**24 - 1)]
    assert list(dither.sum) == [0, 0, 0]
    idle(dither, 27, period_est=6400)
    assert list(dither.size) == [SIZE_ONE + 89600, SIZE_ONE - 89600, SIZE_ONE - 89600]


def test_sizes_move_one_stage_a_job_after_the_block():
    dither = ClockDither()
    block(dither, 1 | 2 << 3 | 6 << 6, 1024, 1024)
    # centred levels -5, -3 and 5 times 32 * 2^20 over 2^12
    expected = [SIZE_ONE - 40960, SIZE_ONE - 24576, SIZE_ONE + 40960]
    for stage in range(3):
        idle(dither, 8, period_est=1024)
        assert list(dither.size[stage:]) == [SIZE_ONE] * (3 - stage)
        idle(dither, 1, period_est=1024)
        assert list(dither.size[:stage + 1]) == expected[:stage + 1]
    assert (dither.job, dither.mul_count) == (0, 0)


def test_block_product_takes_the_period_at_the_start_of_each_job():
    dither = ClockDither()
    block(dither, 0o777, 1024, 1024)
    idle(dither, 9, period_est=2048)
    idle(dither, 9, period_est=4096)
    idle(dither, 9, period_est=1024)
    # 32 * 7 * 2^10 over 2^12 times the period at the block end, then at each job end
    assert list(dither.size) == [SIZE_ONE + 57344, SIZE_ONE + 114688, SIZE_ONE + 229376]


def test_size_correlation_is_floored_once_a_block():
    # 32 * 7 * 1000 / 2^12 is 54.7
    dither = ClockDither()
    block(dither, 0o777, 1, 1000)
    idle(dither, 27, period_est=1000)
    assert dither.size[0] == SIZE_ONE + 54
    block(dither, 0o777, -1, 1000)
    idle(dither, 27, period_est=1000)
    assert dither.size[0] == SIZE_ONE - 1


def test_a_block_restarts_when_tracking_stops():
    dither = ClockDither()
    block(dither, 0o777, 256, 6400, words=31)
    dither.clock(1, 0, 1, 256, 6400)
    assert (dither.words, list(dither.sum)) == (0, [0, 0, 0])
    block(dither, 0o777, 256, 6400, words=31)
    idle(dither, 40, period_est=6400)
    assert list(dither.size) == [SIZE_ONE] * 3 and dither.words == 31
    block(dither, 0o777, 256, 6400, words=1)
    idle(dither, 27, period_est=6400)
    assert list(dither.size) == [SIZE_ONE + 89600] * 3


def test_sizes_hold_without_a_word_and_stop_at_their_limits():
    dither = ClockDither()
    for _ in range(64):
        dither.levels = 0o777
        dither.clock(1, 1, 0, 256, 6400)
    assert list(dither.size) == [SIZE_ONE] * 3 and dither.words == 0
    dither.size[:] = (DITHER_SIZE_HIGH, DITHER_SIZE_LOW, DITHER_SIZE_LOW + 1)
    block(dither, 0o007, 256, 6400)
    idle(dither, 27, period_est=6400)
    assert list(dither.size) == [DITHER_SIZE_HIGH, DITHER_SIZE_LOW, DITHER_SIZE_LOW]
