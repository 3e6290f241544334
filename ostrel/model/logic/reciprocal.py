from numba import int64, njit
from numba.experimental import jitclass

from ostrel.model.logic.bits import field, signed, unsigned

ERR_FRAC = 18


@njit(cache=False)
def seed_mantissa(bits):
    if bits == 0:
        return 228
    if bits == 1:
        return 186
    if bits == 2:
        return 158
    return 137


@jitclass([("in_width", int64), ("out_width", int64), ("shift", int64), ("minimum", int64),
           ("factor_width", int64), ("product_width", int64),
           ("result", int64), ("residual", int64), ("correct_phase", int64)])
class Reciprocal:
    def __init__(self, in_width, out_width, shift, minimum):
        self.in_width = in_width
        self.out_width = out_width
        self.shift = shift
        self.minimum = unsigned(minimum, in_width)
        self.factor_width = max(in_width, ERR_FRAC) + 2
        self.product_width = self.factor_width + out_width + 1
        self.reset()

    def reset(self):
        self.result = 0
        self.residual = 0
        self.correct_phase = 0

    def operand(self, value):
        return self.minimum if value < self.minimum else value

    def seed(self, operand):
        # the highest one wins, as the last assignment of the loop does
        found = 0
        for bit in range(2, self.in_width):
            if (operand >> bit) & 1:
                amount = self.shift - 8 - bit
                if amount < 0 or amount >= self.out_width:
                    found = 0
                else:
                    found = unsigned(seed_mantissa(field(operand, bit - 2, 2)) << amount, self.out_width)
        return found

    def product(self, value):
        if self.correct_phase:
            factor = signed(self.residual, self.factor_width)
        else:
            factor = signed(self.operand(value), self.factor_width)
        return signed(factor * self.result, self.product_width)

    def outputs(self, value):
        return self.result

    def clock(self, value):
        product = self.product(value)
        if self.correct_phase:
            self.result = unsigned(self.result + (product >> ERR_FRAC), self.out_width)
            self.correct_phase = 0
            return
        half = 1 << (self.shift - 1)
        if half <= product < 3 * half:
            residual_full = signed((1 << self.shift) - product, self.product_width)
            self.residual = signed(residual_full >> (self.shift - ERR_FRAC), ERR_FRAC + 1)
            self.correct_phase = 1
        else:
            self.result = self.seed(self.operand(value))
