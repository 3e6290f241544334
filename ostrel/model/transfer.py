from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize_scalar

from ostrel import loop as linear
from ostrel.model import loop
from ostrel.model.figures import SEED_OFFSET, ModelError, gain_ratio

FCWS = (16, 20)
TEMPERATURES = (0.0, 100.0)
DESIGN_BANDWIDTH_MHZ = 5.0
# base grid of tones, then points added around the peak and the -3 dB crossing
LOWEST_HZ = 0.3e6
HIGHEST_HZ = 60e6
BASE_POINTS = 16
PEAK_POINTS = 8
CROSSING_POINTS = 6
# Every tone of a run plays at once, so that each reads the loop at the same gain estimate,
# which wanders by a few % with the SAFF clock dither. Tones lie on multiples of the block's bin
# (61 kHz), so that every block holds whole periods of each and the blocks give the scatter.
BLOCK_CYCLES = 4096
BLOCKS = 256
LEAD_CYCLES = 2048
# The gain LMS steps to its held rate after 16,384 tracking cycles and has settled to its wander
# from 40 % seeds by 65,536.
NORMALISE_CYCLES = 65536
# Rms of the sum of the tones in mean TDC steps of the fitted line. At 2 steps the sum's peaks
# passed a quarter UI at slow and FCW 20, and the loop lost lock.
AMPLITUDE_STEPS = 1.0
CREST_PASSES = 100
CREST_CLIP = 1.7
FIT_DELAYS = (1, 2, 3, 4)
FIT_GAIN_RANGE = (0.2, 5.0)
PEAK_FIT_POINTS = 5


@dataclass
class Transfer:
    """Closed-loop transfer from reference phase to DCO phase, measured edge by edge.

    frequencies_hz and response hold the measured points (complex H, rising frequency), and
    response_error the standard error of each point from its blocks. The loop_ fields are those
    of the sampled loop L(z) at the fitted gain ratio and delay, and the differences are measured
    less L(z)."""
    fcw: int
    temperature: float
    amplitude_s: float
    frequencies_hz: np.ndarray
    response: np.ndarray
    response_error: np.ndarray
    bandwidth_mhz: float
    peaking_db: float
    peak_mhz: float
    fit_gain: float
    fit_delay: int
    fit_residual: float
    loop_bandwidth_mhz: float
    loop_peaking_db: float
    loop_phase_margin_deg: float
    estimate_ratio: float
    losses: int
    cycles: int
    bandwidth_difference_mhz: float = field(init=False)
    peaking_difference_db: float = field(init=False)

    def __post_init__(self):
        self.bandwidth_difference_mhz = self.bandwidth_mhz - self.loop_bandwidth_mhz
        self.peaking_difference_db = self.peaking_db - self.loop_peaking_db


def checked_points(frequencies_hz, response):
    frequencies = np.asarray(frequencies_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size < 3 or response.shape != frequencies.shape:
        raise ModelError("need one complex response for each of three or more frequencies")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(response))):
        raise ModelError("frequencies and responses must be finite")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ModelError("frequencies must be positive and rise")
    if np.any(response == 0):
        raise ModelError("a response of zero has no level in dB")
    return frequencies, response


def level_db(response):
    return 20 * np.log10(np.abs(response))


def bandwidth_hz(frequencies_hz, response):
    """Highest frequency where |H| falls through -3 dB, linear in dB over log frequency between
    the two points either side."""
    frequencies, response = checked_points(frequencies_hz, response)
    levels = level_db(response) + 3
    if levels[0] <= 0:
        raise ModelError(f"|H| lies below -3 dB at the lowest point, {frequencies[0] / 1e6:.3g} MHz")
    falls = np.nonzero((levels[:-1] > 0) & (levels[1:] <= 0))[0]
    if falls.size == 0:
        raise ModelError(f"|H| stays above -3 dB up to the highest point, {frequencies[-1] / 1e6:.3g} MHz")
    i = falls[-1]
    share = levels[i] / (levels[i] - levels[i + 1])
    return float(np.exp(np.log(frequencies[i]) + share * np.log(frequencies[i + 1] / frequencies[i])))


def peak(frequencies_hz, response):
    """Largest |H| in dB and its frequency in Hz, 0 dB being the gain at low frequency.

    A quadratic in log frequency is fitted by least squares to the PEAK_FIT_POINTS points nearest
    the highest one, which reads between the points and averages their scatter. Where the
    vertex falls outside those points the highest point is taken."""
    frequencies, response = checked_points(frequencies_hz, response)
    levels = level_db(response)
    top = int(np.argmax(levels))
    if top == 0 or top == levels.size - 1:
        return float(levels[top]), float(frequencies[top])
    half = PEAK_FIT_POINTS // 2
    low = max(0, min(top - half, levels.size - PEAK_FIT_POINTS))
    near = slice(low, low + PEAK_FIT_POINTS)
    x = np.log(frequencies[near])
    curve = np.polyfit(x - x.mean(), levels[near], 2)
    if curve[0] >= 0:
        return float(levels[top]), float(frequencies[top])
    vertex = -curve[1] / (2 * curve[0])
    if not x[0] - x.mean() <= vertex <= x[-1] - x.mean():
        return float(levels[top]), float(frequencies[top])
    return float(np.polyval(curve, vertex)), float(np.exp(vertex + x.mean()))


def fit_loop(frequencies_hz, response, delays=FIT_DELAYS, alpha=loop.ALPHA, rho=loop.RHO):
    """Gain ratio and delay of the sampled loop L(z) nearest the measured points.

    For each delay the gain ratio minimises the rms complex difference; the delay with the
    least difference is taken. Returns the gain ratio, the delay and the rms difference."""
    frequencies, response = checked_points(frequencies_hz, response)
    if np.any(frequencies >= linear.REFERENCE_HZ / 2):
        raise ModelError("frequencies must lie below half the reference frequency")
    best = None
    for delay in delays:
        def miss(log_gain):
            gain = float(np.exp(log_gain))
            # an unstable loop has no closed-loop response to compare
            if not linear.stable(alpha, rho, delay, gain):
                return 1e3
            modelled = linear.closed_loop(frequencies, alpha, rho, delay, gain)
            return float(np.sqrt(np.mean(np.abs(response - modelled) ** 2)))
        found = minimize_scalar(miss, bounds=np.log(FIT_GAIN_RANGE), method="bounded", options={"xatol": 1e-5})
        if best is None or found.fun < best[2]:
            best = (float(np.exp(found.x)), int(delay), float(found.fun))
    gain, delay, residual = best
    if residual >= 1e3 or not FIT_GAIN_RANGE[0] * 1.001 < gain < FIT_GAIN_RANGE[1] / 1.001:
        raise ModelError(f"no stable sampled loop with a gain ratio from {FIT_GAIN_RANGE[0]} to "
                         f"{FIT_GAIN_RANGE[1]} fits the measured transfer")
    return gain, delay, residual


def tone_frequencies(frequencies_hz):
    """Frequencies moved to the nearest multiple of the block's bin, without repeats."""
    bin_hz = linear.REFERENCE_HZ / BLOCK_CYCLES
    bins = np.unique(np.maximum(np.round(np.asarray(frequencies_hz, dtype=float) / bin_hz), 1))
    if bins[-1] >= BLOCK_CYCLES // 2:
        raise ModelError("tones must lie below half the reference frequency")
    return bins * bin_hz


def tone_bins(frequencies_hz):
    bins = np.round(np.asarray(frequencies_hz, dtype=float) / linear.REFERENCE_HZ * BLOCK_CYCLES).astype(int)
    if bins.ndim != 1 or bins.size == 0 or np.any(bins < 1) or np.any(bins >= BLOCK_CYCLES // 2):
        raise ModelError("need one or more tones above 0 and below half the reference frequency")
    if np.unique(bins).size != bins.size:
        raise ModelError("two tones fall on the same bin")
    return bins


def tone_phases(bins):
    """Phases that keep the crest factor of the sum low: Schroeder's, then clipping the sum and
    taking the phases of the clipped sum at the tones, keeping the lowest crest seen. On the base
    grid this takes the crest factor from 3.6 to 3.1."""
    phases = -np.pi * np.arange(bins.size) * (np.arange(bins.size) + 1) / bins.size
    spectrum = np.zeros(BLOCK_CYCLES // 2 + 1, dtype=complex)
    best = (np.inf, phases)
    for _ in range(CREST_PASSES):
        spectrum[bins] = np.exp(1j * phases)
        wave = np.fft.irfft(spectrum, BLOCK_CYCLES)
        rms = np.sqrt(np.mean(wave**2))
        crest = np.abs(wave).max() / rms
        if crest < best[0]:
            best = (crest, phases)
        phases = np.angle(np.fft.rfft(np.clip(wave, -CREST_CLIP * rms, CREST_CLIP * rms))[bins])
    return best[1]


def tones(frequencies_hz, amplitude_s, start, blocks=BLOCKS):
    """Reference delay of every cycle: none up to start, then the tones at equal amplitudes for
    LEAD_CYCLES and the blocks, their sum repeating every block with an rms of amplitude_s."""
    bins = tone_bins(frequencies_hz)
    spectrum = np.zeros(BLOCK_CYCLES // 2 + 1, dtype=complex)
    spectrum[bins] = np.exp(1j * tone_phases(bins))
    wave = np.fft.irfft(spectrum, BLOCK_CYCLES)
    wave *= amplitude_s / np.sqrt(np.mean(wave**2))
    return np.concatenate([np.zeros(start), np.resize(wave, LEAD_CYCLES + blocks * BLOCK_CYCLES)])


def read_tones(error_s, modulation, frequencies_hz, blocks=BLOCKS):
    """Complex H = 1 - E/X at each tone in each block of the last blocks, their mean and its
    standard error."""
    error_s = np.asarray(error_s, dtype=float)
    modulation = np.asarray(modulation, dtype=float)
    span = blocks * BLOCK_CYCLES
    if blocks < 2 or error_s.ndim != 1 or error_s.size < span or modulation.shape != error_s.shape:
        raise ModelError(f"need two or more blocks and {span} cycles of error and modulation to read the tones")
    if not (np.all(np.isfinite(error_s[-span:])) and np.all(np.isfinite(modulation[-span:]))):
        raise ModelError("the error and the modulation must be finite")
    bins = tone_bins(frequencies_hz)
    reference = np.fft.rfft(modulation[-span:].reshape(blocks, BLOCK_CYCLES), axis=1)[:, bins]
    error = np.fft.rfft(error_s[-span:].reshape(blocks, BLOCK_CYCLES), axis=1)[:, bins]
    if np.any(np.abs(reference) < 1e-3 * np.abs(reference).max()):
        raise ModelError("a tone is missing from the modulation")
    each = 1 - error / reference
    spread = np.sqrt(np.var(each.real, axis=0, ddof=1) + np.var(each.imag, axis=0, ddof=1))
    return each.mean(axis=0), spread / np.sqrt(blocks)


def base_grid():
    return tone_frequencies(np.geomspace(LOWEST_HZ, HIGHEST_HZ, BASE_POINTS))


def added_points(frequencies_hz, response):
    """Points spread between the neighbours of the highest point and inside the bracket of the
    last -3 dB crossing."""
    frequencies, response = checked_points(frequencies_hz, response)
    levels = level_db(response)
    top = int(np.argmax(levels))
    low, high = frequencies[max(top - 1, 0)], frequencies[min(top + 1, frequencies.size - 1)]
    extra = [np.geomspace(low, high, PEAK_POINTS + 2)[1:-1]]
    falls = np.nonzero((levels[:-1] > -3) & (levels[1:] <= -3))[0]
    if falls.size:
        i = falls[-1]
        extra.append(np.geomspace(frequencies[i], frequencies[i + 1], CROSSING_POINTS + 2)[1:-1])
    added = tone_frequencies(np.concatenate(extra))
    return added[~np.isin(added, frequencies)]


def transfer_run(model, fcw, temperature, offset, frequencies_hz, amplitude_s, blocks, controller, options):
    """One preset start at the codes band search leaves, every seed offset from the truth there,
    a hold for the normaliser, then the tones. Returns the points and their standard errors, the
    gain ratio that the loop ran with over the tones, the losses of lock and the cycles run."""
    codes = model.search_codes(fcw, temperature)
    period, gain, _ = model.truth(codes, temperature)
    seeds = (period * (1 + offset[0]), gain * (1 + offset[1]), model.node_ratios(codes, temperature) * (1 + offset[2]))
    modulation = tones(frequencies_hz, amplitude_s, NORMALISE_CYCLES, blocks)
    out = model.run(np.full(modulation.size, float(temperature)), fcw, cold=False, preset=codes, seeds=seeds,
                    options=options, controller=controller, reference_s=modulation)
    playing = slice(NORMALISE_CYCLES, None)
    if not (np.all(out["states"][playing] == loop.TRACK) and np.all(out["locked"][playing])):
        raise ModelError(f"the loop was out of lock during the tones at fcw {fcw}, {temperature:g} C")
    response, spread = read_tones(out["error_s"], modulation, frequencies_hz, blocks)
    held = np.round(out["codes"][playing].mean(axis=0)).astype(int)
    true_period, true_gain, _ = model.truth(held, temperature)
    estimates = out["estimates"][playing]
    ratio = gain_ratio(true_gain, estimates[:, loop.GAIN_COLUMN].mean(), true_period,
                       estimates[:, loop.PERIOD_COLUMN].mean())
    return response, spread, float(ratio), int(out["results"][loop.LOSSES]), modulation.size


def measure_transfer(model, fcw, temperature, offset=SEED_OFFSET, amplitude_steps=AMPLITUDE_STEPS, blocks=BLOCKS,
                     controller="logic", options=loop.ALL_TERMS):
    """The loop's transfer at one control word and temperature from tones on the reference after
    normalisation from seeds offset from the truth, its bandwidth and peaking, and the sampled
    loop fitted to it. offset is one relative offset for every seed, or one each for the period,
    gain and ratio seeds.

    A second run plays points around the peak and the -3 dB crossing of the first. Both runs
    start alike, so the second repeats the first's normalisation exactly."""
    offset = np.broadcast_to(np.asarray(offset, dtype=float), (3,)) if np.size(offset) in (1, 3) else None
    if offset is None or not np.all((offset > -1) & (offset < 1)):
        raise ModelError("need one seed offset, or one each for the period, gain and ratio seeds, above -1 and "
                         "below 1")
    if not amplitude_steps > 0:
        raise ModelError(f"tone amplitude {amplitude_steps} steps is not positive")
    amplitude_s = amplitude_steps * model.tdc_at(temperature).mean_step
    frequencies = base_grid()
    response, spread, ratio, losses, cycles = transfer_run(model, fcw, temperature, offset, frequencies,
                                                           amplitude_s, blocks, controller, options)
    added = added_points(frequencies, response)
    if added.size:
        more, more_spread, more_ratio, more_losses, more_cycles = transfer_run(
            model, fcw, temperature, offset, added, amplitude_s, blocks, controller, options)
        order = np.argsort(np.concatenate([frequencies, added]))
        frequencies = np.concatenate([frequencies, added])[order]
        response = np.concatenate([response, more])[order]
        spread = np.concatenate([spread, more_spread])[order]
        ratio = (ratio + more_ratio) / 2
        losses += more_losses
        cycles += more_cycles

    peaking, peak_hz = peak(frequencies, response)
    gain, delay, residual = fit_loop(frequencies, response)
    return Transfer(fcw=int(fcw), temperature=float(temperature), amplitude_s=amplitude_s,
                    frequencies_hz=frequencies, response=response, response_error=spread,
                    bandwidth_mhz=bandwidth_hz(frequencies, response) / 1e6, peaking_db=peaking,
                    peak_mhz=peak_hz / 1e6, fit_gain=gain, fit_delay=delay, fit_residual=residual,
                    loop_bandwidth_mhz=linear.bandwidth_hz(loop.ALPHA, loop.RHO, delay, gain) / 1e6,
                    loop_peaking_db=linear.peaking_db(loop.ALPHA, loop.RHO, delay, gain),
                    loop_phase_margin_deg=linear.phase_margin_deg(loop.ALPHA, loop.RHO, delay, gain),
                    estimate_ratio=ratio, losses=losses, cycles=cycles)


def case_name(transfer):
    return f"{transfer.fcw}_{transfer.temperature:g}c"


def summary(transfers):
    """Figures of each case and the worst over the cases.

    bandwidth_mhz is the case furthest from the design bandwidth, so that it is the one nearest
    a limit either way, and the least and greatest are given beside it. phase_margin_deg is the
    least of the sampled loops fitted to the cases."""
    transfers = list(transfers)
    if not transfers or not all(isinstance(t, Transfer) for t in transfers):
        raise ModelError("need one or more measured transfers")
    names = [case_name(t) for t in transfers]
    if len(set(names)) != len(names):
        raise ModelError(f"cases repeat: {names}")
    figures = {}
    for name, t in zip(names, transfers):
        figures.update({
            f"transfer_bandwidth_mhz_{name}": t.bandwidth_mhz,
            f"transfer_peaking_db_{name}": t.peaking_db,
            f"transfer_peak_mhz_{name}": t.peak_mhz,
            f"loop_fit_gain_{name}": t.fit_gain,
            f"loop_fit_delay_{name}": t.fit_delay,
            f"loop_fit_rms_{name}": t.fit_residual,
            f"loop_bandwidth_mhz_{name}": t.loop_bandwidth_mhz,
            f"loop_peaking_db_{name}": t.loop_peaking_db,
            f"loop_phase_margin_deg_{name}": t.loop_phase_margin_deg,
            f"bandwidth_difference_mhz_{name}": t.bandwidth_difference_mhz,
            f"peaking_difference_db_{name}": t.peaking_difference_db,
            f"transfer_estimate_ratio_{name}": t.estimate_ratio,
            f"transfer_points_{name}": t.frequencies_hz.size,
            f"transfer_largest_error_{name}": float(t.response_error.max()),
        })
    furthest = max(transfers, key=lambda t: abs(t.bandwidth_mhz - DESIGN_BANDWIDTH_MHZ))
    highest = max(transfers, key=lambda t: t.peaking_db)
    figures.update(
        bandwidth_mhz=furthest.bandwidth_mhz,
        bandwidth_least_mhz=min(t.bandwidth_mhz for t in transfers),
        bandwidth_greatest_mhz=max(t.bandwidth_mhz for t in transfers),
        peaking_db=highest.peaking_db,
        phase_margin_deg=min(t.loop_phase_margin_deg for t in transfers),
        loop_bandwidth_mhz=furthest.loop_bandwidth_mhz,
        loop_peaking_db=highest.loop_peaking_db,
        bandwidth_difference_mhz=furthest.bandwidth_difference_mhz,
        peaking_difference_db=highest.peaking_difference_db,
        loop_fit_delay_least=min(t.fit_delay for t in transfers),
        loop_fit_delay_greatest=max(t.fit_delay for t in transfers),
        loop_fit_rms=max(t.fit_residual for t in transfers),
        transfer_lock_losses=sum(t.losses for t in transfers),
    )
    return figures


def transfer_cases(model, offset=SEED_OFFSET, fcws=FCWS, temperatures=TEMPERATURES, **options):
    """The measured transfer at every control word and temperature; the figures of summary, the
    transfers, and a message for each case that could not be measured."""
    transfers, failures = [], []
    for fcw in fcws:
        for temperature in temperatures:
            try:
                transfers.append(measure_transfer(model, fcw, temperature, offset, **options))
            except (ModelError, ValueError) as exc:
                failures.append(f"no transfer at fcw {fcw}, {temperature:g} C: {exc}")
    figures = summary(transfers) if transfers and not failures else {}
    return figures, transfers, failures
