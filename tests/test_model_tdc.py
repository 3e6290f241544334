import math

import numpy as np
import pytest

from ostrel.model import loop
from ostrel.model.tdc import TdcError, TdcFit, held_count, retimed_count, tdc_at_temperature

PS = 1e-12
REFERENCE_PS = 4000


def harness_word(phase, period_steps, duty=0.5):
    word = 0
    for k in range(32):
        level = ((phase - k / period_steps) % 1.0) < duty
        word |= (int(level) ^ (k & 1)) << k
    return word


def harness_count(phase, duty=0.5):
    low = (phase % 1.0) >= duty
    return (math.floor(phase) + int(low)) % 32


def ideal(step=8 * PS):
    delays = np.arange(32) * step
    return TdcFit(delays, delays)


@pytest.mark.parametrize("duty", [0.5, 0.42, 0.58])
def test_word_matches_an_ideal_line(duty):
    step = 8 * PS
    period = 200 * PS
    tdc = ideal(step)
    # fractions off the tap boundaries, where rounding would decide the word
    for fraction in (np.arange(97) + 0.37) / 97:
        assert tdc.word(fraction, period, duty) == harness_word(fraction, period / step, duty)


def test_word_sees_the_edge_at_its_tap():
    tdc = ideal(8 * PS)
    levels = tdc.levels(20 * PS / (200 * PS), 200 * PS, 0.5)
    # a rising edge 20 ps back has passed taps 0 to 2 only
    assert list(levels[:5]) == [1, 1, 1, 0, 0]
    levels = tdc.levels(120 * PS / (200 * PS), 200 * PS, 0.5)
    assert list(levels[:4]) == [0, 0, 0, 1]


def test_held_count_matches_harness():
    for phase in np.linspace(0.1, 70.3, 211):
        for duty in (0.45, 0.55):
            assert held_count(phase, duty) == harness_count(phase, duty)
    with pytest.raises(TdcError):
        held_count(3.2, 1.0)


def test_fit_from_tap_times():
    start = {"rise": 100 * PS, "fall": 300 * PS}
    edges = {"rise": start["rise"] + 5 * PS + np.arange(33) * 8 * PS,
             "fall": start["fall"] + 6 * PS + np.arange(33) * 9 * PS}
    tdc = TdcFit.from_tap_times(edges, start)
    assert tdc.rise[0] == pytest.approx(9 * PS)
    assert tdc.fall[31] == pytest.approx(6 * PS + 31.5 * 9 * PS)
    assert tdc.mean_step == pytest.approx(8.5 * PS)
    assert tdc.setpoint() == pytest.approx(5 * PS + 4 * 8 * PS)


def test_fit_refuses_garbled_lines():
    with pytest.raises(TdcError):
        TdcFit(np.arange(31) * PS, np.arange(32) * PS)
    with pytest.raises(TdcError):
        TdcFit(np.arange(32)[::-1] * PS, np.arange(32) * PS)
    with pytest.raises(TdcError):
        TdcFit.from_tap_times({"rise": np.arange(33) * PS}, {"rise": 0.0})
    edges = {"rise": np.arange(33) * PS, "fall": np.full(33, np.nan)}
    with pytest.raises(TdcError):
        TdcFit.from_tap_times(edges, {"rise": 0.0, "fall": 0.0})


def test_dither_level_moves_the_word_but_not_the_count():
    tdc = ideal(8 * PS)
    period = 200 * PS
    # the ring is high at the level-0 clock edge and falls 10 ps later
    phase = 7.45
    plain, count = loop.sample(phase, period, 0.5, tdc.rise, tdc.fall, 0.0, 0.0, 0.0, 0.0)
    dithered, dithered_count = loop.sample(phase, period, 0.5, tdc.rise, tdc.fall, 24 * PS, 0.0, 0.0, 0.0)
    assert plain[0] == 1 and dithered[0] == 0
    assert not np.array_equal(plain, dithered)
    assert count == dithered_count == 7
    # a retimer decision or a level-0 edge after the fall counts the next edge
    assert loop.sample(phase, period, 0.5, tdc.rise, tdc.fall, 0.0, 0.0, 24 * PS, 0.0)[1] == 8
    assert loop.sample(phase, period, 0.5, tdc.rise, tdc.fall, 24 * PS, 24 * PS, 0.0, 0.0)[1] == 8
    # the count holds across a rising edge and wraps at 32
    assert loop.sample(31.95, period, 0.5, tdc.rise, tdc.fall, 0.0, 0.0, 0.0, 0.0)[1] == 0
    assert loop.sample(32.05, period, 0.5, tdc.rise, tdc.fall, 0.0, 0.0, 0.0, 0.0)[1] == 0
    assert retimed_count(7.45, tdc.rise, tdc.fall, period, 0.5) == held_count(7.45, 0.5)


# fits over temperature

def two_temperature_fit(clock=True):
    """Steps of 8 ps at 0 C and 10 ps at 100 C, and clock levels of 1 and 2 ps a level."""
    cold, hot = ideal(8 * PS), ideal(10 * PS)
    levels = np.arange(8) * PS
    tables = {0.0: np.array([levels] * 3), 100.0: np.array([2 * levels] * 3)} if clock else None
    return TdcFit.over_temperature({100.0: hot, 0.0: cold}, tables)


def test_taps_setpoint_and_clock_are_linear_in_temperature():
    tdc = two_temperature_fit()
    assert list(tdc.temps) == [0.0, 100.0]
    quarter = tdc.at(25.0)
    assert quarter.rise == pytest.approx(np.arange(32) * 8.5 * PS, abs=1e-18)
    assert quarter.mean_step == pytest.approx(8.5 * PS)
    assert quarter.setpoint() == pytest.approx(3.5 * 8.5 * PS)
    assert quarter.clock[2] == pytest.approx(np.arange(8) * 1.25 * PS)
    assert tdc.at(0.0).mean_step == pytest.approx(8 * PS) and tdc.at(100.0).mean_step == pytest.approx(10 * PS)
    # the same answer from the jitted function that the loops call each cycle
    rise, fall, clock, setpoint = tdc_at_temperature(*tdc.tables(), 75.0)
    assert rise[31] == pytest.approx(31 * 9.5 * PS) and fall[1] == pytest.approx(9.5 * PS)
    assert clock[0, 7] == pytest.approx(7 * 1.75 * PS)
    assert setpoint == pytest.approx(3.5 * 9.5 * PS)


def test_a_hotter_first_fit_gives_the_same_answer():
    rising = TdcFit.over_temperature({0.0: ideal(8 * PS), 100.0: ideal(10 * PS)})
    falling = TdcFit.over_temperature({100.0: ideal(10 * PS), 0.0: ideal(8 * PS)})
    assert list(falling.temps) == [0.0, 100.0]
    assert falling.at(40.0).rise == pytest.approx(rising.at(40.0).rise, abs=1e-18)
    # a line that shrinks when hot interpolates the other way round
    shrinking = TdcFit.over_temperature({0.0: ideal(10 * PS), 100.0: ideal(8 * PS)})
    assert shrinking.at(25.0).mean_step == pytest.approx(9.5 * PS)
    with pytest.raises(TdcError, match="must rise"):
        TdcFit(np.array([ideal(10 * PS).rise] * 2), np.array([ideal(10 * PS).fall] * 2), temps=[100.0, 0.0])


def test_three_fits_interpolate_within_their_own_interval():
    tdc = TdcFit.over_temperature({0.0: ideal(8 * PS), 25.0: ideal(9 * PS), 100.0: ideal(12 * PS)})
    assert tdc.at(10.0).mean_step == pytest.approx(8.4 * PS)
    assert tdc.at(25.0).mean_step == pytest.approx(9 * PS)
    assert tdc.at(50.0).mean_step == pytest.approx(10 * PS)


def test_temperatures_outside_the_fit_fail_and_the_jitted_step_holds_the_ends():
    tdc = two_temperature_fit()
    for temp in (-0.5, 100.5):
        with pytest.raises(TdcError, match="leave the TDC fit's 0 to 100 C"):
            tdc.at(temp)
    with pytest.raises(TdcError):
        tdc.check_temperatures([20.0, 101.0])
    tdc.check_temperatures([0.0, 100.0])
    assert tdc_at_temperature(*tdc.tables(), -40.0)[3] == pytest.approx(3.5 * 8 * PS)
    assert tdc_at_temperature(*tdc.tables(), 140.0)[3] == pytest.approx(3.5 * 10 * PS)
    # a single fit holds at every temperature
    assert ideal(8 * PS).at(140.0).mean_step == pytest.approx(8 * PS)


def test_a_fit_over_temperature_names_its_temperature():
    tdc = two_temperature_fit()
    with pytest.raises(TdcError, match="at\\(temp\\)"):
        tdc.mean_step
    with pytest.raises(TdcError, match="at\\(temp\\)"):
        tdc.setpoint()


def test_garbled_fits_over_temperature_fail():
    rows = np.array([np.arange(32) * 8 * PS] * 2)
    with pytest.raises(TdcError, match="at each of 3 temperatures"):
        TdcFit(rows, rows, temps=[0.0, 25.0, 100.0])
    with pytest.raises(TdcError):
        TdcFit(rows, rows, temps=[0.0, float("nan")])
    with pytest.raises(TdcError, match="clock dither"):
        TdcFit(rows, rows, temps=[0.0, 100.0], clock=np.zeros((2, 3, 7)))
    with pytest.raises(TdcError, match="level 0"):
        TdcFit(rows, rows, temps=[0.0, 100.0], clock=np.ones((2, 3, 8)))
    with pytest.raises(TdcError, match="every fitted temperature"):
        TdcFit.over_temperature({0.0: ideal(), 100.0: ideal()}, {0.0: np.zeros((3, 8))})
    with pytest.raises(TdcError, match="single-temperature"):
        TdcFit.over_temperature({0.0: two_temperature_fit()})
