import numpy as np
from numba import int64, njit
from numba.experimental import jitclass

from ostrel.model.logic.bits import signed, unsigned
from ostrel.model.logic.package import (COARSE_MID, FINE_MAX, FINE_MID, GAIN_MIN, MEDIUM_MAX, MEDIUM_MID,
                                        SEARCH_CYCLES, SEED_CYCLES)

PH_IDLE = 0
PH_COARSE = 1
PH_MEDIUM = 2
PH_FINE_LOW = 3
PH_FINE_HIGH = 4
PH_RATIO = 5
PH_SETTLE = 6
PH_DONE = 7

FINE_LOW_CODE = FINE_MID - 8
FINE_HIGH_CODE = FINE_MID + 8

FINE_TOP = FINE_MAX << 16
GAIN_LOW = GAIN_MIN << 8
GAIN_HIGH = 0x0FF_FF00
FINE_LIMIT = 0x0FF_FFFF
RATIO_TOP = 0x0FF_FFFF

RATIO_BASE_MAX = MEDIUM_MAX - 3

# the settle runs the ratios and the fine target through the shared multiplier
SETTLE_LAST = 120

JOB_IDLE = 0
JOB_SQUARE_FIRST = 1
JOB_SQUARE = 2
JOB_OFFSET = 3
JOB_STEP = 4
JOB_SCALE = 5
JOB_FINE = 6

WRAP_SPAN = 0x20_0000
WRAP_MARGIN = 0x01_0000

SHIFT_LIMIT = 0x00_8000
INTEGRAL_START = FINE_MID << 16


@njit(cache=False)
def word_inverse(word):
    """2^16 over the word, rounded, as the RTL's table gives it; zero for word 0."""
    if word == 0:
        return 0
    return (65536 + word // 2) // word


@njit(cache=False)
def product_top(span, multiplier):
    """(span * multiplier) >> 40 for span < 2^24 and multiplier < 2^41, split at bit 20 of the multiplier."""
    high = (multiplier >> 20) * span
    low = ((multiplier & ((1 << 20) - 1)) * span) >> 20
    return (high + low) >> 20


@njit(cache=False)
def span_square_top(span, inverse):
    """(span^2 * inverse) >> 40 for span < 2^24 and inverse < 2^17.

    The full product reaches 2^65, past int64, so the square is split at bit 20."""
    square = span * span
    high = (square >> 20) * inverse
    low = ((square & ((1 << 20) - 1)) * inverse) >> 20
    return (high + low) >> 20


@jitclass([("search_phase", int64), ("fcw_target", int64), ("tick", int64), ("bit_index", int64),
           ("edge_trial", int64), ("phase_last", int64), ("near_last", int64), ("rate", int64),
           ("rate_valid", int64), ("sum", int64), ("medium_chosen", int64), ("ratio_index", int64),
           ("ratio_error", int64[:]), ("step_flat", int64), ("seen_below", int64), ("seen_above", int64),
           ("error_below", int64), ("coarse_code", int64),
           ("medium_code", int64), ("fine_code", int64), ("integral", int64), ("failed", int64),
           ("load_gain", int64), ("gain", int64), ("load_ratio", int64),
           ("job", int64), ("job_step", int64), ("mul_count", int64), ("multiplicand", int64),
           ("multiplier", int64), ("shift_factor", int64)])
class BandSearch:
    def __init__(self):
        self.ratio_error = np.zeros(4, dtype=np.int64)
        self.reset()

    def reset(self):
        self.search_phase = PH_IDLE
        self.fcw_target = 0
        self.tick = 0
        self.bit_index = 0
        self.edge_trial = 0
        self.phase_last = 0
        self.near_last = 1
        self.rate = 0
        self.rate_valid = 0
        self.sum = 0
        self.seen_below = 0
        self.seen_above = 0
        self.error_below = 0
        self.ratio_error[:] = 0
        self.ratio_index = 0
        self.step_flat = 0
        self.medium_chosen = MEDIUM_MID
        self.coarse_code = COARSE_MID
        self.medium_code = MEDIUM_MID
        self.fine_code = FINE_MID
        self.integral = INTEGRAL_START
        self.failed = 0
        self.load_gain = 0
        self.gain = 0
        self.load_ratio = 0
        self.job = JOB_IDLE
        self.job_step = 0
        self.mul_count = 0
        self.multiplicand = 0
        self.multiplier = 0
        self.shift_factor = 0

    # step timing

    def long_step(self):
        return self.search_phase == PH_FINE_LOW or self.search_phase == PH_FINE_HIGH or \
            self.search_phase == PH_RATIO

    def binary_step(self):
        return self.search_phase == PH_COARSE or self.search_phase == PH_MEDIUM

    def last_tick(self):
        if self.long_step():
            return SEED_CYCLES + 1
        if self.search_phase == PH_SETTLE:
            return SETTLE_LAST
        return SEARCH_CYCLES + 1

    def target(self):
        if self.long_step():
            return self.fcw_target << 22
        return self.fcw_target << 19

    # count prediction near the falling edge

    def corrected_phase(self, phase, near_edge):
        rate_usable = self.rate_valid == 1 and self.tick != 2
        if near_edge == 1 and rate_usable:
            predicted = unsigned(self.phase_last + self.rate, 21)
            deviation = unsigned(phase - predicted, 21)
            return unsigned(predicted + signed(deviation, 16), 21)
        return phase

    # error of the step against the word, 2^-16 ui over the step

    def step_error(self, corrected):
        target = self.target()
        increment = unsigned(corrected - self.phase_last, 21)
        rate_below = signed(target - self.error_below, 28) >> 3
        wrapped = self.binary_step() and self.seen_below == 1 and increment < signed(rate_below - WRAP_MARGIN, 28)
        unwrapped = increment + WRAP_SPAN if wrapped else increment
        measured = unsigned(self.sum + unwrapped, 27)
        return measured, signed(target - measured, 28)

    # ratio steps

    def ratio_base(self):
        if self.medium_chosen == 0:
            return 0
        if self.medium_chosen > RATIO_BASE_MAX + 1:
            return RATIO_BASE_MAX
        return self.medium_chosen - 1

    def chosen_index(self):
        return unsigned(self.medium_chosen - self.ratio_base(), 2)

    def step_ends(self, index):
        return signed(self.ratio_error[index], 28), signed(self.ratio_error[unsigned(index + 1, 2)], 28)

    def step_span(self, index):
        step_low, step_high = self.step_ends(index)
        if step_high < step_low:
            return unsigned(step_low - step_high, 28)
        return 0

    def step_node(self):
        return unsigned(unsigned(62 - self.ratio_base() - self.job_step, 7) % 3, 2)

    def rate_offset(self, index):
        step_low, step_high = self.step_ends(index)
        chosen = signed(self.ratio_error[self.chosen_index()], 28)
        return signed((chosen << 1) - step_low - step_high, 30)

    # results of the shared multiplier at the end of a job

    def factor_next(self):
        offset = (self.multiplicand * self.multiplier) >> 22
        if offset > SHIFT_LIMIT:
            shift = SHIFT_LIMIT
        elif offset < -SHIFT_LIMIT:
            shift = -SHIFT_LIMIT
        else:
            shift = offset
        return unsigned((1 << 16) - shift, 17)

    def step_ratio(self):
        product = self.multiplicand * self.multiplier
        if (product >> 42) & 0xFFF != 0:
            return (1 << 24) - 1
        return unsigned(product >> 18, 24)

    def scaled(self):
        # rounded up, as the step ratio less its product with the shift rounded down
        return signed(-((-(self.multiplicand * self.multiplier)) >> 16), 26)

    def handed_ratio(self, start):
        """The load, node and ratio that a scale job hands to the spill ratio as it ends."""
        if start == 1 or self.job != JOB_SCALE or self.mul_count != 0:
            return 0, 0, 0
        scaled = self.scaled()
        if scaled < 0:
            return 1, self.step_node(), 0
        if scaled > RATIO_TOP:
            return 1, self.step_node(), RATIO_TOP
        return 1, self.step_node(), scaled

    def fine_target(self):
        # the fine job's product stays in the multiplier until the next job starts
        fine_offset = (self.multiplicand * self.multiplier) >> 18
        if fine_offset > FINE_LIMIT:
            return FINE_LIMIT
        if fine_offset < -FINE_LIMIT:
            return -FINE_LIMIT
        return signed((FINE_LOW_CODE << 16) + fine_offset, 27)

    # The nearest trials are not needed once the medium code is chosen: the low fine trial's error
    # takes the register of the one below, and the one above shares the last ratio error.

    def error_low(self):
        return self.error_below

    def error_above(self):
        return signed(self.ratio_error[3], 28)

    def load(self, job, multiplicand, multiplier, count):
        self.job = job
        self.multiplicand = multiplicand
        self.multiplier = multiplier
        self.mul_count = count

    def run_job(self, start, last, inv_gain, span):
        """The multiplier's sequencer: count, or end a job and load the next one."""
        if start == 1:
            self.job = JOB_IDLE
            self.job_step = 0
            self.mul_count = 0
            return
        if self.mul_count != 0:
            self.mul_count -= 1
            return
        job = self.job
        inverse = word_inverse(self.fcw_target)
        if job == JOB_IDLE:
            if last and self.search_phase == PH_FINE_HIGH:
                self.load(JOB_SQUARE_FIRST, span, inverse, 9)
            elif self.search_phase == PH_SETTLE and self.tick == 0:
                self.load(JOB_OFFSET, self.rate_offset(0), inverse, 9)
        elif job == JOB_SQUARE_FIRST:
            self.load(JOB_SQUARE, self.multiplicand, self.multiplicand * self.multiplier, 21)
        elif job == JOB_OFFSET:
            self.shift_factor = self.factor_next()
            self.load(JOB_STEP, self.step_span(self.job_step), inv_gain, 13)
        elif job == JOB_STEP:
            self.load(JOB_SCALE, self.step_ratio(), self.shift_factor, 9)
        elif job == JOB_SCALE:
            if self.job_step == 2:
                self.load(JOB_FINE, signed(self.error_low(), 28), inv_gain, 13)
            else:
                self.job_step += 1
                self.load(JOB_OFFSET, self.rate_offset(self.job_step), inverse, 9)
        elif job == JOB_FINE:
            self.job = JOB_IDLE
            self.job_step = 0
        else:
            self.job = JOB_IDLE

    # gain over the two fine steps

    def gain_span(self, step_error):
        return signed(self.error_low() - step_error, 28)

    def span_clamped(self, step_error):
        span = self.gain_span(step_error)
        if span < 0:
            return 0
        if span > GAIN_HIGH:
            return GAIN_HIGH
        return span

    def outputs(self, start, fcw, phase, near_edge, inv_gain):
        active = 1 if self.search_phase != PH_IDLE else 0
        medium_phase = 1 if self.search_phase >= PH_MEDIUM else 0
        binary = 1 if self.binary_step() else 0
        done = 1 if self.search_phase == PH_DONE else 0
        return (self.corrected_phase(phase, near_edge), active, medium_phase, binary, done, self.failed,
                self.coarse_code, self.medium_code, self.fine_code, self.integral, self.load_gain, self.gain,
                self.load_ratio) + self.handed_ratio(start)

    def clock(self, start, fcw, phase, near_edge, inv_gain):
        corrected = self.corrected_phase(phase, near_edge)
        measured, step_error = self.step_error(corrected)
        last = self.tick == self.last_tick()
        slow = step_error >= 0

        # nearest trials after this one
        below_next = self.seen_below == 1 or slow
        above_next = self.seen_above == 1 or not slow
        error_below_next = step_error if slow else self.error_below
        error_above_next = self.error_above() if slow else signed(-step_error, 28)
        lower_nearer = error_below_next <= error_above_next

        # successive approximation
        trial = self.coarse_code if self.search_phase == PH_COARSE else self.medium_code
        trial_bit = unsigned(1 << self.bit_index, 6)
        kept = trial if (slow or self.edge_trial == 1) else trial & ~trial_bit & 63
        upper = unsigned(kept + 1, 6)
        next_trial = kept | (trial_bit >> 1)
        if not below_next:
            band_choice = 0
            medium_choice = 0
        elif not above_next:
            band_choice = 31
            medium_choice = MEDIUM_MAX
        elif lower_nearer:
            band_choice = kept
            medium_choice = kept
        else:
            band_choice = upper
            medium_choice = upper

        ratio_base = self.ratio_base()
        chosen_index = self.chosen_index()
        first_index = 1 if chosen_index == 0 else 0
        if unsigned(self.ratio_index + 1, 3) == chosen_index:
            next_index = self.ratio_index + 2
        else:
            next_index = self.ratio_index + 1

        flat_low, flat_high = self.step_ends(unsigned(self.tick, 2))
        gain_span = self.gain_span(step_error)
        fine_target = self.fine_target()
        out_of_range = fine_target < 0 or fine_target > FINE_TOP
        if fine_target < 0:
            fine_floor = 0
        elif fine_target > FINE_TOP:
            fine_floor = FINE_MAX
        else:
            fine_floor = unsigned(fine_target >> 16, 6)
        mean_error = signed((self.error_low() + step_error) >> 1, 28)
        span = self.span_clamped(step_error)
        square_end = start == 0 and self.job == JOB_SQUARE and self.mul_count == 0
        square_term = product_top(self.multiplicand, self.multiplier) if square_end else 0
        self.run_job(start, last, inv_gain, span)
        clear_pair = near_edge == 0 and self.near_last == 0
        last_tick = self.last_tick()
        phase_last = self.phase_last

        # every cycle
        self.phase_last = corrected
        self.near_last = near_edge
        if clear_pair:
            self.rate = unsigned(phase - phase_last, 21)
            self.rate_valid = 1
        elif self.tick == 2:
            self.rate_valid = 0
        self.load_gain = 0
        self.load_ratio = 0
        tick = self.tick
        self.tick = 0 if last else unsigned(tick + 1, 7)
        self.sum = 0 if (last or tick < 2) else measured

        if start == 1:
            self.search_phase = PH_COARSE
            self.fcw_target = fcw
            self.tick = 0
            self.sum = 0
            self.bit_index = 4
            self.edge_trial = 0
            self.seen_below = 0
            self.seen_above = 0
            self.failed = 0
            self.step_flat = 0
            self.coarse_code = COARSE_MID
            self.medium_code = MEDIUM_MID
            self.fine_code = FINE_MID
            self.integral = INTEGRAL_START
        elif last:
            search_phase = self.search_phase
            if search_phase == PH_COARSE or search_phase == PH_MEDIUM:
                self.seen_below = 1 if below_next else 0
                self.seen_above = 1 if above_next else 0
                self.error_below = error_below_next
                self.ratio_error[3] = unsigned(error_above_next, 28)
                if self.bit_index != 0 and self.edge_trial == 0:
                    self.bit_index -= 1
                    if search_phase == PH_COARSE:
                        self.coarse_code = unsigned(next_trial, 5)
                    else:
                        self.medium_code = next_trial
                elif search_phase == PH_COARSE and not below_next and self.edge_trial == 0:
                    # every trial was fast, so code 0 is measured last
                    self.edge_trial = 1
                    self.coarse_code = 0
                elif search_phase == PH_COARSE:
                    self.search_phase = PH_MEDIUM
                    self.coarse_code = unsigned(band_choice, 5)
                    self.medium_code = MEDIUM_MID
                    self.bit_index = 5
                    self.edge_trial = 0
                    self.seen_below = 0
                    self.seen_above = 0
                else:
                    self.search_phase = PH_FINE_LOW
                    self.medium_code = medium_choice
                    self.medium_chosen = medium_choice
                    self.fine_code = FINE_LOW_CODE
            elif search_phase == PH_FINE_LOW:
                self.search_phase = PH_FINE_HIGH
                self.error_below = step_error
                self.fine_code = FINE_HIGH_CODE
            elif search_phase == PH_FINE_HIGH:
                self.search_phase = PH_RATIO
                self.load_gain = 1
                if gain_span < GAIN_LOW:
                    self.gain = GAIN_MIN
                elif gain_span > GAIN_HIGH:
                    self.gain = 0xFFFF
                else:
                    self.gain = unsigned(gain_span >> 8, 16)
                self.ratio_error[chosen_index] = unsigned(mean_error, 28)
                self.ratio_index = first_index
                self.medium_code = unsigned(ratio_base + first_index, 6)
                self.fine_code = FINE_MID
            elif search_phase == PH_RATIO:
                self.ratio_error[self.ratio_index] = unsigned(step_error, 28)
                if next_index > 3:
                    self.search_phase = PH_SETTLE
                    self.medium_code = self.medium_chosen
                else:
                    self.ratio_index = next_index
                    self.medium_code = unsigned(ratio_base + next_index, 6)
            elif search_phase == PH_SETTLE:
                self.search_phase = PH_DONE
                self.failed = 1 if (out_of_range or self.step_flat == 1) else 0
                self.fine_code = fine_floor
                if fine_target < 0:
                    self.integral = 0
                elif fine_target > FINE_TOP:
                    self.integral = FINE_TOP
                else:
                    self.integral = fine_target
            else:
                self.search_phase = PH_IDLE
        elif self.search_phase == PH_SETTLE and tick < 3:
            # a step that does not raise the rate leaves that node no ratio to spill by
            if not flat_high < flat_low:
                self.step_flat = 1
        elif self.search_phase == PH_SETTLE and tick == unsigned(last_tick - 1, 7):
            self.load_ratio = 1
        elif self.search_phase == PH_DONE:
            self.search_phase = PH_IDLE

        # results of the shared multiplier
        if square_end:
            index = self.chosen_index()
            self.ratio_error[index] = unsigned(self.ratio_error[index] + square_term, 28)
