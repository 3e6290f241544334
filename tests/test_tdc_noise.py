import math

import numpy as np
import pytest

from ostrel.measure import MeasurementError
from ostrel.tdc_noise import (
    accumulate,
    attached,
    cell_at,
    bias_times,
    chain_crossings,
    parse_cells,
    read_bias,
    integrated_voltage,
    integration_window,
    resolve,
    setpoint_rms,
    stage_jitter,
    tap_crossing,
    top_instances,
)

PS = 1e-12
VDD = 0.7
DENSITY = 4e-24
DRIVE = 30e-6


def test_stage_jitter_integrates_white_noise_over_the_transition():
    times = np.linspace(0, 8 * PS, 9)
    flat = np.full(times.size, DENSITY)
    result = stage_jitter(times, np.full(times.size, DRIVE), np.zeros(times.size), flat, 0.07 / PS)
    assert result == pytest.approx(math.sqrt(DENSITY * 8 * PS / 2) / DRIVE, rel=1e-9)


def test_stage_jitter_of_a_falling_node_matches_a_rising_one():
    times = np.linspace(0, 8 * PS, 9)
    flat = np.full(times.size, DENSITY)
    rising = stage_jitter(times, np.full(9, DRIVE), np.zeros(9), flat, 0.07 / PS)
    falling = stage_jitter(times, np.full(9, -DRIVE), np.zeros(9), flat, -0.07 / PS)
    assert falling == pytest.approx(rising)


def test_stage_jitter_holds_the_steady_state_of_a_held_node():
    # drive over slew gives 0.5 fF; a held node keeps S C / 4 g of charge variance
    times = np.linspace(0, 20 * PS, 21)
    slew = DRIVE / 0.5e-15
    conductance = 2e-4
    result = stage_jitter(times, np.full(21, DRIVE), np.full(21, conductance), np.full(21, DENSITY), slew)
    assert result == pytest.approx(math.sqrt(DENSITY * 0.5e-15 / (4 * conductance)) / DRIVE, rel=1e-6)


def test_stage_jitter_rejects_bad_input():
    times = np.linspace(0, 8 * PS, 9)
    ones = np.ones(9)
    with pytest.raises(MeasurementError, match="sign"):
        stage_jitter(times, DRIVE * ones, 0 * ones, DENSITY * ones, -0.07 / PS)
    with pytest.raises(MeasurementError, match="non-finite"):
        stage_jitter(times, DRIVE * ones, 0 * ones, np.where(ones, np.nan, 0), 0.07 / PS)
    with pytest.raises(MeasurementError, match="equal"):
        stage_jitter(times, DRIVE * ones[:5], 0 * ones, DENSITY * ones, 0.07 / PS)
    with pytest.raises(MeasurementError, match="rise"):
        stage_jitter(times[::-1], DRIVE * ones, 0 * ones, DENSITY * ones, 0.07 / PS)


def test_accumulate_adds_stage_variances():
    assert accumulate([3.0, 4.0, 12.0]) == pytest.approx([3.0, 5.0, 13.0])
    with pytest.raises(MeasurementError):
        accumulate([1.0, np.nan])
    with pytest.raises(MeasurementError):
        accumulate([])


def ramp(time, centre, rising, duration=10 * PS):
    share = np.clip((time - centre) / duration + 0.5, 0, 1)
    return VDD * (share if rising else 1 - share)


def test_tap_crossing_gives_level_and_differential_slope():
    time = np.linspace(0, 200 * PS, 2001)
    falling = ramp(time, 100 * PS, False)
    rising = ramp(time, 104 * PS, True)
    at, level, slope = tap_crossing(time, falling, rising, 100 * PS, 104 * PS)
    assert at == pytest.approx(102 * PS, abs=1e-15)
    assert level == pytest.approx(0.21, abs=1e-6)
    assert slope == pytest.approx(0.14 / PS, rel=1e-6)
    # 14 mV over 0.14 V/ps is 100 fs
    assert 14e-3 / slope == pytest.approx(100e-15, rel=1e-6)


def test_tap_crossing_needs_a_crossing():
    time = np.linspace(0, 200 * PS, 2001)
    with pytest.raises(MeasurementError):
        tap_crossing(time, ramp(time, 100 * PS, False), np.zeros(time.size), 100 * PS, 104 * PS)


def test_integrated_voltage_of_a_steady_pair():
    # 8 ps of 50 uS and 4e-24 A^2/Hz: sqrt(S T / 2) / (gm T)
    times = np.linspace(0, 8 * PS, 17)
    result = integrated_voltage(times, np.full(17, -50e-6), np.full(17, DENSITY))
    assert result == pytest.approx(math.sqrt(DENSITY * 8 * PS / 2) / (50e-6 * 8 * PS))
    assert result == pytest.approx(1.0e-2, rel=1e-9)


def test_integrated_voltage_rejects_bad_input():
    times = np.linspace(0, 8 * PS, 17)
    with pytest.raises(MeasurementError):
        integrated_voltage(times, np.zeros(17), np.full(17, DENSITY))
    with pytest.raises(MeasurementError):
        integrated_voltage(times, np.full(16, 50e-6), np.full(17, DENSITY))
    with pytest.raises(MeasurementError):
        integrated_voltage(times, np.full(17, 50e-6), np.full(17, np.nan))


def test_integration_window_runs_from_the_clock_to_the_latch():
    time = np.linspace(0, 200 * PS, 2001)
    clock = ramp(time, 80 * PS, True)
    # sb falls from 90 ps and rb from 94 ps, each over 10 ps; the mean reaches 0.7 vdd at 95 ps
    low = ramp(time, 95 * PS, False)
    high = ramp(time, 99 * PS, False)
    start, end = integration_window(time, clock, low, high, VDD)
    assert start == pytest.approx(76 * PS, abs=1e-15)
    assert end == pytest.approx(95 * PS, abs=1e-15)
    with pytest.raises(MeasurementError):
        integration_window(time, np.zeros(time.size), low, high, VDD)
    with pytest.raises(MeasurementError):
        integration_window(time, clock, np.full(time.size, VDD), high * 0 + VDD, VDD)


def test_setpoint_takes_tap_4_and_the_larger_saff_figure_either_way():
    taps = np.arange(33) * 10e-15
    for saff in ({"low": 30e-15, "high": 80e-15}, {"low": 80e-15, "high": 30e-15}):
        assert setpoint_rms(taps, saff, 60e-15) == pytest.approx(math.sqrt(40**2 + 80**2 + 60**2) * 1e-15)
    with pytest.raises(MeasurementError):
        setpoint_rms(taps[:32], {"low": 1e-15}, 1e-15)
    with pytest.raises(MeasurementError):
        setpoint_rms(taps, {"low": np.nan}, 1e-15)


BIAS_TEXT = """
bias 0 current 3.0E-05
bias 0 shifted 2.9E-05
bias 0 noise 2.0E-12
bias 1 current -1.0E-05
bias 1 shifted -1.05E-05
bias 1 noise 1.0E-12
"""


def test_read_bias_gives_drive_change_and_density():
    drive, change, density = read_bias(BIAS_TEXT, 2)
    assert drive == pytest.approx([3.0e-5, -1.0e-5])
    assert change == pytest.approx([-1e-6, -0.05e-5])
    assert density == pytest.approx([4e-24, 1e-24])


def test_read_bias_fails_on_missing_or_garbled_lines():
    with pytest.raises(MeasurementError, match="no noise"):
        read_bias(BIAS_TEXT.replace("bias 1 noise 1.0E-12", ""), 2)
    with pytest.raises(MeasurementError, match="reads"):
        read_bias(BIAS_TEXT.replace("1.0E-12", "nan?"), 2)
    with pytest.raises(MeasurementError):
        read_bias(BIAS_TEXT, 3)
    with pytest.raises(MeasurementError):
        read_bias(BIAS_TEXT.replace("2.0E-12", "0"), 2)


NETLIST = """
.subckt inner vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=2 $ comment
Nn y a
+ vss vss nmos_lvt l=20n nfin=2
Nl z y vss vss nmos_lvt l=20n nfin=1
C1 y vss {cwire}
.ends inner
.subckt outer vdd vss in out
Xone vdd vss in mid inner
Xtwo vdd vss mid out inner
.ends outer
"""


def test_netlist_names_resolve_as_ngspice_flattens_them():
    cells = parse_cells(NETLIST)
    top = top_instances(["Xtop vdd vss src dst outer"])
    assert resolve(cells, top, ("xtop", "xone"), "y") == "xtop.mid"
    assert resolve(cells, top, ("xtop", "xtwo"), "y") == "dst"
    assert resolve(cells, top, ("xtop", "xtwo"), "z") == "xtop.xtwo.z"
    assert resolve(cells, top, ("xtop", "xone"), "vdd") == "vdd"
    assert [d[0] for d in attached(cells["inner"], "y")] == ["np", "nn"]
    assert cells["inner"].devices[1][1] == ["y", "a", "vss", "vss"]
    with pytest.raises(MeasurementError):
        attached(cells["inner"], "a")
    with pytest.raises(MeasurementError):
        resolve(cells, top, ("xtop", "xthree"), "y")


def test_chain_crossings_follow_an_inverting_chain():
    time = np.linspace(0, 300 * PS, 3001)
    waves = {"a": ramp(time, 100 * PS, False), "b": ramp(time, 110 * PS, True), "c": ramp(time, 118 * PS, False)}
    found = chain_crossings(time, waves, 95 * PS, "rise", ["a", "b", "c"], VDD / 2)
    assert [s for _, s in found] == ["fall", "rise", "fall"]
    assert [t for t, _ in found] == pytest.approx([100 * PS, 110 * PS, 118 * PS], abs=1e-15)
    with pytest.raises(MeasurementError):
        chain_crossings(time, waves, 95 * PS, "fall", ["a", "b", "c"], VDD / 2)


def test_bias_times_start_before_the_node_leaves_its_rail():
    time = np.linspace(0, 300 * PS, 3001)
    wave = ramp(time, 110 * PS, True)
    at = bias_times(time, wave, 110 * PS, "rise", VDD, count=5)
    # the ramp is within 5 % of ground until 105.5 ps
    assert at[-1] == pytest.approx(110 * PS)
    assert at[0] == pytest.approx(110 * PS - 2 * 4.5 * PS, abs=0.2 * PS)
    with pytest.raises(MeasurementError):
        bias_times(time, wave, 110 * PS, "fall", VDD)


def test_a_missing_subcircuit_fails_clearly():
    cells = parse_cells(NETLIST)
    top = top_instances(["Xtop vdd vss src dst outer", "Xother a b missing"])
    with pytest.raises(MeasurementError, match="no subcircuit missing"):
        cell_at(cells, top, ("xother",))
    with pytest.raises(MeasurementError, match="no instance"):
        cell_at(cells, top, ("xnone",))
    assert cell_at(cells, top, ("xtop", "xtwo")).name == "inner"
    assert parse_cells("* no subcircuit here\n") == {}
