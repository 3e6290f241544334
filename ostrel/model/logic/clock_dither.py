import numpy as np
from numba import int64
from numba.experimental import jitclass

from ostrel.model.logic.bits import field, signed, unsigned
from ostrel.model.logic.package import DITHER_SIZE_HIGH, DITHER_SIZE_LOW, DITHER_SIZE_SHIFT, DITHER_STAGES

SIZE_ONE = 0x100_0000
PRBS_WIDTH = 23
PRBS_ONES = (1 << PRBS_WIDTH) - 1
BLOCK_LAST = 31
PERIOD_STEPS = 8
SUM_WIDTH = 24


@jitclass([("prbs", int64), ("levels", int64), ("word_levels", int64), ("size", int64[:]), ("words", int64),
           ("sum", int64[:]), ("held", int64[:]), ("job", int64), ("mul_count", int64), ("period", int64)])
class ClockDither:
    """prbs, levels and word_levels move on the falling edge of ckr. clock() takes that edge first
    and then the rising edge, both on the inputs it is given, and outputs() shows the levels and the
    subtraction as they stand after the falling edge, just before the rising one.

    The correlations are summed over blocks of 32 words. Each block's three sums are scaled by the
    period taken at the start of their product, one stage a job of PERIOD_STEPS + 1 cycles, and the
    size of the stage moves when its job ends. The shift-and-add multiplier gives exactly the
    product, which is taken whole here."""

    def __init__(self):
        self.size = np.zeros(DITHER_STAGES, dtype=np.int64)
        self.sum = np.zeros(DITHER_STAGES, dtype=np.int64)
        self.held = np.zeros(DITHER_STAGES, dtype=np.int64)
        self.reset()

    def reset(self):
        self.prbs = PRBS_ONES
        self.levels = 0
        self.word_levels = 0
        self.size[:] = SIZE_ONE
        self.words = 0
        self.sum[:] = 0
        self.held[:] = 0
        self.job = 0
        self.mul_count = 0
        self.period = 0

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

    def size_next(self, stage):
        product = signed(self.held[stage], SUM_WIDTH) * self.period
        correlation = signed(product >> DITHER_SIZE_SHIFT, 29)
        size_sum = signed(self.size[stage] + correlation, 29)
        if size_sum < DITHER_SIZE_LOW:
            return DITHER_SIZE_LOW
        if size_sum > DITHER_SIZE_HIGH:
            return DITHER_SIZE_HIGH
        return size_sum

    def clock(self, enable, track, word_valid, phase_step, period_est):
        self.prbs, self.levels, self.word_levels = self.after_fall(enable, track)
        running = enable and track
        block_end = running and word_valid and self.words == BLOCK_LAST

        # products and sizes, one stage a job
        if block_end:
            self.job = 1
            self.mul_count = PERIOD_STEPS
            self.period = period_est
        elif self.mul_count != 0:
            self.mul_count -= 1
        elif self.job != 0:
            self.size[self.job - 1] = self.size_next(self.job - 1)
            self.mul_count = 0 if self.job == 3 else PERIOD_STEPS
            self.job = 0 if self.job == 3 else self.job + 1
            self.period = period_est

        # block sums of the phase step times the centred level
        if not running:
            self.words = 0
            self.sum[:] = 0
        elif word_valid:
            self.words = unsigned(self.words + 1, 5)
            for stage in range(DITHER_STAGES):
                centred = signed((field(self.word_levels, 3 * stage, 3) << 1) - 7, 4)
                total = unsigned(self.sum[stage] + signed(centred * phase_step, 20), SUM_WIDTH)
                if block_end:
                    self.held[stage] = total
                    self.sum[stage] = 0
                else:
                    self.sum[stage] = total
