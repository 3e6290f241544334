import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    return time, value


def crossings(time, value, level, sense="rise"):
    """Times at which value crosses level, linearly interpolated."""
    if sense not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge sense {sense!r}")
    time, value = _checked(time, value)
    above = value > level
    if sense == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("fewer than two edges, so no period")
    return np.diff(edges)


def frequency(time, value, level, skip=2):
    """Mean frequency from rising edges, leaving out the first skip edges."""
    edges = crossings(time, value, level, "rise")[skip:]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising edges after the first {skip}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def _array(values, name):
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be numbers") from None


def _edges(edges, name):
    edges = _array(edges, name)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasurementError(f"{name} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} hold a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} must rise strictly")
    return edges


def _whole(value, name, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise MeasurementError(f"{name} must be a whole number of at least {least}, got {value!r}")
    return int(value)


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{name} must be finite, got {value}")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise MeasurementError(f"{name} must be positive, got {value}")
    return value


def reference_edges(time, v, vdd):
    edges = crossings(time, v, _positive(vdd, "vdd") / 2, "rise")
    if edges.size == 0:
        raise MeasurementError("no rising edge through vdd/2")
    return edges


def _last_dco_edge(ref_edges, dco_rise_edges):
    ref = _edges(ref_edges, "reference edges")
    dco = _edges(dco_rise_edges, "DCO edges")
    index = np.searchsorted(dco, ref, side="left") - 1
    if index[0] < 0:
        raise MeasurementError(f"reference edge at {ref[0]:.6g} s has no DCO edge before it")
    return ref, dco, index


def dco_phase_at(ref_edges, dco_rise_edges):
    """Index of the last DCO rising edge strictly before each reference edge, and the time
    since that edge in ps."""
    ref, dco, index = _last_dco_edge(ref_edges, dco_rise_edges)
    return index, (ref - dco[index]) * 1e12


def phase_errors(ref_edges, dco_rise_edges, setpoint_s, period_s=None):
    """Time from the last DCO rising edge to each reference edge, minus the setpoint, in s.

    Positive means the DCO edge is early. The result is wrapped into plus or minus half a
    DCO period, taken from the two DCO edges around each reference edge (or the last two
    when none follows) unless period_s is given.
    """
    ref, dco, index = _last_dco_edge(ref_edges, dco_rise_edges)
    setpoint_s = _finite(setpoint_s, "setpoint")

    if period_s is None:
        if dco.size < 2:
            raise MeasurementError("one DCO edge gives no period to wrap with")
        after = np.minimum(index + 1, dco.size - 1)
        period = dco[after] - dco[after - 1]
    else:
        period = np.full(ref.size, _positive(period_s, "period"))

    error = ref - dco[index] - setpoint_s
    return error - period * np.floor(error / period + 0.5)


def held_counts(time, ckr, bits, vdd, margin=0.2):
    """The hold register's count at each falling edge of ckr, where the logic reads it.

    bits are the register's outputs, least significant first. A bit that lies within margin of
    vdd/2 when it is read is neither level, and fails the reading."""
    vdd = _positive(vdd, "vdd")
    if len(bits) == 0:
        raise MeasurementError("no count bits")
    time, ckr = _checked(time, ckr)
    reads = crossings(time, ckr, vdd / 2, "fall")
    if reads.size == 0:
        raise MeasurementError("ckr never falls, so the count is never read")
    counts = np.zeros(reads.size, dtype=int)
    for index, bit in enumerate(bits):
        _, bit = _checked(time, bit)
        level = np.interp(reads, time, bit) / vdd
        unsure = np.abs(level - 0.5) < margin
        if np.any(unsure):
            at = reads[np.argmax(unsure)]
            raise MeasurementError(f"count bit {index} is between levels when read at {at:.6g} s")
        counts |= (level > 0.5).astype(int) << index
    return reads, counts


def cycle_counts(ref_edges, reads, counts):
    """The count read in each reference cycle: the first reading after each reference edge and
    before the next (one reference period after the last). -1 where ckr read nothing."""
    ref = _edges(ref_edges, "reference edges")
    reads = _edges(reads, "readings")
    counts = _array(counts, "counts")
    if counts.shape != reads.shape:
        raise MeasurementError("one count for each reading")
    if ref.size < 2:
        raise MeasurementError("fewer than two reference edges, so no period")
    ends = np.append(ref[1:], ref[-1] + ref[-1] - ref[-2])
    index = np.searchsorted(reads, ref, side="right")
    found = index < reads.size
    found[found] = reads[index[found]] < ends[found]
    return np.where(found, counts[np.minimum(index, reads.size - 1)], -1).astype(int)


def count_advance_errors(counts, fcw, start, modulus=32):
    """Cycles from index start on whose count is not the cycle before's plus fcw, modulo modulus.
    A cycle without a reading, or after one, is an error."""
    counts = _array(counts, "counts")
    if counts.ndim != 1 or counts.size < 2:
        raise MeasurementError("counts must be a one-dimensional array of at least two cycles")
    if (not np.all(np.isfinite(counts)) or np.any(counts != np.round(counts)) or np.any(counts >= modulus)
            or np.any(counts < -1)):
        raise MeasurementError(f"counts must be whole numbers below {modulus}, or -1 for no reading")
    fcw = _whole(fcw, "fcw", 1)
    start = _whole(start, "start", 1)
    if start >= counts.size:
        raise MeasurementError(f"start {start} lies beyond the {counts.size} cycles")
    missing = (counts[start:] < 0) | (counts[start - 1:-1] < 0)
    advance = np.mod(counts[start:] - counts[start - 1:-1], modulus)
    return int(np.count_nonzero(missing | (advance != fcw % modulus)))


def held_error(errors, last, step_s):
    """Peak |error| over the last `last` reference edges, in TDC steps."""
    errors = _array(errors, "errors")
    if errors.ndim != 1 or errors.size == 0:
        raise MeasurementError("errors must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("errors hold a non-finite value")
    last = _whole(last, "last", 1)
    if errors.size < last:
        raise MeasurementError(f"{errors.size} errors, fewer than the last {last} asked for")
    return float(np.max(np.abs(errors[-last:])) / _positive(step_s, "TDC step"))


def decoded_setpoint(delays, positions, step, setpoint_taps=4, reach=3, least=15):
    """Delay from the last DCO rising edge to the reference edge at which this TDC decodes the
    edge in the middle of bin setpoint_taps.

    A sample read as position p lies within half a step of the middle of bin p, so each sample
    within reach bins of the setpoint moved by (setpoint_taps - p) steps is an estimate of the
    setpoint's middle; their mean is taken."""
    delays = np.asarray(delays, dtype=float)
    positions = np.asarray(positions, dtype=float)
    if delays.ndim != 1 or delays.shape != positions.shape:
        raise MeasurementError("delays and positions must be one-dimensional and of equal length")
    if not np.all(np.isfinite(delays)) or not np.all(np.isfinite(positions)):
        raise MeasurementError("a delay or position is not finite")
    if not step > 0:
        raise MeasurementError("the step must be positive")
    near = np.abs(positions - setpoint_taps) <= reach
    if near.sum() < least:
        raise MeasurementError(f"only {near.sum()} samples within {reach} bins of the setpoint")
    if np.unique(positions[near]).size < 2:
        raise MeasurementError("the samples near the setpoint cover a single bin")
    estimates = delays[near] + (setpoint_taps - positions[near]) * step
    return float(np.mean(estimates)), int(near.sum())


def agreement_pct(measured, modelled):
    """RMS difference of the modelled trajectory from the measured one, over the measured RMS, in %."""
    measured, modelled = _array(measured, "measured"), _array(modelled, "modelled")
    if measured.ndim != 1 or measured.shape != modelled.shape or measured.size < 2:
        raise MeasurementError("need two trajectories of the same length, at least two points")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise MeasurementError("a trajectory holds a value that is not finite")
    scale = np.sqrt(np.mean(measured**2))
    if scale == 0:
        raise MeasurementError("the measured trajectory is zero throughout")
    return float(100 * np.sqrt(np.mean((modelled - measured) ** 2)) / scale)
