from numba import int64
from numba.experimental import jitclass

from ostrel.model.logic.bits import field, unsigned
from ostrel.model.logic.package import ERROR_W, LOCK_CYCLES, LOCK_STEPS, LOSS_CYCLES, QUARTER_UI

LOCK_Q8 = LOCK_STEPS << 8
COUNT_TOP = 0xFFFF


@jitclass([("locked", int64), ("band_count", int64), ("wide_count", int64), ("loss_count", int64),
           ("search_count", int64)])
class LockDetect:
    def __init__(self):
        self.reset()

    def reset(self):
        self.locked = 0
        self.band_count = 0
        self.wide_count = 0
        self.loss_count = 0
        self.search_count = 0

    def outputs(self, track, search_start, retune, error, inv_period, slip, bank_limit):
        return self.locked, self.loss_count, self.search_count

    def clock(self, track, search_start, retune, error, inv_period, slip, bank_limit):
        # four tdc steps in ui, q.16
        lock_band = field(LOCK_Q8 * inv_period, 16, 24)
        magnitude = unsigned(-error if error < 0 else error, ERROR_W)
        in_band = magnitude <= lock_band
        wide = magnitude > QUARTER_UI
        # a new control word shows as a slip on its edge, so its search is no loss
        loss = (self.locked == 1 and retune == 0
                and (slip == 1 or bank_limit == 1 or (wide and self.wide_count == LOSS_CYCLES - 1)))

        if loss and self.loss_count != COUNT_TOP:
            self.loss_count += 1
        if search_start == 1 and self.search_count != COUNT_TOP:
            self.search_count += 1

        if track == 0:
            self.locked = 0
            self.band_count = 0
            self.wide_count = 0
            return
        if not wide:
            self.wide_count = 0
        elif self.wide_count != LOSS_CYCLES:
            self.wide_count += 1
        if loss:
            self.locked = 0
            self.band_count = 0
        elif not in_band or slip == 1:
            self.band_count = 0
        elif self.locked == 0:
            if self.band_count == LOCK_CYCLES - 1:
                self.locked = 1
            self.band_count = unsigned(self.band_count + 1, 7)
