import numpy as np
from numba import int64
from numba.experimental import jitclass

from ostrel.model.logic.bits import field, signed, unsigned
from ostrel.model.logic.package import DITHER_SIZE_HIGH, DITHER_SIZE_LOW, DITHER_SIZE_SHIFT, DITHER_STAGES

SIZE_ONE = 0x100_0000
PRBS_WIDTH = 23
PRBS_ONES = (1 << PRBS_WIDTH) - 1


@jitclass([("prbs", int64), ("levels", int64), ("word_levels", int64), ("size", int64[:])])
class ClockDither:
    """prbs, levels and word_levels move on the falling edge of ckr. clock() takes that edge first
    and then the rising edge, both on the inputs it is given, and outputs() shows the levels and the
    subtraction as they stand after the falling edge, just before the rising one."""

    def __init__(self):
        self.size = np.zeros(DITHER_STAGES, dtype=np.int64)
        self.reset()

    def reset(self):
        self.prbs = PRBS_ONES
        self.levels = 0
        self.word_levels = 0
        self.size[:] = SIZE_ONE

    def levels_next(self):
        prbs = self.prbs
        levels = 0
        for stage in range(DITHER_STAGES):
            for _ in range(3):
                prbs = unsigned(prbs << 1, PRBS_WIDTH) | (((prbs >> 22) ^ (prbs >> 17)) & 1)
            levels |= (prbs & 7) << (3 * stage)
        return prbs, levels

    def after_fall(self, enable, track):
        """prbs, levels and word_levels after the falling edge."""
        if enable and track:
            prbs, levels = self.levels_next()
            return prbs, levels, self.levels
        return self.prbs, 0, self.levels

    def dither_steps(self, word_levels):
        total = 1 << 18
        for stage in range(DITHER_STAGES):
            total += unsigned(self.size[stage] * field(word_levels, 3 * stage, 3), 29)
        return field(unsigned(total, 31) >> 19, 0, 12)

    def outputs(self, enable, track, word_valid, phase_step, period_est):
        prbs, levels, word_levels = self.after_fall(enable, track)
        return levels, self.dither_steps(word_levels)

    def clock(self, enable, track, word_valid, phase_step, period_est):
        self.prbs, self.levels, self.word_levels = self.after_fall(enable, track)
        if not (enable and track and word_valid):
            return

        # size by correlation of the phase step with the centred level
        step_steps = signed(phase_step * period_est, 33)
        for stage in range(DITHER_STAGES):
            centred = signed((field(self.word_levels, 3 * stage, 3) << 1) - 7, 4)
            correlation = signed(signed(centred * step_steps, 37) >> DITHER_SIZE_SHIFT, 28)
            size_sum = signed(self.size[stage] + correlation, 28)
            if size_sum < DITHER_SIZE_LOW:
                self.size[stage] = DITHER_SIZE_LOW
            elif size_sum > DITHER_SIZE_HIGH:
                self.size[stage] = DITHER_SIZE_HIGH
            else:
                self.size[stage] = size_sum
