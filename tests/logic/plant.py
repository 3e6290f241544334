import json
import tomllib
from pathlib import Path

import numpy as np

from ostrel.model import loop
from ostrel.model.dco import FitError, at_temperature, logic_period
from ostrel.model.figures import Model
from ostrel.model.fits import read_fit
from ostrel.model.noise import ModelNoise, NoiseError
from ostrel.retimer_fit import RetimerDecision

ROOT = Path(__file__).resolve().parents[2]
FITS = ROOT / "tests" / "cases" / "model_fits.json"
DECISIONS = ROOT / "tests" / "cases" / "retimer_decisions.json"
NOISE = ROOT / "tests" / "cases" / "model_noise.json"
CORNERS = ROOT / "signoff" / "ostrel.limits.toml"
REFERENCE_PERIOD = loop.REFERENCE_PERIOD
CODE_LIMITS = (31, 63, 32)
LEVEL_WORDS = 1 << (3 * loop.CLOCK_STAGES)
# reference cycles of noise drawn at a time
NOISE_BLOCK = 1 << 15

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


def retimer_decision(corner, temp, path=DECISIONS):
    """The retimer's decision after the level-0 SAFF clock edge that the tdc bench measured, in s,
    linear between the measured temperatures."""
    decision = corner_retimer(corner, path)
    temps = decision.temps_c
    if not temps[0] <= temp <= temps[-1]:
        raise PlantError(f"{temp:g} C lies outside the {corner} decisions' {temps[0]:g} to {temps[-1]:g} C")
    return float(decision.at(temp))


def corner_retimer(corner, path=DECISIONS):
    """The retimer's decisions that the tdc bench measured at this corner, over temperature."""
    if not path.is_file():
        raise PlantError(f"no retimer decisions at {path}")
    corners = json.loads(path.read_text()).get("corners", {})
    record = corners.get(corner, {})
    try:
        temps = np.asarray(record["temps_c"], dtype=float)
        decisions = np.asarray(record["decision_ps"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise PlantError(f"{path.name} holds no retimer decisions of the {corner} corner") from None
    if temps.ndim != 1 or temps.size < 2 or decisions.shape != temps.shape or np.any(np.diff(temps) <= 0) \
            or not np.all(np.isfinite(decisions)):
        raise PlantError(f"{path.name}: the {corner} decisions need two or more rising temperatures")
    return RetimerDecision(temps, decisions * 1e-12)


def corner_noise(corner, seed, path=NOISE):
    """The ring's and the TDC's noise that the model bench estimated at this corner, seeded."""
    if not path.is_file():
        raise PlantError(f"no noise estimates at {path}")
    record = json.loads(path.read_text()).get("corners", {}).get(corner)
    if not isinstance(record, dict):
        raise PlantError(f"{path.name} holds no noise of the {corner} corner")
    try:
        return ModelNoise(record["thermal_hz"], record["flicker_hz2"], record["tdc_rms_s"], seed)
    except KeyError as exc:
        raise PlantError(f"{path.name}: the {corner} noise has no {exc.args[0]}") from None
    except NoiseError as exc:
        raise PlantError(f"{path.name}: the {corner} noise is garbled: {exc}") from None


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
    return Model(dco, tdc, retimer=corner_retimer(corner))


class Plant:
    """The loop model's DCO, TDC, SAFF clock dither, retimer and counter at one corner, stepped one
    reference edge at a time.

    phase counts DCO cycles at the reference edge, a rising edge of ckv_b on each whole number.
    The SAFFs and the retimer sample as in the model's loop (ostrel.model.loop.sample): the word
    is that of the SAFFs clocked late by the dither levels and moved by the TDC's own noise, and
    the held count is taken retimer_offset (s) after the level-0 SAFF clock edge, by default where
    the tdc bench measured the retimer's decision at this temperature. The ring gains its own
    phase noise over each reference period. The noise is the model bench's estimate at this
    corner, drawn from noise_seed, and None leaves it out. The plant starts at temp, by default
    its corner's temperature, and set_temperature moves the ring's fit, the taps, the setpoint,
    the clock dither's levels and the retimer's decision to another. The noise is drawn in blocks
    of NOISE_BLOCK cycles, each from its own seed, so the ring's flicker holds its correlation
    within a block only. Perturbations of the fitted ring: rate_offset adds cycles
    a reference to every code, ceiling caps the rate, duty replaces the fitted duty ratio,
    node_scale multiplies the medium unit of each ring node and misread adds to the next held
    count alone."""

    def __init__(self, corner, fcw=20, centre=(16, 32, 16), retimer_offset=None, clock_levels=None,
                 duty=None, ceiling=None, node_scale=None, fits=FITS, temp=None, noise_seed=1):
        self.corner = corner
        self.model = load_model(corner, fits)
        if node_scale is not None:
            node_scale = np.asarray(node_scale, dtype=float)
            if node_scale.shape != (loop.NODES,) or not np.all(np.isfinite(node_scale)):
                raise PlantError(f"need a finite scale for each of {loop.NODES} ring nodes, got {node_scale}")
        self.node_scale = node_scale
        if duty is not None and not 0 < duty < 1:
            raise PlantError(f"duty ratio {duty} outside 0 to 1")
        self.fixed_duty = duty
        if clock_levels is not None:
            clock_levels = np.asarray(clock_levels, dtype=float)
            if clock_levels.shape != (loop.CLOCK_STAGES, loop.CLOCK_LEVELS) or not np.all(np.isfinite(clock_levels)):
                raise PlantError(f"need {loop.CLOCK_LEVELS} finite clock delays for each of "
                                 f"{loop.CLOCK_STAGES} stages")
        self.fixed_levels = clock_levels
        self.fixed_retimer = None if retimer_offset is None else float(retimer_offset)
        if ceiling is not None and not ceiling > 0:
            raise PlantError(f"rate ceiling {ceiling} is not positive")
        self.ceiling = ceiling
        self.rate_offset = 0.0
        self.misread = 0

        self.noise = None if noise_seed is None else corner_noise(corner, noise_seed)
        self.edge = 0
        self.noise_block = -1
        self.dco_ui = self.tdc_s = np.zeros(0)
        self.set_temperature(corner_temperature(corner) if temp is None else temp)

        self.fcw = fcw
        self.centre = tuple(centre)
        self.phase = 0.0
        self.rate = self.cycles_per_reference(*self.centre)

    def set_temperature(self, temp):
        """The ring's fit, the TDC's taps and setpoint, the clock dither's levels and the retimer's
        decision at temp, which must lie within the fits."""
        temp = float(temp)
        try:
            self.model.tdc.check_temperatures([temp])
        except ValueError as exc:
            raise PlantError(str(exc)) from None
        self.temp = temp
        self.tdc = self.model.tdc.at(temp)
        self.rise = np.ascontiguousarray(self.tdc.rise)
        self.fall = np.ascontiguousarray(self.tdc.fall)
        *self.fit, fitted_duty = at_temperature(*self.model.dco.arrays(), temp)
        if self.node_scale is not None:
            self.fit[2] = self.fit[2] * self.node_scale
        self.duty = float(fitted_duty if self.fixed_duty is None else self.fixed_duty)
        self.step = self.tdc.mean_step
        self.setpoint = self.tdc.setpoint()
        self.retimer_offset = (retimer_decision(self.corner, temp) if self.fixed_retimer is None
                               else self.fixed_retimer)
        levels = self.model.clock_levels(temp=temp) if self.fixed_levels is None else self.fixed_levels
        self.clock_levels = levels
        words = np.arange(LEVEL_WORDS)
        self.delays = sum(levels[stage][(words >> (3 * stage)) & 7] for stage in range(loop.CLOCK_STAGES))
        self.periods = {}

    def noise_at(self, edge):
        """The ring's phase gained over the period after this edge, UI, and the TDC's noise at it, s."""
        if self.noise is None:
            return 0.0, 0.0
        block, index = divmod(edge, NOISE_BLOCK)
        if block != self.noise_block:
            self.dco_ui, self.tdc_s = self.noise.draw(NOISE_BLOCK, seed=self.noise.seed * 100003 + block)
            self.noise_block = block
        return float(self.dco_ui[index]), float(self.tdc_s[index])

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
        _, tdc_s = self.noise_at(self.edge)
        seen, count = loop.sample(self.phase, period, self.duty, self.rise, self.fall, self.clock_delay(levels),
                                  float(self.delays[0]), self.retimer_offset, tdc_s)
        word = int(np.dot(seen ^ ODD, WEIGHTS))
        count = (count + self.misread) % 32
        self.misread = 0
        return word, count

    def advance(self, cycles):
        """The ring runs cycles DCO cycles a reference, plus its own phase noise, to the next edge."""
        dco_ui, _ = self.noise_at(self.edge)
        self.rate = cycles
        self.phase += cycles + dco_ui
        self.edge += 1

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
