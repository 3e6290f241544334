from numba import int64, njit
from numba.experimental import jitclass

from ostrel.model.logic.bits import field, signed, unsigned
from ostrel.model.logic.package import (DUTY_SHIFT, GAIN_GEAR_CYCLES, GAIN_MIN, GAIN_SHIFT, GAIN_SHIFT_HELD,
                                        PERIOD_MIN, PERIOD_SHIFT, SEARCH_PERIOD_SHIFT)
from ostrel.model.logic.reciprocal import Reciprocal

DUTY_LOW = 0x40_0000
DUTY_HIGH = 0xC0_0000
DUTY_HALF = 0x80_0000
PERIOD_FLOOR = PERIOD_MIN << 8
GAIN_FLOOR = GAIN_MIN << 8
ACC_TOP = 0xFF_FFFF
SAMPLES_FULL = 63

RECIPROCAL = Reciprocal.class_type.instance_type


@njit(cache=False)
def limited(value, low, high):
    if value < low:
        return low
    if value > high:
        return high
    return value


@njit(cache=False)
def duty_update(duty_acc, error):
    # (34'(error) <<< 16) >>> (DUTY_SHIFT + 5), then cut to 26 bits
    change = signed(signed(error << 16, 34) >> (DUTY_SHIFT + 5), 26)
    return limited(signed(duty_acc + change, 26), DUTY_LOW, DUTY_HIGH)


@jitclass([("period_acc", int64), ("duty_acc", int64), ("gain_acc", int64), ("duty_samples", int64),
           ("gear_count", int64), ("code_increment", int64), ("interval_dither", int64),
           ("u_inv_period", RECIPROCAL), ("u_inv_gain", RECIPROCAL)])
class Normalise:
    def __init__(self):
        self.u_inv_period = Reciprocal(16, 24, 32, PERIOD_MIN)
        self.u_inv_gain = Reciprocal(16, 25, 30, GAIN_MIN)
        self.reset()

    def reset(self):
        self.period_acc = PERIOD_FLOOR
        self.duty_acc = DUTY_HALF
        self.gain_acc = GAIN_FLOOR
        self.duty_samples = 0
        self.gear_count = 0
        self.code_increment = 0
        self.interval_dither = 0
        self.u_inv_period.reset()
        self.u_inv_gain.reset()

    def period_est(self):
        return field(self.period_acc, 8, 16)

    def gain_est(self):
        return field(self.gain_acc, 8, 16)

    def high_steps(self):
        return field(field(self.duty_acc, 8, 16) * self.period_est(), 16, 16)

    def outputs(self, load_seeds, load_duty, track, tracking, restart, learn, follow, load_gain, gain_value,
                period_seed, gain_seed, duty_seed, position, valid, rising, phase_step, phase_valid, dither,
                code_offset):
        period_est = self.period_est()
        gain_est = self.gain_est()
        return (period_est, self.high_steps(), self.u_inv_period.outputs(period_est), gain_est,
                self.u_inv_gain.outputs(gain_est))

    def clock(self, load_seeds, load_duty, track, tracking, restart, learn, follow, load_gain, gain_value,
              period_seed, gain_seed, duty_seed, position, valid, rising, phase_step, phase_valid, dither,
              code_offset):
        period_est = self.period_est()
        gain_est = self.gain_est()
        high_steps = self.high_steps()
        low_steps = unsigned(period_est - high_steps, 16)
        duty_learned = self.duty_samples == SAMPLES_FULL
        whole = (valid >> 2) & 1
        half = (valid >> 1) & 1
        first_rising = rising & 1

        # spans between the visible edges
        span_first = unsigned(position[1] - position[0], 5)
        span_second = unsigned(position[2] - position[1], 5)
        span_whole = unsigned(position[2] - position[0], 5)

        # period
        whole_error = signed((span_whole << 8) - period_est, 20)
        half_error = signed((span_first << 8) - (low_steps if first_rising else high_steps), 20)
        period_error = whole_error if whole else signed(half_error << 1, 20)
        period_shift = SEARCH_PERIOD_SHIFT if follow else PERIOD_SHIFT
        period_sum = signed(self.period_acc + (signed(period_error << 8, 28) >> period_shift), 28)
        period_next = limited(period_sum, PERIOD_FLOOR, ACC_TOP)

        # duty ratio
        high_measured = span_second if first_rising else span_first
        duty_error = signed((high_measured << 8) - high_steps, 18)
        if first_rising:
            half_duty_error = signed(low_steps - (span_first << 8), 18)
        else:
            half_duty_error = signed((span_first << 8) - high_steps, 18)
        duty_next = duty_update(self.duty_acc, duty_error)
        learn_duty_next = duty_update(self.duty_acc, duty_error if whole else half_duty_error)

        # gain lms
        gear_held = self.gear_count == GAIN_GEAR_CYCLES
        increment_product = signed(gain_est * code_offset, 32)
        lms_error = signed(phase_step - self.code_increment, 23)
        lms_step = signed(signed(lms_error << 10, 33) >> (GAIN_SHIFT_HELD if gear_held else GAIN_SHIFT), 33)
        if self.interval_dither > 0:
            gain_sum = signed(self.gain_acc + lms_step, 34)
        else:
            gain_sum = signed(self.gain_acc - lms_step, 34)
        gain_next = limited(gain_sum, GAIN_FLOOR, ACC_TOP)

        # registers
        self.u_inv_period.clock(period_est)
        self.u_inv_gain.clock(gain_est)

        if load_seeds or restart:
            self.gear_count = 0
        elif tracking and not gear_held:
            self.gear_count = unsigned(self.gear_count + 1, 15)

        interval_dither = self.interval_dither
        self.code_increment = signed(increment_product >> 10, 22)
        self.interval_dither = signed(dither, 2)

        if load_seeds:
            self.period_acc = PERIOD_FLOOR if period_seed < PERIOD_MIN else period_seed << 8
            if load_duty:
                self.duty_acc = limited(duty_seed << 8, DUTY_LOW, DUTY_HIGH)
                self.duty_samples = SAMPLES_FULL
            else:
                self.duty_acc = DUTY_HALF
                self.duty_samples = 0
            self.gain_acc = GAIN_FLOOR if gain_seed < GAIN_MIN else gain_seed << 8
        elif track:
            if whole or (half and duty_learned):
                self.period_acc = period_next
            if whole:
                self.duty_acc = duty_next
                if not duty_learned:
                    self.duty_samples = unsigned(self.duty_samples + 1, 6)
            if phase_valid and interval_dither != 0:
                self.gain_acc = gain_next
        elif learn:
            if half:
                self.period_acc = period_next
                self.duty_acc = learn_duty_next
                if not duty_learned:
                    self.duty_samples = unsigned(self.duty_samples + 1, 6)
            if load_gain:
                self.gain_acc = GAIN_FLOOR if gain_value < GAIN_MIN else gain_value << 8
