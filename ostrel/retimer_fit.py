from dataclasses import dataclass

import numpy as np

from ostrel import tdc_fit
from ostrel.measure import MeasurementError, _edges, _finite, _positive, crossings


def paired_after(starts, events, name):
    """The first event after each start and before the next start; every start needs one."""
    starts = _edges(starts, "start edges")
    events = _edges(events, name)
    index = np.searchsorted(events, starts, side="right")
    if np.any(index >= events.size):
        raise MeasurementError(f"an edge at {starts[index >= events.size][0]:.6g} s has no {name} after it")
    found = events[index]
    late = found[:-1] >= starts[1:]
    if np.any(late):
        raise MeasurementError(f"the edge at {starts[:-1][late][0]:.6g} s has no {name} before the next edge")
    return found


def latest_before(clock, events, name):
    """The latest clock edge strictly before each event."""
    clock = _edges(clock, name)
    events = _edges(events, "events")
    index = np.searchsorted(clock, events, side="left") - 1
    if np.any(index < 0):
        raise MeasurementError(f"an event at {events[index < 0][0]:.6g} s has no {name} before it")
    return clock[index]


def capture_falls(references, ckr_rises, ckv_c_falls):
    """The ckv_c fall that launched the ckr rise following each reference edge."""
    launched = paired_after(references, ckr_rises, "ckr rise")
    return latest_before(ckv_c_falls, launched, "ckv_c fall")


class OutsideWindow(MeasurementError):
    """Every reference edge of the window fell on one side of the decision; leads holds each
    edge's advance on the fall that captured it, delay the SAFF clock's delay from the source
    where the run measured it."""

    def __init__(self, message, leads, delay=None):
        super().__init__(message)
        self.leads = leads
        self.delay = delay


def decision_bracket(references, captures, period, widest):
    """Bracket of the retimer's setup: the time by which the reference edge precedes a ckv_c fall at which
    the capture moves to the next fall.

    A reference edge leading its capturing fall by z was caught by that fall, so the boundary
    lies below every z and above every z less one period. The sweep must cross the boundary,
    which leaves a bracket no wider than widest.
    """
    references = _edges(references, "reference edges")
    captures = np.asarray(captures, dtype=float)
    if captures.shape != references.shape or not np.all(np.isfinite(captures)):
        raise MeasurementError("need one finite capture time for each reference edge")
    period = _positive(period, "period")
    widest = _positive(widest, "widest bracket")
    lead = captures - references
    if np.any(lead <= -period) or np.any(lead > 2 * period):
        raise MeasurementError("a capture lies more than a period from its reference edge")
    low = float(lead.max() - period)
    high = float(lead.min())
    if high <= low:
        raise MeasurementError(f"captures disagree: no boundary fits between {low * 1e12:.2f} and "
                               f"{high * 1e12:.2f} ps")
    if high - low > widest:
        raise OutsideWindow(f"the sweep does not cross the retimer's decision: the bracket spans "
                            f"{(high - low) * 1e12:.1f} ps", lead)
    return low, high


def sweep_bracket(references, ckr_falls, ckv_c_falls, period, walk):
    """Coarse bracket of the retimer's setup from a sweep whose reference repeats every period
    plus walk, so that each ckv_c fall samples it walk earlier in its cycle.

    ckr falls where the sampled level first drops, at the first fall that misses a reference
    rise whose advance on that fall is z; the fall before caught the rise before at z + walk.
    """
    references = _edges(references, "reference edges")
    period = _positive(period, "period")
    walk = _positive(walk, "walk")
    if walk >= period / 4:
        raise MeasurementError(f"a walk of {walk * 1e12:.1f} ps is too coarse for a bracket")
    ckr_falls = _edges(ckr_falls, "ckr falls")
    # the first period holds the select latch's and the flop's power-up state
    ckr_falls = ckr_falls[ckr_falls > references[0] + period]
    if ckr_falls.size == 0:
        raise MeasurementError("ckr never fell during the sweep")
    launched = latest_before(ckv_c_falls, ckr_falls, "ckv_c fall")
    brackets = []
    for fall in launched:
        nearest = references[np.argmin(np.abs(fall - references))]
        if abs(fall - nearest) <= period / 2:
            brackets.append((fall - nearest, fall - nearest + walk))
    if not brackets:
        raise MeasurementError("no ckr fall in the sweep follows a missed reference edge")
    low = max(b[0] for b in brackets)
    high = min(b[1] for b in brackets)
    if high <= low:
        raise MeasurementError(f"the sweep's ckr falls disagree: brackets {brackets}")
    return low, high


def retimer_margin(boundary, lock, period, shift):
    """Distances from the lock phase to the retimer's decision boundary, both phases taken from
    the same ckv_b rising edge, as (margin, late, early).

    shift is how much later the run's SAFF clock edge comes than at dither level 0. The loop
    holds the setpoint arrival on the level-0 edge, so the run's edge sits shift after the lock
    phase. late is how far the reference edge can move later before the capture moves to the
    next fall, early how far earlier before it moves to the fall before; the margin is the smaller.
    """
    boundary = _finite(boundary, "boundary phase")
    lock = _finite(lock, "lock phase")
    period = _positive(period, "period")
    shift = _finite(shift, "dither shift")
    if abs(shift) >= period / 2:
        raise MeasurementError(f"a dither shift of {shift * 1e12:.1f} ps is not below half the period")
    late = (boundary - lock - shift) % period
    early = period - late
    return min(late, early), late, early


def source_delay(sources, references, period, spread):
    """Delay of each reference edge after its source edge, which must agree within spread."""
    sources = _edges(sources, "source edges")
    references = _edges(references, "reference edges")
    period = _positive(period, "period")
    spread = _positive(spread, "spread")
    if sources.shape != references.shape:
        raise MeasurementError(f"{references.size} reference edges for {sources.size} source edges")
    delays = references - sources
    if np.any(delays <= 0) or np.any(delays >= period):
        raise MeasurementError("a reference edge is not within a period after its source edge")
    if delays.max() - delays.min() > spread:
        raise MeasurementError(f"the reference delay spread over {(delays.max() - delays.min()) * 1e12:.2f} ps")
    return float(np.median(delays))


def decision_figures(time, waves, level, period, points, widest, sources, spread):
    """Retimer decision from one run: waves holds ckv_c, fref_tdc and ckr, sources the reference
    source's edge times.

    The reference edge is the rise of fref_tdc, the level-0 SAFF clock, and the retimer captures
    on the ckv_c fall. The retimer's own reference may lead fref_tdc, so ckr is paired with the
    source edge. Returns the setup (the advance of the capturing fall over the SAFF clock edge at
    the boundary), the bracket's width and the SAFF clock's delay from the source."""
    period = _positive(period, "period")
    missing = [n for n in ("ckv_c", "fref_tdc", "ckr") if n not in waves]
    if missing:
        raise MeasurementError(f"the retimer run lacks {', '.join(missing)}")
    sources = _edges(sources, "source edges")
    if sources.size != points:
        raise MeasurementError(f"{sources.size} source edges, {points} driven")
    references = crossings(time, waves["fref_tdc"], level, "rise")
    if references.size != points:
        raise MeasurementError(f"{references.size} reference edges, {points} driven")
    delay = source_delay(sources, references, period, spread)
    ckr = crossings(time, waves["ckr"], level, "rise")
    falls = crossings(time, waves["ckv_c"], level, "fall")
    captures = capture_falls(sources, ckr[ckr > sources[0]], falls)
    try:
        low, high = decision_bracket(references, captures, period, widest)
    except OutsideWindow as outside:
        outside.delay = delay
        raise
    return dict(setup=(low + high) / 2, bracket=high - low, delay=delay, period=period)


def lock_figures(time, waves, level, period, points, widest, setpoint_tap, sources, spread):
    """Retimer decision and lock phase from one run: waves holds ckv_b, ckv_c, fref_tdc, ckr and
    the taps, sources the reference source's edge times.

    The decision is that of decision_figures. In lock the SAFF clock edge coincides with the
    ckv_b rising edge's arrival at the setpoint tap."""
    missing = [n for n in ["ckv_b"] + [f"tap{k}" for k in range(tdc_fit.TAPS)] if n not in waves]
    if missing:
        raise MeasurementError(f"the retimer run lacks {', '.join(missing)}")
    found = decision_figures(time, waves, level, period, points, widest, sources, spread)
    references = crossings(time, waves["fref_tdc"], level, "rise")
    falls = crossings(time, waves["ckv_c"], level, "fall")

    # ckv_b rising edges whose arrival at the setpoint tap lies inside the run
    rises = crossings(time, waves["ckv_b"], level, "rise")
    rises = rises[(rises > references[0] - 2 * period) & (rises < time[-1] - period)]
    if rises.size < 2:
        raise MeasurementError(f"only {rises.size} ckv_b rising edges inside the run")
    taps = [waves[f"tap{k}"] for k in range(tdc_fit.TAPS)]
    arrivals = np.array([tdc_fit.tap_edge_times(time, taps, r, "rise", level, complete=False)[setpoint_tap]
                         for r in rises])
    if not np.all(np.isfinite(arrivals)):
        raise MeasurementError(f"a ckv_b rising edge did not reach tap {setpoint_tap}")
    lock = float(np.median(arrivals - rises))
    high_time = float(np.median(paired_after(rises, falls, "ckv_c fall") - rises))
    return dict(found, lock=lock, high_time=high_time, boundary=high_time - found["setup"])


def level_margin(run, level0):
    """Margin of a run at some dither level against the level-0 run at the same period.

    The run's SAFF clock comes D later than at level 0, D measured from the source edges of both
    runs, and the loop holds the setpoint arrival on the level-0 edge. The decision is the advance
    of the capturing ckv_c fall over the level-0 SAFF clock edge at the boundary.
    """
    keys = ("boundary", "lock", "period", "delay", "setup")
    for name, figures in (("run", run), ("level-0 run", level0)):
        missing = [k for k in keys if not isinstance(figures, dict) or k not in figures]
        if missing:
            raise MeasurementError(f"the {name} lacks {', '.join(missing)}")
    period = _positive(run["period"], "period")
    if abs(period - _positive(level0["period"], "level-0 period")) > 1e-6 * period:
        raise MeasurementError("the two runs differ in period")
    shift = _finite(run["delay"], "delay") - _finite(level0["delay"], "level-0 delay")
    margin, late, early = retimer_margin(run["boundary"], run["lock"], period, shift)
    return dict(margin=margin, late=late, early=early, shift=shift,
                decision=_finite(run["setup"], "setup") + shift)


@dataclass(frozen=True)
class RetimerDecision:
    """The retimer's decision after the level-0 SAFF clock edge in s, measured at two or more
    temperatures, linear between them."""
    temps_c: tuple
    decisions_s: tuple

    def __post_init__(self):
        try:
            temps = np.asarray(self.temps_c, dtype=float)
            decisions = np.asarray(self.decisions_s, dtype=float)
        except (TypeError, ValueError):
            raise MeasurementError("retimer decisions need numbers for temperatures and decisions") from None
        if temps.ndim != 1 or temps.size < 2 or decisions.shape != temps.shape:
            raise MeasurementError("retimer decisions need one decision at each of two or more temperatures")
        if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(decisions)) and np.all(np.diff(temps) > 0)):
            raise MeasurementError("retimer decisions need finite decisions at rising temperatures")
        object.__setattr__(self, "temps_c", tuple(float(t) for t in temps))
        object.__setattr__(self, "decisions_s", tuple(float(d) for d in decisions))

    def at(self, temperature):
        """Decision in s at each temperature, which must lie within the measured ones."""
        temperature = np.asarray(temperature, dtype=float)
        low, high = self.temps_c[0], self.temps_c[-1]
        if not np.all((temperature >= low) & (temperature <= high)):
            raise MeasurementError(f"a temperature lies outside the retimer decisions' {low:g} to {high:g} C")
        return np.interp(temperature, self.temps_c, self.decisions_s)


# a model that takes the count at the level-0 SAFF clock edge, for runs with no retimer deck
SAFF_EDGE_DECISION = RetimerDecision((0.0, 100.0), (0.0, 0.0))
