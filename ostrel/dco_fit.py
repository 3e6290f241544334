import re
from pathlib import Path

import numpy as np

from ostrel.measure import MeasurementError, crossings

COARSE_BITS = 5
MEDIUM_UNITS = 63
FINE_UNITS = 32

# drain and overlap load of one switch fin on a unit's middle net, from an ac run at typical
DRAIN_PER_FIN = 11e-18

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnuma])?", text.strip().lower())
    if not match:
        raise MeasurementError(f"not a number: {text!r}")
    value = float(match[1])
    if match[2] == "meg":
        return value * 1e6
    if match[2]:
        return value * SPICE_SCALE[match[2]]
    return value


def read_netlist(path, depth=0):
    """Text of a netlist with its .include lines expanded."""
    path = Path(path)
    if depth > 8:
        raise MeasurementError(f"{path}: includes nest too deep")
    if not path.exists():
        raise MeasurementError(f"{path} does not exist")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)^\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match:
            child = Path(match[1])
            if not child.is_absolute():
                child = path.parent / child
            lines.append(read_netlist(child, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def subckt_body(text, name):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\s(.*?)^\s*\.ends\b", joined)
    if not match:
        raise MeasurementError(f"no subcircuit {name}")
    return match[1]


def bank_units(text):
    """Switched capacitors of the dco: (instance, ring node, bit, cunit in F, fins)."""
    units = []
    for line in subckt_body(text, "dco").splitlines():
        words = line.split("$")[0].split()
        if len(words) < 5 or not words[0].lower().startswith("x") or words[4].lower() != "dco_unit":
            continue
        params = dict(word.lower().split("=", 1) for word in words[5:] if "=" in word)
        try:
            units.append((words[0].lower(), words[1].lower(), words[2].lower(),
                          spice_number(params["cunit"]), int(params["fins"])))
        except KeyError as exc:
            raise MeasurementError(f"dco unit {words[0]} lacks {exc}") from exc
    if not units:
        raise MeasurementError("the dco holds no dco_unit instances")
    bits = {unit[2] for unit in units}
    expected = ({f"coarse{i}" for i in range(COARSE_BITS)} | {f"medium{i}" for i in range(MEDIUM_UNITS)}
                | {f"fine{i}" for i in range(FINE_UNITS)})
    if bits != expected:
        raise MeasurementError(f"bank bits differ from the ports: {sorted(bits ^ expected)[:6]}")
    return units


def middle_voltage(cunit, fins, node_voltage, cscale, cwire):
    """Steady voltage of an off unit's middle net when its ring node sits at node_voltage.

    The off switch clamps the net's lowest point near 0 V, so it follows the node through
    the divider of the unit cap and the net's own load."""
    if cunit <= 0 or fins < 1:
        raise MeasurementError("a unit needs a positive cap and at least one fin")
    top = cunit * cscale
    return node_voltage * top / (top + cwire + fins * DRAIN_PER_FIN)


def code_bits(coarse, medium, fine):
    """Bank bit levels (0 or 1) by port name for one code."""
    if not (0 <= coarse < 2**COARSE_BITS and 0 <= medium <= MEDIUM_UNITS and 0 <= fine <= FINE_UNITS):
        raise MeasurementError(f"code out of range: {coarse} {medium} {fine}")
    bits = {f"coarse{i}": (coarse >> i) & 1 for i in range(COARSE_BITS)}
    bits.update({f"medium{i}": int(i < medium) for i in range(MEDIUM_UNITS)})
    bits.update({f"fine{i}": int(i < fine) for i in range(FINE_UNITS)})
    return bits


def _bands(tops, bottoms):
    tops = np.asarray(tops, dtype=float)
    bottoms = np.asarray(bottoms, dtype=float)
    if tops.ndim != 1 or tops.shape != bottoms.shape or tops.size < 2:
        raise MeasurementError("need matching band tops and bottoms for at least two codes")
    if not (np.all(np.isfinite(tops)) and np.all(np.isfinite(bottoms))):
        raise MeasurementError("a band end is missing")
    if np.any(tops <= 0) or np.any(bottoms <= 0):
        raise MeasurementError("band ends must be positive frequencies")
    if np.any(bottoms >= tops):
        raise MeasurementError("a band's bottom is not below its top")
    return tops, bottoms


def band_overlaps(tops, bottoms):
    """Overlap of each pair of adjacent coarse bands, negative for a gap."""
    tops, bottoms = _bands(tops, bottoms)
    return np.minimum(tops[:-1], tops[1:]) - np.maximum(bottoms[:-1], bottoms[1:])


def least_overlap(tops, bottoms):
    overlaps = band_overlaps(tops, bottoms)
    index = int(np.argmin(overlaps))
    return overlaps[index], index


def frequency_span(tops, bottoms):
    tops, bottoms = _bands(tops, bottoms)
    return bottoms.min(), tops.max()


def largest_coarse_step(tops, bottoms):
    """Largest frequency change between adjacent coarse codes at either band end."""
    tops, bottoms = _bands(tops, bottoms)
    return max(np.abs(np.diff(tops)).max(), np.abs(np.diff(bottoms)).max())


def step_per_code(codes, frequencies):
    """Frequency fall per code from a straight-line fit, positive when setting bits slows the ring."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.ndim != 1 or codes.shape != frequencies.shape or np.unique(codes).size < 2:
        raise MeasurementError("a step needs at least two distinct codes with a frequency each")
    if not np.all(np.isfinite(frequencies)):
        raise MeasurementError("a sweep frequency is missing")
    return -np.polyfit(codes, frequencies, 1)[0]


def choose_band(tops, bottoms, target):
    """Coarse code whose band holds target with the medium code nearest mid-scale.

    Inside a band the period is close to linear in the switched capacitance, so the
    position is taken on the period."""
    tops, bottoms = _bands(tops, bottoms)
    inside = np.nonzero((bottoms <= target) & (target <= tops))[0]
    if inside.size == 0:
        raise MeasurementError(f"no band holds {target / 1e9:.3f} GHz")
    share = (1 / target - 1 / tops[inside]) / (1 / bottoms[inside] - 1 / tops[inside])
    best = int(np.argmin(np.abs(share - 0.5)))
    return int(inside[best]), float(share[best])


def nearest_code(frequency, medium, fine, medium_step, fine_step, target):
    """Medium and fine codes nearest target, keeping fine as near mid-scale as it can."""
    if medium_step <= 0 or fine_step <= 0:
        raise MeasurementError("unit steps must be positive to aim at a frequency")
    new_medium = int(np.clip(medium + round((frequency - target) / medium_step), 0, MEDIUM_UNITS))
    rest = frequency - medium_step * (new_medium - medium) - target
    new_fine = int(np.clip(fine + round(rest / fine_step), 0, FINE_UNITS))
    return new_medium, new_fine


def window_edges(time, value, level, skip, count):
    """Rising edges skip to skip + count, or an error when the run was too short."""
    edges = crossings(time, value, level, "rise")
    if edges.size < skip + count + 1:
        raise MeasurementError(f"only {edges.size} rising edges, {skip + count + 1} needed")
    return edges[skip:skip + count + 1]


def frequency_of(time, value, level, skip=1, count=3):
    edges = window_edges(time, value, level, skip, count)
    return count / (edges[-1] - edges[0])


def duty_cycle(time, value, level, skip=1, count=3):
    """Mean share of the period spent above level, over count whole periods."""
    edges = window_edges(time, value, level, skip, count)
    falls = crossings(time, value, level, "fall")
    high = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling edges inside one period")
        high.append((inside[0] - start) / (stop - start))
    return float(np.mean(high))


def transition_time(time, value, low, high, sense, skip=1):
    """Mean 20 to 80 % style transition time between levels low and high."""
    if not low < high:
        raise MeasurementError("the low level must lie below the high level")
    start = crossings(time, value, low if sense == "rise" else high, sense)
    stop = crossings(time, value, high if sense == "rise" else low, sense)
    times = []
    for t0 in start[skip:]:
        later = stop[stop > t0]
        if later.size:
            times.append(later[0] - t0)
    if not times:
        raise MeasurementError(f"no whole {sense} transition")
    return float(np.mean(times))


def edge_skew(time, first, second, level, skip=1, count=3):
    """Mean delay of second's rising edges after first's."""
    lead = window_edges(time, first, level, skip, count)
    lag = crossings(time, second, level, "rise")
    skews = []
    for t0 in lead:
        nearest = lag[np.argmin(np.abs(lag - t0))] if lag.size else np.nan
        skews.append(nearest - t0)
    skews = np.asarray(skews)
    period = np.mean(np.diff(lead))
    if not np.all(np.abs(skews) < period / 2):
        raise MeasurementError("edges of the two clocks do not pair up")
    return float(np.mean(skews))


def mean_power(time, current, voltage, start, stop):
    """Average supply power over [start, stop], with the source current as ngspice prints it."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if stop <= start or inside.sum() < 3:
        raise MeasurementError("too few points to average the supply current")
    charge = np.trapezoid(current[inside], time[inside])
    return -voltage * charge / (time[inside][-1] - time[inside][0])
