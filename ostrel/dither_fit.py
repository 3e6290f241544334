import numpy as np

from ostrel.measure import MeasurementError, crossings
from ostrel.tdc_fit import SENSES, TAPS

STAGES = 3
LEVELS = 8
MID = 4


def code_bits(levels):
    """Control bits d0..d8 for one level of each stage, stage s on d(3s) to d(3s+2), LSB first."""
    try:
        levels = tuple(levels)
    except TypeError:
        raise MeasurementError(f"need a level for each of {STAGES} stages, got {levels!r}") from None
    if len(levels) != STAGES:
        raise MeasurementError(f"need a level for each of {STAGES} stages, got {len(levels)}")
    bits = []
    for level in levels:
        if isinstance(level, bool) or not isinstance(level, (int, np.integer)) or not 0 <= level < LEVELS:
            raise MeasurementError(f"a level is a whole number from 0 to {LEVELS - 1}, got {level!r}")
        bits += [(int(level) >> k) & 1 for k in range(3)]
    return bits


def sequence():
    """Levels of the three stages for each reference cycle of the bench.

    One cycle at mid level settles the deck, then each stage runs through its levels with the
    others at mid, then all stages at 0, at 7 and at mid. Mid on every stage comes four times,
    each after a different code."""
    cycles = [(MID,) * STAGES]
    for stage in range(STAGES):
        for level in range(LEVELS):
            levels = [MID] * STAGES
            levels[stage] = level
            cycles.append(tuple(levels))
    cycles += [(0,) * STAGES, (LEVELS - 1,) * STAGES, (MID,) * STAGES]
    return cycles


def level_sequence():
    """The shortest sequence that reads every level of every stage: the settling cycle at mid, then
    each stage through its levels with the others at mid, mid itself once."""
    cycles = [(MID,) * STAGES]
    for stage in range(STAGES):
        for level in range(LEVELS):
            levels = [MID] * STAGES
            levels[stage] = level
            if stage > 0 and level == MID:
                continue
            cycles.append(tuple(levels))
    return cycles


def level_delays(delays, cycles):
    """Delay of each level of each stage after that stage's level 0, in s, from the delay of every
    cycle of a sequence. A level is read on the first cycle after the settling one that holds it
    with the other stages at mid."""
    delays = np.asarray(delays, dtype=float)
    cycles = [tuple(int(level) for level in levels) for levels in cycles]
    if delays.shape != (len(cycles),) or not np.all(np.isfinite(delays)):
        raise MeasurementError(f"need one finite delay for each of {len(cycles)} cycles")
    table = np.full((STAGES, LEVELS), np.nan)
    for stage in range(STAGES):
        for level in range(LEVELS):
            wanted = [MID] * STAGES
            wanted[stage] = level
            found = [i for i, levels in enumerate(cycles) if i > 0 and levels == tuple(wanted)]
            if not found:
                raise MeasurementError(f"the sequence never reads level {level} of stage {stage}")
            table[stage, level] = delays[found[0]]
    return table - table[:, :1]


def stage_cycles(stage):
    """Indices in sequence() of the cycles that run stage through levels 0 to 7."""
    if isinstance(stage, bool) or not isinstance(stage, (int, np.integer)) or not 0 <= stage < STAGES:
        raise MeasurementError(f"a stage is a whole number from 0 to {STAGES - 1}, got {stage!r}")
    return [1 + LEVELS * int(stage) + level for level in range(LEVELS)]


def mid_cycles():
    """Indices in sequence() of the cycles with every stage at mid, the settling cycle left out."""
    return [i for i, levels in enumerate(sequence()) if i > 0 and levels == (MID,) * STAGES]


def edge_delays(time, first, second, level, count):
    """Delay from each rising edge of first to the next rising edge of second, for count edges.

    Both waveforms must show exactly count rising edges, second must be low at each edge of
    first, and each edge of second must come after its own edge of first and before the next."""
    starts = crossings(time, first, level, "rise")
    ends = crossings(time, second, level, "rise")
    if starts.size != count or ends.size != count:
        raise MeasurementError(f"{starts.size} input and {ends.size} output rising edges, "
                               f"expected {count} of each")
    if np.any(np.interp(starts, time, second) >= level):
        raise MeasurementError("the output is not low at an input edge, so its sense is wrong")
    if np.any(ends <= starts):
        raise MeasurementError("an output edge comes before its input edge")
    if np.any(ends[:-1] >= starts[1:]):
        raise MeasurementError("an output edge comes after the next input edge")
    return ends - starts


def mean_step(edges):
    """Mean TDC step over both edge senses from the tap crossing times of the line deck."""
    if set(edges) != set(SENSES):
        raise MeasurementError(f"need tap times for both edge senses, got {sorted(edges)}")
    steps = []
    for sense in SENSES:
        times = np.asarray(edges[sense], dtype=float)
        if times.shape != (TAPS,) or not np.all(np.isfinite(times)):
            raise MeasurementError(f"{sense} edge: need {TAPS} finite tap times")
        if np.any(np.diff(times) <= 0):
            raise MeasurementError(f"{sense} edge: tap times do not rise along the line")
        steps.append((times[-1] - times[0]) / (TAPS - 1))
    return float(np.mean(steps))


def stage_figures(delays, step):
    """Size, level steps and spread of one stage from the delays of its 8 levels.

    The size is 8 times the least-squares delay a level, in TDC steps, as the logic's
    correlation sees it. The spread is the largest departure of a level step from the stage's
    mean level step, in %. A stage whose last level is not later than its first fails."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (LEVELS,) or not np.all(np.isfinite(delays)):
        raise MeasurementError(f"need {LEVELS} finite level delays")
    if not np.isfinite(step) or step <= 0:
        raise MeasurementError(f"the TDC step must be positive, got {step}")
    levels = np.arange(LEVELS)
    slope = np.polyfit(levels, delays, 1)[0]
    steps = np.diff(delays)
    mean = (delays[-1] - delays[0]) / (LEVELS - 1)
    if mean <= 0:
        raise MeasurementError("the last level is not later than the first")
    return dict(size=float(slope * LEVELS / step), steps=steps / step,
                spread_pct=float(100 * np.max(np.abs(steps / mean - 1))),
                monotonic=bool(np.all(steps > 0)))


def worst(figures):
    """Least and largest stage size, largest spread and whether every stage is monotonic,
    over a list of stage_figures results."""
    if not figures:
        raise MeasurementError("no stage figures")
    return dict(size_min=min(f["size"] for f in figures), size_max=max(f["size"] for f in figures),
                spread_pct=max(f["spread_pct"] for f in figures),
                monotonic=all(f["monotonic"] for f in figures),
                level_step_min=min(float(np.min(f["steps"])) for f in figures))


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply over start to stop, from the current into its positive end."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasurementError("time and current must be one-dimensional and of equal length")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    if not np.all(np.isfinite(current)):
        raise MeasurementError("current holds a non-finite sample")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.interp(t, time, current)
    return float(vdd * np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)) / (stop - start))


def _rising(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} must be a non-empty list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} must rise strictly")
    return edges


def clock_delays(inputs, clocks, reach):
    """Delay from the dither's input edge to each SAFF clock edge, the input edge being the last
    one before the clock edge and within reach of it."""
    inputs = _rising(inputs, "input edges")
    clocks = _rising(clocks, "clock edges")
    index = np.searchsorted(inputs, clocks, side="left") - 1
    if index[0] < 0:
        raise MeasurementError(f"the clock edge at {clocks[0]:.6g} s has no input edge before it")
    delays = clocks - inputs[index]
    if np.any(delays > reach):
        late = clocks[np.argmax(delays > reach)]
        raise MeasurementError(f"the clock edge at {late:.6g} s lies more than {reach:.3g} s after its input edge")
    if np.any(np.diff(index) == 0):
        raise MeasurementError("two clock edges follow one input edge")
    return delays


def undithered_edges(inputs, clocks, quiet, reach, tolerance):
    """SAFF clock edges as they fall with every dither level at zero: each clock edge's input
    edge plus the median delay of the first quiet clock edges, which precede the dither. Every
    quiet edge after the first must lie within tolerance of that median."""
    if isinstance(quiet, bool) or not isinstance(quiet, (int, np.integer)) or quiet < 2:
        raise MeasurementError(f"need at least two clock edges before the dither runs, got {quiet!r}")
    delays = clock_delays(inputs, clocks, reach)
    if quiet > delays.size:
        raise MeasurementError(f"{quiet} quiet edges asked for, {delays.size} clock edges found")
    still = float(np.median(delays[:quiet]))
    moved = np.max(np.abs(delays[1:quiet] - still))
    if moved > tolerance:
        raise MeasurementError(f"the clock's delay moved by {moved * 1e12:.2f} ps before the dither ran")
    return np.asarray(clocks, dtype=float) - delays + still, delays


def levels_at(time, pins, edges, level):
    """Level of each stage at each edge, from the nine control pins' waveforms, d0 first."""
    if len(pins) != 3 * STAGES:
        raise MeasurementError(f"need {3 * STAGES} control pins, got {len(pins)}")
    edges = np.asarray(edges, dtype=float)
    bits = np.array([np.interp(edges, time, pin) > level for pin in pins], dtype=int)
    stages = [bits[3 * s] + 2 * bits[3 * s + 1] + 4 * bits[3 * s + 2] for s in range(STAGES)]
    return np.column_stack(stages)


def loop_stage_sizes(delays, levels, step):
    """Each stage's size in TDC steps from the delays of a run whose levels move every cycle:
    eight times the least-squares delay a level, all stages fitted together."""
    delays = np.asarray(delays, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if delays.ndim != 1 or levels.shape != (delays.size, STAGES):
        raise MeasurementError(f"need one delay and {STAGES} levels for each edge")
    if not np.all(np.isfinite(delays)) or not np.all(np.isfinite(levels)):
        raise MeasurementError("a delay or level is not finite")
    if not np.isfinite(step) or step <= 0:
        raise MeasurementError(f"the TDC step must be positive, got {step}")
    design = np.column_stack([np.ones(delays.size), levels])
    if np.linalg.matrix_rank(design) < STAGES + 1:
        raise MeasurementError("the levels do not move each stage on its own, so no size can be fitted")
    slopes = np.linalg.lstsq(design, delays, rcond=None)[0][1:]
    return [float(s * LEVELS / step) for s in slopes]
