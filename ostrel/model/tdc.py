import math
from dataclasses import dataclass

import numpy as np
from numba import njit

from ostrel import dither_fit, tdc_fit

SAFFS = tdc_fit.SAFFS
CLOCK_STAGES = dither_fit.STAGES
CLOCK_LEVELS = dither_fit.LEVELS
SETPOINT_STEPS = 4


class TdcError(ValueError):
    pass


@dataclass
class TdcFit:
    """Delay from a ckv_b edge to the decision point of each SAFF, for each edge sense.

    SAFF k compares taps k and k+1, so it turns over when the edge lies midway between their
    crossings. offset moves every decision point by the same time (the SAFF aperture). The
    retimer's decision is the model's own (Model.retimer).

    With temps, rise and fall hold one row of delays for each fitted temperature, and a fit at
    any temperature between them comes from at(). Without, the one row holds at every
    temperature. clock, where measured, holds the delay in s of each level of each SAFF clock
    dither stage after that stage's level 0, one table for each fitted temperature."""
    rise: np.ndarray
    fall: np.ndarray
    offset: float = 0.0
    temps: np.ndarray | None = None
    clock: np.ndarray | None = None

    def __post_init__(self):
        rows = ()
        if self.temps is not None:
            temps = np.asarray(self.temps, dtype=float)
            if temps.ndim != 1 or temps.size == 0 or not np.all(np.isfinite(temps)):
                raise TdcError("fit temperatures must be one or more finite values")
            if np.any(np.diff(temps) <= 0):
                raise TdcError("fit temperatures must rise")
            self.temps = temps
            rows = (temps.size,)
        for name in ("rise", "fall"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != rows + (SAFFS,) or not np.all(np.isfinite(value)):
                raise TdcError(f"{name} needs {SAFFS} finite delays" + (f" at each of {rows[0]} temperatures"
                                                                         if rows else ""))
            if np.any(np.diff(value, axis=-1) <= 0):
                raise TdcError(f"{name} delays must rise along the line")
            setattr(self, name, value + self.offset)
        if self.clock is not None:
            clock = np.asarray(self.clock, dtype=float)
            shape = rows + (CLOCK_STAGES, CLOCK_LEVELS)
            if clock.shape != shape or not np.all(np.isfinite(clock)):
                raise TdcError(f"the clock dither needs {shape} finite level delays, not {clock.shape}")
            if np.any(clock[..., 0] != 0) or np.any(clock < 0):
                raise TdcError("clock dither delays are taken after each stage's level 0 and cannot be negative")
            self.clock = clock

    @classmethod
    def from_tap_times(cls, edges, starts, offset=0.0):
        """From the 33 tap crossing times of one edge of each sense and that edge's ckv_b crossing."""
        rise, fall = tap_delays(edges, starts)
        return cls(rise, fall, offset)

    @classmethod
    def over_temperature(cls, fits, clock=None):
        """One fit from single-temperature fits keyed by temperature, each with its clock dither
        table where clock is given (keyed alike)."""
        temps = sorted(float(t) for t in fits)
        if not temps or any(fits[t].temps is not None for t in fits):
            raise TdcError("need one or more single-temperature fits")
        ordered = [fits[t] for t in sorted(fits, key=float)]
        table = None
        if clock is not None:
            if sorted(float(t) for t in clock) != temps:
                raise TdcError("need a clock dither table at every fitted temperature")
            table = [np.asarray(clock[t], dtype=float) for t in sorted(clock, key=float)]
        return cls(np.array([f.rise for f in ordered]), np.array([f.fall for f in ordered]), temps=temps,
                   clock=table)

    @property
    def span(self):
        """Least and greatest fitted temperature, None for a fit that holds at every temperature."""
        return None if self.temps is None else (float(self.temps[0]), float(self.temps[-1]))

    def check_temperatures(self, temps):
        """Fail where a temperature lies outside the fitted ones; a line is not extrapolated."""
        span = self.span
        temps = np.asarray(temps, dtype=float)
        if span is not None and temps.size and (temps.min() < span[0] or temps.max() > span[1]):
            raise TdcError(f"temperatures {temps.min():g} to {temps.max():g} C leave the TDC fit's "
                           f"{span[0]:g} to {span[1]:g} C")

    def tables(self):
        """Temperatures, rise and fall delays a row each, and clock dither tables, for tdc_at_temperature.
        A fit without temperatures gives one row, and one without clock levels zero tables."""
        if self.temps is None:
            temps, rise, fall = np.zeros(1), self.rise[None, :], self.fall[None, :]
        else:
            temps, rise, fall = self.temps, self.rise, self.fall
        clock = (np.zeros((temps.size, CLOCK_STAGES, CLOCK_LEVELS)) if self.clock is None
                 else self.clock.reshape(temps.size, CLOCK_STAGES, CLOCK_LEVELS))
        return tuple(np.ascontiguousarray(value) for value in (temps, rise, fall, clock))

    def at(self, temp):
        """The single-temperature fit at temp, itself for a fit without temperatures."""
        if self.temps is None:
            return self
        self.check_temperatures([temp])
        rise, fall, clock, _ = tdc_at_temperature(*self.tables(), float(temp))
        return TdcFit(rise, fall, clock=None if self.clock is None else clock)

    def _single(self):
        if self.temps is not None:
            raise TdcError("the fit spans temperatures: take at(temp) first")
        return self

    @property
    def mean_step(self):
        tdc = self._single()
        return float(np.mean([np.mean(np.diff(tdc.rise)), np.mean(np.diff(tdc.fall))]))

    def setpoint(self):
        """Delay from the DCO rising edge at which the word decodes the middle of bin 4."""
        return float(setpoint_delay(self._single().rise))

    def levels(self, fraction, period, duty):
        tdc = self._single()
        return sampled_levels(tdc.rise, tdc.fall, fraction, period, duty)

    def word(self, fraction, period, duty):
        """The 32-bit word the SAFFs hold, odd bits inverted as the line inverts them."""
        levels = self.levels(fraction, period, duty)
        return sum((int(level) ^ (k & 1)) << k for k, level in enumerate(levels))


def tap_delays(edges, starts):
    """Decision delays of each SAFF for each sense from the tap crossing times of one edge."""
    if set(edges) != set(tdc_fit.SENSES) or set(starts) != set(tdc_fit.SENSES):
        raise TdcError("need tap times and a ckv_b crossing for both senses")
    delays = {}
    for sense in tdc_fit.SENSES:
        times = np.asarray(edges[sense], dtype=float)
        if times.shape != (tdc_fit.TAPS,) or not np.all(np.isfinite(times)):
            raise TdcError(f"{sense} edge: need {tdc_fit.TAPS} finite tap times")
        delays[sense] = (times[:-1] + times[1:]) / 2 - starts[sense]
    return delays["rise"], delays["fall"]


@njit(cache=False)
def setpoint_delay(rise):
    return (rise[SETPOINT_STEPS - 1] + rise[SETPOINT_STEPS]) / 2


@njit(cache=False)
def tdc_at_temperature(temps, rise, fall, clock, temp):
    """Rise and fall decision delays, clock dither level delays and the lock setpoint at temp.

    Each is linear in temperature between the two fitted temperatures around temp and held at
    the nearer end outside them; callers check the range first."""
    last = temps.size - 1
    low = 0
    share = 0.0
    if last > 0:
        while low < last - 1 and temp > temps[low + 1]:
            low += 1
        share = min(max((temp - temps[low]) / (temps[low + 1] - temps[low]), 0.0), 1.0)
    high = min(low + 1, last)
    at_rise = rise[low] + share * (rise[high] - rise[low])
    at_fall = fall[low] + share * (fall[high] - fall[low])
    at_clock = clock[low] + share * (clock[high] - clock[low])
    return at_rise, at_fall, at_clock, setpoint_delay(at_rise)


@njit(cache=False)
def sampled_levels(rise, fall, fraction, period, duty):
    """ckv_b level seen by each SAFF when the last rising edge lies fraction x period back.

    Each SAFF shows the level after the latest edge that has reached its decision point."""
    levels = np.zeros(rise.size, dtype=np.int64)
    since_rise = fraction * period
    since_fall = (fraction - duty) * period
    if since_fall < 0:
        since_fall += period
    for k in range(rise.size):
        best = 1e9
        level = 0
        for n in range(8):
            rising_age = since_rise + n * period
            if rising_age >= rise[k] and rising_age < best:
                best = rising_age
                level = 1
            falling_age = since_fall + n * period
            if falling_age >= fall[k] and falling_age < best:
                best = falling_age
                level = 0
        levels[k] = level
    return levels


@njit(cache=False)
def retimed_count(phase, rise, fall, period, duty):
    """Count held at the retimer's decision, where the ring's phase is phase DCO cycles.

    The count is of the rising edges before the first ckv_c fall after the decision, so it is one
    more when the ring is low there, modulo 32. It moves only at a falling edge."""
    fraction = phase - math.floor(phase)
    level = sampled_levels(rise[:1], fall[:1], fraction, period, duty)[0]
    return (int(math.floor(phase - rise[0] / period)) + 1 - level) % 32


def held_count(phase, duty):
    """Rising edges counted, one more when the DCO is low at the reference edge, modulo 32."""
    if not 0 < duty < 1:
        raise TdcError("duty must lie between 0 and 1")
    low = (phase % 1.0) >= duty
    return (int(np.floor(phase)) + int(low)) % 32
