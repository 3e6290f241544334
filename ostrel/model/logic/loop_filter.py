from numba import int64, njit
from numba.experimental import jitclass

from ostrel.model.logic.bits import field, signed, unsigned
from ostrel.model.logic.package import (COARSE_MID, FINE_MAX, FINE_MID, MEDIUM_MAX, MEDIUM_MID,
                                        SPILL_MARGIN)

FINE_TOP = FINE_MAX << 16
FINE_CENTRE = FINE_MID << 16
PROPORTIONAL_HIGH = 0x3F_FFFF
PROPORTIONAL_LOW = -0x40_0000
OFFSET_HIGH = 0x3F_FF00
OFFSET_LOW = -0x40_0000
OFFSET_TOP = 0x3FFF
OFFSET_BOTTOM = -0x4000
GAIN_P_TOP = (1 << 24) - 1
GAIN_I_TOP = (1 << 28) - 1
PRBS_SEED = 0x7FFF


@njit(cache=False)
def clamp(value, low, high):
    if value < low:
        return low
    if value > high:
        return high
    return value


@jitclass([("coarse_code", int64), ("medium_code", int64), ("fine_code", int64), ("dither", int64),
           ("saturated", int64), ("bank_limit", int64), ("gain_select", int64), ("gain_p", int64),
           ("gain_i", int64), ("integral", int64), ("residual", int64), ("prbs", int64),
           ("prbs_last", int64)])
class LoopFilter:
    def __init__(self):
        self.reset()

    def reset(self):
        self.coarse_code = COARSE_MID
        self.medium_code = MEDIUM_MID
        self.fine_code = FINE_MID
        self.integral = FINE_CENTRE
        self.residual = 0
        self.dither = 0
        self.saturated = 0
        self.prbs = PRBS_SEED
        self.prbs_last = 1
        self.bank_limit = 0
        self.gain_select = 0
        self.gain_p = 0
        self.gain_i = 0

    def gain_factor(self, wide_gear, alpha, rho):
        if self.gain_select == 0:
            return alpha
        if wide_gear == 1:
            return rho << 2
        return rho

    def terms(self, acquire, track, wide_gear, error, ratio_up, ratio_down):
        """The filter's combinational values, named as in the RTL."""
        # proportional and integral terms, q.16
        proportional_wide = signed((error * self.gain_p) >> 16, 29)
        proportional = clamp(proportional_wide, PROPORTIONAL_LOW, PROPORTIONAL_HIGH)
        if acquire == 1 or wide_gear == 1:
            proportional_applied = clamp(2 * proportional_wide, PROPORTIONAL_LOW, PROPORTIONAL_HIGH)
        else:
            proportional_applied = proportional
        integral_step = signed((error * self.gain_i) >> 24, 25)

        # integral with spill into the medium bank
        integral_sum = signed(self.integral + integral_step, 26)
        relative = signed(integral_sum - FINE_CENTRE, 26)
        threshold_up = (ratio_up >> 1) + SPILL_MARGIN
        threshold_down = (ratio_down >> 1) + SPILL_MARGIN
        spill_up = 1 if relative > threshold_up and self.medium_code < MEDIUM_MAX else 0
        spill_down = 1 if relative < -threshold_down and self.medium_code != 0 else 0
        if spill_up == 1:
            spilled = signed(integral_sum - ratio_up, 26)
        elif spill_down == 1:
            spilled = signed(integral_sum + ratio_down, 26)
        else:
            spilled = integral_sum
        integral_clamped = 1 if spilled < 0 or spilled > FINE_TOP else 0
        integral_next = clamp(spilled, 0, FINE_TOP)

        # the test against zero is 32 bits wide, the one against the top 26
        engaged_sum = self.integral + proportional
        engaged_wrapped = signed(engaged_sum, 26)
        if engaged_sum < 0:
            integral_engaged = 0
        elif engaged_wrapped > FINE_TOP:
            integral_engaged = FINE_TOP
        else:
            integral_engaged = engaged_wrapped

        # fine code and its sigma-delta fraction
        integral_code = integral_next if track == 1 else self.integral
        fine_sum = signed(integral_code + proportional_applied + self.residual, 27)
        fine_rounded = signed(fine_sum >> 16, 11)
        fine_clamped = 1 if fine_rounded < 0 or fine_rounded > FINE_MAX else 0
        fine_base = clamp(fine_rounded, 0, FINE_MAX)

        # dither from the prbs15
        prbs_next = field(self.prbs, 14, 1) ^ field(self.prbs, 13, 1)
        dither_next = prbs_next - self.prbs_last
        if (dither_next < 0 and fine_base == 0) or (dither_next > 0 and fine_base == FINE_MAX):
            dither_next = 0

        return (proportional, proportional_applied, integral_sum, spill_up, spill_down, integral_clamped,
                integral_next, integral_engaged, fine_sum, fine_clamped, fine_base, prbs_next, dither_next)

    def code_offset(self):
        offset_full = signed((self.fine_code << 16) - self.integral, 26)
        if offset_full > OFFSET_HIGH:
            return OFFSET_TOP
        if offset_full < OFFSET_LOW:
            return OFFSET_BOTTOM
        return signed(offset_full >> 8, 15)

    def outputs(self, hold_mid, load_preset, search, search_coarse, search_medium, search_fine,
                search_integral, align, acquire, engage, track, wide_gear, alpha, rho, preset_codes,
                preset_fraction, error, inv_gain, ratio_up, ratio_down):
        terms = self.terms(acquire, track, wide_gear, error, ratio_up, ratio_down)
        integral_sum = terms[2]
        spill_up = terms[3]
        spill_down = terms[4]
        if track == 1:
            integral_after = terms[6]
        elif engage == 1:
            integral_after = terms[7]
        else:
            integral_after = self.integral
        return (self.coarse_code, self.medium_code, self.fine_code, self.dither, self.code_offset(),
                self.saturated, self.bank_limit, track & spill_up, track & spill_down, integral_sum,
                integral_after)

    def clock(self, hold_mid, load_preset, search, search_coarse, search_medium, search_fine,
              search_integral, align, acquire, engage, track, wide_gear, alpha, rho, preset_codes,
              preset_fraction, error, inv_gain, ratio_up, ratio_down):
        (_, _, _, spill_up, spill_down, integral_clamped, integral_next, integral_engaged, fine_sum,
         fine_clamped, fine_base, prbs_next, dither_next) = self.terms(acquire, track, wide_gear, error,
                                                                       ratio_up, ratio_down)
        residual_next = 0 if fine_clamped == 1 else unsigned(fine_sum, 16)

        # gains, refreshed on alternate cycles
        product = self.gain_factor(wide_gear, alpha, rho) * inv_gain
        if self.gain_select == 1:
            self.gain_i = GAIN_I_TOP if field(product, 36, 7) != 0 else field(product, 8, 28)
        else:
            self.gain_p = GAIN_P_TOP if field(product, 36, 7) != 0 else field(product, 12, 24)
        self.gain_select ^= 1

        if load_preset == 1:
            self.coarse_code = field(preset_codes, 11, 5)
            self.medium_code = field(preset_codes, 5, 6)
            self.fine_code = field(preset_codes, 0, 5)
            self.integral = (field(preset_codes, 0, 5) << 16) | (preset_fraction << 8)
            self.residual = 0
            self.dither = 0
            self.saturated = 0
            self.bank_limit = 0
        elif hold_mid == 1:
            self.coarse_code = COARSE_MID
            self.medium_code = MEDIUM_MID
            self.fine_code = FINE_MID
            self.integral = FINE_CENTRE
            self.residual = 0
            self.dither = 0
            self.saturated = 0
            self.bank_limit = 0
        elif search == 1:
            self.coarse_code = search_coarse
            self.medium_code = search_medium
            self.fine_code = search_fine
            self.integral = search_integral
            self.residual = 0
            self.dither = 0
            self.saturated = 0
            self.bank_limit = 0
        elif align == 1:
            self.dither = 0
        elif acquire == 1:
            if engage == 1:
                self.integral = integral_engaged
            self.fine_code = fine_base
            self.residual = residual_next
            self.dither = 0
            self.saturated = fine_clamped
            self.bank_limit = 0
        elif track == 1:
            if spill_up == 1:
                self.medium_code = unsigned(self.medium_code + 1, 6)
            elif spill_down == 1:
                self.medium_code = unsigned(self.medium_code - 1, 6)
            self.integral = integral_next
            self.residual = residual_next
            self.fine_code = unsigned(fine_base + dither_next, 6)
            self.dither = dither_next
            self.saturated = integral_clamped | fine_clamped
            self.bank_limit = integral_clamped
            self.prbs = unsigned((self.prbs << 1) | prbs_next, 15)
            self.prbs_last = prbs_next
