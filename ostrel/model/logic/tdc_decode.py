import numpy as np
from numba.experimental import jitclass

from ostrel.model.logic.bits import unsigned
from ostrel.model.logic.package import TAPS

# odd taps are inverted
INVERTED = int(sum(1 << tap for tap in range(1, TAPS, 2)))


@jitclass([])
class TdcDecode:
    def __init__(self):
        self.reset()

    def reset(self):
        pass

    def outputs(self, word):
        level = unsigned(word ^ INVERTED, TAPS)

        # bubble correction by a majority of three, ends repeated
        earlier = unsigned(level << 1, TAPS) | (level & 1)
        later = (level >> 1) | (level & (1 << (TAPS - 1)))
        clean = (earlier & level) | (level & later) | (earlier & later)

        # first three transitions
        position = np.zeros(3, dtype=np.int64)
        valid = 0
        rising = 0
        found = 0
        for tap in range(1, TAPS):
            before = (clean >> (tap - 1)) & 1
            if before != (clean >> tap) & 1 and found < 3:
                position[found] = unsigned(tap, 5)
                valid |= 1 << found
                rising |= before << found
                found += 1
        return position, valid, rising

    def clock(self, word):
        pass
