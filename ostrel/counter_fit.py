import numpy as np

from ostrel.measure import MeasurementError, crossings


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} must be a one-dimensional list of finite times")
    if edges.size > 1 and np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} must rise strictly")
    return edges


def sample_states(time, bits, times, vdd):
    """Counter states read from the bit waveforms (LSB first) at the given times.

    A state is -1 where any bit lies between 30 % and 70 % of vdd.
    """
    if len(bits) == 0:
        raise MeasurementError("no counter bits")
    time = np.asarray(time, dtype=float)
    times = _edges(times, "sample times")
    if times.size and (times[0] < time[0] or times[-1] > time[-1]):
        raise MeasurementError("a sample time lies outside the waveform")
    states = np.zeros(times.size, dtype=int)
    unknown = np.zeros(times.size, dtype=bool)
    for k, bit in enumerate(bits):
        bit = np.asarray(bit, dtype=float)
        if bit.shape != time.shape or not np.all(np.isfinite(bit)):
            raise MeasurementError(f"bit {k} does not match the time axis")
        value = np.interp(times, time, bit)
        unknown |= (value > 0.3 * vdd) & (value < 0.7 * vdd)
        states += (value >= 0.7 * vdd).astype(int) << k
    states[unknown] = -1
    return states


def count_errors(states, modulus=32):
    """Steps of a state sequence that are not the previous state plus one."""
    states = np.asarray(states)
    if states.ndim != 1 or states.size < 2:
        raise MeasurementError("a count check needs at least two states")
    before = states[:-1]
    after = states[1:]
    wrong = (before < 0) | (after < 0) | (after != (before + 1) % modulus)
    return int(np.count_nonzero(wrong))


def bit_crossings(time, bits, level):
    """Every crossing of level by any bit, in either sense, in time order."""
    found = [crossings(time, bit, level, sense) for bit in bits for sense in ("rise", "fall")]
    return np.sort(np.concatenate(found)) if found else np.zeros(0)


def change_times(time, bits, edges, level):
    """First and last bit crossing after each clock edge and before the next one.

    Returns two arrays with one entry for every edge but the last, measured from the edge.
    """
    edges = _edges(edges, "clock edges")
    if edges.size < 2:
        raise MeasurementError("settling needs at least two clock edges")
    moves = bit_crossings(time, bits, level)
    first = []
    last = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = moves[(moves > start) & (moves < stop)]
        if inside.size == 0:
            raise MeasurementError(f"no counter bit moved after the clock edge at {start:.4g} s")
        first.append(inside[0] - start)
        last.append(inside[-1] - start)
    return np.array(first), np.array(last)


def latest_before(events, times):
    """For each time, the latest event before it; raises if none precedes."""
    events = _edges(events, "events")
    times = _edges(times, "times")
    index = np.searchsorted(events, times, side="left") - 1
    if np.any(index < 0):
        raise MeasurementError("a time has no event before it")
    return events[index]


def bisect_boundary(passes, good, bad, resolution):
    """Bisect between a delay that passes and one that fails.

    passes(delay) returns True when capture is correct. Returns the final (failing, passing)
    pair, at most resolution apart.
    """
    if resolution <= 0:
        raise MeasurementError("resolution must be positive")
    if not passes(good):
        raise MeasurementError(f"capture fails at {good:.4g}, the delay that should pass")
    if passes(bad):
        raise MeasurementError(f"capture passes at {bad:.4g}, the delay that should fail")
    for _ in range(64):
        if abs(good - bad) <= resolution:
            return bad, good
        middle = 0.5 * (good + bad)
        if passes(middle):
            good = middle
        else:
            bad = middle
    raise MeasurementError("bisection did not converge")


def capture_slacks(ckr_delays, setup_fails, hold_fails):
    """Least setup and least hold slack of the hold register.

    Every delay is taken from the same counter edge. ckr_delays are the nominal ckr edges,
    setup_fails the delays below which an earlier ckr edge misses the new count (the latest
    counts), and hold_fails the delays above which a later ckr edge no longer holds it (the
    earliest counts).
    """
    delays = np.asarray(ckr_delays, dtype=float)
    setup_fails = np.asarray(setup_fails, dtype=float)
    hold_fails = np.asarray(hold_fails, dtype=float)
    for name, values in (("ckr delays", delays), ("setup boundaries", setup_fails),
                         ("hold boundaries", hold_fails)):
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise MeasurementError(f"no {name}")
    setup_edge = setup_fails.max()
    hold_edge = hold_fails.min()
    if hold_edge <= setup_edge:
        raise MeasurementError("the hold boundary must lie after the setup boundary")
    return float((delays - setup_edge).min()), float((hold_edge - delays).min())


def extreme_states(times, entered, pick, count):
    """States entered at the edges with the latest or earliest change times, without repeats."""
    times = np.asarray(times, dtype=float)
    entered = np.asarray(entered)
    if times.shape != entered.shape or times.size == 0:
        raise MeasurementError("change times and states must pair up")
    if pick not in ("latest", "earliest"):
        raise MeasurementError(f"unknown pick {pick!r}")
    order = np.argsort(-times if pick == "latest" else times, kind="stable")
    chosen = []
    for index in order:
        if int(entered[index]) not in chosen:
            chosen.append(int(entered[index]))
        if len(chosen) == count:
            break
    return chosen


def stray_moves(moves, captures, window):
    """Output crossings that do not follow a capture edge within window."""
    moves = np.asarray(moves, dtype=float)
    captures = _edges(captures, "capture edges")
    expected = np.zeros(moves.size, dtype=bool)
    for edge in captures:
        expected |= (moves > edge) & (moves < edge + window)
    return int(np.count_nonzero(~expected))


def short_pulses(time, value, level, min_width):
    """High and low pulses, between crossings of level, shorter than min_width."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    marks = np.sort(np.concatenate([rises, falls]))
    return int(np.count_nonzero(np.diff(marks) < min_width))


def runts(time, value, low, high):
    """Excursions that cross one of the levels and return without crossing the other."""
    if not low < high:
        raise MeasurementError("the low level must lie below the high level")
    events = [(t, "low_up") for t in crossings(time, value, low, "rise")]
    events += [(t, "low_down") for t in crossings(time, value, low, "fall")]
    events += [(t, "high_up") for t in crossings(time, value, high, "rise")]
    events += [(t, "high_down") for t in crossings(time, value, high, "fall")]
    events.sort()
    count = 0
    previous = None
    for _, kind in events:
        if (previous, kind) in (("low_up", "low_down"), ("high_down", "high_up")):
            count += 1
        previous = kind
    return count


def window_edge_errors(reference, edges, lead, stop=None):
    """Missing or extra edges, one expected in each reference interval.

    Each interval runs from a reference edge minus lead to the next reference edge minus lead;
    the last one ends at stop, or is left out without it.
    """
    reference = _edges(reference, "reference edges")
    edges = _edges(edges, "edges")
    if reference.size == 0:
        raise MeasurementError("no reference edges")
    starts = reference - lead
    stops = np.append(starts[1:], np.inf if stop is None else stop)
    if stop is None:
        starts = starts[:-1]
        stops = stops[:-1]
    errors = 0
    for start, end in zip(starts, stops):
        found = np.count_nonzero((edges >= start) & (edges < end))
        errors += abs(found - 1)
    return errors


def stays_low(time, value, start, stop, level):
    """True when value lies below level over the whole span from start to stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start >= stop or start < time[0] or stop > time[-1]:
        raise MeasurementError("the span lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    span = np.concatenate([np.interp([start, stop], time, value), value[inside]])
    return bool(np.all(span < level))
