from numba import int64
from numba.experimental import jitclass

from ostrel.model.logic.bits import unsigned


@jitclass([("in_width", int64), ("out_width", int64), ("shift", int64), ("minimum", int64), ("bits", int64),
           ("steps", int64), ("quotient_width", int64), ("start", int64),
           ("result", int64), ("divisor", int64), ("remainder", int64), ("quotient", int64), ("count", int64)])
class Reciprocal:
    """2^shift / value by long division, bits quotient bits a cycle. The operand taken at the start
    of a division is held for its steps cycles, and the result moves at its end."""

    def __init__(self, in_width, out_width, shift, minimum, bits):
        self.in_width = in_width
        self.out_width = out_width
        self.shift = shift
        self.minimum = unsigned(minimum, in_width)
        self.bits = bits
        self.steps = (out_width + bits - 1) // bits
        self.quotient_width = self.steps * bits
        self.start = unsigned(1 << (shift - self.quotient_width), in_width)
        self.reset()

    def reset(self):
        self.result = 0
        self.divisor = self.minimum
        self.remainder = self.start
        self.quotient = 0
        self.count = 0

    def operand(self, value):
        return self.minimum if value < self.minimum else value

    def divided(self):
        """Remainder and quotient after this cycle's quotient bits."""
        remainder = self.remainder
        quotient = self.quotient
        for _ in range(self.bits):
            doubled = remainder << 1
            if doubled >= self.divisor:
                remainder = unsigned(doubled - self.divisor, self.in_width)
                quotient = unsigned((quotient << 1) | 1, self.quotient_width)
            else:
                remainder = unsigned(doubled, self.in_width)
                quotient = unsigned(quotient << 1, self.quotient_width)
        return remainder, quotient

    def outputs(self, value):
        return self.result

    def clock(self, value):
        remainder, quotient = self.divided()
        self.quotient = quotient
        if self.count == self.steps - 1:
            self.result = unsigned(quotient, self.out_width)
            self.divisor = self.operand(value)
            self.remainder = self.start
            self.count = 0
        else:
            self.remainder = remainder
            self.count += 1
