import numpy as np
import pytest

from ostrel import dco_noise
from ostrel.dco_noise import (DcoNoiseEstimate, connected_codes, isf_values, kick_shifts, noise_terms,
                              periodic_interp)
from ostrel.measure import MeasurementError
from ostrel.spice import ROOT, SimulationError

PERIOD = 200e-12
OFFSETS = {("a", "rise"): 3e-12, ("a", "fall"): 103e-12, ("b", "rise"): 70e-12, ("b", "fall"): 170e-12,
           ("c", "rise"): 136e-12, ("c", "fall"): 36e-12}


def synthetic(kicks, delays, cycles=40, settle_kink=0.0):
    """Edge trains of a ring whose edges move by delays[j] after kicks[j], with a transient
    bump of settle_kink inside each kick's settling window."""
    trains = {}
    for key, offset in OFFSETS.items():
        edges = offset + np.arange(cycles) * PERIOD
        for moment, delay in zip(kicks, delays):
            edges = edges + delay * (edges >= moment)
            near = (edges > moment) & (edges < moment + 0.5 * PERIOD)
            edges = edges + settle_kink * near
        trains[key] = edges
    return trains


def kick_times():
    return np.array([2.5, 5.1, 7.6, 10.2, 12.9]) * PERIOD + 10e-12


def test_kick_shifts_recovers_delays_and_sign():
    delays = np.array([120e-15, -80e-15, 0.0, 300e-15, -5e-15])
    trains = synthetic(kick_times(), delays, settle_kink=2e-12)
    period, found, phases, residual = kick_shifts(trains, kick_times(), PERIOD * 1.004)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert found == pytest.approx(delays, abs=1e-18)
    assert residual < 1e-18
    # phase after the rising edge of a at 3 ps, with the earlier delays taken off
    expected = np.mod((kick_times() - 3e-12 - np.concatenate([[0], np.cumsum(delays)[:-1]])) / PERIOD, 1)
    assert phases == pytest.approx(expected, abs=1e-9)

    # a disturbed first edge is left out by after
    disturbed = {key: value.copy() for key, value in trains.items()}
    disturbed[("b", "rise")][0] += 1.3e-12
    _, spoiled, _, residual = kick_shifts(disturbed, kick_times(), PERIOD)
    assert residual > 1e-14
    _, found, _, residual = kick_shifts(disturbed, kick_times(), PERIOD, after=1.5 * PERIOD)
    assert found == pytest.approx(delays, abs=1e-18) and residual < 1e-18


def test_kick_shifts_rejects_bad_trains():
    trains = synthetic(kick_times(), np.zeros(5))
    swapped = dict(trains)
    edges = trains[("b", "fall")].copy()
    edges[[10, 11]] = edges[[11, 10]]
    swapped[("b", "fall")] = edges
    with pytest.raises(MeasurementError, match="rising"):
        kick_shifts(swapped, kick_times(), PERIOD)
    skipped = dict(trains)
    skipped[("c", "rise")] = np.delete(trains[("c", "rise")], 20)
    with pytest.raises(MeasurementError, match="skip"):
        kick_shifts(skipped, kick_times(), PERIOD)
    missing = {key: value for key, value in trains.items() if key != ("a", "rise")}
    with pytest.raises(MeasurementError, match="node a"):
        kick_shifts(missing, kick_times(), PERIOD)
    short = {key: value[:12] for key, value in trains.items()}
    with pytest.raises(MeasurementError, match="span"):
        kick_shifts(short, kick_times(), PERIOD)
    with pytest.raises(MeasurementError):
        kick_shifts(trains, kick_times()[::-1], PERIOD)
    # kicks packed too close leave a delay without an edge to fit it
    with pytest.raises(MeasurementError, match="too few"):
        kick_shifts(trains, np.array([5.0, 5.3, 5.6]) * PERIOD, PERIOD)


def test_isf_values_scale_and_sign():
    q_max = 70e-15
    charge = 0.2e-15
    # an edge 100 fs early is an advance of 2 pi * 5e-4 rad
    gamma = isf_values([-100e-15, 100e-15], PERIOD, [charge, 2 * charge], q_max)
    assert gamma[0] == pytest.approx(2 * np.pi * 5e-4 * q_max / charge)
    assert gamma[1] == pytest.approx(-gamma[0] / 2)
    with pytest.raises(MeasurementError):
        isf_values([1e-15], PERIOD, [0.0], q_max)
    with pytest.raises(MeasurementError):
        isf_values([1e-15, 2e-15], PERIOD, [1e-16], q_max)


def test_periodic_interp_wraps():
    values = periodic_interp([0.9, 0.1, 0.5], [1.0, 3.0, 0.0], np.array([0.0, 1.0, 0.3]))
    assert values == pytest.approx([2.0, 2.0, 1.5])
    with pytest.raises(MeasurementError):
        periodic_interp([0.1, 0.2], [1.0, np.nan], np.array([0.0]))


def test_noise_terms_known_answers():
    grid_phases = np.arange(48) / 48
    g0 = 2.0e13
    white, pink = 4e-24, 1e-18
    flat = {"a": (grid_phases, np.full(48, g0))}
    thermal, flicker = noise_terms(flat, {"a": (grid_phases, np.full(48, white))},
                                   {"a": (grid_phases, np.full(48, pink))})
    assert thermal == pytest.approx(g0**2 * white / (8 * np.pi**2), rel=1e-9)
    assert flicker == pytest.approx(g0**2 * pink / (8 * np.pi**2), rel=1e-9)

    # a sine ISF has no mean, so no flicker, and half the white power of its peak
    fine = np.arange(720) / 720
    sine = {"a": (fine, g0 * np.sin(2 * np.pi * fine))}
    thermal, flicker = noise_terms(sine, {"a": (fine, np.full(720, white))}, {"a": (fine, np.full(720, pink))})
    assert thermal == pytest.approx(g0**2 * white / 2 / (8 * np.pi**2), rel=1e-3)
    assert flicker == pytest.approx(0.0, abs=1e-9 * g0**2 * pink)

    # noise only while the ISF is positive: the flicker term sees the ISF's positive half
    half = (fine < 0.5).astype(float)
    thermal, flicker = noise_terms(sine, {"a": (fine, white * half)}, {"a": (fine, pink * half)})
    assert thermal == pytest.approx(g0**2 * white / 4 / (8 * np.pi**2), rel=2e-2)
    assert flicker == pytest.approx((g0 / np.pi)**2 * pink / (8 * np.pi**2), rel=2e-2)

    # two nodes add as power
    both = {"a": flat["a"], "b": flat["a"]}
    doubled, _ = noise_terms(both, {n: (grid_phases, np.full(48, white)) for n in "ab"},
                             {n: (grid_phases, np.zeros(48)) for n in "ab"})
    assert doubled == pytest.approx(2 * g0**2 * white / (8 * np.pi**2), rel=1e-9)


def test_noise_terms_rejects_bad_input():
    phases = np.arange(8) / 8
    flat = {"a": (phases, np.ones(8))}
    with pytest.raises(MeasurementError, match="negative"):
        noise_terms(flat, {"a": (phases, -np.ones(8))}, {})
    with pytest.raises(MeasurementError, match="node b"):
        noise_terms(flat, {"b": (phases, np.ones(8))}, {})
    with pytest.raises(MeasurementError):
        noise_terms(flat, {"a": (phases, np.ones(7))}, {})


def estimate(thermal, flicker, power=1e-3, carrier=5e9):
    return DcoNoiseEstimate(corner="typical", codes=(28, 30, 16), carrier_hz=carrier, power_w=power, isf={},
                            thermal=thermal, flicker=flicker, linearity=0.0, residual_s=0.0)


def test_estimate_arithmetic():
    # 1e-1 Hz^2 and 1e4 Hz^3: -130 dBc/Hz and -140 dBc/Hz at 1 MHz, corner 100 kHz
    est = estimate({"ring_a": 0.06, "banks": 0.04}, {"ring_a": 1e4, "banks": 0.0})
    assert est.estimated_l(1e6) == pytest.approx(1.1e-13)
    assert est.estimated_l_dbc() == pytest.approx(10 * np.log10(1.1e-13))
    assert est.estimated_corner_hz() == pytest.approx(1e5)
    assert est.estimated_fom_db() == pytest.approx(-10 * np.log10(1.1e-13) + 20 * np.log10(5e3))
    assert estimate({"a": 0.1}, {"a": 0.0}, power=2e-3).estimated_fom_db() == pytest.approx(
        130 + 20 * np.log10(5e3) - 10 * np.log10(2))
    assert est.source_dbc()["ring_a"][0] == pytest.approx(10 * np.log10(0.06e-12))
    with pytest.raises(MeasurementError):
        est.estimated_l(0.0)
    with pytest.raises(MeasurementError):
        estimate({"a": np.nan}, {"a": 0.0})
    with pytest.raises(MeasurementError):
        estimate({"a": 0.1}, {"a": -1.0})
    with pytest.raises(MeasurementError):
        estimate({"a": 0.1}, {"a": 0.0}, power=0.0)


def test_kick_schedule_steps_each_node_through_the_cycle():
    kicks = dco_noise.kick_schedule(1e-9, PERIOD, 2e-16, per_node=4)
    assert len(kicks) == 3 * 4 + len(dco_noise.CHECK_KICKS)
    assert [node for _, node, _ in kicks] == [0] * 4 + [1] * 4 + [2] * 4 + [n for n, _ in dco_noise.CHECK_KICKS]
    shares = [0.0, 0.25, 0.5, 0.75] * 3 + [share for _, share in dco_noise.CHECK_KICKS]
    spacing = dco_noise.CYCLES_PER_KICK * PERIOD
    moments = np.array([moment for moment, _, _ in kicks])
    assert moments - 1e-9 - spacing * np.arange(len(kicks)) == pytest.approx(np.array(shares) * PERIOD)
    assert [charge for _, _, charge in kicks] == [2e-16] * 12 + [dco_noise.CHECK_FACTOR * 2e-16] * 4


def test_kick_schedule_without_checks_ends_with_the_single_kicks():
    kicks = dco_noise.kick_schedule(1e-9, PERIOD, 2e-16, per_node=3, checks=False)
    assert [node for _, node, _ in kicks] == [0] * 3 + [1] * 3 + [2] * 3
    assert {charge for _, _, charge in kicks} == {2e-16}
    assert kicks[-1][0] == pytest.approx(1e-9 + 8 * dco_noise.CYCLES_PER_KICK * PERIOD + 2 / 3 * PERIOD)


@pytest.mark.parametrize("per_node", [1, 0, 2.5, True, "20"])
def test_kick_schedule_refuses_a_count_that_cannot_cover_the_cycle(per_node):
    with pytest.raises(MeasurementError):
        dco_noise.kick_schedule(1e-9, PERIOD, 2e-16, per_node=per_node)


def test_connected_codes():
    assert connected_codes((28, 30, 16)) == (3, 33, 16)
    assert connected_codes((0, 63, 32)) == (31, 0, 0)
    with pytest.raises(MeasurementError):
        connected_codes((32, 0, 0))
    with pytest.raises(MeasurementError):
        connected_codes(("x", 1, 2))
    with pytest.raises(MeasurementError):
        connected_codes((1, 2))


def test_probe_and_devices_from_the_netlist():
    text = dco_noise.dco_fit.read_netlist(ROOT / "circuits/dco.sp")
    lines = dco_noise.probe_subckt(text)
    assert lines[0].startswith(".subckt dco_probe vdd vss en coarse0")
    assert lines[0].endswith("ckv_a ckv_b ckv_c a b c")
    assert dco_noise.probe_subckt(text, ("a", "b", "c", "ob", "d1"))[0].endswith("ckv_c a b c ob d1")
    with pytest.raises(MeasurementError, match="no nodes"):
        dco_noise.probe_subckt(text, ("a", "zz"))
    with pytest.raises(MeasurementError, match="already"):
        dco_noise.probe_subckt(text, ("en",))
    devices = dco_noise.device_names(text)
    assert devices["n.xdco.npa"] == "ring_a" and devices["n.xdco.nne"] == "stop"
    assert sum(source == "banks" for source in devices.values()) == 5 * 3 + 63 + 32
    with pytest.raises(MeasurementError, match="no noise source"):
        dco_noise.device_names(text.replace("Nbpa ckv_a", "Nxtra ckv_a"))


def test_read_noise_rejects_missing_and_garbled(tmp_path):
    devices = {"n.xdco.npa": "ring_a"}
    with pytest.raises(SimulationError, match="not written"):
        dco_noise.read_noise(tmp_path, 1, devices, 5e9)
    good = "1e6 2e-11 1e6 1e-12\n2.5e9 1e-11 2.5e9 1e-15\n5e9 1e-11 5e9 1e-15\n"
    for node in "abc":
        (tmp_path / f"noise_00_{node}.txt").write_text(good)
    white, flicker = dco_noise.read_noise(tmp_path, 1, devices, 5e9)
    assert white["b"]["n.xdco.npa"][0] == pytest.approx(1e-22)
    assert flicker["c"]["n.xdco.npa"][0] == pytest.approx(1e-24 * 1e6)
    (tmp_path / "noise_00_b.txt").write_text("1e6 1e-11\n2.5e9 1e-11\n5e9 1e-11\n")
    with pytest.raises(SimulationError, match="columns"):
        dco_noise.read_noise(tmp_path, 1, devices, 5e9)
    (tmp_path / "noise_00_b.txt").write_text(good.replace("5e9 1e-11 5e9", "1e10 1e-11 1e10"))
    with pytest.raises(SimulationError, match="frequencies"):
        dco_noise.read_noise(tmp_path, 1, devices, 5e9)
    (tmp_path / "noise_00_b.txt").write_text(good.replace("1e6 2e-11 1e6 1e-12", "1e6 1e-13 1e6 1e-12"))
    with pytest.raises(SimulationError, match="out of order"):
        dco_noise.read_noise(tmp_path, 1, devices, 5e9)
