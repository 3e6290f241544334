import numpy as np
import pytest

from ostrel.model.logic.band_search import SETTLE_LAST, BandSearch, span_square_top, word_inverse

UI = 1 << 16
PHASE_MASK = (1 << 21) - 1
E = 64 * UI // 8  # error of one medium code of 1/8 cycle over a 64-cycle step


def ring(base, coarse_step=0.5, medium_step=0.125, fine_step=1 / 128):
    def rate(codes):
        coarse, medium, fine = codes
        return base + coarse_step * coarse + medium_step * medium + fine_step * fine
    return rate


class Handed:
    """A band search and the ratios that its scale jobs handed on, by node."""

    def __init__(self, twin):
        self.twin = twin
        self.ratio = np.zeros(3, dtype=np.int64)

    def __getattr__(self, name):
        return getattr(self.twin, name)

    def outputs(self, *inputs):
        return self.twin.outputs(*inputs)

    def clock(self, *inputs):
        load, node, value = self.twin.outputs(*inputs)[13:]
        if load:
            self.ratio[node] = value
        self.twin.clock(*inputs)


def search(rate, fcw=16, inv_gain=1 << 19, cycles=600):
    """A whole search on a ring that runs each code from the second edge after the search sets it,
    as the loop filter's register delays it. One record a cycle: phase, codes and the pulses."""
    twin = Handed(BandSearch())
    phase = 0.0
    held = [(16, 32, 16), (16, 32, 16)]
    records = []
    for cycle in range(cycles):
        start = int(cycle == 0)
        word = round(phase * UI) & PHASE_MASK
        out = twin.outputs(start, fcw, word, 0, inv_gain)
        records.append(dict(phase=twin.search_phase, codes=out[6:9], load_gain=out[10], load_ratio=out[12],
                            done=out[4]))
        twin.clock(start, fcw, word, 0, inv_gain)
        held.append(out[6:9])
        phase += rate(held[-2])
        if out[4]:
            return twin, records
    raise AssertionError("the search never finished")


def phase_codes(records, phase):
    codes = []
    for record in records:
        if record["phase"] == phase and (not codes or codes[-1] != record["codes"]):
            codes.append(record["codes"])
    return codes


# reset and start

def test_reset_state():
    twin = BandSearch()
    assert (twin.search_phase, twin.coarse_code, twin.medium_code, twin.fine_code) == (0, 16, 32, 16)
    assert twin.integral == 16 << 16 and twin.medium_chosen == 32 and twin.near_last == 1
    assert list(twin.ratio_error) == [0, 0, 0, 0] and twin.outputs(0, 16, 0, 0, 0)[13:] == (0, 0, 0)


def test_start_loads_the_word_and_mid_codes():
    twin = BandSearch()
    twin.coarse_code, twin.medium_code, twin.fine_code, twin.failed = 3, 7, 30, 1
    twin.clock(1, 20, 0, 0, 0)
    assert (twin.search_phase, twin.fcw_target, twin.bit_index, twin.failed) == (1, 20, 4, 0)
    assert (twin.coarse_code, twin.medium_code, twin.fine_code) == (16, 32, 16)
    active, medium_phase, binary, done = twin.outputs(0, 20, 0, 0, 0)[1:5]
    assert (active, medium_phase, binary, done) == (1, 0, 1, 0)


def test_start_in_a_search_keeps_the_measured_errors():
    twin = BandSearch()
    twin.search_phase, twin.medium_chosen, twin.error_below = 5, 40, -1234
    twin.ratio_error[:] = [5, 6, 7, 8]
    twin.clock(1, 17, 0, 0, 0)
    assert (twin.search_phase, twin.fcw_target, twin.medium_code) == (1, 17, 32)
    assert (twin.medium_chosen, twin.error_low(), list(twin.ratio_error)) == (40, -1234, [5, 6, 7, 8])


def test_outputs_change_no_register():
    twin = BandSearch()
    twin.search_phase, twin.tick, twin.rate_valid, twin.rate = 2, 4, 1, 20 * UI
    before = (twin.search_phase, twin.tick, twin.phase_last, twin.sum)
    twin.outputs(1, 20, 5 * UI, 1, 1 << 19)
    assert (twin.search_phase, twin.tick, twin.phase_last, twin.sum) == before


# count prediction near the falling edge

def predicting(tick=5):
    twin = BandSearch()
    twin.phase_last, twin.rate, twin.rate_valid, twin.tick = UI, 20 * UI, 1, tick
    return twin


def test_count_one_high_near_the_edge_is_predicted_away():
    assert predicting().corrected_phase(22 * UI + 0x100, 1) == 21 * UI + 0x100


def test_count_one_low_near_the_edge_is_predicted_away():
    assert predicting().corrected_phase(20 * UI - 0x100, 1) == 21 * UI - 0x100


def test_count_away_from_the_edge_is_taken_as_read():
    assert predicting().corrected_phase(22 * UI + 0x100, 0) == 22 * UI + 0x100


def test_no_prediction_over_the_first_interval_of_a_step():
    assert predicting(tick=2).corrected_phase(22 * UI + 0x100, 1) == 22 * UI + 0x100
    twin = predicting()
    twin.rate_valid = 0
    assert twin.corrected_phase(22 * UI + 0x100, 1) == 22 * UI + 0x100


def test_prediction_wraps_at_32_cycles():
    twin = predicting()
    twin.phase_last = 30 * UI
    assert twin.corrected_phase(19 * UI + 0x80, 1) == 18 * UI + 0x80


def test_rate_kept_over_a_clear_pair_and_dropped_on_the_first_interval():
    twin = predicting(tick=2)
    twin.near_last = 0
    twin.clock(0, 20, 22 * UI, 0, 0)
    assert (twin.rate, twin.rate_valid, twin.near_last) == (21 * UI, 1, 0)
    twin = predicting(tick=2)
    twin.clock(0, 20, 22 * UI, 1, 0)
    assert (twin.rate, twin.rate_valid, twin.near_last) == (20 * UI, 0, 1)
    twin = predicting(tick=3)
    twin.clock(0, 20, 22 * UI, 1, 0)
    assert twin.rate_valid == 1


# count wrap above 32 cycles a reference

def wrapping(seen_below=1):
    twin = BandSearch()
    # the nearest slow trial read 8 cycles short over 8 at word 31, so 30 cycles a reference
    twin.search_phase, twin.fcw_target, twin.seen_below, twin.error_below = 1, 31, seen_below, 8 * UI
    twin.tick, twin.sum, twin.phase_last = 9, 0, 0
    return twin


def test_increment_a_cycle_below_the_slower_trial_gains_32_cycles():
    measured, error = wrapping().step_error(int(2.5 * UI))
    assert measured == int(34.5 * UI) and error == (248 - 34.5) * UI


def test_increment_at_the_margin_is_not_wrapped():
    assert wrapping().step_error(29 * UI)[0] == 29 * UI
    assert wrapping().step_error(29 * UI - 1)[0] == 61 * UI - 1


def test_no_wrap_without_a_slower_trial():
    assert wrapping(seen_below=0).step_error(int(2.5 * UI))[0] == int(2.5 * UI)


def test_no_wrap_in_a_long_step():
    twin = wrapping()
    twin.search_phase = 3
    assert twin.step_error(int(2.5 * UI))[0] == int(2.5 * UI)


# whole searches on a linear ring

def test_search_lands_on_the_word():
    # at (20, 31, 13) the ring runs 16 cycles a reference exactly
    twin, records = search(ring(2.0 + 3 / 128))
    assert records[-1]["codes"] == (20, 31, 13)
    assert twin.integral == 13 << 16 and twin.failed == 0
    assert twin.gain == 2048  # 1/128 cycle a code in Q18
    assert phase_codes(records, 1)[:5] == [(16, 32, 16), (24, 32, 16), (20, 32, 16), (18, 32, 16), (19, 32, 16)]
    assert [codes[1] for codes in phase_codes(records, 5)] == [30, 32, 33]


def test_node_ratios_take_the_period_correction():
    # one medium code is 16 fine codes in rate; each node's step is moved by its rate offset from
    # the chosen code, which carries 1024 of centre correction
    twin, records = search(ring(2.0))
    assert records[-1]["codes"] == (20, 31, 16)
    assert list(twin.ratio) == [1023968, 1042400, 1054689]
    assert twin.step_flat == 0


def test_gain_and_ratio_loads_pulse_once():
    _, records = search(ring(2.0))
    gains = [index for index, record in enumerate(records) if record["load_gain"]]
    ratios = [index for index, record in enumerate(records) if record["load_ratio"]]
    assert len(gains) == 1 and records[gains[0] - 1]["phase"] == 4 and records[gains[0]]["phase"] == 5
    assert len(ratios) == 1 and records[ratios[0]]["phase"] == 6


@pytest.mark.parametrize("offset, band", [(1 / 16, 19), (0.0, 19), (-1 / 16, 20)])
def test_nearer_band_of_the_two_around_the_word(offset, band):
    # bands 19 and 20 lie 0.25 cycle either side of the word, moved together by the offset
    twin, records = search(ring(2.125 + offset))
    assert phase_codes(records, 2)[0][0] == band


def test_every_band_fast_tries_band_zero_and_stays_there():
    twin, records = search(ring(16.5))
    assert [codes[0] for codes in phase_codes(records, 1)] == [16, 8, 4, 2, 1, 0]
    assert records[-1]["codes"][:2] == (0, 0)
    assert [codes[1] for codes in phase_codes(records, 5)] == [1, 2, 3]
    assert twin.failed == 1


def test_band_zero_trial_slow_picks_the_nearer_of_0_and_1():
    twin, records = search(ring(16 - 0.375 - 4.125))
    assert [codes[0] for codes in phase_codes(records, 1)] == [16, 8, 4, 2, 1, 0]
    assert phase_codes(records, 2)[0][0] == 1


def test_every_band_slow_ends_at_the_top_of_the_banks():
    twin, records = search(ring(-8.0))
    assert records[-1]["codes"][:2] == (31, 63)
    assert [codes[1] for codes in phase_codes(records, 5)] == [60, 61, 62]
    assert twin.failed == 1


# gain over the fine steps

def fine_high(error_low, step_error, fcw=16):
    twin = BandSearch()
    twin.search_phase, twin.fcw_target, twin.tick, twin.medium_chosen = 4, fcw, 65, 40
    twin.error_below = error_low
    twin.phase_last = 0
    twin.sum = (fcw << 22) - step_error
    twin.clock(0, fcw, 0, 0, 1 << 19)
    return twin


@pytest.mark.parametrize("span, gain", [(2048 << 8, 2048), (16640, 65), (16384, 64), (16383, 64), (-5000, 64),
                                        (0xFFFEFF, 0xFFFE), (0xFFFF00, 0xFFFF), (0x1000000, 0xFFFF)])
def test_gain_is_the_span_over_256_within_its_floor_and_top(span, gain):
    twin = fine_high(span + 1000, 1000)
    assert twin.gain == gain and twin.load_gain == 1 and twin.search_phase == 5


def test_chosen_code_error_is_the_mean_with_the_square_term():
    # span 2^19 at word 16: 2^38 * 4096 >> 40 = 1024, added by the multiplier 32 cycles on
    twin = fine_high(E // 2 + 300, 300 - E // 2)
    assert twin.ratio_error[1] == 300
    for _ in range(31):
        twin.clock(0, 16, 0, 0, 1 << 19)
    assert twin.ratio_error[1] == 300
    twin.clock(0, 16, 0, 0, 1 << 19)
    assert twin.ratio_error[1] == 300 + 1024 and twin.search_phase == 5
    assert (twin.ratio_index, twin.medium_code, twin.fine_code) == (0, 39, 16)


def test_negative_chosen_error_is_stored_in_28_bits():
    twin = fine_high(-3000, -5000)
    assert twin.ratio_error[1] == (1 << 28) - 4000


@pytest.mark.parametrize("chosen, visited", [(0, [1, 2, 3]), (1, [0, 2, 3]), (31, [30, 32, 33]), (61, [60, 62, 63]),
                                             (62, [60, 61, 63]), (63, [60, 61, 62])])
def test_ratio_codes_around_the_chosen_code_stay_in_the_bank(chosen, visited):
    twin = BandSearch()
    twin.search_phase, twin.fcw_target, twin.tick, twin.medium_chosen = 4, 16, 65, chosen
    codes = []
    while twin.search_phase != 6:
        assert len(codes) < 4, f"medium codes {codes} in the ratio steps"
        twin.tick = 65
        twin.clock(0, 16, 0, 0, 0)
        codes.append(twin.medium_code)
    assert codes == visited + [chosen]


# fine target at the end of the settle

def settle(errors, inv_gain=1 << 19, chosen=40, error_low=0, step_flat=0):
    """The whole settle step from its first tick, with the ratio errors of the four codes."""
    twin = BandSearch()
    twin.search_phase, twin.fcw_target, twin.tick, twin.medium_chosen = 6, 16, 0, chosen
    twin.step_flat, twin.error_below = step_flat, error_low
    twin.ratio_error[:] = [value & ((1 << 28) - 1) for value in errors]
    twin = Handed(twin)
    for _ in range(SETTLE_LAST + 1):
        twin.clock(0, 16, 0, 0, inv_gain)
    assert twin.search_phase == 7
    return twin


def settle_end(error_low, inv_gain=1 << 19, step_flat=0):
    return settle([E, 0, -E, -2 * E], inv_gain, error_low=error_low, step_flat=step_flat)


@pytest.mark.parametrize("error_low, fine, integral, failed", [
    (5 * 64 * UI // 128, 13, 851968, 0),
    (-8 * 64 * UI // 128, 0, 0, 0),
    (-8 * 64 * UI // 128 - 1, 0, 0, 1),
    (24 * 64 * UI // 128, 32, 32 << 16, 0),
    (24 * 64 * UI // 128 + 1, 32, 32 << 16, 1),
    (1 << 26, 32, 32 << 16, 1),
])
def test_fine_code_from_the_low_trial(error_low, fine, integral, failed):
    twin = settle_end(error_low)
    assert (twin.fine_code, twin.integral, twin.failed, twin.search_phase) == (fine, integral, failed, 7)


def test_fine_target_uses_the_gain_reciprocal():
    # half the reciprocal moves the code half as far: 10 codes up becomes 5
    assert settle_end(10 * 64 * UI // 128, inv_gain=1 << 18).fine_code == 13


def test_flat_step_fails_an_in_range_target():
    assert settle_end(0, step_flat=1).failed == 1


def test_done_returns_to_idle():
    twin = settle_end(0)
    assert twin.outputs(0, 16, 0, 0, 0)[4] == 1
    twin.clock(0, 16, 0, 0, 0)
    assert twin.search_phase == 0


# node ratios in the settle

def test_step_below_the_chosen_code_is_raised_by_its_rate_offset():
    # 16 codes less a shift of -512 in 2^-16: 2^20 + 2^20 * 512 / 2^16, on node (62 - 39) mod 3
    twin = settle([E, 0, -E, -2 * E])
    assert twin.ratio[2] == 1056768 and twin.step_flat == 0


def test_step_above_the_chosen_code_is_lowered():
    twin = settle([E, 0, -E, -2 * E])
    assert twin.ratio[1] == 1040384


def test_steps_map_to_nodes_from_the_ratio_base():
    # chosen 31 starts at 30: steps 0, 1, 2 go to nodes 2, 1, 0
    twin = settle([0, 0, E, -E], chosen=31)
    assert list(twin.ratio) == [1 << 21, 0, 0]


def test_shift_is_held_to_half():
    # a rate offset of -2^26 asks for twice the step, and the limit gives 1.5 times
    twin = settle([0, 0, 1 << 25, -(1 << 25)], inv_gain=1 << 10)
    assert twin.ratio[0] == (1 << 26) * (1 << 10) >> 18
    twin = settle([1 << 26, 0, 0, 0], inv_gain=1 << 10)
    assert twin.ratio[2] == 393216


def test_shift_is_held_to_half_both_ways():
    # a rate offset of 3 * 2^24 asks for a quarter of the step, and the limit leaves half
    twin = settle([0, 1 << 25, 1 << 24, 0], inv_gain=1 << 10)
    assert twin.ratio[0] == 1 << 15


def test_step_ratio_saturates_rather_than_wraps():
    twin = settle([0, 0, 1 << 22, -(1 << 22)])
    assert twin.ratio[0] == 0xFF_FFFF
    twin = settle([0, 0, (1 << 22) - 1, -(1 << 22)])
    assert twin.ratio[0] == 0xFF_FFFE


def test_scaled_ratio_is_clamped_at_the_top():
    # 0xC00000 raised by half would wrap to 0x200000 in 24 bits
    twin = settle([0, 0, (1 << 25) + 3 * (1 << 21), 1 << 25])
    assert twin.ratio[0] == 0xFF_FFFF


def test_scaled_ratio_of_exactly_2_to_24_is_clamped():
    # 0xFFFF00 less a shift of -1 in 2^-16 gains 256
    span = 0x7F_FF80
    low = -(span - 2) // 2
    twin = settle([0, 0, low + span, low])
    assert twin.ratio[0] == 0xFF_FFFF


def test_step_that_does_not_raise_the_rate_is_flat():
    twin = settle([E, E, 0, 0])
    assert twin.step_flat == 1 and twin.ratio[2] == 0
    twin = settle([E, E + 1, 0, 0])
    assert twin.step_flat == 1


def test_ratio_load_a_cycle_before_the_settle_ends():
    twin = BandSearch()
    twin.search_phase, twin.fcw_target, twin.tick = 6, 16, SETTLE_LAST - 1
    twin.clock(0, 16, 0, 0, 0)
    assert twin.load_ratio == 1 and twin.search_phase == 6
    twin.clock(0, 16, 0, 0, 0)
    assert twin.load_ratio == 0 and twin.search_phase == 7


# helpers

def test_word_inverse_is_rounded():
    assert [word_inverse(word) for word in (0, 1, 3, 16, 31)] == [0, 65536, 21845, 4096, 2114]


def test_span_square_past_int64_is_exact():
    assert span_square_top(0xFF_FF00, 65536) == 16776704
    assert span_square_top(1 << 19, 4096) == 1024
    rng = np.random.default_rng(5)
    for span, inverse in zip(rng.integers(0, 1 << 24, 200), rng.integers(0, 1 << 17, 200)):
        assert span_square_top(int(span), int(inverse)) == (int(span) ** 2 * int(inverse)) >> 40
