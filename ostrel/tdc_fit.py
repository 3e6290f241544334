import numpy as np

from ostrel.measure import MeasurementError, crossings

TAPS = 33
SAFFS = 32
SENSES = ("rise", "fall")


def opposite(sense):
    if sense not in SENSES:
        raise MeasurementError(f"unknown edge sense {sense!r}")
    return "fall" if sense == "rise" else "rise"


def tap_sense(sense, tap):
    return sense if tap % 2 == 0 else opposite(sense)


def tap_edge_times(time, taps, start, sense, level, complete=True):
    """Crossing times of each tap for the ckv_b edge of this sense that crossed at start.

    Tap k is ckv_b inverted k times, and each tap crosses after the one before it. An edge
    that has not reached the end of the line by the last sample gives NaN for the taps it
    has not reached, unless complete is set.
    """
    if len(taps) != TAPS:
        raise MeasurementError(f"{len(taps)} tap waveforms, not {TAPS}")
    result = np.full(TAPS, np.nan)
    previous = start
    for k, wave in enumerate(taps):
        found = crossings(time, wave, level, tap_sense(sense, k))
        later = found[found >= previous]
        if later.size == 0:
            if complete:
                raise MeasurementError(f"tap {k} has no {tap_sense(sense, k)} crossing after "
                                       f"{previous * 1e12:.1f} ps")
            break
        previous = later[0]
        result[k] = previous
    return result


def line_figures(edges):
    """Worst mean step and worst range over edge senses, from tap crossing times.

    edges maps a sense to the crossing times of the 33 taps. The larger mean step and the
    smaller range are returned, each with the sense that gave it.
    """
    if set(edges) != set(SENSES):
        raise MeasurementError(f"need tap times for both edge senses, got {sorted(edges)}")
    steps = {}
    spans = {}
    for sense, times in edges.items():
        times = np.asarray(times, dtype=float)
        if times.shape != (TAPS,) or not np.all(np.isfinite(times)):
            raise MeasurementError(f"{sense} edge: need {TAPS} finite tap times")
        if np.any(np.diff(times) <= 0):
            raise MeasurementError(f"{sense} edge: tap times do not rise along the line")
        spans[sense] = times[-1] - times[0]
        steps[sense] = spans[sense] / (TAPS - 1)
    step_sense = max(SENSES, key=lambda s: steps[s])
    range_sense = min(SENSES, key=lambda s: spans[s])
    return (steps[step_sense], step_sense), (spans[range_sense], range_sense)


def normalise(bits):
    """SAFF outputs to the sampled ckv_b level k steps before the reference edge."""
    bits = np.asarray(bits)
    if bits.shape != (SAFFS,) or not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError(f"a word needs {SAFFS} bits of 0 or 1")
    return bits.astype(int) ^ (np.arange(SAFFS) % 2)


def transitions(levels):
    """Positions j where level j differs from level j-1, with the sense of the ckv_b edge."""
    levels = np.asarray(levels, dtype=int)
    found = []
    for j in range(1, levels.size):
        if levels[j] != levels[j - 1]:
            found.append((j, "rise" if levels[j - 1] == 1 else "fall"))
    return found


def edge_position(tap_times, sample):
    """Fractional tap position of an edge at the sample time, interpolated on its tap times.

    Position j is where the decoder places the transition when SAFF j-1 has seen the edge
    and SAFF j has not, so a correct word shows the edge at round(position).
    """
    tap_times = np.asarray(tap_times, dtype=float)
    known = np.isfinite(tap_times)
    count = int(np.argmin(known)) if not known.all() else TAPS
    if count < 2:
        raise MeasurementError("an edge needs at least two tap times")
    times = tap_times[:count]
    if sample <= times[0]:
        return (sample - times[0]) / (times[1] - times[0])
    if sample >= times[-1]:
        if count < TAPS:
            raise MeasurementError("sample falls after the last tap time of an unfinished edge")
        return TAPS - 1 + (sample - times[-1]) / (times[-1] - times[-2])
    k = int(np.searchsorted(times, sample, side="right")) - 1
    return k + (sample - times[k]) / (times[k + 1] - times[k])


def judge_word(bits, edges):
    """Decode one word against the edges expected in the line.

    edges lists (position, sense) for the ckv_b edges at the sample. Every transition in the
    word must lie within one tap of an edge of its sense, and every edge at least 1.5 taps
    inside the word must show within one tap. Returns (decode_error, bubble), where a bubble
    is a word with more transitions than edges that could show.
    """
    found = transitions(normalise(bits))
    possible = [(x, s) for x, s in edges if 0 <= x <= SAFFS]
    required = [(x, s) for x, s in edges if 1.5 <= x <= SAFFS - 1.5]
    bubble = len(found) > len(possible)
    error = False
    for j, sense in found:
        if not any(abs(j - x) <= 1 and sense == s for x, s in possible):
            error = True
    for x, sense in required:
        if not any(abs(j - x) <= 1 and sense == s for j, s in found):
            error = True
    return error, bubble


def aperture_offset(words, edges):
    """Median distance in taps from each transition to the nearest edge of its sense.

    The saffs decide a little after the clock crosses mid-rail, which moves every transition
    by the same amount. Only transitions within three taps of an edge count.
    """
    offsets = []
    for bits, expected in zip(words, edges, strict=True):
        for j, sense in transitions(normalise(bits)):
            near = [j - x for x, s in expected if s == sense and abs(j - x) <= 3]
            if near:
                offsets.append(min(near, key=abs))
    if not offsets:
        raise MeasurementError("no transition lies near an expected edge")
    return float(np.median(offsets))


def decode_sweep(words, edges):
    """Decode errors and bubbles over a sweep, after the common aperture offset.

    words holds one 32-bit word for each sweep point and edges the expected (position,
    sense) list at its sample. Returns (errors, bubbles, offset in taps).
    """
    words = list(words)
    edges = list(edges)
    if not words or len(words) != len(edges):
        raise MeasurementError(f"{len(words)} words for {len(edges)} edge lists")
    offset = aperture_offset(words, edges)
    errors = 0
    bubbles = 0
    for bits, expected in zip(words, edges):
        error, bubble = judge_word(bits, [(x + offset, s) for x, s in expected])
        errors += error
        bubbles += bubble
    return errors, bubbles, offset


def worst_resolve(time, clock, outputs, level):
    """Longest time from a clock rise to the last output crossing before the next rise."""
    edges = crossings(time, clock, level, "rise")
    if edges.size < 2:
        raise MeasurementError("fewer than two clock rises")
    worst = None
    for wave in outputs:
        found = np.concatenate([crossings(time, wave, level, "rise"),
                                crossings(time, wave, level, "fall")])
        found = found[(found > edges[0]) & (found < edges[-1])]
        if found.size == 0:
            continue
        owner = np.searchsorted(edges, found, side="right") - 1
        delay = found - edges[owner]
        worst = delay.max() if worst is None else max(worst, delay.max())
    if worst is None:
        raise MeasurementError("no output changed between clock rises")
    return worst


def worst_skew(time, first, second, level):
    """Signed delay of each rise of second after the nearest rise of first, largest in size."""
    early = crossings(time, first, level, "rise")
    late = crossings(time, second, level, "rise")
    if early.size == 0 or late.size == 0:
        raise MeasurementError("a clock has no rising edge")
    nearest = early[np.argmin(np.abs(late[:, None] - early[None, :]), axis=1)]
    skew = late - nearest
    return skew[np.argmax(np.abs(skew))]


def worst_edge(time, wave, low, high):
    """Longest low-to-high or high-to-low transition time over every edge of wave."""
    worst = None
    for sense, start_level, end_level in (("rise", low, high), ("fall", high, low)):
        starts = crossings(time, wave, start_level, sense)
        ends = crossings(time, wave, end_level, sense)
        for end in ends:
            before = starts[starts < end]
            if before.size:
                duration = end - before[-1]
                worst = duration if worst is None else max(worst, duration)
    if worst is None:
        raise MeasurementError("no complete edge")
    return worst
