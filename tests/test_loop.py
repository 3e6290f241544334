import numpy as np
import pytest

from ostrel.loop import (
    REFERENCE_HZ,
    bandwidth_hz,
    closed_loop,
    open_loop,
    peaking_db,
    phase_margin_deg,
    stable,
    step_response,
    unity_gain_hz,
)

ALPHA = 0.092
RHO = 1.36e-3
MHZ = 1e6


# hand-worked values at a quarter of the reference, where z^-1 = -j

@pytest.mark.parametrize("alpha, rho, d, g, expected", [
    (0.1, 0.0, 0, 1.0, 0.05 - 0.05j),
    (0.1, 0.0, 1, 1.0, -0.05 - 0.05j),
    (0.1, 0.0, 2, 1.0, -0.05 + 0.05j),
    (0.0, 0.1, 0, 1.0, -0.05j),
    (0.1, 0.0, 0, 2.0, 0.1 - 0.1j),
])
def test_open_loop_at_quarter_reference(alpha, rho, d, g, expected):
    f = REFERENCE_HZ / 4
    gain = open_loop(f, alpha, rho, d, g)
    assert gain == pytest.approx(expected, abs=1e-15)
    assert closed_loop(f, alpha, rho, d, g) == pytest.approx(expected / (1 + expected), abs=1e-15)


def test_first_order_bandwidth_matches_closed_form():
    # H = a / (1 + a - z^-1) falls to |H| = h where cos(theta) takes this value
    a = 0.1
    h = 10 ** (-3 / 20)
    theta = np.arccos(((1 + a) ** 2 + 1 - a**2 / h**2) / (2 * (1 + a)))
    assert bandwidth_hz(a, 0.0, d=0) == pytest.approx(theta / (2 * np.pi) * REFERENCE_HZ, rel=1e-7)


# design gains

def test_normal_gear_at_estimated_gain():
    assert bandwidth_hz(ALPHA, RHO, d=2, g=1.0) == pytest.approx(5.0 * MHZ, abs=0.2 * MHZ)
    assert peaking_db(ALPHA, RHO, d=2, g=1.0) == pytest.approx(0.95, abs=0.1)


def test_normal_gear_over_ten_percent_gain_error():
    assert bandwidth_hz(ALPHA, RHO, d=2, g=0.9) == pytest.approx(4.5 * MHZ, abs=0.05 * MHZ)
    assert bandwidth_hz(ALPHA, RHO, d=2, g=1.1) == pytest.approx(5.5 * MHZ, abs=0.05 * MHZ)


def test_wide_gear():
    assert bandwidth_hz(2 * ALPHA, 4 * RHO, d=2) == pytest.approx(12 * MHZ, abs=0.5 * MHZ)
    assert phase_margin_deg(2 * ALPHA, 4 * RHO, d=2) == pytest.approx(65, abs=1)


def test_review_gains_before_delay_fix():
    assert bandwidth_hz(0.11, 1.9e-3, d=2) == pytest.approx(6.2 * MHZ, abs=0.05 * MHZ)
    assert bandwidth_hz(0.11, 1.9e-3, d=3) == pytest.approx(7.3 * MHZ, abs=0.05 * MHZ)


def test_review_fourfold_gear_at_three_cycles():
    assert phase_margin_deg(0.44, 7.6e-3, d=3) == pytest.approx(24, abs=0.5)
    assert peaking_db(0.44, 7.6e-3, d=3) == pytest.approx(10.8, abs=0.1)


# figures agree with the transfer functions

@pytest.mark.parametrize("alpha, rho, d, g", [
    (ALPHA, RHO, 2, 1.0),
    (ALPHA, RHO, 3, 0.9),
    (2 * ALPHA, 4 * RHO, 2, 1.1),
    (0.44, 7.6e-3, 3, 1.0),
])
def test_figures_match_transfer_functions(alpha, rho, d, g):
    above = np.linspace(1e3, REFERENCE_HZ / 2 - 1e3, 200001)
    level = np.abs(closed_loop(above, alpha, rho, d, g))

    bandwidth = bandwidth_hz(alpha, rho, d, g)
    assert abs(closed_loop(bandwidth, alpha, rho, d, g)) == pytest.approx(10 ** (-3 / 20), abs=1e-9)
    assert np.all(level[above > bandwidth * (1 + 1e-6)] < 10 ** (-3 / 20))

    assert peaking_db(alpha, rho, d, g) >= 20 * np.log10(level.max()) - 1e-9

    crossover = unity_gain_hz(alpha, rho, d, g)
    gain = open_loop(crossover, alpha, rho, d, g)
    assert abs(gain) == pytest.approx(1, abs=1e-9)
    margin = 180 + np.degrees(np.angle(gain))
    assert phase_margin_deg(alpha, rho, d, g) == pytest.approx(margin, abs=1e-6)


def test_unstable_loop_has_no_bandwidth():
    assert not stable(1.5, 0.0, 2)
    assert stable(0.5, 0.0, 2)
    with pytest.raises(ValueError):
        bandwidth_hz(1.5, 0.0, d=2)
    with pytest.raises(ValueError):
        peaking_db(1.5, 0.0, d=2)
    assert phase_margin_deg(1.5, 0.0, d=2) < 0


# step response

def test_step_response_falls_from_one():
    error = step_response(ALPHA, RHO, 2, 1.0, 2000)
    assert error[0] == 1 and error[1] == 1
    assert error[2] == pytest.approx(1 - (ALPHA + RHO), abs=1e-15)
    assert np.all(np.diff(error[1:20]) < 0)
    assert abs(error[-1]) < 1e-6


@pytest.mark.parametrize("d", [0, 1, 2, 3])
def test_step_response_matches_closed_loop(d):
    # the first difference of the error sequence is the impulse response of 1 - H
    error = step_response(ALPHA, RHO, d, 0.9, 4000)
    impulse = np.diff(error, prepend=0.0)
    for f in (1 * MHZ, 5 * MHZ, 40 * MHZ):
        delay = np.exp(-2j * np.pi * f / REFERENCE_HZ * np.arange(impulse.size))
        transform = np.sum(impulse * delay)
        assert transform == pytest.approx(1 - closed_loop(f, ALPHA, RHO, d, 0.9), abs=1e-9)


def settling_cycles(error, tolerance=0.02):
    return int(np.nonzero(np.abs(error) > tolerance)[0][-1]) + 1


def test_low_gain_settles_slower():
    slow = settling_cycles(step_response(ALPHA, RHO, 2, 0.6, 2000))
    nominal = settling_cycles(step_response(ALPHA, RHO, 2, 1.0, 2000))
    assert slow > nominal


# bad input

@pytest.mark.parametrize("alpha, rho, d, g", [
    (-0.092, RHO, 2, 1.0),
    (ALPHA, -RHO, 2, 1.0),
    (ALPHA, RHO, 2, -1.0),
    (ALPHA, RHO, 2, 0.0),
    (ALPHA, RHO, -1, 1.0),
    (ALPHA, RHO, 1.5, 1.0),
    (0.0, 0.0, 2, 1.0),
    (np.nan, RHO, 2, 1.0),
    (ALPHA, RHO, 2, np.inf),
])
def test_bad_loop_parameters(alpha, rho, d, g):
    for function in (bandwidth_hz, peaking_db, phase_margin_deg, unity_gain_hz, stable):
        with pytest.raises(ValueError):
            function(alpha, rho, d, g)
    with pytest.raises(ValueError):
        open_loop(1 * MHZ, alpha, rho, d, g)
    with pytest.raises(ValueError):
        closed_loop(1 * MHZ, alpha, rho, d, g)
    with pytest.raises(ValueError):
        step_response(alpha, rho, d, g, 10)


@pytest.mark.parametrize("f", [
    REFERENCE_HZ / 2, REFERENCE_HZ, [1 * MHZ, REFERENCE_HZ / 2], 0.0, -1 * MHZ, np.nan, [],
])
def test_bad_frequencies(f):
    with pytest.raises(ValueError):
        open_loop(f, ALPHA, RHO, 2, 1.0)
    with pytest.raises(ValueError):
        closed_loop(f, ALPHA, RHO, 2, 1.0)


@pytest.mark.parametrize("n", [0, -5, 2.5, True])
def test_bad_step_length(n):
    with pytest.raises(ValueError):
        step_response(ALPHA, RHO, 2, 1.0, n)
