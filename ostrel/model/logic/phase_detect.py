from numba import int64
from numba.experimental import jitclass

from ostrel.model.logic.bits import field, signed, unsigned
from ostrel.model.logic.package import (ACQUIRE_STEPS, COUNT_OFFSET, EDGE_GUARD_STEPS, ERROR_W, PHASE_FRAC,
                                        PHASE_W, SETPOINT_STEPS, SLIP_CYCLES)

HALF_UI = 1 << (PHASE_FRAC - 1)
SETPOINT_Q8 = SETPOINT_STEPS << 8
SETTLED_Q8 = ACQUIRE_STEPS << 8
GUARD_Q8 = EDGE_GUARD_STEPS << 8
ERROR_HIGH = (1 << (ERROR_W - 1)) - 1
ERROR_LOW = -(1 << (ERROR_W - 1))
INTEGER_MASK = ((1 << PHASE_W) - 1) ^ ((1 << PHASE_FRAC) - 1)


@jitclass([("ref_phase", int64), ("dco_phase", int64), ("slip_last", int64), ("slip_run", int64)])
class PhaseDetect:
    def __init__(self):
        self.reset()

    def reset(self):
        self.ref_phase = 0
        self.dco_phase = 0
        self.slip_last = 0
        self.slip_run = 0

    def settle(self, align, acquire, track, fcw, position, valid, rising, count, inv_period, high_steps,
               dither_steps, use_corrected, corrected_phase):
        """Every combinational value: error, phase_step, phase_valid, slip, settled, count_phase,
        near_edge, then ref_next, dco_next, slip_offset, slip_run_next."""
        valid_first = valid & 1
        rising_first = rising & 1

        # steps since the last rising edge, q8.8
        if valid_first == 0:
            steps = 0
        elif rising_first == 1:
            steps = position[0] << 8
        elif (valid >> 1) & 1:
            steps = position[1] << 8
        else:
            steps = unsigned((position[0] << 8) + high_steps, 17)

        # the saff clock's dither delay comes off the reading
        steps_seen = signed(steps - (dither_steps if valid_first == 1 else 0), 18)

        # fraction, setpoint and settle band in ui, q.16
        fraction = field(steps_seen * inv_period, 16, PHASE_W)
        setpoint = field(SETPOINT_Q8 * inv_period, 16, PHASE_W)
        settled_band = field(SETTLED_Q8 * inv_period, 16, PHASE_W)

        # integer part nearest the prediction
        fcw_phase = unsigned(fcw << PHASE_FRAC, PHASE_W)
        prediction = unsigned(self.dco_phase + fcw_phase, PHASE_W)
        deviation = unsigned(fraction - prediction, PHASE_W)
        phase_step = signed(deviation, 16)
        phase_tracked = unsigned(prediction + phase_step, PHASE_W)

        # integer part from the held count
        dco_low = valid_first & (1 - rising_first)
        count_cycles = unsigned(count - dco_low + COUNT_OFFSET, 5)
        phase_counted = unsigned((count_cycles << PHASE_FRAC) + fraction, PHASE_W)
        count_phase = unsigned(phase_counted, 21)

        # falling edge within the guard either side of the reference edge
        if valid_first == 0:
            near_edge = 0
        elif rising_first == 1:
            near_edge = 1 if (position[0] << 8) + GUARD_Q8 >= high_steps else 0
        else:
            near_edge = 1 if position[0] <= EDGE_GUARD_STEPS else 0

        phase_start = corrected_phase if use_corrected == 1 else phase_counted

        # alignment within half a ui
        aligned_target = unsigned(phase_start - setpoint + HALF_UI, PHASE_W)
        ref_aligned = aligned_target & INTEGER_MASK

        phase_valid = track & valid_first
        if phase_valid == 1 and acquire == 0 and (field(phase_tracked, PHASE_FRAC, 5)
                                                  != field(phase_counted, PHASE_FRAC, 5)):
            slip = 1
        else:
            slip = 0

        # slip resync
        slip_offset = unsigned(field(phase_counted, PHASE_FRAC, 5) - field(phase_tracked, PHASE_FRAC, 5), 5)
        if slip == 0:
            run_next = 0
        elif self.slip_run != 0 and slip_offset == self.slip_last:
            run_next = unsigned(self.slip_run + 1, 3)
        else:
            run_next = 1
        resync = run_next == SLIP_CYCLES
        slip_shift = unsigned(signed(slip_offset, 5) << PHASE_FRAC, PHASE_W) if resync else 0

        # acquisition places the count within 16 ui of the prediction
        count_offset = unsigned(phase_start - prediction, 21)
        phase_acquired = unsigned(prediction + signed(count_offset, 21), PHASE_W)

        if track == 1:
            ref_next = unsigned(self.ref_phase + fcw_phase + slip_shift, PHASE_W)
        else:
            ref_next = ref_aligned
        if track == 0:
            dco_next = phase_start
        elif valid_first == 0:
            dco_next = prediction
        elif acquire == 1:
            # near the falling edge the retimer and the saffs may disagree, so the prediction's
            # integer part stands in for the count
            dco_next = phase_tracked if near_edge == 1 else phase_acquired
        else:
            dco_next = unsigned(phase_tracked + slip_shift, PHASE_W)

        error_full = signed(ref_next - dco_next + setpoint, PHASE_W)
        if align == 0 and track == 0:
            error = 0
        elif error_full > ERROR_HIGH:
            error = ERROR_HIGH
        elif error_full < ERROR_LOW:
            error = ERROR_LOW
        else:
            error = signed(error_full, ERROR_W)
        settled = 1 if -settled_band <= error_full <= settled_band else 0

        slip_run_next = 0 if resync else run_next
        return (error, phase_step, phase_valid, slip, settled, count_phase, near_edge,
                ref_next, dco_next, slip_offset, slip_run_next)

    def outputs(self, align, acquire, track, fcw, position, valid, rising, count, inv_period, high_steps,
                dither_steps, use_corrected, corrected_phase):
        values = self.settle(align, acquire, track, fcw, position, valid, rising, count, inv_period, high_steps,
                             dither_steps, use_corrected, corrected_phase)
        return values[0], values[1], values[2], values[3], values[4], values[5], values[6]

    def clock(self, align, acquire, track, fcw, position, valid, rising, count, inv_period, high_steps,
              dither_steps, use_corrected, corrected_phase):
        values = self.settle(align, acquire, track, fcw, position, valid, rising, count, inv_period, high_steps,
                             dither_steps, use_corrected, corrected_phase)
        self.ref_phase = values[7]
        self.dco_phase = values[8]
        self.slip_last = values[9]
        self.slip_run = values[10]
