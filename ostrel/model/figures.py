from dataclasses import dataclass

import numpy as np

from ostrel import loop as linear
from ostrel.measure import MeasurementError
from ostrel.model import logic_loop, loop
from ostrel.model.dco import DcoFit
from ostrel.model.noise import ModelNoise
from ostrel.model.tdc import SAFFS, TdcError, TdcFit
from ostrel.retimer_fit import RetimerDecision

RAMP_SECONDS = 1e-3
RAMP_COLD = 0.0
RAMP_HOT = 100.0
# cycles held at the start temperature after lock, before the ramp
RAMP_SETTLE = 4000
COLD_START_LIMIT = 5000
SETTLE_CHUNK = 4096
SETTLE_CHUNKS = 60
# The clock dither leaves the gain LMS wandering by about 2 % rms over a chunk, so an estimate
# counts as settled when its chunk means stay within its normalisation budget of their own mean.
SETTLE_TOLERANCE = {"period": 0.03, "gain": 0.07}
SEED_OFFSET = 0.4
# The estimates are read after a hold at the corner's temperature, a swing of ESTIMATE_SWING toward
# mid-range and back at 0.1 C/us, which spills on every node, and ESTIMATE_TAIL cycles held.
ESTIMATE_HOLD = 4000
ESTIMATE_SWING = 60.0
ESTIMATE_LEG = 150000
ESTIMATE_TAIL = 20000
# start of each run: cold or preset, and the sign of the seeds' offset
ESTIMATE_STARTS = {"cold": (True, 1), "preset_high": (False, 1), "preset_low": (False, -1)}
NODE_NAMES = ("a", "b", "c")
# cycle of a cold start at which the searched gain and ratio are upset, well after lock
UPSET_CYCLE = 3000
# Stage sizes of the SAFF clock dither in mean TDC steps, the least and greatest sizes that the
# dither bench fitted over every corner and temperature, stage 2 always the largest. A TDC fit
# without the dither's measured levels takes even levels over these sizes.
CLOCK_SIZES = (0.956, 0.975, 1.056)


class ModelError(RuntimeError):
    pass


@dataclass
class Model:
    dco: DcoFit
    tdc: TdcFit
    noise: ModelNoise | None = None
    retimer: RetimerDecision | None = None

    def run(self, temperature, fcw, cold=True, preset=(16, 32, 16), integral=None, seeds=None, duty=None,
            start_error_s=0.0, options=loop.ALL_TERMS, alpha=loop.ALPHA, rho=loop.RHO, start_phase=0.0,
            jump_cycle=-1, jump_ui=0.0, clock_levels=None, clock_stages=loop.CLOCK_STAGES, upset_cycle=-1,
            upset=(1.0, 1.0), replay=None, controller="logic", reference_s=None, tdc_s=None, dco_ui=None, noise_seed=None):
        """The loop edge by edge over the given temperature of every reference cycle.

        fcw is one control word or one for every cycle. seeds holds the period in mean TDC steps,
        the fine gain and the ratio, one for every node or one for all. A preset start also loads
        duty as the learned duty ratio, by default the one that the TDC sees at the preset codes.
        clock_levels holds the true delays in s of the levels of each stage of the SAFF clock
        dither, held at every temperature, or one such table for each of the TDC fit's
        temperatures, by default those of clock_table. clock_stages says how many stages are used.
        At upset_cycle the gain and ratio estimates are multiplied by the two factors of upset.
        replay holds SAFF levels (cycles x 32) and held counts that the controller takes in place
        of the modelled ones on its first cycles.

        reference_s moves each reference edge later by that many s (a phase modulation), tdc_s
        is the TDC's input-referred noise at each edge, and dco_ui is the ring's own phase noise,
        the UI it gains over each reference period beyond its code's period. Each is one value a
        cycle, or None for none. Where the model has noise, the ring's and the TDC's noise are
        drawn from it with noise_seed, or its own seed, unless they are given. The held count is
        taken at the model's retimer decision at each cycle's temperature, and a model without one
        cannot run.

        The controller is the logic's own, to the bit (ostrel/model/logic), or with controller
        "equations" the loop's equations in floating point, whose terms options can switch off."""
        temperature = np.ascontiguousarray(temperature, dtype=float)
        if temperature.ndim != 1 or temperature.size == 0 or not np.all(np.isfinite(temperature)):
            raise ModelError("need a finite temperature for every cycle")
        try:
            self.tdc.check_temperatures(temperature)
        except TdcError as exc:
            raise ModelError(str(exc)) from exc
        retimer_s = self.retimer_at(temperature)
        words = np.broadcast_to(np.asarray(fcw, dtype=float), temperature.shape) if np.ndim(fcw) == 0 \
            else np.asarray(fcw, dtype=float)
        if words.shape != temperature.shape:
            raise ModelError("need one control word, or one for every cycle")
        if not np.all((words >= 1) & (words <= 31) & (words == np.round(words))):
            raise ModelError(f"control words must be whole numbers from 1 to 31, not {np.unique(words)}")
        words = np.ascontiguousarray(words)
        period_seed, gain_seed, ratio_seed = (seeds if seeds is not None
                                              else self.true_seeds(words[0], temperature[0]))
        ratio_seed = np.ascontiguousarray(np.broadcast_to(np.asarray(ratio_seed, dtype=float), (loop.NODES,)))
        if not (period_seed > 0 and gain_seed > 0):
            raise ModelError("the period and gain seeds must be positive")
        if not np.all(np.isfinite(ratio_seed) & (ratio_seed >= 0)):
            raise ModelError("ratio seeds must be finite and not negative")
        preset = np.asarray(preset, dtype=np.int64)
        if duty is None:
            duty = self.duty_seed(preset, temperature[0])
        if not 0 < duty < 1:
            raise ModelError(f"duty seed {duty} does not lie between 0 and 1")
        if integral is None:
            integral = float(preset[2])
        tdc_temps, tdc_rise, tdc_fall, _ = self.tdc.tables()
        clock_levels = self.clock_table() if clock_levels is None else np.asarray(clock_levels, dtype=float)
        shape = (loop.CLOCK_STAGES, loop.CLOCK_LEVELS)
        if clock_levels.shape == shape:
            clock_levels = np.broadcast_to(clock_levels, (tdc_temps.size,) + shape)
        if clock_levels.shape != (tdc_temps.size,) + shape or not np.all(np.isfinite(clock_levels)):
            raise ModelError(f"need {shape[1]} finite clock dither delays for each of {shape[0]} stages, "
                             f"or such a table at each of the TDC fit's {tdc_temps.size} temperatures")
        clock_levels = np.ascontiguousarray(clock_levels)
        if not 1 <= int(clock_stages) <= loop.CLOCK_STAGES:
            raise ModelError(f"the clock dither has 1 to {loop.CLOCK_STAGES} stages, not {clock_stages}")
        if np.any(clock_levels < 0):
            raise ModelError("clock dither delays cannot be negative")
        upset_gain, upset_ratio = (float(f) for f in upset)
        if not (upset_gain > 0 and upset_ratio > 0):
            raise ModelError("upset factors must be positive")
        levels, counts = replay if replay is not None else (np.zeros((0, SAFFS)), np.zeros(0))
        levels, counts = np.asarray(levels, dtype=float), np.asarray(counts, dtype=float)
        if levels.ndim != 2 or levels.shape[1] != SAFFS or counts.shape != (levels.shape[0],):
            raise ModelError("a replay needs one word of SAFF levels and one count for every cycle")
        if not np.all(np.isin(levels, (0, 1))) or not np.all(np.isin(counts, np.arange(32))):
            raise ModelError("replayed levels must be 0 or 1 and counts whole numbers from 0 to 31")
        levels = np.ascontiguousarray(levels, dtype=np.int64)
        counts = np.ascontiguousarray(counts, dtype=np.int64)
        if self.noise is not None and (tdc_s is None or dco_ui is None):
            drawn_ui, drawn_s = self.noise.draw(temperature.size, noise_seed)
            dco_ui = drawn_ui if dco_ui is None else dco_ui
            tdc_s = drawn_s if tdc_s is None else tdc_s
        disturbances = []
        for name, values in (("reference_s", reference_s), ("tdc_s", tdc_s), ("dco_ui", dco_ui)):
            values = np.zeros(0) if values is None else np.ascontiguousarray(values, dtype=float)
            if values.size and (values.shape != temperature.shape or not np.all(np.isfinite(values))):
                raise ModelError(f"{name} needs one finite value for every cycle")
            disturbances.append(values)
        if controller == "logic":
            out = self.run_logic(temperature, words, cold, preset, integral, period_seed, gain_seed, ratio_seed,
                                 duty, retimer_s, start_error_s, options, alpha, rho, start_phase, jump_cycle,
                                 jump_ui, clock_levels, clock_stages, upset_cycle, upset_gain, upset_ratio, levels,
                                 counts, *disturbances)
        elif controller == "equations":
            out = loop.simulate(*self.dco.arrays(), tdc_temps, tdc_rise, tdc_fall, retimer_s,
                                temperature, words, bool(cold), preset, float(integral),
                                float(period_seed), float(gain_seed), ratio_seed, float(duty),
                                float(start_error_s), float(alpha), float(rho), int(options),
                                float(start_phase), int(jump_cycle), float(jump_ui), clock_levels,
                                int(clock_stages), int(upset_cycle), upset_gain, upset_ratio, levels, counts,
                                *disturbances)
        else:
            raise ModelError(f"the controller is 'logic' or 'equations', not {controller!r}")
        names = ("error_s", "states", "codes", "estimates", "ratios", "headroom", "locked", "results")
        return dict(zip(names, out))

    def run_logic(self, temperature, words, cold, preset, integral, period_seed, gain_seed, ratio_seed, duty,
                  retimer_s, start_error_s, options, alpha, rho, start_phase, jump_cycle, jump_ui, clock_levels,
                  clock_stages, upset_cycle, upset_gain, upset_ratio, levels, counts, reference_s, tdc_s, dco_ui):
        """Model.run's inputs as the integers on the logic's ports, and the loop with its controller."""
        if options | loop.CLOCK_DITHER != loop.ALL_TERMS:
            raise ModelError("the logic's controller runs every term, the SAFF clock dither alone can be off; "
                             "switch terms off with the equations")
        fraction = round((integral - preset[2]) * 2**8)
        if not 0 <= fraction < 2**8:
            raise ModelError(f"a preset integral of {integral} is not the preset fine code {preset[2]} "
                             "and a fraction of 8 bits")
        ports = dict(period_seed=round(period_seed * 2**8), gain_seed=round(gain_seed * 2**18),
                     ratio_seed=round(float(np.mean(ratio_seed)) * 2**8), alpha=round(alpha * 2**16),
                     rho=round(rho * 2**20))
        for name, value in ports.items():
            if not 0 < value < 2**16:
                raise ModelError(f"{name} is {value} on the logic's 16-bit port")
        # the cosim wrapper carries the duty seed's upper nine bits
        duty_port = min(round(duty * 2**9), 2**9 - 1) << 7
        nodes = np.asarray(ratio_seed, dtype=float)
        nodes = np.full(loop.NODES, -1.0) if np.all(nodes == nodes[0]) else nodes.copy()
        preset_codes = (int(preset[0]) << 11) | (int(preset[1]) << 5) | int(preset[2])
        dither_on = int(options & loop.CLOCK_DITHER != 0)
        tdc_temps, tdc_rise, tdc_fall, _ = self.tdc.tables()
        return logic_loop.simulate_logic(
            *self.dco.arrays(), tdc_temps, tdc_rise, tdc_fall, retimer_s,
            temperature, words.astype(np.int64), bool(cold), preset_codes, fraction, ports["period_seed"],
            ports["gain_seed"], ports["ratio_seed"], nodes, duty_port, float(start_error_s), ports["alpha"],
            ports["rho"], dither_on, float(start_phase), int(jump_cycle), float(jump_ui), clock_levels,
            int(clock_stages), int(upset_cycle), upset_gain, upset_ratio, levels, counts, reference_s, tdc_s, dco_ui)

    def retimer_at(self, temperature):
        """The retimer's decision after the level-0 SAFF clock edge in s at each temperature."""
        if self.retimer is None:
            raise ModelError("the model has no retimer decision, which every run of its loop needs")
        try:
            return np.ascontiguousarray(self.retimer.at(temperature), dtype=float)
        except MeasurementError as exc:
            raise ModelError(f"retimer decision: {exc}") from exc

    def tdc_at(self, temp):
        """The TDC fit at temp, which a fit over temperature needs."""
        if temp is None and self.tdc.temps is not None:
            raise ModelError("the TDC fit spans temperatures, so the clock dither's levels and sizes need one")
        try:
            return self.tdc.at(temp)
        except TdcError as exc:
            raise ModelError(str(exc)) from exc

    def clock_table(self):
        """Delays of the clock dither's levels at each of the TDC fit's temperatures: those measured
        with the fit, or even levels over CLOCK_SIZES in the mean step at each temperature."""
        if self.tdc.clock is not None:
            return self.tdc.tables()[3]
        temps = [None] if self.tdc.temps is None else self.tdc.temps
        return np.array([self.clock_levels(temp=temp) for temp in temps])

    def clock_levels(self, sizes=None, spread=None, temp=None):
        """Delays of the clock dither's levels at temp: those measured with the TDC fit where it has
        them and no sizes are given, else each stage spanning its size in mean TDC steps (CLOCK_SIZES
        by default), each level moved by the matching entry of spread in eighths of that size."""
        tdc = self.tdc_at(temp)
        if sizes is None and spread is None and tdc.clock is not None:
            return tdc.clock.copy()
        sizes = np.asarray(CLOCK_SIZES if sizes is None else sizes, dtype=float)
        shape = (loop.CLOCK_STAGES, loop.CLOCK_LEVELS)
        if sizes.shape != (loop.CLOCK_STAGES,) or not np.all(sizes > 0):
            raise ModelError(f"need a positive size for each of {loop.CLOCK_STAGES} stages")
        shares = np.tile(np.arange(loop.CLOCK_LEVELS, dtype=float), (loop.CLOCK_STAGES, 1))
        if spread is not None:
            spread = np.asarray(spread, dtype=float)
            if spread.shape != shape or not np.all(np.isfinite(spread)):
                raise ModelError(f"need {shape} finite level errors")
            shares = shares + spread
        return sizes[:, None] * shares / loop.CLOCK_LEVELS * tdc.mean_step

    def true_seeds(self, fcw, temp):
        """Exact period in mean TDC steps, fine gain and ratio at the target's nearest codes."""
        codes = self.nearest_codes(fcw, temp)
        return self.truth(codes, temp)

    def nearest_codes(self, fcw, temp):
        target = 1 / (fcw * loop.REFERENCE_HZ)
        best = None
        for coarse in range(32):
            for medium in range(64):
                period = self.dco.period(31 - coarse, 63 - medium, 16, temp)
                miss = abs(period - target)
                if best is None or miss < best[0]:
                    best = (miss, coarse, medium)
        return best[1], best[2], 16

    def search_codes(self, fcw, temp):
        """Codes as band search leaves them: of the bands that reach the target, the one whose
        nearest medium code lies nearest mid-scale, at mid-scale fine."""
        target = 1 / (fcw * loop.REFERENCE_HZ)
        best = None
        for coarse in range(32):
            periods = np.array([self.dco.period(31 - coarse, 63 - medium, 16, temp) for medium in range(64)])
            if not periods.min() <= target <= periods.max():
                continue
            medium = int(np.argmin(np.abs(periods - target)))
            if best is None or abs(medium - loop.MEDIUM_MID) < abs(best[1] - loop.MEDIUM_MID):
                best = (coarse, medium)
        if best is None:
            raise ModelError(f"no band reaches fcw {fcw} at {temp} C")
        return best[0], best[1], 16

    def truth(self, codes, temp):
        coarse, medium, fine = (int(c) for c in codes)
        period = self.dco.period(31 - coarse, 63 - medium, 32 - fine, temp)
        fine_hz = (self.dco.frequency(31 - coarse, 63 - medium, 32 - fine - 1, temp)
                   - self.dco.frequency(31 - coarse, 63 - medium, 32 - fine + 1, temp)) / 2
        # the two units of each node nearest the spills either way
        connected = 63 - medium
        units = [u for u in range(connected - 3, connected + 3) if 0 <= u < 63]
        steps = [self.dco.frequency(31 - coarse, u, 32 - fine, temp)
                 - self.dco.frequency(31 - coarse, u + 1, 32 - fine, temp) for u in units]
        return period / self.tdc.at(temp).mean_step, fine_hz / loop.REFERENCE_HZ, float(np.mean(steps)) / fine_hz

    def duty_seed(self, codes, temp):
        """High share of the period as the TDC line shows it at these codes, as band search learns it.

        A falling edge crosses the line later than a rising one by the mean of fall less rise,
        which lengthens the high half period that the decoder sees."""
        coarse, medium, fine = (int(c) for c in codes)
        period = self.dco.period(31 - coarse, 63 - medium, 32 - fine, temp)
        tdc = self.tdc.at(temp)
        skew = float(np.mean(tdc.fall - tdc.rise))
        return self.dco.duty_at(temp) + skew / period

    def node_ratios(self, codes, temp):
        """Fine codes worth a medium unit of each node, from the units nearest the spills either way.

        The ratio is taken in period, as the integral compensates a spill, so it does not depend
        on the direction of the spill."""
        coarse, medium, fine = (int(c) for c in codes)
        fine_s = (self.dco.period(31 - coarse, 63 - medium, 32 - fine + 1, temp)
                  - self.dco.period(31 - coarse, 63 - medium, 32 - fine - 1, temp)) / 2
        connected = 63 - medium
        steps = [[] for _ in range(loop.NODES)]
        for unit in range(connected - 2, connected + 2):
            if 0 <= unit < 63:
                step = (self.dco.period(31 - coarse, unit + 1, 32 - fine, temp)
                        - self.dco.period(31 - coarse, unit, 32 - fine, temp))
                steps[unit % loop.NODES].append(step)
        if any(not node for node in steps):
            raise ModelError(f"medium code {medium} leaves a node without a unit to spill")
        return np.array([np.mean(node) / fine_s for node in steps])


def worst(values, magnitude=False):
    """The largest value, or with magnitude the value largest in size, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("need one or more finite values to pick a worst")
    if magnitude:
        return float(values[np.argmax(np.abs(values))])
    return float(values.max())


def loop_figures(gain_ratio):
    """Bandwidth, peaking and phase margin of the sampled loop at the true-to-estimated gain ratio."""
    if not np.isfinite(gain_ratio) or gain_ratio <= 0:
        raise ModelError(f"loop gain ratio {gain_ratio} is not a positive number")
    return dict(bandwidth_mhz=linear.bandwidth_hz(loop.ALPHA, loop.RHO, 2, gain_ratio) / 1e6,
                peaking_db=linear.peaking_db(loop.ALPHA, loop.RHO, 2, gain_ratio),
                phase_margin_deg=linear.phase_margin_deg(loop.ALPHA, loop.RHO, 2, gain_ratio))


def clock_sizes(model, levels, temp=None):
    """Size of each clock dither stage in mean TDC steps at temp: the least-squares delay a level,
    times the number of levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (loop.CLOCK_STAGES, loop.CLOCK_LEVELS) or not np.all(np.isfinite(levels)):
        raise ModelError(f"need {loop.CLOCK_LEVELS} finite delays for each of {loop.CLOCK_STAGES} stages")
    index = np.arange(loop.CLOCK_LEVELS)
    slopes = np.array([np.polyfit(index, stage, 1)[0] for stage in levels])
    return slopes * loop.CLOCK_LEVELS / model.tdc_at(temp).mean_step


def gain_ratio(true_gain, gain_est, true_period, period_est):
    return (true_gain / gain_est) * (true_period / period_est)


def settle_normaliser(model, fcw, temp, offset=SEED_OFFSET, options=loop.ALL_TERMS, cold=False):
    """Estimates after a preset start at the nearest codes from seeds offset high.

    With cold, the run is a cold start from a period seed offset high, whose search learns the
    duty ratio and the period and measures the gain and ratio; the gain and ratio estimates are
    then offset high at UPSET_CYCLE. The run is SETTLE_CHUNKS chunks long, and each estimate is
    judged by settled_chunks on its chunk means over the truth at the codes held in each chunk.
    An estimate that never settles is None. The gain ratio of the loop is given at the means of
    the last quarter, with its least and greatest over the chunks of that quarter."""
    codes = model.nearest_codes(fcw, temp)
    period, gain, ratio = model.truth(codes, temp)
    seeds = (period * (1 + offset), gain * (1 + offset), ratio)
    cycles = SETTLE_CHUNK * SETTLE_CHUNKS
    if cold:
        out = model.run(np.full(cycles, float(temp)), fcw, cold=True, seeds=seeds, options=options,
                        upset_cycle=UPSET_CYCLE, upset=(1 + offset, 1.0))
    else:
        out = model.run(np.full(cycles, float(temp)), fcw, cold=False, preset=codes, seeds=seeds, options=options)
    estimates = out["estimates"][:, [loop.PERIOD_COLUMN, loop.GAIN_COLUMN]]
    means = estimates.reshape(SETTLE_CHUNKS, SETTLE_CHUNK, 2).mean(axis=1)
    held = np.round(out["codes"].reshape(SETTLE_CHUNKS, SETTLE_CHUNK, 3).mean(axis=1)).astype(int)
    truths = np.array([model.truth(codes, temp)[:2] for codes in held])
    result = dict(losses=int(out["results"][loop.LOSSES]), searches=int(out["results"][loop.SEARCHES]))
    for column, name in enumerate(("period", "gain")):
        result[name], result[f"{name}_range"] = settled_chunks(means[:, column], truths[:, column],
                                                               SETTLE_TOLERANCE[name])
    tail = slice(-SETTLE_CHUNKS // 4, None)
    result["ratio"] = gain_ratio(truths[tail, 1].mean(), means[tail, 1].mean(), truths[tail, 0].mean(),
                                 means[tail, 0].mean())
    ratios = gain_ratio(truths[tail, 1], means[tail, 1], truths[tail, 0], means[tail, 0])
    result["ratio_range"] = (float(ratios.min()), float(ratios.max()))
    return result


def settled_chunks(means, truths, tolerance):
    """Settled value of an estimate from its chunk means and the truth in each chunk.

    The tail is the last quarter of the chunks. The estimate has settled when every chunk mean
    of the tail lies within tolerance of the tail's mean, relative to the truth; it settled at
    the end of the first chunk from which every later chunk does. Returns the settled cycles,
    the tail's mean estimate and truth, or None, and the least and greatest tail chunk over its
    truth."""
    means = np.asarray(means, dtype=float)
    truths = np.asarray(truths, dtype=float)
    if means.ndim != 1 or means.shape != truths.shape or means.size < 4:
        raise ModelError("need one truth for each of four or more chunk means")
    if not (np.all(np.isfinite(means)) and np.all(np.isfinite(truths)) and np.all(truths > 0)):
        raise ModelError("chunk means must be finite and truths finite and positive")
    if not tolerance > 0:
        raise ModelError(f"settle tolerance {tolerance} is not positive")
    relative = means / truths
    tail = relative[-(means.size // 4):]
    centre = tail.mean()
    span = (float(tail.min()), float(tail.max()))
    inside = np.abs(relative - centre) <= tolerance
    if not np.all(inside[-tail.size:]):
        return None, span
    first = means.size - np.argmin(inside[::-1]) if not np.all(inside) else 0
    return dict(cycles=(first + 1) * SETTLE_CHUNK, estimate=float(means[-tail.size:].mean()),
                truth=float(truths[-tail.size:].mean())), span


def estimate_profile(home):
    far = home + ESTIMATE_SWING if home + ESTIMATE_SWING <= RAMP_HOT else home - ESTIMATE_SWING
    return np.concatenate([np.full(ESTIMATE_HOLD, float(home)), np.linspace(home, far, ESTIMATE_LEG),
                           np.linspace(far, home, ESTIMATE_LEG), np.full(ESTIMATE_TAIL, float(home))])


def read_estimates(model, out, temps, window):
    """Period and gain estimates averaged over a window of cycles, each node's ratio at its last
    cycle, and each against the truth at the window's codes and temperature, errors in %."""
    cycles = np.arange(temps.size)[window]
    if cycles.size == 0:
        raise ModelError("no cycles to read the estimates in")
    last = cycles[-1]
    if out["states"][last] != loop.TRACK or not out["locked"][last]:
        raise ModelError(f"the loop is not locked at cycle {last}, where the estimates are read")
    codes = np.round(out["codes"][cycles].mean(axis=0)).astype(int)
    temp = float(temps[cycles].mean())
    period, gain, _ = model.truth(codes, temp)
    ratios = model.node_ratios(out["codes"][last].astype(int), float(temps[last]))
    estimates = out["estimates"][cycles].mean(axis=0)
    read = dict(period=float(estimates[loop.PERIOD_COLUMN]), gain=float(estimates[loop.GAIN_COLUMN]),
                ratio=out["ratios"][last].copy(), truth_period=period, truth_gain=gain, truth_ratio=ratios)
    read["period_error_pct"] = 100 * (read["period"] / period - 1)
    read["gain_error_pct"] = 100 * (read["gain"] / gain - 1)
    read["ratio_error_pct"] = 100 * (read["ratio"] / ratios - 1)
    return read


def estimate_run(model, fcw, home, start, offset=SEED_OFFSET):
    """Estimates after a start of ESTIMATE_STARTS with every seed offset from the truth at the
    nearest codes, read at the end of estimate_profile and, from a cold start, at lock."""
    if start not in ESTIMATE_STARTS:
        raise ModelError(f"no start named {start}")
    cold, sign = ESTIMATE_STARTS[start]
    codes = model.search_codes(fcw, home)
    period, gain, _ = model.truth(codes, home)
    factor = 1 + sign * offset
    seeds = (period * factor, gain * factor, model.node_ratios(codes, home) * factor)
    temps = estimate_profile(home)
    out = model.run(temps, fcw, cold=cold, preset=codes, seeds=seeds)
    results = out["results"]
    if results[loop.FAILED]:
        raise ModelError(f"calibration failed from the {start} start at fcw {fcw}")
    lock = int(results[loop.LOCK_CYCLE])
    if lock < 0:
        raise ModelError(f"no lock from the {start} start at fcw {fcw}")
    reads = {start: read_estimates(model, out, temps, slice(-ESTIMATE_TAIL, None))}
    if cold:
        reads[f"{start}_lock"] = read_estimates(model, out, temps, slice(lock, lock + 1))
    for read in reads.values():
        read.update(losses=int(results[loop.LOSSES]), searches=int(results[loop.SEARCHES]),
                    ratio_measured=int(results[loop.RATIO_MEASURED]))
    return reads


def ramp_profile(settle=RAMP_SETTLE):
    half = int(round(RAMP_SECONDS * loop.REFERENCE_HZ))
    up = np.linspace(RAMP_COLD, RAMP_HOT, half, endpoint=False)
    down = np.linspace(RAMP_HOT, RAMP_COLD, half + 1)
    return np.concatenate([np.full(settle, RAMP_COLD), up, down])


def cold_start(model, fcw, temp, cycles=COLD_START_LIMIT, extra=None, seeds=None):
    """Band search from mid-scale to lock; the start cycle and the run."""
    total = cycles + (extra.size if extra is not None else 0)
    profile = np.full(total, float(temp))
    if extra is not None:
        profile[cycles:] = extra
    if seeds is None:
        period, gain, ratio = model.true_seeds(fcw, temp)
        # the period seed is the register value for the target; gain and ratio come from the search
        seeds = (period, gain, ratio)
    return model.run(profile, fcw, cold=True, seeds=seeds)


def ramp(model, fcw, options=loop.ALL_TERMS, settle=RAMP_SETTLE, controller="logic"):
    """Cold start at the ramp's first temperature, lock, then the ramp up and back."""
    profile = ramp_profile(settle)
    lead = COLD_START_LIMIT
    temps = np.concatenate([np.full(lead, profile[0]), profile])
    period, gain, ratio = model.true_seeds(fcw, profile[0])
    out = model.run(temps, fcw, cold=True, seeds=(period, gain, ratio), options=options, controller=controller)
    results = out["results"]
    if results[loop.FAILED]:
        raise ModelError(f"band search failed at fcw {fcw}")
    lock = int(results[loop.LOCK_CYCLE])
    if lock < 0 or lock >= lead:
        raise ModelError(f"no lock within {lead} cycles of the cold start at fcw {fcw}")
    start = lead + settle
    window = slice(start - 1, temps.size)
    locked = out["locked"][window]
    searching = out["states"][window] == loop.BAND_SEARCH
    headroom = out["headroom"][window]
    if np.all(np.isnan(headroom)):
        raise ModelError(f"the loop never tracked during the ramp at fcw {fcw}")
    return dict(out=out, start=start, temps=temps, error_s=out["error_s"][start:],
                peak_s=float(np.max(np.abs(out["error_s"][start:]))),
                losses=int(np.count_nonzero(np.diff(locked) == -1)),
                searches=int(np.count_nonzero(np.diff(searching.astype(int)) == 1)),
                headroom_hz=float(np.nanmin(headroom)))


def phase_step(model, fcw, temp, codes, integral, seeds, start_error_s, cycles, reference_step_s=0.0):
    """Phase error in s at each reference edge from the first acquisition edge of a preset start.

    As in the lock bench, the alignment edge sees start_error_s less the reference step, and the
    reference is stepped by reference_step_s at the next edge. Positive means the DCO edge is early."""
    first = loop.PRESET_WAIT_CYCLES + 1
    profile = np.full(cycles + first, float(temp))
    period = model.dco.period(31 - codes[0], 63 - codes[1], 32 - codes[2], temp)
    out = model.run(profile, fcw, cold=False, preset=codes, integral=integral, seeds=seeds,
                    start_error_s=start_error_s - reference_step_s, jump_cycle=first,
                    jump_ui=reference_step_s / period)
    return out["error_s"][first:]
