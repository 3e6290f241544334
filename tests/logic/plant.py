import json
import tomllib
from pathlib import Path

import numpy as np

from ostrel.model import loop
from ostrel.model.dco import FitError, at_temperature, logic_period
from ostrel.model.figures import Model
from ostrel.model.fits import read_fit
from ostrel.model.tdc import held_count, sampled_levels

ROOT = Path(__file__).resolve().parents[2]
FITS = ROOT / "tests" / "cases" / "model_fits.json"
DECISIONS = ROOT / "tests" / "cases" / "retimer_decisions.json"
CORNERS = ROOT / "signoff" / "ostrel.limits.toml"
REFERENCE_PERIOD = loop.REFERENCE_PERIOD
CODE_LIMITS = (31, 63, 32)
LEVEL_WORDS = 1 << (3 * loop.CLOCK_STAGES)

# the SAFFs on odd taps see the line inverted
ODD = np.arange(32) & 1
WEIGHTS = np.int64(1) << np.arange(32, dtype=np.int64)


class PlantError(ValueError):
    pass


def corner_temperature(corner, path=CORNERS):
    corners = {entry["name"]: float(entry["temp"]) for entry in tomllib.loads(path.read_text()).get("corner", [])}
    if corner not in corners:
        raise PlantError(f"{path.name} defines no {corner} corner")
    return corners[corner]


def retimer_decision(corner, path=DECISIONS):
    """The retimer's decision after the level-0 SAFF clock edge that the tdc bench measured, in s."""
    if not path.is_file():
        raise PlantError(f"no retimer decisions at {path}")
    corners = json.loads(path.read_text()).get("corners", {})
    if corner not in corners or "decision_ps" not in corners[corner]:
        raise PlantError(f"{path.name} holds no retimer decision of the {corner} corner")
    return float(corners[corner]["decision_ps"]) * 1e-12


def load_model(corner, path=FITS):
    """The loop model's DCO and TDC fits of one corner."""
    if not path.is_file():
        raise PlantError(f"no model fits at {path}")
    fits = json.loads(path.read_text()).get("fits", {})
    if corner not in fits:
        raise PlantError(f"{path.name} holds no fit of the {corner} corner")
    try:
        dco, tdc = read_fit(fits[corner])
    except FitError as exc:
        raise PlantError(f"the {corner} fit cannot be read: {exc}") from exc
    return Model(dco, tdc)


class Plant:
    """The loop model's DCO, TDC, SAFF clock dither, retimer and counter at one corner, stepped one
    reference edge at a time.

    phase counts DCO cycles at the reference edge, a rising edge of ckv_b on each whole number.
    The word is that of the SAFFs clocked late by the dither levels, and the held count is taken
    retimer_offset (s) after the undithered SAFF clock edge. Perturbations of the fitted ring:
    rate_offset adds cycles a reference to every code, ceiling caps the rate, duty replaces the
    fitted duty ratio, node_scale multiplies the medium unit of each ring node and misread adds to
    the next held count alone."""

    def __init__(self, corner, fcw=20, centre=(16, 32, 16), retimer_offset=None, clock_levels=None,
                 duty=None, ceiling=None, node_scale=None, fits=FITS):
        self.corner = corner
        self.temp = corner_temperature(corner)
        self.model = load_model(corner, fits)
        self.tdc = self.model.tdc.at(self.temp)
        self.rise = np.ascontiguousarray(self.tdc.rise)
        self.fall = np.ascontiguousarray(self.tdc.fall)
        *self.fit, fitted_duty = at_temperature(*self.model.dco.arrays(), self.temp)
        if node_scale is not None:
            scale = np.asarray(node_scale, dtype=float)
            if scale.shape != (loop.NODES,) or not np.all(np.isfinite(scale)):
                raise PlantError(f"need a finite scale for each of {loop.NODES} ring nodes, got {node_scale}")
            self.fit[2] = self.fit[2] * scale
        self.duty = float(fitted_duty if duty is None else duty)
        if not 0 < self.duty < 1:
            raise PlantError(f"duty ratio {self.duty} outside 0 to 1")
        self.step = self.tdc.mean_step
        self.setpoint = self.tdc.setpoint()
        self.retimer_offset = retimer_decision(corner) if retimer_offset is None else float(retimer_offset)

        levels = (self.model.clock_levels(temp=self.temp) if clock_levels is None
                  else np.asarray(clock_levels, dtype=float))
        if levels.shape != (loop.CLOCK_STAGES, loop.CLOCK_LEVELS) or not np.all(np.isfinite(levels)):
            raise PlantError(f"need {loop.CLOCK_LEVELS} finite clock delays for each of {loop.CLOCK_STAGES} stages")
        self.clock_levels = levels
        words = np.arange(LEVEL_WORDS)
        self.delays = sum(levels[stage][(words >> (3 * stage)) & 7] for stage in range(loop.CLOCK_STAGES))

        if ceiling is not None and not ceiling > 0:
            raise PlantError(f"rate ceiling {ceiling} is not positive")
        self.ceiling = ceiling
        self.rate_offset = 0.0
        self.misread = 0
        self.periods = {}

        self.fcw = fcw
        self.centre = tuple(centre)
        self.phase = 0.0
        self.rate = self.cycles_per_reference(*self.centre)

    def period(self, coarse, medium, fine):
        """Fitted period in s for the logic's codes, which rise with frequency."""
        codes = (coarse, medium, fine)
        period = self.periods.get(codes)
        if period is None:
            for code, top in zip(codes, CODE_LIMITS):
                if int(code) != code or not 0 <= code <= top:
                    raise PlantError(f"codes {codes} outside the banks (0 to {CODE_LIMITS})")
            period = float(logic_period(*self.fit, int(coarse), int(medium), int(fine)))
            self.periods[codes] = period
        return period

    def cycles_per_reference(self, coarse, medium, fine):
        rate = REFERENCE_PERIOD / self.period(coarse, medium, fine) + self.rate_offset
        if self.ceiling is not None:
            rate = min(rate, self.ceiling)
        return rate

    def period_steps(self, cycles):
        """Period in mean TDC steps at this rate."""
        return REFERENCE_PERIOD / cycles / self.step

    def clock_delay(self, levels):
        if int(levels) != levels or not 0 <= levels < LEVEL_WORDS:
            raise PlantError(f"dither levels {levels} are not a {3 * loop.CLOCK_STAGES}-bit word")
        return float(self.delays[levels])

    def sample(self, levels=0):
        """The SAFF word, odd bits inverted, and the held count at the present reference edge."""
        period = REFERENCE_PERIOD / self.rate
        sampled = self.phase + self.clock_delay(levels) / period
        seen = sampled_levels(self.rise, self.fall, sampled % 1.0, period, self.duty)
        word = int(np.dot(seen ^ ODD, WEIGHTS))
        count = (held_count(self.phase + self.retimer_offset / period, self.duty) + self.misread) % 32
        self.misread = 0
        return word, count

    def advance(self, cycles):
        self.rate = cycles
        self.phase += cycles

    def deviation(self):
        """Distance of the last rising edge from the lock setpoint, UI, positive when late."""
        target = self.setpoint * self.rate / REFERENCE_PERIOD
        return (target - self.phase + 0.5) % 1.0 - 0.5

    # truths the cases check the logic's estimates against

    def fine_gain(self, codes):
        """Rate step of one fine code at these codes, cycles a reference, centred where the bank allows."""
        coarse, medium, fine = codes
        low, high = max(fine - 1, 0), min(fine + 1, CODE_LIMITS[2])
        return ((self.cycles_per_reference(coarse, medium, high) - self.cycles_per_reference(coarse, medium, low))
                / (high - low))

    def node_ratios(self, codes):
        """Fine codes worth a medium unit of each ring node at these codes, taken in period as the
        loop spills; a spill up from medium m switches off the unit of node (62 - m) mod 3."""
        coarse, medium, fine = codes
        fine_step = self.period(coarse, medium, 0) - self.period(coarse, medium, 1)
        ratios = np.zeros(loop.NODES)
        for node in range(loop.NODES):
            below = min((m for m in range(63) if (62 - m) % loop.NODES == node), key=lambda m: abs(m - medium))
            ratios[node] = (self.period(coarse, below, fine) - self.period(coarse, below + 1, fine)) / fine_step
        return ratios

    def nearest_codes(self, fcw, coarse=None):
        """Coarse and medium codes nearest the word at mid-scale fine, in one band if given."""
        if coarse is None:
            return self.model.nearest_codes(fcw, self.temp)
        medium = min(range(64), key=lambda m: abs(self.cycles_per_reference(coarse, m, 16) - fcw))
        return coarse, medium, 16

    def limits(self):
        """Slowest and fastest rate over every code."""
        rates = [self.cycles_per_reference(coarse, medium, fine) for coarse in range(32)
                 for medium, fine in ((0, 0), (63, 32))]
        return min(rates), max(rates)
