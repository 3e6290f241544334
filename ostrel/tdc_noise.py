"""Random noise of the TDC referred to its input, estimated from .noise.

ngspice's devices are silent in a transient, so every figure here is an estimate that joins a
noiseless transient with .noise of the devices at bias points taken from it. They are schematic
estimates with the corner's estimated wire loads.
"""
import math
import re
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ostrel import dco_fit, spice, tdc_fit, tdc_runs
from ostrel.measure import MeasurementError, crossings
from ostrel.model.tdc import SETPOINT_STEPS, TdcFit

PS = 1e-12
# white level; the 1/f corner of these devices lies near 2.5 MHz
NOISE_HZ = 1e9
BIAS_POINTS = 12
CONDUCTANCE_STEP = 5e-3
RAIL_SHARE = 0.05
SLEW_SPAN = 0.5 * PS

CKV_FALL = 200 * PS
CKV_RISE = 800 * PS
REFERENCE_EDGE = 1400 * PS
STOP = 1750 * PS
MAX_STEP = 0.5 * PS

SAFF_CLOCK_AT = 80 * PS
SAFF_SPAN = 160 * PS
SAFF_MAX_STEP = 0.2 * PS
SAFF_POINTS = 16
SAFF_STEP = 2e-3
# The input pair integrates until the latch's own pmos turn on, taken as the moment the mean of
# sb and rb has fallen by this share of the supply.
SAFF_LATCH_SHARE = 0.3
SAFF_NODE, SAFF_PAIR = "xp", "xn"
SAFF_INPUTS = ("d", "db")
# The output latch must hold a decision from the start: left to the operating point it sits
# balanced and settles during the evaluation.
SAFF_HELD = ".nodeset v(qi)=0 v(qib)={vdd}"

SUPPLIES = ("vdd", "vss", "0")
LINE_PATH = ("xtdc", "xline")
LINE_CHAIN = [(LINE_PATH, "in")] + [(LINE_PATH, f"tap{k}") for k in range(tdc_fit.TAPS)]
REFERENCE_CHAIN = ([(("xref",), "frefn"), (("xref",), "frefi")]
                   + [(("xdither", f"xs{k}"), net) for k in range(3) for net in ("mid", "out")]
                   + [(("xdither",), "ob"), (("xdither",), "fref_dly"), (("xref",), "gaten"),
                      (("xref",), "fref_tdc")])


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    instances: list
    body: list


@dataclass
class TdcNoise:
    """Estimates from .noise of the TDC's random noise, in s and V rms.

    tap_rms_s maps each ckv_b edge sense to the jitter accumulated from ckv_b to each of the 33
    taps, and stage_rms_s to the jitter that each switching node adds (the input inverter's node
    first, then tap 0 to tap 32). saff_rms_v is a SAFF's differential input-referred noise at the
    low and the high tap crossing, and saff_rms_s the same referred to time through the
    differential slope of the two taps there (saff_slope in V/s). reference_rms_s is the jitter
    of the SAFF clock edge from fref through the refbuf, the SAFF clock dither at level 0 and the
    clock gate, node by node in reference_stage_rms_s. input_rms_s is the root sum at the lock
    setpoint: tap 4 of a rising edge, the larger SAFF figure of the two that bound bin 4, and
    the reference path. mean_step_s is the mean TDC step of the same transient, whose tap
    crossing times and ckv_b crossing by sense are line_tap_times_s and line_starts_s."""
    corner: str
    tap_rms_s: dict
    stage_rms_s: dict
    saff_rms_v: dict
    saff_rms_s: dict
    saff_slope: dict
    reference_rms_s: float
    reference_stage_rms_s: dict
    input_rms_s: float
    mean_step_s: float
    seconds: float
    line_tap_times_s: dict
    line_starts_s: dict


# netlist

def parse_cells(text):
    """Ports, kit devices, instances and body lines of every subcircuit in a netlist."""
    joined = re.sub(r"\n\+", " ", text)
    cells = {}
    for match in re.finditer(r"(?ims)^\s*\.subckt\s+(\S+)([^\n]*)\n(.*?)^\s*\.ends\b", joined):
        name = match[1].lower()
        ports = [p for p in match[2].lower().split() if "=" not in p]
        devices, instances, body = [], [], []
        for line in match[3].splitlines():
            words = line.split("$")[0].lower().split()
            if not words or words[0].startswith("*"):
                continue
            body.append(" ".join(words))
            if words[0].startswith("n"):
                if len(words) < 6:
                    raise MeasurementError(f"{name}: device line {line.strip()!r} is short")
                devices.append((words[0], words[1:5], " ".join(words[5:])))
            elif words[0].startswith("x"):
                nets = [w for w in words[1:] if "=" not in w]
                instances.append((words[0], nets[:-1], nets[-1]))
        cells[name] = Cell(name, ports, devices, instances, body)
    return cells


def top_instances(lines):
    found = {}
    for line in lines:
        words = line.lower().split()
        if words and words[0].startswith("x"):
            found[words[0]] = (words[1:-1], words[-1])
    return found


def resolve(cells, top, path, net):
    """Flattened name of a net of the cell at path, e.g. ("xtdc", "xline"), as ngspice saves it."""
    chain = []
    instances = top
    for name in path:
        if name not in instances:
            raise MeasurementError(f"no instance {name} on the path {'.'.join(path)}")
        nets, cell_name = instances[name]
        if cell_name not in cells:
            raise MeasurementError(f"no subcircuit {cell_name}")
        cell = cells[cell_name]
        if len(nets) != len(cell.ports):
            raise MeasurementError(f"{name} has {len(nets)} nets for {len(cell.ports)} ports of {cell_name}")
        chain.append((name, nets, cell))
        instances = {i[0]: (i[1], i[2]) for i in cell.instances}
    for depth in range(len(chain) - 1, -1, -1):
        name, nets, cell = chain[depth]
        if net not in cell.ports:
            return ".".join([c[0] for c in chain[:depth + 1]] + [net])
        net = nets[cell.ports.index(net)]
    return net


def cell_at(cells, top, path):
    instances, cell = top, None
    for name in path:
        if name not in instances:
            raise MeasurementError(f"no instance {name} on the path {'.'.join(path)}")
        _, cell_name = instances[name]
        cell = named_cell(cells, cell_name)
        instances = {i[0]: (i[1], i[2]) for i in cell.instances}
    return cell


def named_cell(cells, name):
    if name not in cells:
        raise MeasurementError(f"the netlist holds no subcircuit {name}")
    return cells[name]


def attached(cell, *nets):
    """Devices whose drain or source lies on one of the nets: what drives current into them."""
    found = [d for d in cell.devices if d[1][0] in nets or d[1][2] in nets]
    if not found:
        raise MeasurementError(f"no device of {cell.name} drives {', '.join(nets)}")
    return found


def terminals(devices):
    nets = []
    for _, pins, _ in devices:
        for net in pins:
            if net not in nets:
                nets.append(net)
    return nets


def netlist_text(corner):
    files = [corner.netlist] if corner.netlist is not None else [
        spice.ROOT / "circuits" / f"{name}.sp" for name in spice.LEAF_CELLS]
    files.append(spice.ROOT / "circuits" / "tdc.sp")
    return "\n".join(dco_fit.read_netlist(path) for path in files)


# frozen bias points

def frozen_deck(corner, devices, hold, pair=None):
    """The devices on hold (and pair) alone, every terminal held by a source. Noise current into
    hold, less that into pair when given, is read through noiseless current-controlled sources."""
    nets = terminals(devices)
    sources = {net: f"vn{k}" for k, net in enumerate(nets)}
    sources[hold] = "vhold"
    if pair is not None:
        sources[pair] = "vpair"
    lines = [f"* {hold} held at its bias points"] + corner.header_lines()
    lines += [f"{sources[net]} n_{net} 0 dc 0" for net in nets]
    lines += [f"{name} {' '.join('n_' + net for net in pins)} {rest}" for name, pins, rest in devices]
    if pair is None:
        lines.append("hsense sense 0 vhold 1")
    else:
        lines += ["hsense sense half vhold 1", "hpair half 0 vpair -1"]
    lines += ["vac acin 0 dc 0 ac 1", ".op"]
    return lines, sources


def frozen_control(points, sources, shifts, pair=False):
    """Each bias point: the drive current into the held node (less that into the pair), the same
    with the sources of shifts moved by their steps, and the noise density."""
    drive = "let drive = i(vhold) - i(vpair)" if pair else "let drive = i(vhold)"
    body = ["run"]
    for index, values in enumerate(points):
        for net, value in values.items():
            body.append(f"alter {sources[net]} dc={value:.6g}")
        body += ["op", drive, f"echo \"bias {index} current $&drive\""]
        body += [f"alter {sources[net]} dc={values[net] + step:.6g}" for net, step in shifts]
        body += ["op", drive, f"echo \"bias {index} shifted $&drive\""]
        body += [f"alter {sources[net]} dc={values[net]:.6g}" for net, _ in shifts]
        body += [f"noise v(sense) vac dec 1 {NOISE_HZ:.6g} {NOISE_HZ:.6g}",
                 f"echo \"bias {index} noise $&onoise_spectrum\"", "destroy all"]
    return spice.control(*body)


def read_bias(text, count):
    """Drive current into the held node (A), its change between the shifted and the plain bias
    (A) and the noise current density (A^2/Hz) at each bias point."""
    kinds = ("current", "shifted", "noise")
    found = {kind: np.full(count, np.nan) for kind in kinds}
    for index, kind, value in re.findall(r"(?m)^bias (\d+) (\w+) (\S+)\s*$", text):
        index = int(index)
        if kind not in found or index >= count:
            raise MeasurementError(f"unexpected bias line for point {index} ({kind})")
        try:
            found[kind][index] = float(value)
        except ValueError:
            raise MeasurementError(f"bias point {index}: {kind} reads {value!r}") from None
    for kind, values in found.items():
        missing = np.nonzero(~np.isfinite(values))[0]
        if missing.size:
            raise MeasurementError(f"bias points {missing[:5].tolist()} have no {kind} reading")
    if np.any(found["noise"] <= 0):
        raise MeasurementError("a bias point reads no noise")
    return found["current"], found["shifted"] - found["current"], found["noise"] ** 2


def frozen_run(corner, folder, tag, devices, hold, points, shifts, pair=None):
    lines, sources = frozen_deck(corner, devices, hold, pair)
    deck = "\n".join(lines) + "\n" + frozen_control(points, sources, shifts, pair is not None) + ".end\n"
    return read_bias(spice.run(deck, folder, tag), len(points))


# jitter of one switching node

def stage_jitter(times, drive, conductance, density, slew):
    """rms time error at the node's crossing, the last of the bias points.

    The noise charge on the node grows by half the one-sided density a second and is drained by
    the node's own conductance over its capacitance, drive over slew at the crossing. It starts
    at its steady state on the first point, and the crossing moves by the charge over the drive.
    """
    times, drive, conductance, density = (np.asarray(v, dtype=float) for v in (times, drive, conductance, density))
    if times.ndim != 1 or times.size < 2 or any(v.shape != times.shape for v in (drive, conductance, density)):
        raise MeasurementError("need equal runs of at least two bias points")
    if not all(np.all(np.isfinite(v)) for v in (times, drive, conductance, density)):
        raise MeasurementError("a bias point holds a non-finite value")
    if np.any(np.diff(times) <= 0) or np.any(density < 0):
        raise MeasurementError("bias times must rise and densities cannot be negative")
    capacitance = drive[-1] / slew
    if not capacitance > 0:
        raise MeasurementError(f"drive {drive[-1]:.3g} A and slew {slew:.3g} V/s disagree in sign")
    rate = 2 * np.clip(conductance, 0, None) / capacitance
    variance = density[0] * capacitance / (4 * conductance[0]) if conductance[0] > 0 else 0.0
    for k in range(1, times.size):
        step = times[k] - times[k - 1]
        decay = (rate[k] + rate[k - 1]) / 2
        growth = (density[k] + density[k - 1]) / 4
        if decay * step > 1e-9:
            kept = math.exp(-decay * step)
            variance = variance * kept + growth / decay * (1 - kept)
        else:
            variance += growth * step
    return math.sqrt(variance) / abs(drive[-1])


def accumulate(own):
    """rms jitter after each stage of a chain whose stages add independent jitter."""
    own = np.asarray(own, dtype=float)
    if own.ndim != 1 or own.size == 0 or not np.all(np.isfinite(own)) or np.any(own < 0):
        raise MeasurementError("stage jitters must be finite and not negative")
    return np.sqrt(np.cumsum(own ** 2))


def chain_crossings(time, waves, start, sense, nodes, level):
    """Crossing time and sense of each node of an inverting chain, each after the one before."""
    found = []
    previous = start
    for node in nodes:
        sense = tdc_fit.opposite(sense)
        later = crossings(time, waves[node], level, sense)
        later = later[later > previous]
        if later.size == 0:
            raise MeasurementError(f"{node} has no {sense} crossing after {previous / PS:.1f} ps")
        previous = later[0]
        found.append((previous, sense))
    return found


def bias_times(time, wave, cross, sense, vdd, count=BIAS_POINTS):
    """Times from before the node leaves its rail up to its crossing."""
    rail = vdd if sense == "fall" else 0.0
    near = np.nonzero((np.abs(wave - rail) < RAIL_SHARE * vdd) & (time < cross))[0]
    if near.size == 0:
        raise MeasurementError(f"the node never rests near {rail:.3g} V before {cross / PS:.1f} ps")
    leave = time[near[-1]]
    return np.linspace(leave - (cross - leave), cross, count)


def slew_at(time, wave, at):
    return (np.interp(at + SLEW_SPAN, time, wave) - np.interp(at - SLEW_SPAN, time, wave)) / (2 * SLEW_SPAN)


# transient of the line and the reference path

def transient_deck(corner, saved):
    lines = tdc_runs.header(corner, "* tdc line and saff clock edges for noise bias points")
    lines += tdc_runs.driver("ckv", "ckv_b", f"pwl(0 {{vdd}} {CKV_FALL / PS - 9:.0f}p {{vdd}} "
                                             f"{CKV_FALL / PS + 9:.0f}p 0 {CKV_RISE / PS - 9:.0f}p 0 "
                                             f"{CKV_RISE / PS + 9:.0f}p {{vdd}})")
    lines += ["Vfref fref_src 0 pulse(0 {vdd} " f"{REFERENCE_EDGE / PS:.0f}p 20p 20p 1980p 4000p)",
              "Rfref fref_src fref 300"]
    lines += tdc_runs.level("ref_en", "ref_en", "{vdd}")
    lines += tdc_runs.tdc_instance()
    vectors = " ".join(f"v({n})" for n in saved)
    lines += [tdc_runs.nodeset(), ".options method=trap klu rshunt=1e12", f".save {vectors}",
              f".tran 0.25p {STOP / PS:.0f}p 0 {MAX_STEP / PS:.3g}p"]
    lines.append(spice.control("run", f"wrdata noise_line.dat {vectors}"))
    return "\n".join(lines) + "\n.end\n"


class Circuit:
    """The tdc hierarchy as the transient deck instantiates it."""

    def __init__(self, corner):
        self.cells = parse_cells(netlist_text(corner))
        self.top = top_instances(tdc_runs.tdc_instance())
        self.vdd = corner.vdd

    def node(self, path, net):
        cell = cell_at(self.cells, self.top, path)
        devices = attached(cell, net)
        names = {local: resolve(self.cells, self.top, path, local) for local in terminals(devices)}
        return devices, names

    def value(self, name, time, waves, at):
        if name == "vdd":
            return np.full(np.shape(at), self.vdd)
        if name in ("vss", "0"):
            return np.zeros(np.shape(at))
        return np.interp(at, time, waves[name])


def chain_jitter(corner, folder, circuit, chain, time, waves, starts, tag, log):
    """Own jitter of every node of a chain, for each (sense, start) in starts."""
    level = corner.vdd / 2
    nodes = [resolve(circuit.cells, circuit.top, path, net) for path, net in chain]
    edges = {sense: chain_crossings(time, waves, start, sense, nodes, level) for sense, start in starts.items()}
    own = {sense: np.zeros(len(chain)) for sense in starts}
    for index, ((path, net), name) in enumerate(zip(chain, nodes)):
        devices, names = circuit.node(path, net)
        points, spans = [], {}
        for sense in starts:
            cross, node_sense = edges[sense][index]
            at = bias_times(time, waves[name], cross, node_sense, corner.vdd)
            spans[sense] = (len(points), at, cross)
            values = {local: circuit.value(top, time, waves, at) for local, top in names.items()}
            points += [{local: float(v[k]) for local, v in values.items()} for k in range(at.size)]
        drive, change, density = frozen_run(corner, folder, f"{tag}_{index:02d}", devices, net, points,
                                            [(net, CONDUCTANCE_STEP)])
        conductance = -change / CONDUCTANCE_STEP
        for sense, (first, at, cross) in spans.items():
            part = slice(first, first + at.size)
            own[sense][index] = stage_jitter(at, drive[part], conductance[part], density[part],
                                             slew_at(time, waves[name], cross))
    log(f"{tag}: {len(chain)} nodes, largest own jitter {max(v.max() for v in own.values()) / 1e-15:.1f} fs")
    return own, edges, nodes


# saff

def tap_crossing(time, first, second, after, before):
    """Time, level and differential slope where two taps moving apart in sense cross."""
    inside = (time >= after) & (time <= before)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("no samples between the two tap crossings")
    difference = first - second
    found = np.concatenate([crossings(time[inside], difference[inside], 0.0, s) for s in tdc_fit.SENSES])
    if found.size != 1:
        raise MeasurementError(f"the taps cross {found.size} times between their own crossings")
    at = found[0]
    level = float(np.interp(at, time, first))
    slope = abs(slew_at(time, difference, at))
    return at, level, slope


def open_cell(cell):
    """The cell again, every internal net a port, so that a deck can save and hold them."""
    nets = []
    for line in cell.body:
        words = line.split()
        pins = words[1:5] if words[0].startswith("n") else words[1:3] if words[0].startswith("c") else []
        nets += [n for n in pins if n not in cell.ports and n not in nets and n not in SUPPLIES]
    text = [f".subckt {cell.name}_open {' '.join(cell.ports + nets)}"] + cell.body + [f".ends {cell.name}_open"]
    return text, nets


def saff_deck(corner, cell, level, clock_pwl, saved):
    """One saff with both inputs at the crossing level and the measured saff clock edge."""
    subckt, nets = open_cell(cell)
    lines = ["* saff at a tap crossing"] + corner.header_lines() + subckt + [
        "Vdd vdd 0 {vdd}", "Vss vss 0 0",
        f"Vclk clk 0 pwl({clock_pwl})",
        f"Vd d 0 dc {level:.6g}", f"Vdb db 0 dc {level:.6g}",
        f"Xs {' '.join(cell.ports + nets)} {cell.name}_open",
        "Cq q vss {cwire}",
        SAFF_HELD,
        ".options method=trap rshunt=1e12",
        f".tran 0.05p {(SAFF_CLOCK_AT + SAFF_SPAN) / PS:.1f}p 0 {SAFF_MAX_STEP / PS:.3g}p",
    ]
    body = ["run", "wrdata saff.dat " + " ".join(f"v({n})" for n in saved)]
    return "\n".join(lines) + "\n" + spice.control(*body) + ".end\n"


def integration_window(time, clock, low, high, vdd):
    """From the clock's rise through a tenth of the supply to the fall of the latch's mean."""
    start = crossings(time, clock, 0.1 * vdd, "rise")
    if start.size == 0:
        raise MeasurementError("the saff clock does not rise")
    mean = (low + high) / 2
    end = crossings(time, mean, (1 - SAFF_LATCH_SHARE) * vdd, "fall")
    end = end[end > start[0]]
    if end.size == 0:
        raise MeasurementError("the latch does not fall after the clock rises")
    return start[0], end[0]


def integrated_voltage(times, transconductance, density):
    """rms input-referred differential voltage of a pair that integrates its noise current of
    one-sided density and its signal current, transconductance times the input, over times."""
    times, transconductance, density = (np.asarray(v, dtype=float) for v in (times, transconductance, density))
    if times.ndim != 1 or times.size < 2 or transconductance.shape != times.shape or density.shape != times.shape:
        raise MeasurementError("need a transconductance and a density at each of at least two times")
    if not (np.all(np.isfinite(transconductance)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise MeasurementError("transconductances and densities must be finite and densities not negative")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("times must rise")
    charge = abs(np.trapezoid(transconductance, times))
    if charge == 0:
        raise MeasurementError("the input does not steer the pair")
    return math.sqrt(np.trapezoid(density / 2, times)) / charge


def clock_pwl(time, wave, cross):
    at = np.arange(cross - 40 * PS, cross + 100 * PS, 1 * PS)
    values = np.interp(at, time, wave)
    shifted = at - cross + SAFF_CLOCK_AT
    return " ".join(f"{t / PS:.3f}p {v:.5g}" for t, v in zip(shifted, values))


def saff_noise(corner, folder, circuit, level, pwl, tag, log):
    """Differential input-referred rms voltage of a saff with both inputs at one crossing level."""
    cell = named_cell(circuit.cells, "saff")
    _, nets = open_cell(cell)
    saved = nets + ["clk"]
    spice.run(saff_deck(corner, cell, level, pwl, saved), Path(folder) / tag, tag)
    time, waves = spice.read_wrdata(Path(folder) / tag / "saff.dat", saved)
    spice.check_span(time, SAFF_CLOCK_AT + SAFF_SPAN)
    start, end = integration_window(time, waves["clk"], waves["sb"], waves["rb"], corner.vdd)
    times = np.linspace(start, end, SAFF_POINTS)

    devices = attached(cell, SAFF_NODE, SAFF_PAIR)
    points = []
    for at in times:
        values = {}
        for net in terminals(devices):
            if net == "vdd":
                values[net] = corner.vdd
            elif net in ("vss", "0"):
                values[net] = 0.0
            elif net in SAFF_INPUTS:
                values[net] = level
            else:
                values[net] = float(np.interp(at, time, waves[net]))
        points.append(values)
    shifts = [(SAFF_INPUTS[0], SAFF_STEP / 2), (SAFF_INPUTS[1], -SAFF_STEP / 2)]
    _, change, density = frozen_run(corner, folder, f"{tag}_noise", devices, SAFF_NODE, points, shifts, SAFF_PAIR)
    voltage = integrated_voltage(times, change / SAFF_STEP, density)
    log(f"{tag}: {voltage * 1e3:.3f} mV rms at {level:.3f} V over {(end - start) / PS:.1f} ps")
    return voltage


# corner

def setpoint_rms(rise_taps, saff_seconds, reference):
    """Root sum at the lock setpoint: a rising edge at tap 4, the larger of the saff figures and
    the reference path."""
    rise_taps = np.asarray(rise_taps, dtype=float)
    if rise_taps.shape != (tdc_fit.TAPS,) or not np.all(np.isfinite(rise_taps)):
        raise MeasurementError(f"need {tdc_fit.TAPS} finite tap jitters")
    values = [float(v) for v in saff_seconds.values()] + [float(reference)]
    if not saff_seconds or not all(np.isfinite(values)) or min(values) < 0:
        raise MeasurementError("saff and reference jitters must be finite and not negative")
    return math.sqrt(rise_taps[SETPOINT_STEPS] ** 2 + max(saff_seconds.values()) ** 2 + reference ** 2)


def tdc_noise(corner, folder, log=print):
    """Estimates from .noise of the TDC's input-referred random noise at one corner.

    One transient of the tdc, refbuf and SAFF clock dither gives a rising and a falling ckv_b edge
    down the line and one SAFF clock edge. Every switching node of the line and of the reference
    path is then held at bias points along its transition, and .noise gives the noise current
    into it. One SAFF with both inputs at the low and at the high tap crossing gives the noise
    and signal currents of its input pair at bias points of its evaluation, integrated until its
    latch takes over, and so its input-referred noise. Returns a TdcNoise."""
    started = clock.monotonic()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    circuit = Circuit(corner)

    # transient
    saved = ["ckv_b", "fref", "fref_tdc"]
    for path, net in LINE_CHAIN + REFERENCE_CHAIN:
        _, names = circuit.node(path, net)
        for name in [resolve(circuit.cells, circuit.top, path, net)] + list(names.values()):
            if name not in saved and name not in SUPPLIES:
                saved.append(name)
    spice.run(transient_deck(corner, saved), folder, "noise_line")
    time, waves = spice.read_wrdata(folder / "noise_line.dat", saved)
    spice.check_span(time, STOP)
    middle = corner.vdd / 2
    starts = {}
    for sense in tdc_fit.SENSES:
        found = crossings(time, waves["ckv_b"], middle, sense)
        found = found[found < REFERENCE_EDGE]
        if found.size != 1:
            raise MeasurementError(f"ckv_b has {found.size} {sense} edges, not one")
        starts[sense] = found[0]
    reference_start = crossings(time, waves["fref"], middle, "rise")
    if reference_start.size != 1:
        raise MeasurementError(f"fref has {reference_start.size} rising edges, not one")

    # line and reference path
    line_own, line_edges, _ = chain_jitter(corner, folder, circuit, LINE_CHAIN, time, waves, starts, "line", log)
    reference_own, reference_edges, reference_nodes = chain_jitter(
        corner, folder, circuit, REFERENCE_CHAIN, time, waves, {"rise": reference_start[0]}, "reference", log)
    taps = {sense: accumulate(line_own[sense])[1:] for sense in tdc_fit.SENSES}
    reference = float(accumulate(reference_own["rise"])[-1])

    # saff at the two crossings that bound bin 4 of a rising edge
    tap_times = {sense: np.array([t for t, _ in line_edges[sense][1:]]) for sense in tdc_fit.SENSES}
    mean_step = TdcFit.from_tap_times(tap_times, starts).mean_step
    pwl = clock_pwl(time, waves["fref_tdc"], reference_edges["rise"][-1][0])
    tap = [resolve(circuit.cells, circuit.top, LINE_PATH, f"tap{k}") for k in range(tdc_fit.TAPS)]
    voltage, slope, seconds = {}, {}, {}
    for saff in (SETPOINT_STEPS - 1, SETPOINT_STEPS):
        rise_times = tap_times["rise"]
        _, level, rate = tap_crossing(time, waves[tap[saff]], waves[tap[saff + 1]], rise_times[saff],
                                      rise_times[saff + 1])
        name = "high" if level > middle else "low"
        if name in voltage:
            raise MeasurementError(f"saffs {SETPOINT_STEPS - 1} and {SETPOINT_STEPS} both cross {name}")
        voltage[name] = saff_noise(corner, folder, circuit, level, pwl, f"saff_{name}", log)
        slope[name] = rate
        seconds[name] = voltage[name] / rate

    total = setpoint_rms(taps["rise"], seconds, reference)
    return TdcNoise(corner=corner.name, tap_rms_s=taps, stage_rms_s=line_own, saff_rms_v=voltage,
                    saff_rms_s=seconds, saff_slope=slope, reference_rms_s=reference,
                    reference_stage_rms_s=dict(zip(reference_nodes, reference_own["rise"])),
                    input_rms_s=total, mean_step_s=mean_step, seconds=clock.monotonic() - started,
                    line_tap_times_s=tap_times, line_starts_s=starts)
