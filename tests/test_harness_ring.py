import sys
from pathlib import Path

import pytest

LOGIC = Path(__file__).resolve().parent / "logic"
if str(LOGIC) not in sys.path:
    sys.path.insert(0, str(LOGIC))

from harness import Dco, clock_delays, held_count, stage_size, tdc_word  # noqa: E402


def test_stage_sizes_of_straight_lines_in_both_orders():
    assert [stage_size(stage) for stage in clock_delays((0.8, 1.2, 2.0), 0.0, 1)] == pytest.approx([0.8, 1.2, 2.0])
    assert [stage_size(stage) for stage in clock_delays((2.0, 1.2, 0.8), 0.0, 1)] == pytest.approx([2.0, 1.2, 0.8])
    # a line that falls reads negative
    assert stage_size([0.1 * (7 - level) for level in range(8)]) == pytest.approx(-0.8)


def test_unequal_levels_keep_the_first_and_stay_near_the_line():
    delays = clock_delays((0.8, 1.2, 0.8), 0.2, 7)
    assert [stage[0] for stage in delays] == [0.0, 0.0, 0.0]
    assert delays != clock_delays((0.8, 1.2, 0.8), 0.0, 7)
    for stage, size in zip(delays, (0.8, 1.2, 0.8)):
        assert stage_size(stage) == pytest.approx(size, rel=0.1)
    assert clock_delays((0.8, 1.2, 0.8), 0.2, 7) == delays


def test_clock_delay_takes_each_stage_from_its_own_bits():
    delays = clock_delays((0.8, 1.2, 2.0), 0.0, 1)
    dco = Dco(clock_delays=delays)
    assert dco.clock_delay((3 << 6) | (0 << 3) | 7) == pytest.approx(delays[0][7] + delays[2][3])
    assert dco.clock_delay((7 << 6) | (0 << 3) | 3) == pytest.approx(delays[0][3] + delays[2][7])
    assert dco.clock_delay(0) == 0.0


def test_sample_moves_the_word_and_not_the_count():
    delays = clock_delays((1.0, 1.0, 1.0), 0.0, 1)
    dco = Dco(fcw=20, step_ps=8.0, clock_delays=delays)
    dco.phase = 3.3
    period = dco.period_steps(20.0)
    levels = (4 << 6) | (4 << 3) | 4
    word, count = dco.sample(levels)
    assert word == tdc_word(3.3 + 1.5 / period, period)
    assert word != tdc_word(3.3, period)
    assert count == held_count(3.3)


def test_node_ratios_follow_the_unit_that_switches():
    dco = Dco(ratio=12.0, node_ratios=(10.0, 11.0, 13.0))
    # from medium 32 a spill up switches unit 30 off (node a), a spill down unit 31 on (node b)
    assert dco.medium_units(33) - dco.medium_units(32) == pytest.approx(10.0)
    assert dco.medium_units(32) - dco.medium_units(31) == pytest.approx(11.0)
    assert dco.medium_units(34) - dco.medium_units(33) == pytest.approx(13.0)
    assert dco.medium_units(32) == 0.0
    assert Dco(ratio=12.0).medium_units(35) == pytest.approx(36.0)


def test_period_linear_ring_adds_period_by_the_node_ratios():
    dco = Dco(fcw=20, fine_gain=0.02, node_ratios=(10.0, 11.0, 13.0), period_linear=True)
    period = lambda bank: 1 / dco.cycles_per_reference(*bank)  # noqa: E731
    fine = period((16, 32, 15)) - period((16, 32, 16))
    # the rate step of a fine code at the centre is fine_gain, and each medium unit adds its
    # node's ratio of fine codes in period, not in rate
    centre_step = (dco.cycles_per_reference(16, 32, 17) - dco.cycles_per_reference(16, 32, 15)) / 2
    assert centre_step == pytest.approx(0.02, rel=1e-4)
    assert (period((16, 32, 16)) - period((16, 33, 16))) / fine == pytest.approx(10.0)
    assert (period((16, 33, 16)) - period((16, 34, 16))) / fine == pytest.approx(13.0)
    assert (period((16, 31, 16)) - period((16, 32, 16))) / fine == pytest.approx(11.0)
    rate_step = dco.cycles_per_reference(16, 34, 16) - dco.cycles_per_reference(16, 33, 16)
    assert rate_step / 0.02 > 13.0 * 1.02
    # the fastest codes run past the span and are clamped
    assert Dco(fcw=20, fine_gain=0.02, coarse_ratio=150.0, period_linear=True,
               limits=(10.0, 30.0)).cycles_per_reference(31, 63, 32) == 30.0


def test_garbled_ring_settings_fail_clearly():
    with pytest.raises(ValueError, match="3 nodes"):
        Dco(node_ratios=(10.0, 11.0))
    with pytest.raises(ValueError, match="8 clock delays"):
        Dco(clock_delays=[[0.0] * 7] * 3)
    with pytest.raises(ValueError, match="positive size"):
        clock_delays((0.8, -1.2, 0.8), 0.2, 7)
    with pytest.raises(ValueError, match="two levels"):
        stage_size([0.5])
    with pytest.raises(ValueError, match="without SAFF clock delays"):
        Dco().sample(5)
