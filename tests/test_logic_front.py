import numpy as np
import pytest

from ostrel.model.logic.phase_detect import PhaseDetect
from ostrel.model.logic.tdc_decode import TdcDecode

INVERTED = 0xAAAA_AAAA
UI = 1 << 16
# a period of 32 TDC steps, so a step is 2048 and the setpoint of four steps 8192
INV_PERIOD = 1 << 19
STEP = 2048
SETPOINT = 8192


def word_of(levels):
    """SAFF word for DCO levels by tap, odd taps inverted."""
    return sum(int(level) << tap for tap, level in enumerate(levels)) ^ INVERTED


def levels_of(*runs):
    """Levels from (level, length) runs, tap 0 first."""
    levels = []
    for level, length in runs:
        levels += [level] * length
    assert len(levels) == 32
    return levels


def decode(levels):
    position, valid, rising = TdcDecode().outputs(word_of(levels))
    return list(position), valid, rising


# tdc decoder

def test_rising_edge_at_tap_10():
    assert decode(levels_of((1, 10), (0, 22))) == ([10, 0, 0], 1, 1)


def test_falling_edge_at_tap_10():
    assert decode(levels_of((0, 10), (1, 22))) == ([10, 0, 0], 1, 0)


def test_odd_taps_are_inverted():
    assert decode([0] * 32) == ([0, 0, 0], 0, 0)
    assert TdcDecode().outputs(INVERTED)[1] == 0
    assert TdcDecode().outputs(0)[1] == 7


def test_bubble_is_taken_out():
    levels = levels_of((1, 10), (0, 22))
    levels[5] = 0
    assert decode(levels) == ([10, 0, 0], 1, 1)
    levels = levels_of((1, 10), (0, 22))
    levels[20] = 1
    assert decode(levels) == ([10, 0, 0], 1, 1)


def test_end_taps_are_repeated():
    assert decode(levels_of((1, 1), (0, 31))) == ([1, 0, 0], 1, 1)
    assert decode(levels_of((1, 31), (0, 1))) == ([31, 0, 0], 1, 1)


def test_first_three_of_four_edges():
    levels = levels_of((1, 4), (0, 8), (1, 8), (0, 8), (1, 4))
    assert decode(levels) == ([4, 12, 20], 7, 0b101)


def test_decoder_has_no_state():
    decoder = TdcDecode()
    word = word_of(levels_of((0, 7), (1, 25)))
    before = decoder.outputs(word)
    decoder.clock(word)
    decoder.reset()
    after = decoder.outputs(word)
    assert list(after[0]) == list(before[0]) == [7, 0, 0] and after[1:] == before[1:] == (1, 0)


# phase detector

NAMES = ("error", "phase_step", "phase_valid", "slip", "settled", "count_phase", "near_edge")


def ports(align=0, acquire=0, track=0, fcw=20, position=(0, 0, 0), valid=0, rising=0, count=0,
          inv_period=INV_PERIOD, high_steps=16 * 256, dither_steps=0, use_corrected=0, corrected_phase=0):
    return (align, acquire, track, fcw, np.array(position, dtype=np.int64), valid, rising, count, inv_period,
            high_steps, dither_steps, use_corrected, corrected_phase)


def rising_at(tap, **changes):
    return ports(position=(tap, tap + 16, 0), valid=3, rising=1, **changes)


def outputs(detector, values):
    return dict(zip(NAMES, detector.outputs(*values)))


def registers(detector):
    return detector.ref_phase, detector.dco_phase, detector.slip_last, detector.slip_run


def test_alignment_on_a_rising_edge():
    result = outputs(PhaseDetect(), rising_at(8, align=1, count=5))
    assert result["count_phase"] == 5 * UI + 8 * STEP
    # the reference lands on 5 UI, the edge 0.25 UI after it
    assert result["error"] == SETPOINT - 8 * STEP
    assert result["phase_valid"] == 0 and result["slip"] == 0 and result["settled"] == 0


def test_alignment_on_a_falling_then_rising_edge():
    # the count holds one more edge when the dco is low
    values = ports(align=1, count=5, position=(8, 18, 0), valid=3, rising=0b10)
    result = outputs(PhaseDetect(), values)
    assert result["count_phase"] == 4 * UI + 18 * STEP
    assert result["error"] == 4 * UI - (4 * UI + 18 * STEP) + SETPOINT


def test_half_period_when_no_rising_edge_is_seen():
    values = ports(align=1, count=5, position=(6, 0, 0), valid=1, rising=0, high_steps=16 * 256)
    assert outputs(PhaseDetect(), values)["count_phase"] == 4 * UI + 22 * STEP


def test_dither_delay_comes_off_the_reading():
    result = outputs(PhaseDetect(), rising_at(8, align=1, count=5, dither_steps=256))
    assert result["count_phase"] == 5 * UI + 7 * STEP
    # no edge, no reading to correct
    result = outputs(PhaseDetect(), ports(align=1, count=5, dither_steps=256))
    assert result["count_phase"] == 5 * UI


def test_reading_below_zero_borrows_from_the_count():
    result = outputs(PhaseDetect(), rising_at(1, align=1, count=5, dither_steps=512))
    assert result["count_phase"] == 5 * UI - STEP


def test_edge_guard():
    detector = PhaseDetect()
    assert outputs(detector, ports(position=(4, 20, 0), valid=3, rising=0b10))["near_edge"] == 1
    assert outputs(detector, ports(position=(5, 20, 0), valid=3, rising=0b10))["near_edge"] == 0
    # a rising edge first: the falling edge is within four steps of the reference edge
    assert outputs(detector, rising_at(8, high_steps=12 * 256))["near_edge"] == 1
    assert outputs(detector, rising_at(7, high_steps=12 * 256))["near_edge"] == 0
    assert outputs(detector, ports(position=(4, 0, 0), valid=0))["near_edge"] == 0


@pytest.mark.parametrize("corrected, error, settled", [(12288, -4096, 1), (12289, -4097, 0),
                                                       (4096, 4096, 1), (4095, 4097, 0)])
def test_corrected_phase_and_settle_band(corrected, error, settled):
    values = rising_at(20, align=1, count=9, use_corrected=1, corrected_phase=corrected)
    result = outputs(PhaseDetect(), values)
    assert result["error"] == error and result["settled"] == settled


def test_no_error_out_of_alignment_and_tracking():
    result = outputs(PhaseDetect(), rising_at(8, count=5))
    assert result["error"] == 0 and result["phase_valid"] == 0


@pytest.mark.parametrize("tap, count, step, error", [(8, 20, 8 * STEP, SETPOINT - 8 * STEP),
                                                     (24, 19, -8 * STEP, UI - 24 * STEP + SETPOINT)])
def test_tracking_step_of_either_sign(tap, count, step, error):
    detector = PhaseDetect()
    values = rising_at(tap, track=1, count=count)
    result = outputs(detector, values)
    assert result["phase_step"] == step and result["error"] == error
    assert result["phase_valid"] == 1 and result["slip"] == 0
    assert registers(detector) == (0, 0, 0, 0)
    detector.clock(*values)
    assert detector.ref_phase == 20 * UI and detector.dco_phase == 20 * UI + step


def test_tracking_predicts_without_an_edge():
    detector = PhaseDetect()
    detector.dco_phase = 3 * UI + 5
    values = ports(track=1, count=7)
    result = outputs(detector, values)
    assert result["phase_valid"] == 0 and result["slip"] == 0 and result["count_phase"] == 7 * UI
    detector.clock(*values)
    assert detector.dco_phase == 23 * UI + 5


def run_slip(detector, offsets):
    """Cycles at word 20 with the dco a quarter UI after each reference edge and the count off by offsets."""
    seen = []
    for cycle, offset in enumerate(offsets, 1):
        values = rising_at(8, track=1, count=(20 * cycle + offset) % 32)
        result = outputs(detector, values)
        detector.clock(*values)
        seen.append((result["slip"], result["error"], registers(detector)))
    return seen


@pytest.mark.parametrize("offset", [1, -1])
def test_slip_on_four_cycles_realigns_both_phases(offset):
    seen = run_slip(PhaseDetect(), [offset] * 5)
    assert [slip for slip, _, _ in seen] == [1, 1, 1, 1, 0]
    # the error does not step
    assert {error for _, error, _ in seen} == {SETPOINT - 8 * STEP}
    assert [state[3] for _, _, state in seen] == [1, 2, 3, 0, 0]
    ref_phase, dco_phase, slip_last, _ = seen[3][2]
    assert ref_phase == (80 + offset) * UI and dco_phase == (80 + offset) * UI + 8 * STEP
    assert slip_last == offset % 32


def test_slip_run_restarts_on_another_offset():
    seen = run_slip(PhaseDetect(), [1, 1, 2, 0])
    assert [state[3] for _, _, state in seen] == [1, 2, 1, 0]
    assert [state[2] for _, _, state in seen] == [1, 1, 2, 0]
    assert seen[3][2][0] == 80 * UI


# the count placed 6.25, -5.75, 14.25 and -9.75 UI from the prediction of 20 UI
@pytest.mark.parametrize("count, phase, error", [(26, 26 * UI + 8 * STEP, -6 * UI - 8 * STEP + SETPOINT),
                                                 (14, 14 * UI + 8 * STEP, 6 * UI - 8 * STEP + SETPOINT),
                                                 (2, 34 * UI + 8 * STEP, -(1 << 19)),
                                                 (10, 10 * UI + 8 * STEP, (1 << 19) - 1)])
def test_acquisition_takes_the_count_within_16_ui(count, phase, error):
    detector = PhaseDetect()
    values = rising_at(8, acquire=1, track=1, count=count)
    result = outputs(detector, values)
    assert result["slip"] == 0 and result["error"] == error
    detector.clock(*values)
    assert detector.dco_phase == phase


@pytest.mark.parametrize("ref_phase, error", [(16 * UI, (1 << 19) - 1), (0xF0_0000, -(1 << 19))])
def test_error_saturates(ref_phase, error):
    detector = PhaseDetect()
    detector.ref_phase = ref_phase
    assert outputs(detector, rising_at(8, track=1, count=20))["error"] == error


def test_outputs_change_nothing_and_reset_clears():
    detector = PhaseDetect()
    detector.ref_phase, detector.dco_phase, detector.slip_last, detector.slip_run = 5, 6, 7, 2
    outputs(detector, rising_at(8, track=1, count=21))
    assert registers(detector) == (5, 6, 7, 2)
    detector.reset()
    assert registers(detector) == (0, 0, 0, 0)
