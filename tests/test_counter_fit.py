import numpy as np
import pytest

from ostrel import counter_fit as fit
from ostrel.measure import MeasurementError

PS = 1e-12
VDD = 0.7


def step(time, at, rising=True, edge=10 * PS):
    """A logic edge centred on at, as a waveform on time."""
    ramp = np.clip((time - at) / edge + 0.5, 0.0, 1.0)
    return VDD * (ramp if rising else 1.0 - ramp)


def pulse(time, start, width, height=VDD, edge=10 * PS):
    return height / VDD * (step(time, start, True, edge) - step(time, start + width, True, edge))


TIME = np.arange(0, 2001) * PS


# states and counting

def test_states_read_lsb_first():
    bits = [np.full(TIME.size, VDD * ((22 >> k) & 1)) for k in range(5)]
    assert list(fit.sample_states(TIME, bits, [100 * PS, 900 * PS], VDD)) == [22, 22]


def test_state_follows_a_bit_edge():
    bits = [np.zeros(TIME.size) for _ in range(5)]
    bits[3] = step(TIME, 500 * PS)
    states = fit.sample_states(TIME, bits, [400 * PS, 500 * PS, 600 * PS], VDD)
    assert list(states) == [0, -1, 8]


def test_states_reject_bad_input():
    bits = [np.zeros(TIME.size) for _ in range(5)]
    with pytest.raises(MeasurementError):
        fit.sample_states(TIME, bits, [3000 * PS], VDD)
    with pytest.raises(MeasurementError):
        fit.sample_states(TIME, bits[:4] + [np.zeros(10)], [100 * PS], VDD)
    with pytest.raises(MeasurementError):
        fit.sample_states(TIME, [], [100 * PS], VDD)


def test_count_errors():
    assert fit.count_errors([30, 31, 0, 1, 2]) == 0
    assert fit.count_errors([5, 6, 8, 9]) == 1
    assert fit.count_errors([5, 4, 3]) == 2
    assert fit.count_errors([3, -1, 5]) == 2
    assert fit.count_errors([14, 15, 16], modulus=16) == 1
    with pytest.raises(MeasurementError):
        fit.count_errors([7])


# settling

def test_change_times_first_and_last():
    bits = [step(TIME, 120 * PS), step(TIME, 135 * PS, rising=False), np.zeros(TIME.size)]
    bits[2][:] = VDD
    bits[2] -= pulse(TIME, 320 * PS, 30 * PS)
    first, last = fit.change_times(TIME, bits, [100 * PS, 300 * PS, 500 * PS], VDD / 2)
    assert first == pytest.approx([20 * PS, 20 * PS], abs=0.1 * PS)
    assert last == pytest.approx([35 * PS, 50 * PS], abs=0.1 * PS)


def test_change_times_order_of_bits_does_not_matter():
    early = step(TIME, 130 * PS)
    late = step(TIME, 160 * PS)
    for bits in ([early, late], [late, early]):
        first, last = fit.change_times(TIME, bits, [100 * PS, 400 * PS], VDD / 2)
        assert first[0] == pytest.approx(30 * PS, abs=0.1 * PS)
        assert last[0] == pytest.approx(60 * PS, abs=0.1 * PS)


def test_change_times_need_a_move():
    bits = [step(TIME, 120 * PS)]
    with pytest.raises(MeasurementError):
        fit.change_times(TIME, bits, [100 * PS, 300 * PS, 500 * PS], VDD / 2)
    with pytest.raises(MeasurementError):
        fit.change_times(TIME, bits, [100 * PS], VDD / 2)


def test_latest_before():
    events = np.array([10, 20, 30]) * PS
    assert fit.latest_before(events, [25 * PS, 31 * PS]) == pytest.approx([20 * PS, 30 * PS])
    with pytest.raises(MeasurementError):
        fit.latest_before(events, [5 * PS])
    with pytest.raises(MeasurementError):
        fit.latest_before([30 * PS, 10 * PS], [40 * PS])


# capture window

def test_bisection_finds_setup_boundary():
    failing, passing = fit.bisect_boundary(lambda d: d >= 37.3 * PS, 145 * PS, 0.0, 1 * PS)
    assert failing < 37.3 * PS <= passing
    assert passing - failing <= 1 * PS


def test_bisection_finds_hold_boundary():
    failing, passing = fit.bisect_boundary(lambda d: d <= 27.1 * PS, -50 * PS, 80 * PS, 1 * PS)
    assert passing <= 27.1 * PS < failing
    assert failing - passing <= 1 * PS


def test_bisection_checks_its_ends():
    with pytest.raises(MeasurementError):
        fit.bisect_boundary(lambda d: True, 100 * PS, 0.0, 1 * PS)
    with pytest.raises(MeasurementError):
        fit.bisect_boundary(lambda d: False, 100 * PS, 0.0, 1 * PS)
    with pytest.raises(MeasurementError):
        fit.bisect_boundary(lambda d: d > 5 * PS, 100 * PS, 0.0, 0.0)


def test_capture_slacks():
    setup, hold = fit.capture_slacks([140 * PS, 150 * PS], [40 * PS], [230 * PS])
    assert setup == pytest.approx(100 * PS)
    assert hold == pytest.approx(80 * PS)


def test_capture_slacks_take_the_worst_in_either_order():
    for delays in ([140 * PS, 150 * PS], [150 * PS, 140 * PS]):
        for setup_fails in ([40 * PS, 45 * PS], [45 * PS, 40 * PS]):
            for hold_fails in ([230 * PS, 220 * PS], [220 * PS, 230 * PS]):
                setup, hold = fit.capture_slacks(delays, setup_fails, hold_fails)
                assert setup == pytest.approx(95 * PS)
                assert hold == pytest.approx(70 * PS)


def test_capture_slacks_reject_bad_boundaries():
    with pytest.raises(MeasurementError):
        fit.capture_slacks([140 * PS], [40 * PS], [30 * PS])
    with pytest.raises(MeasurementError):
        fit.capture_slacks([], [40 * PS], [230 * PS])
    with pytest.raises(MeasurementError):
        fit.capture_slacks([140 * PS], [np.nan], [230 * PS])


def test_extreme_states_in_either_order():
    times = np.array([30, 36, 28, 36]) * PS
    entered = np.array([5, 16, 7, 0])
    assert fit.extreme_states(times, entered, "latest", 1) == [16]
    assert fit.extreme_states(times, entered, "earliest", 2) == [7, 5]
    assert fit.extreme_states(times[::-1], entered[::-1], "latest", 1) == [0]
    with pytest.raises(MeasurementError):
        fit.extreme_states(times, entered[:3], "latest", 1)
    with pytest.raises(MeasurementError):
        fit.extreme_states(times, entered, "middle", 1)


def test_stray_moves():
    moves = np.array([110, 150, 600, 1020]) * PS
    assert fit.stray_moves(moves, [100 * PS, 1000 * PS], 98 * PS) == 1
    assert fit.stray_moves(moves, [100 * PS, 550 * PS, 1000 * PS], 98 * PS) == 0
    with pytest.raises(MeasurementError):
        fit.stray_moves(moves, [1000 * PS, 100 * PS], 98 * PS)


# ckr glitches and clear

def test_short_pulses():
    wave = pulse(TIME, 100 * PS, 50 * PS) + pulse(TIME, 400 * PS, 500 * PS)
    assert fit.short_pulses(TIME, wave, VDD / 2, 100 * PS) == 1
    gap = VDD - pulse(TIME, 1200 * PS, 60 * PS)
    assert fit.short_pulses(TIME, gap, VDD / 2, 100 * PS) == 1
    assert fit.short_pulses(TIME, wave, VDD / 2, 40 * PS) == 0


def test_runts():
    wave = pulse(TIME, 100 * PS, 300 * PS) + pulse(TIME, 800 * PS, 100 * PS, height=0.5 * VDD)
    assert fit.runts(TIME, wave, 0.2 * VDD, 0.8 * VDD) == 1
    dip = VDD - pulse(TIME, 800 * PS, 100 * PS, height=0.5 * VDD)
    assert fit.runts(TIME, dip, 0.2 * VDD, 0.8 * VDD) == 1
    assert fit.runts(TIME, pulse(TIME, 100 * PS, 300 * PS), 0.2 * VDD, 0.8 * VDD) == 0
    with pytest.raises(MeasurementError):
        fit.runts(TIME, wave, 0.8 * VDD, 0.2 * VDD)


def test_window_edge_errors():
    reference = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    edges = np.array([0.1, 1.1, 1.2, 3.1]) * 1e-9
    assert fit.window_edge_errors(reference, edges, 10 * PS, 4e-9) == 2
    assert fit.window_edge_errors(reference, edges, 10 * PS) == 2
    assert fit.window_edge_errors(reference, reference + 0.05e-9, 10 * PS, 4e-9) == 0
    with pytest.raises(MeasurementError):
        fit.window_edge_errors([], edges, 10 * PS)
    with pytest.raises(MeasurementError):
        fit.window_edge_errors(reference[::-1], edges, 10 * PS)


def test_stays_low():
    wave = step(TIME, 300 * PS, rising=False)
    assert fit.stays_low(TIME, wave, 400 * PS, 2000 * PS, 0.2 * VDD)
    assert not fit.stays_low(TIME, wave, 200 * PS, 2000 * PS, 0.2 * VDD)
    blip = wave + pulse(TIME, 1500 * PS, 20 * PS)
    assert not fit.stays_low(TIME, blip, 400 * PS, 2000 * PS, 0.2 * VDD)
    with pytest.raises(MeasurementError):
        fit.stays_low(TIME, wave, 400 * PS, 3000 * PS, 0.2 * VDD)
