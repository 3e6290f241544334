import numpy as np
from numba import int64, njit
from numba.experimental import jitclass

from ostrel.model.logic.bits import field, signed, unsigned
from ostrel.model.logic.package import RATIO_MIN, RATIO_WINDOW, RING_NODES

WINDOWS_TWO = RATIO_WINDOW << 1
RATIO_TOP = (1 << 24) - 1
# 2^19 / 3, rounded up
THIRD_Q19 = 174763
MEAN_STEPS = 9


@njit(cache=False)
def floored(value, first, second):
    """A node's next ratio held at half the mean of the other two, and at RATIO_MIN."""
    floor = (first + second) >> 2
    if floor <= RATIO_MIN:
        floor = RATIO_MIN
    return floor if value < floor else value


@njit(cache=False)
def ring_node(unit_base, medium_code):
    """Node of unit unit_base - medium_code, in the RTL's 7-bit unsigned arithmetic."""
    return unsigned(unit_base - medium_code, 7) % 3


@jitclass([("ratio", int64[:]), ("learned", int64), ("spill_age", int64), ("measuring", int64),
           ("spill_node", int64), ("spill_rising", int64), ("spill_before", int64), ("spill_middle", int64),
           ("mean_count", int64), ("mean_total", int64), ("mean", int64), ("floor_node", int64)])
class SpillRatio:
    """The mean of the three ratios is a register: the sum taken every MEAN_STEPS + 1 cycles, times
    THIRD_Q19 on a two-bit-a-cycle multiplier, lands when the next sum is taken. The floor is applied
    to one node a cycle, floor_node, in turn, outside a search."""

    def __init__(self):
        self.ratio = np.zeros(RING_NODES, dtype=np.int64)
        self.reset()

    def reset(self):
        self.ratio[:] = 0
        self.learned = 0
        self.spill_age = WINDOWS_TWO
        self.measuring = 0
        self.spill_node = 0
        self.spill_rising = 0
        self.spill_before = 0
        self.spill_middle = 0
        self.mean_count = 0
        self.mean_total = 0
        self.mean = 0
        self.floor_node = 0

    def ratio_est(self):
        return self.mean

    def outputs(self, load_seeds, ratio_seed, learn, load_ratio, ratio_load, ratio_node, ratio_value, running,
                medium_code, spill_up, spill_down, integral_before, integral_after):
        return (self.ratio[ring_node(62, medium_code)], self.ratio[ring_node(63, medium_code)],
                self.ratio_est())

    def terms(self, load_seeds, ratio_seed, learn, load_ratio, ratio_load, ratio_node, ratio_value, running,
              medium_code, spill_up, spill_down, integral_before, integral_after):
        """The combinational values, next_ratio being the ratios before the floor."""
        spilled = spill_up | spill_down
        node = ring_node(62, medium_code) if spill_up == 1 else ring_node(63, medium_code)
        node_learned = (self.learned >> node) & 1
        spilled_back = (spill_up != self.spill_rising and node == self.spill_node
                        and (self.measuring == 1 or (node_learned == 0 and self.spill_age < WINDOWS_TWO)))

        # a spill back raises the ratio to the travel, by a quarter at most
        present = self.ratio[node]
        travel_limit = present + (present >> 2)
        if self.spill_rising == 1:
            travel = signed(self.spill_before - integral_before, 27)
        else:
            travel = signed(integral_before - self.spill_before, 27)
        if travel <= present:
            raised = present
        elif travel < travel_limit:
            raised = unsigned(travel, 24)
        elif field(travel_limit, 24, 1) == 1:
            raised = RATIO_TOP
        else:
            raised = unsigned(travel_limit, 24)

        # measurement over the two windows after a spill
        age_next = unsigned(self.spill_age + 1, 11)
        settled = self.ratio[self.spill_node]
        settled_learned = (self.learned >> self.spill_node) & 1
        if self.spill_rising == 1:
            measured = signed(self.spill_before - 2 * self.spill_middle + integral_after, 28)
        else:
            measured = signed(2 * self.spill_middle - self.spill_before - integral_after, 28)
        difference = signed(measured - settled, 28)
        first_fits = measured > (settled >> 1) and measured < (settled << 1)
        learned_fits = difference < (settled >> 4) and difference > -(settled >> 4)
        measured_ratio = RATIO_TOP if measured > RATIO_TOP else unsigned(measured, 24)
        moved = unsigned(settled + (difference >> 1), 24)
        shared = difference >> 2
        window_end = self.spill_age < WINDOWS_TWO and age_next == WINDOWS_TWO and self.measuring == 1

        next_ratio = self.ratio.copy()
        if load_seeds == 1:
            next_ratio[:] = ratio_seed << 8
        elif running == 1:
            if spilled == 1:
                if spilled_back:
                    next_ratio[node] = raised
            elif window_end:
                if settled_learned == 0 and first_fits:
                    next_ratio[self.spill_node] = measured_ratio
                elif settled_learned == 1 and learned_fits:
                    # temperature moves every unit alike, so the other nodes take a quarter
                    for other in range(RING_NODES):
                        next_ratio[other] = unsigned(self.ratio[other] + shared, 24)
                    next_ratio[self.spill_node] = moved
        elif learn == 1 and ratio_load == 1:
            # a search hands its nodes on one at a time
            next_ratio[ratio_node] = ratio_value
        return node, spilled_back, raised, window_end, first_fits, learned_fits, next_ratio

    def clock(self, load_seeds, ratio_seed, learn, load_ratio, ratio_load, ratio_node, ratio_value, running,
              medium_code, spill_up, spill_down, integral_before, integral_after):
        node, spilled_back, _, _, first_fits, _, next_ratio = self.terms(
            load_seeds, ratio_seed, learn, load_ratio, ratio_load, ratio_node, ratio_value, running, medium_code,
            spill_up, spill_down, integral_before, integral_after)
        age_next = unsigned(self.spill_age + 1, 11)
        settled_learned = (self.learned >> self.spill_node) & 1

        # mean of the ratios before this edge
        if self.mean_count == 0:
            self.mean = unsigned((self.mean_total * THIRD_Q19) >> 19, 16)
            self.mean_total = field(self.ratio[0], 8, 16) + field(self.ratio[1], 8, 16) + field(self.ratio[2], 8, 16)
            self.mean_count = MEAN_STEPS
        else:
            self.mean_count -= 1

        # the floors wait for a search to end, as it hands its nodes on one at a time
        turn = self.floor_node
        self.ratio[:] = next_ratio
        if learn == 0:
            self.ratio[turn] = floored(next_ratio[turn], next_ratio[(turn + 1) % RING_NODES],
                                       next_ratio[(turn + 2) % RING_NODES])
        self.floor_node = 0 if turn == RING_NODES - 1 else turn + 1

        if load_seeds == 1:
            self.learned = 0
            self.measuring = 0
            self.spill_age = WINDOWS_TWO
        elif running == 1:
            if (spill_up | spill_down) == 1:
                self.measuring = 1 if not spilled_back and self.spill_age >= RATIO_WINDOW else 0
                self.spill_node = node
                self.spill_rising = spill_up
                self.spill_before = integral_before
                self.spill_age = 0
            elif self.spill_age < WINDOWS_TWO:
                self.spill_age = age_next
                if age_next == RATIO_WINDOW:
                    self.spill_middle = integral_after
                elif age_next == WINDOWS_TWO and self.measuring == 1:
                    if settled_learned == 0 and first_fits:
                        self.learned |= 1 << self.spill_node
                    self.measuring = 0
        elif learn == 1:
            self.measuring = 0
            self.spill_age = WINDOWS_TWO
            if load_ratio == 1:
                self.learned = 0
