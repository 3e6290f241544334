"""Estimated phase noise of the ring DCO from its impulse sensitivity and its devices' noise.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the ring's
impulse sensitivity function (ISF) is measured with small charge kicks in one transient, and each
device's noise current into the ring nodes is read by .noise with the nodes held at the cycle's
bias points. The two combine by the ISF formulas of Hajimiri and Lee into an estimate of L(f)."""
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ostrel import dco_fit, dco_runs
from ostrel.measure import MeasurementError, crossings
from ostrel.spice import ROOT, SimulationError, check_span, control, measures, read_wrdata, run

NODES = ("a", "b", "c")
# The buffer, split and dummy outputs are held at their transient voltages as well. Held only
# at the ring's, they settle at their own switching points, where .noise finds gains that the
# running ring never has (a dummy's noise came out 1e7 times a ring device's).
INNER = ("ob", "oc", "d1", "d2")
OUTPUTS = ("ckv_a", "ckv_b", "ckv_c")
WAVES = NODES + INNER + OUTPUTS + ("current",)
SENSES = ("rise", "fall")
KICKS_PER_NODE = 8
# second kick size at a few instants, as (node, share of the cycle)
CHECK_KICKS = ((0, 0.15), (1, 0.4), (2, 0.65), (0, 0.9))
CHECK_FACTOR = 2.0
CYCLES_PER_KICK = 2.5
# edges this long after a kick are left out of the fit while the ring's amplitude settles
SETTLE_CYCLES = 1.0
LEAD_CYCLES = 4
# the first edges after a restart from a written state are off by up to a picosecond
SKIP_CYCLES = 1.5
PRE_CYCLES = 5
STEPS_PER_CYCLE = 200
KICK_WIDTH = 2e-12
# kick charge as a share of the smallest node's charge swing, from an ac run at the settled
# cycle's bias; the share at the kick run's own bias points is checked against KICK_LIMIT
KICK_SHARE = 0.003
KICK_LIMIT = 0.01
CAP_POINTS = 4
BIAS_POINTS = 24
FLICKER_HZ = 1e6
CAP_HZ = 1e9
OFFSET_HZ = 1e6

# noise sources of the ring's own netlist, by device
SOURCES = {
    "npa": "ring_a", "nna": "ring_a", "npb": "ring_b", "nnb": "ring_b", "npc": "ring_c", "nnc": "ring_c",
    "npe": "stop", "nne": "stop",
    "nbpa": "buffers", "nbna": "buffers", "nbpb": "buffers", "nbnb": "buffers", "nbpc": "buffers",
    "nbnc": "buffers",
    "nspb": "split", "nsnb": "split", "nspc": "split", "nsnc": "split",
    "ndp1": "split", "ndn1": "split", "ndp2": "split", "ndn2": "split",
}
BANK_SOURCE = "banks"


def connected_codes(codes):
    """Connected units (coarse, medium, fine) for logic codes, which rise with frequency."""
    try:
        coarse, medium, fine = (int(c) for c in codes)
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"codes must be three whole numbers, got {codes!r}") from exc
    if not (0 <= coarse < 2**dco_fit.COARSE_BITS and 0 <= medium <= dco_fit.MEDIUM_UNITS
            and 0 <= fine <= dco_fit.FINE_UNITS):
        raise MeasurementError(f"logic codes out of range: {codes!r}")
    return 2**dco_fit.COARSE_BITS - 1 - coarse, dco_fit.MEDIUM_UNITS - medium, dco_fit.FINE_UNITS - fine


# netlists

def probe_subckt(text, nodes=NODES):
    """The dco subcircuit as dco_probe, with the given inner nodes brought out as ports.

    ngspice cannot reach a subcircuit's inner node from the top level, so the kicks and the held
    bias need the nodes as ports. The copy is made from the netlist in use, so it cannot drift."""
    body = dco_fit.subckt_body(text, "dco")
    ports, _, devices = body.partition("\n")
    if not set(nodes).isdisjoint(ports.lower().split()):
        raise MeasurementError(f"the dco already has a port named one of {nodes}")
    used = {word.lower() for line in devices.splitlines() for word in line.split("$")[0].split()[1:]}
    if not set(nodes) <= used:
        raise MeasurementError(f"the dco has no nodes {sorted(set(nodes) - used)}")
    return [f".subckt dco_probe {ports.strip()} {' '.join(nodes)}", devices.rstrip(), ".ends dco_probe"]


def device_names(text):
    """Noise generators of the dco as ngspice names them, with the source each belongs to."""
    devices = {}
    for line in dco_fit.subckt_body(text, "dco").splitlines()[1:]:
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("n"):
            name = words[0].lower()
            if name not in SOURCES:
                raise MeasurementError(f"dco device {name} belongs to no noise source")
            devices[f"n.xdco.{name}"] = SOURCES[name]
    switches = [line.split()[0].lower() for line in dco_fit.subckt_body(text, "dco_unit").splitlines()[1:]
                if line.strip().lower().startswith("n")]
    if len(switches) != 1:
        raise MeasurementError("a dco_unit must hold exactly one device")
    for unit in dco_fit.bank_units(text):
        devices[f"n.xdco.{unit[0]}.{switches[0]}"] = BANK_SOURCE
    missing = set(SOURCES) - {name.split(".")[-1] for name in devices}
    if missing:
        raise MeasurementError(f"dco lacks the devices {sorted(missing)}")
    return devices


def probed(lines):
    """Fixture lines with the dco replaced by dco_probe, ring nodes named ring_a, ring_b, ring_c."""
    out = []
    for line in lines:
        if line.startswith("Xdco "):
            words = line.split()
            if words[-1] != "dco":
                raise MeasurementError(f"unexpected dco instance: {line}")
            line = " ".join(words[:-1] + ["ring_a", "ring_b", "ring_c", "dco_probe"])
        for node in NODES:
            line = line.replace(f"v(xdco.{node})=", f"v(ring_{node})=")
        out.append(line)
    return out


def kick_schedule(start, period, charge, per_node=KICKS_PER_NODE, checks=True):
    """(time, node, charge) of every kick, each node's single kicks stepping through the cycle,
    then the larger kicks of CHECK_KICKS unless checks is false."""
    if isinstance(per_node, bool) or not isinstance(per_node, int) or per_node < 2:
        raise MeasurementError(f"need two or more kicks a node, not {per_node!r}")
    kicks = []
    spacing = CYCLES_PER_KICK * period
    for node in range(len(NODES)):
        for k in range(per_node):
            kicks.append((node, k / per_node, charge))
    for node, share in CHECK_KICKS if checks else ():
        kicks.append((node, share, CHECK_FACTOR * charge))
    return [(start + j * spacing + share * period, node, q) for j, (node, share, q) in enumerate(kicks)]


def kick_sources(kicks, width=KICK_WIDTH):
    """One PWL current source a node, each kick a triangle of the given base centred on its time."""
    lines = []
    for index, node in enumerate(NODES):
        points = ["0 0"]
        for moment, target, charge in kicks:
            if target == index:
                peak = 2 * charge / width
                points += [f"{moment - width / 2:.6e} 0", f"{moment:.6e} {peak:.6e}", f"{moment + width / 2:.6e} 0"]
        lines.append(f"Ikick_{node} 0 ring_{node} pwl({' '.join(points)})")
    return lines


# measurements

def edge_trains(time_s, waves, level):
    """Crossings of level by each ring node, each way, keyed (node, sense)."""
    return {(node, sense): crossings(time_s, waves[node], level, sense) for node in NODES for sense in SENSES}


def kick_shifts(trains, kick_times, period_estimate, settle=SETTLE_CYCLES, after=None):
    """Period, delay added by each kick and the phase of each kick in the cycle.

    Every train of edges is fitted at once as offset + n * period + the sum of the delays of the
    kicks before the edge, leaving out edges from a quarter cycle before a kick to settle cycles
    after it, and edges before after. The phase is the kick's time after the fitted rising edge
    of node a, in cycles.
    A positive delay is a later edge. Returns period, delays, phases and the residual RMS."""
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.ndim != 1 or kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise MeasurementError("kick times must be a rising list")
    if not period_estimate > 0:
        raise MeasurementError("period estimate must be positive")
    keys = sorted(trains)
    if ("a", "rise") not in trains:
        raise MeasurementError("the rising edges of node a are missing")
    rows, times, columns = [], [], len(keys) + 1 + kick_times.size
    for r, key in enumerate(keys):
        edges = np.asarray(trains[key], dtype=float)
        if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
            raise MeasurementError(f"edges of {key} are not a rising train")
        gaps = np.diff(edges) / period_estimate
        if np.any((gaps < 0.8) | (gaps > 1.2)):
            raise MeasurementError(f"edges of {key} skip or double a cycle")
        if edges[0] > kick_times[0] - period_estimate or edges[-1] < kick_times[-1] + (settle + 1) * period_estimate:
            raise MeasurementError(f"edges of {key} do not span the kicks")
        for n, edge in enumerate(edges):
            if after is not None and edge < after:
                continue
            since = edge - kick_times
            if np.any((since > -0.25 * period_estimate) & (since < settle * period_estimate)):
                continue
            row = np.zeros(columns)
            row[r] = 1.0
            row[len(keys)] = n
            row[len(keys) + 1:] = since >= 0
            rows.append(row)
            times.append(edge)
    matrix, times = np.array(rows), np.array(times)
    solution, _, rank, _ = np.linalg.lstsq(matrix, times / period_estimate, rcond=None)
    if rank < columns:
        raise MeasurementError("too few edges between kicks to fit every delay")
    solution = solution * period_estimate
    residual = times - matrix @ solution
    period = solution[len(keys)]
    delays = solution[len(keys) + 1:]
    offset = solution[keys.index(("a", "rise"))]
    before = np.concatenate([[0.0], np.cumsum(delays)[:-1]])
    phases = np.mod((kick_times - offset - before) / period, 1.0)
    return period, delays, phases, float(np.sqrt(np.mean(residual**2)))


def isf_values(delays, period, charges, q_max):
    """Gamma = 2 pi (advance / period) q_max / charge, an earlier edge counting positive."""
    delays = np.asarray(delays, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if delays.shape != charges.shape or np.any(charges == 0) or not (period > 0 and q_max > 0):
        raise MeasurementError("need a nonzero charge for every delay, and a positive period and q_max")
    return -2 * np.pi * delays / period * q_max / charges


def periodic_interp(phases, values, grid):
    """Linear interpolation of values over phases (cycles), wrapping at the cycle's ends."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("need matching finite phases and values, at least two")
    order = np.argsort(phases)
    return np.interp(np.mod(grid, 1.0), phases[order], values[order], period=1.0)


def bias_points(time_s, waves, start, period, count=BIAS_POINTS, nodes=NODES + INNER + OUTPUTS):
    """Node voltages at count instants spread over the cycle after start (a rising edge of a)."""
    phases = np.arange(count) / count
    moments = start + phases * period
    if moments[0] < time_s[0] or moments[-1] > time_s[-1]:
        raise MeasurementError("the bias cycle lies outside the waveform")
    return phases, {node: np.interp(moments, time_s, waves[node]) for node in nodes}


def noise_terms(sensitivity, thermal, flicker, grid=None):
    """Thermal (L f^2) and flicker (L f^3) coefficients of one device from its noise into each node.

    sensitivity[node] is (phases, Gamma / q_max in 1/C); thermal[node] and flicker[node] are
    (phases, white current density in A^2/Hz, flicker coefficient S f in A^2). White noise gives
    mean(Gamma_eff^2) S / (8 pi^2 q_max^2), flicker mean(Gamma_eff)^2 K / (8 pi^2 q_max^2); the
    device's noise into different nodes is taken as uncorrelated."""
    grid = np.arange(720) / 720 if grid is None else grid
    white, pink = 0.0, 0.0
    for node, (phases, values) in thermal.items():
        if node not in sensitivity:
            raise MeasurementError(f"no ISF for node {node}")
        if np.any(np.asarray(values) < 0):
            raise MeasurementError("a noise density is negative")
        g = periodic_interp(*sensitivity[node], grid)
        white += np.mean(g**2 * periodic_interp(phases, values, grid))
    for node, (phases, values) in flicker.items():
        if node not in sensitivity:
            raise MeasurementError(f"no ISF for node {node}")
        if np.any(np.asarray(values) < 0):
            raise MeasurementError("a flicker coefficient is negative")
        g = periodic_interp(*sensitivity[node], grid)
        pink += np.mean(g * np.sqrt(periodic_interp(phases, values, grid)))**2
    return white / (8 * np.pi**2), pink / (8 * np.pi**2)


@dataclass
class NodeIsf:
    """Measured ISF of one ring node: phases in cycles after node a rises, Gamma at each."""
    phases: np.ndarray
    values: np.ndarray
    q_max: float
    charge: float
    check_phases: np.ndarray
    check_values: np.ndarray
    check_expected: np.ndarray

    def rms(self):
        grid = np.arange(720) / 720
        return float(np.sqrt(np.mean(periodic_interp(self.phases, self.values, grid)**2)))

    def mean(self):
        return float(np.mean(periodic_interp(self.phases, self.values, np.arange(720) / 720)))


@dataclass
class DcoNoiseEstimate:
    """Estimated phase noise of the ring at one code, by source.

    thermal[source] is L(f) f^2 (1/f^2 region) and flicker[source] is L(f) f^3, both linear, per
    Hz. These are estimates from the ISF and .noise at the cycle's bias points, not a periodic
    noise analysis."""
    corner: str
    codes: tuple
    carrier_hz: float
    power_w: float
    isf: dict
    thermal: dict
    flicker: dict
    linearity: float
    residual_s: float
    seconds: float = 0.0
    details: dict = field(default_factory=dict)

    def __post_init__(self):
        if not (self.carrier_hz > 0 and self.power_w > 0):
            raise MeasurementError("carrier and power must be positive")
        for name, terms in (("thermal", self.thermal), ("flicker", self.flicker)):
            if not terms or any(not (np.isfinite(v) and v >= 0) for v in terms.values()):
                raise MeasurementError(f"{name} terms must be finite and not negative")

    def estimated_l(self, offset_hz):
        """Estimated L(f), linear, per Hz."""
        offset_hz = np.asarray(offset_hz, dtype=float)
        if np.any(offset_hz <= 0):
            raise MeasurementError("offsets must be positive")
        return sum(self.thermal.values()) / offset_hz**2 + sum(self.flicker.values()) / offset_hz**3

    def estimated_l_dbc(self, offset_hz=OFFSET_HZ):
        return float(10 * np.log10(self.estimated_l(offset_hz)))

    def estimated_corner_hz(self):
        """Offset at which the 1/f^3 part equals the 1/f^2 part."""
        return sum(self.flicker.values()) / sum(self.thermal.values())

    def estimated_fom_db(self, offset_hz=OFFSET_HZ):
        return (-self.estimated_l_dbc(offset_hz) + 20 * np.log10(self.carrier_hz / offset_hz)
                - 10 * np.log10(self.power_w / 1e-3))

    def source_dbc(self, offset_hz=OFFSET_HZ):
        """Each source's estimated L(f) in dBc/Hz, thermal and flicker apart."""
        return {source: (10 * np.log10(max(self.thermal[source], 1e-300) / offset_hz**2),
                         10 * np.log10(max(self.flicker[source], 1e-300) / offset_hz**3))
                for source in self.thermal}


# simulations

def _netlist(corner):
    return dco_fit.read_netlist(corner.netlist or ROOT / "circuits/dco.sp")


def _deck(corner, units, state, bits, extra, body, title):
    lines = probed(dco_runs.fixture(corner, units, state, "high"))
    deck = [f"* dco noise, {title}"] + lines + probe_subckt(_netlist(corner)) + extra
    deck += [f".save {' '.join(_vectors())}", control(*(dco_runs.alter_lines({}, bits, corner.vdd) + body)), ".end"]
    return "\n".join(deck)


def _vectors():
    return ([f"v(ring_{n})" for n in NODES] + [f"v(xdco.{n})" for n in INNER] + [f"v({n})" for n in OUTPUTS]
            + ["i(vdco)"])


def _state_from(path):
    text = Path(path).read_text()
    for node in NODES:
        text = text.replace(f"v(ring_{node})", f"v(xdco.{node})")
    Path(path).write_text(text)
    return dco_runs.read_state(path)


def settle_at_codes(corner, units, state, bits, folder, period_estimate):
    """Run the ring at the codes from a captured running state; the settled state and period."""
    step = period_estimate / STEPS_PER_CYCLE
    stop = float(f"{PRE_CYCLES * period_estimate:.4e}")
    body = [f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
            f"wrdata settle.txt {' '.join(_vectors())}", "wrnodev settled.ic"]
    run(_deck(corner, units, state, bits, [], body, "settle"), folder, "dco_noise_settle")
    time_s, waves = read_wrdata(folder / "settle.txt", list(WAVES))
    check_span(time_s, stop)
    edges = crossings(time_s, waves["a"], corner.vdd / 2, "rise")
    if edges.size < 4:
        raise SimulationError("the ring did not run at the codes")
    period = float(np.mean(np.diff(edges[-3:])))
    _, points = bias_points(time_s, waves, edges[-2], period, CAP_POINTS)
    return _state_from(folder / "settled.ic"), period, points


def kick_run(corner, units, state, bits, folder, period, charge, per_node=KICKS_PER_NODE, checks=True):
    """The transient with every kick; waveforms, kicks and stop time."""
    start = (LEAD_CYCLES + 0.5) * period
    kicks = kick_schedule(start, period, charge, per_node, checks)
    stop = float(f"{kicks[-1][0] + (CYCLES_PER_KICK + 0.5) * period:.4e}")
    step = period / STEPS_PER_CYCLE
    body = [f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
            f"wrdata kicks.txt {' '.join(_vectors())}"]
    run(_deck(corner, units, state, bits, kick_sources(kicks), body, "kicks"), folder, "dco_noise_kicks")
    time_s, waves = read_wrdata(folder / "kicks.txt", list(WAVES))
    check_span(time_s, stop)
    return time_s, waves, kicks


def noise_deck(corner, connected, points, frequency_hz, devices):
    """.noise of every device into each held ring node at each bias point, and each node's
    capacitance from an ac run; with devices None, the capacitances only. KLU is left out, since
    it breaks .noise."""
    bits = dco_fit.code_bits(*connected)
    held = NODES + INNER
    lines = ["* dco noise, bias points"] + corner.header_lines() + probe_subckt(_netlist(corner), held) + [
        "Vss vss 0 0", "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}"]
    lines += [f"V{bit} {bit} 0 {corner.vdd if level else 0}" for bit, level in bits.items()]
    ports = " ".join(f"ring_{node}" for node in held)
    lines.append(f"Xdco vdd vss en {' '.join(dco_runs.BITS)} {' '.join(OUTPUTS)} {ports} dco_probe")
    lines += [f"Vh{node} ring_{node} 0 {points[node][0]:.6f}" for node in INNER]
    lines += [f"Vh{node} {node} 0 {points[node][0]:.6f}" for node in OUTPUTS]
    for node in NODES:
        lines += [f"Vh{node} ring_{node} 0 dc 0 ac {1 if node == 'a' else 0}", f"Hn{node} out_{node} 0 Vh{node} 1"]
    lines.append(".option method=trap")
    vectors = " ".join(f"onoise_{name} onoise_{name}_1overf" for name in devices or ())
    body = []
    for k, _ in enumerate(points["a"]):
        body += [f"alter vh{node} dc={points[node][k]:.6f}" for node in held + OUTPUTS]
        for i, node in enumerate(NODES):
            other = NODES[i - 1]
            if i:
                body += [f"alter vh{other} acmag=0", f"alter vh{node} acmag=1"]
            body += [f"ac lin 1 {CAP_HZ:.4e} {CAP_HZ:.4e}",
                     f"let cap_{node}_{k:02d} = abs(imag(i(vh{node})))/(2*pi*{CAP_HZ:.4e})",
                     f"print cap_{node}_{k:02d}", "destroy all"]
        body += ["alter vhc acmag=0", "alter vha acmag=1"]
        for node in NODES if devices else ():
            body += [f"noise v(out_{node}) vha lin 3 {FLICKER_HZ:.4e} {frequency_hz:.4e} 1", "setplot noise1",
                     f"wrdata noise_{k:02d}_{node}.txt {vectors}", "destroy all"]
    return "\n".join(lines + [control(*body), ".end"])


def read_noise(folder, count, devices, frequency_hz):
    """White density (A^2/Hz) at frequency_hz and flicker coefficient (A^2) by [node][device],
    one value a bias point."""
    names = [v for name in devices for v in (name, f"{name}_1overf")]
    white = {node: {name: np.zeros(count) for name in devices} for node in NODES}
    pink = {node: {name: np.zeros(count) for name in devices} for node in NODES}
    for k in range(count):
        for node in NODES:
            freq, columns = read_wrdata(Path(folder) / f"noise_{k:02d}_{node}.txt", names)
            if freq.size != 3 or not (np.isclose(freq[0], FLICKER_HZ) and np.isclose(freq[-1], frequency_hz)):
                raise SimulationError(f"noise_{k:02d}_{node}.txt holds frequencies {freq}")
            for name in devices:
                total, onef = columns[name], columns[f"{name}_1overf"]
                if np.any(total < 0) or np.any(onef < 0) or np.any(onef > total * (1 + 1e-9)):
                    raise SimulationError(f"{name}: densities out of order at bias point {k}")
                white[node][name][k] = max(total[-1]**2 - onef[-1]**2, 0.0)
                pink[node][name][k] = onef[0]**2 * FLICKER_HZ
    return white, pink


def node_capacitances(text, count):
    """Mean capacitance of each ring node over the bias points, from the noise deck's log."""
    caps = measures(text, [f"cap_{node}_{k:02d}" for node in NODES for k in range(count)])
    values = {node: float(np.mean([caps[f"cap_{node}_{k:02d}"] for k in range(count)])) for node in NODES}
    if not all(1e-15 < value < 1e-12 for value in values.values()):
        raise SimulationError(f"node capacitances out of range: {values}")
    return values


def supply_power(time_s, current, vdd, start, stop):
    keep = (time_s >= start) & (time_s <= stop)
    if np.count_nonzero(keep) < 10:
        raise MeasurementError("too few points to take the supply power")
    return float(-np.trapezoid(current[keep], time_s[keep]) / (time_s[keep][-1] - time_s[keep][0]) * vdd)


def dco_noise(corner, folder, codes, log=print, target_hz=5.0e9, kicks_per_node=KICKS_PER_NODE, checks=True,
              running=None):
    """Estimated phase noise of the ring at logic codes (coarse, medium, fine), by source.

    running is a running state of the same fixture and corner, as dco_runs.running_state gives
    it, to start from in place of a new one. Without the check kicks the linearity is NaN."""
    started = time.monotonic()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = _netlist(corner)
    units = dco_fit.bank_units(text)
    devices = device_names(text)
    connected = connected_codes(codes)
    bits = dco_fit.code_bits(*connected)

    # running state at the codes
    if running is None:
        stopped, _ = dco_runs.stopped_state(corner, units, folder)
        running, _, _ = dco_runs.running_state(corner, units, stopped, folder)
    state, period, points = settle_at_codes(corner, units, running, bits, folder, 1 / target_hz)
    log(f"{corner.name}: codes {tuple(codes)} run at {1e-9 / period:.4f} GHz")
    run(noise_deck(corner, connected, points, 1 / period, None), folder, "dco_noise_caps")
    settled_caps = node_capacitances((folder / "dco_noise_caps.log").read_text(), CAP_POINTS)

    # kicks
    charge = KICK_SHARE * min(settled_caps.values()) * corner.vdd
    time_s, waves, kicks = kick_run(corner, units, state, bits, folder, period, charge,
                                     kicks_per_node, checks)
    level = corner.vdd / 2
    trains = edge_trains(time_s, waves, level)
    kick_times = np.array([k[0] for k in kicks])
    period, delays, phases, residual = kick_shifts(trains, kick_times, period, after=SKIP_CYCLES * period)
    log(f"{corner.name}: {len(kicks)} kicks, edge fit residual {residual * 1e15:.2f} fs rms")

    # cycle before the first kick
    rises = trains[("a", "rise")]
    first = rises[np.searchsorted(rises, SKIP_CYCLES * period)]
    last = rises[np.searchsorted(rises, kick_times[0] - period / 4) - 1]
    if last - first < 0.9 * period:
        raise MeasurementError("no whole cycle before the first kick")
    power = supply_power(time_s, waves["current"], corner.vdd, first, last)
    bias_phases, points = bias_points(time_s, waves, last - period, period)

    # device noise at the bias points
    run(noise_deck(corner, connected, points, 1 / period, devices), folder, "dco_noise_bias")
    caps = node_capacitances((folder / "dco_noise_bias.log").read_text(), BIAS_POINTS)
    white, pink = read_noise(folder, BIAS_POINTS, devices, 1 / period)

    # ISF by node
    isf, sensitivity = {}, {}
    charges = np.array([k[2] for k in kicks])
    targets = np.array([k[1] for k in kicks])
    single = charges == charge
    for index, node in enumerate(NODES):
        q_max = caps[node] * corner.vdd
        if charge * CHECK_FACTOR > KICK_LIMIT * q_max:
            raise MeasurementError(f"kicks reach {charge * CHECK_FACTOR / q_max:.2%} of node {node}'s charge")
        gamma = isf_values(delays, period, charges, q_max)
        ones, larger = single & (targets == index), ~single & (targets == index)
        isf[node] = NodeIsf(phases[ones], gamma[ones], q_max, charge, phases[larger], gamma[larger],
                            periodic_interp(phases[ones], gamma[ones], phases[larger]))
        sensitivity[node] = (phases[ones], gamma[ones] / q_max)
    scale = max(np.max(np.abs(n.values)) for n in isf.values())
    linearity = np.nan
    if checks:
        linearity = max(float(np.max(np.abs(n.check_values - n.check_expected))) for n in isf.values()) / scale

    # phase noise by source
    thermal, flicker = {}, {}
    for name, source in devices.items():
        dev_white = {node: (bias_phases, white[node][name]) for node in NODES}
        dev_pink = {node: (bias_phases, pink[node][name]) for node in NODES}
        w, p = noise_terms(sensitivity, dev_white, dev_pink)
        thermal[source] = thermal.get(source, 0.0) + w
        flicker[source] = flicker.get(source, 0.0) + p

    estimate = DcoNoiseEstimate(corner=corner.name, codes=tuple(int(c) for c in codes), carrier_hz=1 / period,
                                power_w=power, isf=isf, thermal=thermal, flicker=flicker, linearity=linearity,
                                residual_s=residual, seconds=time.monotonic() - started,
                                details=dict(bias_phases=bias_phases, bias=points, kicks=kicks, white=white,
                                             flicker=pink, devices=devices))
    log(f"{corner.name}: L(1 MHz) {estimate.estimated_l_dbc():.1f} dBc/Hz, 1/f^3 corner "
        f"{estimate.estimated_corner_hz() / 1e6:.2f} MHz, FoM {estimate.estimated_fom_db():.1f} dB, "
        f"{estimate.seconds:.0f} s")
    return estimate
