import numpy as np
from numba import int64
from numba.experimental import jitclass

from ostrel.model.logic.band_search import BandSearch
from ostrel.model.logic.bits import signed, unsigned
from ostrel.model.logic.clock_dither import ClockDither
from ostrel.model.logic.lock_detect import LockDetect
from ostrel.model.logic.loop_filter import LoopFilter
from ostrel.model.logic.normalise import Normalise
from ostrel.model.logic.package import PRESET_WAIT_DEFAULT
from ostrel.model.logic.phase_detect import PhaseDetect
from ostrel.model.logic.sequencer import Sequencer
from ostrel.model.logic.spill_ratio import SpillRatio
from ostrel.model.logic.tdc_decode import TdcDecode

# Wires between the modules are found by evaluating every module's outputs until none moves, as
# the simulator's delta cycles do. The longest path through the modules takes fewer passes.
PASSES = 8

# wires, by index into the wire vector
WIRES = ("state", "load_seeds", "hold_mid", "load_preset", "load_duty", "search_start", "fcw_changed", "align",
         "acquire", "engage", "track", "cal_failed", "use_corrected", "dco_en", "bypass", "ref_en",
         "error", "phase_step", "phase_valid", "slip_now", "settled", "count_phase", "near_edge",
         "corrected_phase", "search_active", "search_medium", "search_binary", "search_done", "search_failed",
         "search_coarse", "search_medium_code", "search_fine", "search_integral", "load_gain", "search_gain",
         "load_ratio", "period_est", "high_steps", "inv_period", "gain_est", "inv_gain", "saff_dither",
         "dither_steps", "coarse_code", "medium_code", "fine_code", "dither", "code_offset", "saturated",
         "bank_limit", "spilled_up", "spilled_down", "integral_before", "integral_after", "ratio_up",
         "ratio_down", "ratio_est", "locked", "loss_count", "search_count", "ratio_load", "ratio_node",
         "ratio_value")
WIRE = {name: index for index, name in enumerate(WIRES)}

spec = [("reset_sync", int64), ("preset_wait", int64), ("phase_error", int64), ("slip", int64), ("wires", int64[:]),
        ("position", int64[:]), ("valid", int64), ("rising", int64),
        ("unsettled", int64),
        ("sequencer", Sequencer.class_type.instance_type), ("tdc_decode", TdcDecode.class_type.instance_type),
        ("phase_detect", PhaseDetect.class_type.instance_type),
        ("band_search", BandSearch.class_type.instance_type), ("normalise", Normalise.class_type.instance_type),
        ("clock_dither", ClockDither.class_type.instance_type),
        ("loop_filter", LoopFilter.class_type.instance_type), ("spill_ratio", SpillRatio.class_type.instance_type),
        ("lock_detect", LockDetect.class_type.instance_type)]


@jitclass(spec)
class OstrelCore:
    """The controller, wired as rtl/ostrel_core.sv wires its modules.

    tdc_word and count_word are the SAFF word and the held count as the falling edge of ckr has
    taken them. unsettled counts the cycles whose wires did not settle within PASSES. preset_wait
    stands for the input of that name, which is held while the loop runs."""

    def __init__(self):
        self.sequencer = Sequencer()
        self.tdc_decode = TdcDecode()
        self.phase_detect = PhaseDetect()
        self.band_search = BandSearch()
        self.normalise = Normalise()
        self.clock_dither = ClockDither()
        self.loop_filter = LoopFilter()
        self.spill_ratio = SpillRatio()
        self.lock_detect = LockDetect()
        self.wires = np.zeros(len(WIRES), dtype=np.int64)
        self.position = np.zeros(3, dtype=np.int64)
        self.valid = 0
        self.rising = 0
        self.unsettled = 0
        self.preset_wait = PRESET_WAIT_DEFAULT
        self.reset()

    def reset(self):
        self.reset_sync = 0
        self.phase_error = 0
        self.slip = 0
        self.reset_modules()

    def reset_modules(self):
        self.sequencer.reset()
        self.phase_detect.reset()
        self.band_search.reset()
        self.normalise.reset()
        self.clock_dither.reset()
        self.loop_filter.reset()
        self.spill_ratio.reset()
        self.lock_detect.reset()

    def settle(self, tdc_word, count_word, enable, preset_start, gear_override, saff_dither_en, fcw,
               preset_codes, preset_fraction, gain_seed, period_seed, ratio_seed, duty_seed, alpha, rho):
        """Every wire for these inputs and the present registers."""
        decoded = self.tdc_decode.outputs(tdc_word)
        self.position[:] = decoded[0]
        self.valid = decoded[1]
        self.rising = decoded[2]
        w = self.wires
        for _ in range(PASSES):
            before = w.copy()
            self.evaluate(count_word, enable, preset_start, gear_override, saff_dither_en, fcw, preset_codes,
                          preset_fraction, gain_seed, period_seed, ratio_seed, duty_seed, alpha, rho)
            if np.array_equal(before, w):
                return
        self.unsettled += 1

    def evaluate(self, count_word, enable, preset_start, gear_override, saff_dither_en, fcw, preset_codes,
                 preset_fraction, gain_seed, period_seed, ratio_seed, duty_seed, alpha, rho):
        w = self.wires
        (w[0], w[1], w[2], w[3], w[4], w[5], w[6], w[7], w[8], w[9], w[10], w[11], w[12], w[13], w[14],
         w[15]) = self.sequencer.outputs(enable, preset_start, self.preset_wait, fcw, w[20], w[25], w[27], w[28],
                                         w[49], w[48])
        locked_loop = int(w[8] == 1 or w[10] == 1)

        (w[16], w[17], w[18], w[19], w[20], w[21], w[22]) = self.phase_detect.outputs(
            w[7], w[8], locked_loop, fcw, self.position, self.valid, self.rising, count_word, w[38], w[37],
            w[42], w[12], w[23])

        searched = self.band_search.outputs(w[5], fcw, w[21], w[22], w[40])
        (w[23], w[24], w[25], w[26], w[27], w[28], w[29], w[30], w[31], w[32], w[33], w[34],
         w[35]) = searched[:13]
        (w[60], w[61], w[62]) = searched[13:]

        (w[36], w[37], w[38], w[39], w[40]) = self.normalise.outputs(
            w[1], w[4], locked_loop, w[10], w[5], w[24], w[26], w[33], w[34], period_seed, gain_seed, duty_seed,
            self.position, self.valid, self.rising, w[17], w[18], w[46], w[47])

        (w[41], w[42]) = self.clock_dither.outputs(saff_dither_en, w[10], self.valid & 1, w[17], w[36])

        (w[43], w[44], w[45], w[46], w[47], w[48], w[49], w[50], w[51], w[52], w[53]) = self.loop_filter.outputs(
            w[2], w[3], w[24], w[29], w[30], w[31], w[32], w[7], w[8], w[9], w[10], gear_override, alpha, rho,
            preset_codes, preset_fraction, w[16], w[40], w[54], w[55])

        (w[54], w[55], w[56]) = self.spill_ratio.outputs(
            w[1], ratio_seed, w[24], w[35], w[60], w[61], w[62], locked_loop, w[44], w[50], w[51], w[52],
            w[53])

        (w[57], w[58], w[59]) = self.lock_detect.outputs(w[10], w[5], w[6], w[16], w[38], w[19], w[49])

    def outputs(self, tdc_word, count_word, enable, preset_start, gear_override, saff_dither_en, fcw,
                preset_codes, preset_fraction, gain_seed, period_seed, ratio_seed, duty_seed, alpha, rho):
        """The wires, as a copy."""
        self.settle(tdc_word, count_word, enable, preset_start, gear_override, saff_dither_en, fcw, preset_codes,
                    preset_fraction, gain_seed, period_seed, ratio_seed, duty_seed, alpha, rho)
        return self.wires.copy()

    def clock(self, tdc_word, count_word, enable, preset_start, gear_override, saff_dither_en, fcw,
              preset_codes, preset_fraction, gain_seed, period_seed, ratio_seed, duty_seed, alpha, rho):
        # reset synchroniser: the modules leave reset one edge after its second stage
        running = self.reset_sync >> 1 == 1
        self.reset_sync = unsigned((self.reset_sync << 1) | 1, 2)
        if not running:
            self.reset_modules()
            return
        self.settle(tdc_word, count_word, enable, preset_start, gear_override, saff_dither_en, fcw, preset_codes,
                    preset_fraction, gain_seed, period_seed, ratio_seed, duty_seed, alpha, rho)
        w = self.wires
        locked_loop = int(w[8] == 1 or w[10] == 1)
        self.sequencer.clock(enable, preset_start, self.preset_wait, fcw, w[20], w[25], w[27], w[28], w[49],
                             w[48])
        self.phase_detect.clock(w[7], w[8], locked_loop, fcw, self.position, self.valid, self.rising, count_word,
                                w[38], w[37], w[42], w[12], w[23])
        self.band_search.clock(w[5], fcw, w[21], w[22], w[40])
        self.normalise.clock(w[1], w[4], locked_loop, w[10], w[5], w[24], w[26], w[33], w[34], period_seed,
                             gain_seed, duty_seed, self.position, self.valid, self.rising, w[17], w[18], w[46],
                             w[47])
        self.clock_dither.clock(saff_dither_en, w[10], self.valid & 1, w[17], w[36])
        self.loop_filter.clock(w[2], w[3], w[24], w[29], w[30], w[31], w[32], w[7], w[8], w[9], w[10],
                               gear_override, alpha, rho, preset_codes, preset_fraction, w[16], w[40], w[54],
                               w[55])
        self.spill_ratio.clock(w[1], ratio_seed, w[24], w[35], w[60], w[61], w[62], locked_loop, w[44], w[50],
                               w[51], w[52], w[53])
        self.lock_detect.clock(w[10], w[5], w[6], w[16], w[38], w[19], w[49])
        self.phase_error = unsigned(signed(w[16], 20) >> 4, 16)
        self.slip = w[19]
