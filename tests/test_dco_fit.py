import numpy as np
import pytest

from ostrel import dco_fit
from ostrel.measure import MeasurementError

TOPS = np.array([5.6e9, 5.4e9, 5.2e9])
BOTTOMS = np.array([4.9e9, 4.8e9, 4.6e9])


def square_wave(frequency, duty, periods=8, points=400, delay=0.0, rise=5e-12):
    """Trapezoidal clock from 0 to 1 with rising edges at delay + k / frequency."""
    period = 1 / frequency
    time = np.linspace(0, periods * period, periods * points + 1)
    phase = np.mod(time - delay, period)
    high = duty * period
    value = np.clip(phase / rise, 0, 1)
    value = np.where(phase > high, np.clip(1 - (phase - high) / rise, 0, 1), value)
    return time, value


def test_overlap_known_answer():
    overlaps = dco_fit.band_overlaps(TOPS, BOTTOMS)
    assert overlaps == pytest.approx([5.4e9 - 4.9e9, 5.2e9 - 4.8e9])


def test_gap_is_negative():
    overlaps = dco_fit.band_overlaps([5.0e9, 4.5e9], [4.8e9, 4.0e9])
    assert overlaps[0] == pytest.approx(-0.3e9)


def test_least_overlap_in_both_orders():
    value, index = dco_fit.least_overlap(TOPS, BOTTOMS)
    assert (value, index) == (pytest.approx(0.4e9), 1)
    value, index = dco_fit.least_overlap(TOPS[::-1], BOTTOMS[::-1])
    assert (value, index) == (pytest.approx(0.4e9), 0)


def test_span_in_both_orders():
    assert dco_fit.frequency_span(TOPS, BOTTOMS) == (pytest.approx(4.6e9), pytest.approx(5.6e9))
    assert dco_fit.frequency_span(TOPS[::-1], BOTTOMS[::-1]) == (pytest.approx(4.6e9), pytest.approx(5.6e9))


def test_largest_coarse_step_in_both_orders():
    tops = np.array([6.0e9, 5.7e9, 5.6e9])
    bottoms = np.array([5.0e9, 4.9e9, 4.85e9])
    assert dco_fit.largest_coarse_step(tops, bottoms) == pytest.approx(0.3e9)
    assert dco_fit.largest_coarse_step(tops[::-1], bottoms[::-1]) == pytest.approx(0.3e9)


def test_bands_reject_bad_input():
    with pytest.raises(MeasurementError):
        dco_fit.band_overlaps(TOPS, BOTTOMS[:2])
    with pytest.raises(MeasurementError):
        dco_fit.band_overlaps([5e9, np.nan], [4e9, 4e9])
    with pytest.raises(MeasurementError):
        dco_fit.band_overlaps([4e9, 5e9], [4.5e9, 4e9])
    with pytest.raises(MeasurementError):
        dco_fit.frequency_span([5e9], [4e9])


def test_step_sign_follows_bank():
    codes = [0, 8, 16, 24, 32]
    falling = [5.05e9 - 3e6 * c for c in codes]
    assert dco_fit.step_per_code(codes, falling) == pytest.approx(3e6)
    assert dco_fit.step_per_code(codes, falling[::-1]) == pytest.approx(-3e6)
    with pytest.raises(MeasurementError):
        dco_fit.step_per_code([16, 16], [5e9, 5e9])
    with pytest.raises(MeasurementError):
        dco_fit.step_per_code([0, 16], [5e9, np.nan])


def test_choose_band_prefers_mid_scale():
    # both bands hold 5 GHz, and in the second it sits nearer the middle of the period range
    tops = [5.5e9, 5.2e9]
    bottoms = [4.95e9, 4.8e9]
    coarse, share = dco_fit.choose_band(tops, bottoms, 5.0e9)
    assert coarse == 1
    assert share == pytest.approx((1 / 5.0e9 - 1 / 5.2e9) / (1 / 4.8e9 - 1 / 5.2e9))
    coarse, _ = dco_fit.choose_band(tops[::-1], bottoms[::-1], 5.0e9)
    assert coarse == 0
    with pytest.raises(MeasurementError):
        dco_fit.choose_band(tops, bottoms, 6.0e9)


def test_nearest_code():
    medium, fine = dco_fit.nearest_code(5.1e9, 30, 16, 40e6, 3e6, 5.0e9)
    assert (medium, fine) == (32, 23)
    medium, fine = dco_fit.nearest_code(4.9e9, 30, 16, 40e6, 3e6, 5.0e9)
    assert (medium, fine) == (28, 9)
    with pytest.raises(MeasurementError):
        dco_fit.nearest_code(5.1e9, 30, 16, -40e6, 3e6, 5.0e9)


def test_frequency_and_duty_of_a_clock():
    time, value = square_wave(5e9, 0.45)
    assert dco_fit.frequency_of(time, value, 0.5) == pytest.approx(5e9, rel=1e-6)
    assert dco_fit.duty_cycle(time, value, 0.5) == pytest.approx(0.45, abs=1e-3)
    time, value = square_wave(5e9, 0.55)
    assert dco_fit.duty_cycle(time, value, 0.5) == pytest.approx(0.55, abs=1e-3)


def test_short_run_raises():
    time, value = square_wave(5e9, 0.5, periods=3)
    with pytest.raises(MeasurementError):
        dco_fit.frequency_of(time, value, 0.5, skip=1, count=3)
    with pytest.raises(MeasurementError):
        dco_fit.frequency_of(time, np.full_like(time, 0.2), 0.5)


def test_skew_sign():
    time, first = square_wave(5e9, 0.5)
    _, second = square_wave(5e9, 0.5, delay=3e-12)
    assert dco_fit.edge_skew(time, first, second, 0.5) == pytest.approx(3e-12, abs=0.1e-12)
    assert dco_fit.edge_skew(time, second, first, 0.5) == pytest.approx(-3e-12, abs=0.1e-12)


def test_transition_time():
    time, value = square_wave(5e9, 0.5, rise=10e-12)
    assert dco_fit.transition_time(time, value, 0.2, 0.8, "rise") == pytest.approx(6e-12, rel=0.02)
    assert dco_fit.transition_time(time, value, 0.2, 0.8, "fall") == pytest.approx(6e-12, rel=0.02)
    with pytest.raises(MeasurementError):
        dco_fit.transition_time(time, value, 0.8, 0.2, "rise")


def test_mean_power():
    time = np.linspace(0, 1e-9, 101)
    current = np.full_like(time, -1e-3)
    assert dco_fit.mean_power(time, current, 0.7, 0, 1e-9) == pytest.approx(0.7e-3)
    with pytest.raises(MeasurementError):
        dco_fit.mean_power(time, current, 0.7, 1e-9, 0)


def test_code_bits():
    bits = dco_fit.code_bits(5, 3, 1)
    assert [bits[f"coarse{i}"] for i in range(5)] == [1, 0, 1, 0, 0]
    assert sum(bits[f"medium{i}"] for i in range(63)) == 3 and bits["medium2"] == 1 and bits["medium3"] == 0
    assert sum(bits[f"fine{i}"] for i in range(32)) == 1 and bits["fine0"] == 1
    with pytest.raises(MeasurementError):
        dco_fit.code_bits(32, 0, 0)


def unit_netlist(skip=None):
    lines = [".subckt dco vdd vss en"]
    names = ([f"coarse{i}" for i in range(5)] + [f"medium{i}" for i in range(63)]
             + [f"fine{i}" for i in range(32)])
    for index, bit in enumerate(names):
        if bit != skip:
            lines.append(f"Xu{index} {'abc'[index % 3]} {bit} vss dco_unit cunit=2.5f fins=4 $ note")
    lines += [".ends dco"]
    return "\n".join(lines)


def test_bank_units_reads_every_bit():
    units = dco_fit.bank_units(unit_netlist())
    assert len(units) == 100
    assert units[0] == ("xu0", "a", "coarse0", pytest.approx(2.5e-15), 4)
    with pytest.raises(MeasurementError):
        dco_fit.bank_units(unit_netlist(skip="fine7"))
    with pytest.raises(MeasurementError):
        dco_fit.bank_units(".subckt other a\n.ends other")


def test_middle_voltage():
    level = dco_fit.middle_voltage(1e-15, 0 + 1, 0.7, 1.0, 0.15e-15)
    assert level == pytest.approx(0.7 * 1 / (1 + 0.15 + 0.011))
    with pytest.raises(MeasurementError):
        dco_fit.middle_voltage(0, 1, 0.7, 1.0, 0.15e-15)


def test_spice_number():
    assert dco_fit.spice_number("2.42f") == pytest.approx(2.42e-15)
    assert dco_fit.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(MeasurementError):
        dco_fit.spice_number("two")
