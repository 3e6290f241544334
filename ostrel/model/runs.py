from pathlib import Path

import numpy as np

from ostrel import dco_fit, dco_runs, dither_runs, spice, tdc_runs
from ostrel.measure import MeasurementError
from ostrel.model.dco import BANDS, FINE_MID, MEDIUM_MID, DcoFit, fit_units, node_counts
from ostrel.model.tdc import TdcFit
from ostrel.retimer_fit import RetimerDecision

REFERENCE_HZ = 250e6
TARGETS = (5.0e9, 4.0e9)
# band A separates the three nodes; the others share its node proportions
FULL_CODES = [(26, 16), (27, 16), (28, 16), (38, 16), (39, 16), (40, 16), (32, 0), (32, 32), (32, 16)]
SHORT_CODES = [(20, 16), (44, 16), (32, 0), (32, 32), (32, 16)]
SPOT_BANDS = (0, 10, 20, 31)
# every other band at the corner's temperature, the rest interpolated, to keep the bench short
HOME_BANDS = tuple(range(0, BANDS - 1, 2)) + (BANDS - 1,)
BAND_PERIODS = 1
UNIT_PERIODS = 2
SHORT_PERIODS = 1
# mid-scale of the fastest band runs about 1.4 times the all-off period at typical, and a band
# about 8 % slower hot than at the corner's own temperature; estimates must not fall short
MID_SCALE_SLACK = 1.55
HOT_SLACK = 1.12
CODE_SLACK = 1.1
REFERENCE_SPREAD = 8
FIT_TEMPS = (0.0, 100.0)
# Each edge of the line deck has 600 ps, room for about 18 ps a step. The tdc bench gives it 1 ns
# so that a slower line fails its step row rather than stopping the bench, which the fit does not need.
LINE_HIGH = 600e-12
# The first retimer window is placed from the typical corner's delays at 0 C: fref_tdc 88 ps after
# its source and ckv_c 13 ps after its own. Every corner's decision lay between -16.3 and -6.7 ps,
# and a window that misses moves towards the decision.
RETIMER_PLACING = dict(reference=88e-12, fall=13e-12)
RETIMER_CENTRE = -12e-12
RETIMER_WIDTH = 16e-12


class Bench:
    """One corner's dco fixture, started once and reused at every temperature."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        netlist = corner.netlist or spice.ROOT / "circuits/dco.sp"
        self.units = dco_fit.bank_units(dco_fit.read_netlist(netlist))
        stopped, _ = dco_runs.stopped_state(corner, self.units, self.folder)
        self.state, self.fastest, _ = dco_runs.running_state(corner, self.units, stopped, self.folder)
        self.longest = min(dco_runs.LONGEST_STEP, self.fastest / dco_runs.STEPS_PER_FASTEST)

    def periods(self, temp, name, runs, counted):
        """Periods of (tag, code, estimate) runs at temp, in one ngspice process."""
        corner = self.corner if abs(temp - self.corner.temp) < 1e-9 else spice.with_temperature(self.corner, temp)
        dco_runs.simulate(corner, self.units, self.state, self.folder, name, runs, self.longest, counted)
        level = self.corner.vdd / 2
        return {tag: 1 / dco_runs.measure_run(self.folder, tag, level, counted) for tag, _, _ in runs}

    def duty(self, tag, counted):
        time, waves = spice.read_wrdata(self.folder / f"{tag}.txt", ["ckv_b", "ckv_c"])
        return dco_fit.duty_cycle(time, waves["ckv_b"], self.corner.vdd / 2, skip=1, count=counted)


def band_runs(prefix, bands, fastest, known=None):
    """Mid-scale runs of the given bands, each period estimated from the ones before it."""
    runs = []
    for i, coarse in enumerate(bands):
        tag = f"{prefix}{coarse:02d}"
        if known is not None:
            estimate = f"{HOT_SLACK * known[coarse]:.4e}"
        elif i == 0:
            estimate = f"{MID_SCALE_SLACK * fastest:.4e}"
        elif i == 1:
            estimate = f"1.06*$p_{prefix}{bands[0]:02d}"
        else:
            estimate = f"2*$p_{prefix}{bands[i - 1]:02d} - $p_{prefix}{bands[i - 2]:02d}"
        runs.append((tag, (coarse, MEDIUM_MID, FINE_MID), estimate))
    return runs


def reference_bands(band_period):
    """Bands whose mid-scale frequency lies nearest 5 and 4 GHz, or REFERENCE_SPREAD bands
    apart when one band is nearest both (every band's mid-scale lies beyond both targets)."""
    frequency = 1 / np.asarray(band_period, dtype=float)
    if frequency.shape != (BANDS,) or not np.all(np.isfinite(frequency)):
        raise MeasurementError(f"need {BANDS} finite band periods")
    chosen = [int(np.argmin(np.abs(frequency - target))) for target in TARGETS]
    if chosen[0] == chosen[1]:
        first = chosen[0]
        chosen[1] = first + REFERENCE_SPREAD if first + REFERENCE_SPREAD < BANDS else first - REFERENCE_SPREAD
    return chosen


def unit_fit(periods, tags, codes, proportions=None):
    """Mid-scale period, node unit periods and fine unit period of one band."""
    values = [periods[tag] for tag in tags]
    if proportions is None:
        return fit_units(codes, values)
    codes = np.asarray(codes, dtype=int)
    design = np.array([[1.0, float(np.dot(proportions, node_counts(m) - node_counts(MEDIUM_MID))), f - FINE_MID]
                       for m, f in codes])
    if np.linalg.matrix_rank(design) < 3:
        raise MeasurementError("the short codes do not separate medium and fine")
    solution, *_ = np.linalg.lstsq(design, np.asarray(values), rcond=None)
    return solution[0], solution[1] * np.asarray(proportions), solution[2]


def code_runs(prefix, coarse, codes, period):
    # the codes reach 12 medium units from mid-scale, about 10 % of the period at 4 GHz
    return [(f"{prefix}_{m:02d}_{f:02d}", (coarse, m, f), f"{CODE_SLACK * period:.4e}") for m, f in codes]


def spot_code_runs(prefix, coarse, codes, home_period):
    """Code runs of a reference band away from the corner's temperature. The mid-scale run comes
    first and is the band's spot run as well, so the others take their estimate from it."""
    middle = f"{prefix}_{MEDIUM_MID:02d}_{FINE_MID:02d}"
    runs = [(middle, (coarse, MEDIUM_MID, FINE_MID), f"{HOT_SLACK * home_period:.4e}")]
    runs += [(f"{prefix}_{m:02d}_{f:02d}", (coarse, m, f), f"{CODE_SLACK}*$p_{middle}")
             for m, f in codes if (m, f) != (MEDIUM_MID, FINE_MID)]
    return middle, runs


def fit_dco(corner, folder, log=print, temps=FIT_TEMPS, bench=None):
    """The ring's fit at temps and the corner's temperature, and the reference bands. bench, when
    given, is a Bench of the same corner and folder, whose running state another run can share."""
    bench = Bench(corner, folder) if bench is None else bench
    temps = sorted({float(t) for t in temps} | {float(corner.temp)})

    # bands at the corner's temperature
    home = float(corner.temp)
    runs = band_runs("band", list(HOME_BANDS), bench.fastest)
    measured = bench.periods(home, "model_bands", runs, BAND_PERIODS)
    home_bands = np.interp(np.arange(BANDS), HOME_BANDS, [measured[f"band{c:02d}"] for c in HOME_BANDS])
    chosen = reference_bands(home_bands)
    log(f"reference bands {chosen} at {1e-9 / home_bands[chosen[0]]:.3f} and {1e-9 / home_bands[chosen[1]]:.3f} GHz")

    # a band run and a short-set run at mid-scale are the same run (one period, the capped step),
    # so a reference band's spot and short-set runs share theirs, and so do band b's at home.
    first, second = chosen
    fits = {}
    for temp in temps:
        tag = f"{temp:.0f}c"
        if temp == home:
            bands = home_bands
            full = code_runs(f"a{tag}", first, FULL_CODES, bands[first])
            short = code_runs(f"b{tag}", second, SHORT_CODES, bands[second])
            periods = bench.periods(temp, f"model_units_{tag}", full, UNIT_PERIODS)
            shared = {}
            if second in HOME_BANDS:
                shared[f"b{tag}_{MEDIUM_MID:02d}_{FINE_MID:02d}"] = measured[f"band{second:02d}"]
            periods.update(bench.periods(temp, f"model_short_{tag}", [r for r in short if r[0] not in shared],
                                         SHORT_PERIODS))
            periods.update(shared)
            mid_a, medium_a, fine_a = unit_fit(periods, [r[0] for r in full], FULL_CODES)
            if np.any(medium_a <= 0):
                raise MeasurementError(f"a medium unit does not slow the ring: {medium_a}")
            proportions = medium_a / medium_a.mean()
            duty = bench.duty(full[-1][0], UNIT_PERIODS)
        else:
            spot = sorted(set(SPOT_BANDS) - set(chosen))
            spot_runs = band_runs(f"spot{tag}_", spot, bench.fastest, known=home_bands)
            middle_a, full = spot_code_runs(f"a{tag}", first, SHORT_CODES, home_bands[first])
            middle_b, short = spot_code_runs(f"b{tag}", second, SHORT_CODES, home_bands[second])
            periods = bench.periods(temp, f"model_short_{tag}", spot_runs + full + short, SHORT_PERIODS)
            measured_at = {c: periods.pop(f"spot{tag}_{c:02d}") for c in spot}
            measured_at.update({first: periods[middle_a], second: periods[middle_b]})
            places = sorted(measured_at)
            ratio = np.array([measured_at[c] / home_bands[c] for c in places])
            bands = home_bands * np.interp(np.arange(BANDS), places, ratio)
            order = {code: k for k, code in enumerate(SHORT_CODES)}
            full.sort(key=lambda r: order[r[1][1:]])
            short.sort(key=lambda r: order[r[1][1:]])
            mid_a, medium_a, fine_a = None, None, None
            duty = bench.duty(middle_a, SHORT_PERIODS)
        fits[temp] = dict(bands=bands, periods=periods, full=full, short=short, duty=duty)
        if mid_a is not None:
            fits[temp]["a"] = (mid_a, medium_a, fine_a)

    band_period, reference, medium, fine, duty = [], [], [], [], []
    for temp in temps:
        fit = fits[temp]
        if "a" in fit:
            first_fit = fit["a"]
        else:
            first_fit = unit_fit(fit["periods"], [r[0] for r in fit["full"]], SHORT_CODES, proportions)
        second_fit = unit_fit(fit["periods"], [r[0] for r in fit["short"]], SHORT_CODES, proportions)
        bands = fit["bands"].copy()
        # the unit runs measure the reference bands over more periods
        bands[chosen[0]], bands[chosen[1]] = first_fit[0], second_fit[0]
        band_period.append(bands)
        reference.append([first_fit[0], second_fit[0]])
        medium.append([first_fit[1], second_fit[1]])
        fine.append([first_fit[2], second_fit[2]])
        duty.append(fit["duty"])
    return DcoFit(temps, band_period, reference, medium, fine, duty), chosen


def fit_tdc(corner, folder, temps=FIT_TEMPS, home_line=None):
    """The TDC's decision delays and the SAFF clock dither's level delays at each of temps and
    the corner's own temperature, from the tdc bench's line deck and the dither bench's deck.
    home_line, when given, is the tap crossing times and ckv_b crossings by sense of a line
    transient at the corner's temperature, which then takes the place of its line deck."""
    folder = Path(folder)
    lines, clock = {}, {}
    for temp in sorted({float(t) for t in temps} | {float(corner.temp)}):
        here = corner if temp == float(corner.temp) else spice.with_temperature(corner, temp)
        tag = f"{temp:g}c"
        if home_line is not None and temp == float(corner.temp):
            edges, starts = home_line
        else:
            edges, starts, _ = tdc_runs.line_edges(here, folder / f"line_{tag}", LINE_HIGH)
        lines[temp] = TdcFit.from_tap_times(edges, starts)
        clock[temp] = dither_runs.measure_level_delays(here, folder / f"dither_{tag}")
    return TdcFit.over_temperature(lines, clock)


def measure_retimer(corner, folder, temps=FIT_TEMPS, fcw=tdc_runs.RETIMER_FCW[0]):
    """The retimer's decision after the level-0 SAFF clock edge at fcw, every dither stage at level
    0, at each of temps and the corner's own temperature, from the tdc bench's retimer deck with
    the SAFF clock inputs in place of the tdc. Each window lies around the decision before it and
    is placed from the SAFF clock delay that the run before measured."""
    folder = Path(folder)
    placing, centre = dict(RETIMER_PLACING), RETIMER_CENTRE
    found = {}
    for temp in sorted({float(t) for t in temps} | {float(corner.temp)}):
        here = corner if temp == float(corner.temp) else spice.with_temperature(corner, temp)
        run = tdc_runs.find_decision(here, folder / f"retimer_{temp:g}c", fcw, 0, placing, centre, RETIMER_WIDTH,
                                     line=False)
        found[temp] = run["setup"]
        placing["reference"], centre = run["delay"], run["setup"]
    return RetimerDecision(list(found), list(found.values()))
