import re
from dataclasses import replace

import numpy as np

from ostrel import spice, tdc_fit, tdc_runs
from ostrel.measure import MeasurementError, crossings
from ostrel.model.dco import BANDS, DcoFit
from ostrel.model.runs import FULL_CODES, SHORT_CODES, SHORT_PERIODS, UNIT_PERIODS, Bench, code_runs, unit_fit
from ostrel.model.tdc import TdcFit

SAFFS = tdc_fit.TAPS - 1
SHOW_ROW = re.compile(r"^\s*(device|delvtrand)\s+(.*)$")


def seeded(corner, seed):
    """The corner with every device's threshold drawn from seed, sigvt over the root of its fins."""
    return replace(corner, mismatch=corner.sigvt, seed=int(seed))


def seed_dco(corner, folder, nominal, chosen):
    """The ring at the corner's temperature with this corner's mismatch: the unit fits of the two
    reference bands measured again, every other band scaled as its nearer reference band moved.
    Returns the DcoFit and the duty cycle at the 5 GHz reference band's mid-scale."""
    bench = Bench(corner, folder)
    temp = float(corner.temp)
    bands = np.array([np.interp(temp, nominal.temps, nominal.band_period[:, c]) for c in range(BANDS)])
    first, second = chosen
    full = code_runs("a", first, FULL_CODES, bands[first])
    short = code_runs("b", second, SHORT_CODES, bands[second])
    periods = bench.periods(temp, "units", full, UNIT_PERIODS)
    periods.update(bench.periods(temp, "short", short, SHORT_PERIODS))
    mid_a, medium_a, fine_a = unit_fit(periods, [r[0] for r in full], FULL_CODES)
    if np.any(medium_a <= 0):
        raise MeasurementError(f"a medium unit does not slow the ring: {medium_a}")
    mid_b, medium_b, fine_b = unit_fit(periods, [r[0] for r in short], SHORT_CODES, medium_a / medium_a.mean())
    duty = bench.duty(full[-1][0], UNIT_PERIODS)

    # bands between and beyond the reference bands move as the nearer one did
    scale = np.interp(np.arange(BANDS), sorted(chosen),
                      [mid / bands[c] for c, mid in sorted(zip(chosen, (mid_a, mid_b)))])
    fit = DcoFit([temp], [bands * scale], [[mid_a, mid_b]], [[medium_a, medium_b]], [[fine_a, fine_b]], [duty])
    return fit, duty


def read_shown(text, name):
    """Values of one instance parameter from ngspice's show tables, by device name."""
    values, devices = {}, None
    for line in text.splitlines():
        found = SHOW_ROW.match(line)
        if not found:
            continue
        words = found.group(2).split()
        if found.group(1) == "device":
            devices = words
        elif devices is not None:
            if len(words) != len(devices):
                raise MeasurementError(f"a {name} row holds {len(words)} values for {len(devices)} devices")
            values.update(zip(devices, (float(w) for w in words)))
            devices = None
    return values


def pair_offsets(shown, saffs=SAFFS):
    """Each SAFF's input offset in V: the threshold shift of the db input device less that of
    the d input device, so a positive offset makes the SAFF need d above db to read high."""
    offsets = np.zeros(saffs)
    for k in range(saffs):
        names = [f"n.xtdc.xsaff{k}.nind", f"n.xtdc.xsaff{k}.nindb"]
        missing = [n for n in names if n not in shown]
        if missing:
            raise MeasurementError(f"no threshold shift shown for {', '.join(missing)}")
        offsets[k] = shown[names[1]] - shown[names[0]]
    return offsets


def crossing_slopes(time, taps, times, level):
    """Slope in V/s of each tap where it crosses level at the given times."""
    slopes = np.zeros(len(times))
    for k, (wave, at) in enumerate(zip(taps, times)):
        i = int(np.searchsorted(time, at))
        if not 1 <= i < time.size:
            raise MeasurementError(f"tap {k} crosses at {at:g} s, outside the run")
        low, high = max(i - 2, 0), min(i + 2, time.size - 1)
        slopes[k] = (wave[high] - wave[low]) / (time[high] - time[low])
    return slopes


def offset_delays(offsets, slopes_k, slopes_next):
    """Shift in s of each SAFF's decision for one ckv_b edge, to first order: the SAFF decides
    where tap k less tap k+1 reaches its offset, and the two taps move apart at the sum of
    their slopes' magnitudes, later when tap k rises and the offset is positive."""
    offsets = np.asarray(offsets, dtype=float)
    slopes_k = np.asarray(slopes_k, dtype=float)
    slopes_next = np.asarray(slopes_next, dtype=float)
    if not (offsets.shape == slopes_k.shape == slopes_next.shape):
        raise MeasurementError("need one offset and two slopes for each SAFF")
    if np.any(np.sign(slopes_k) * np.sign(slopes_next) >= 0):
        raise MeasurementError("each SAFF's two taps must move in opposite senses")
    return offsets / (slopes_k - slopes_next)


def seed_tdc(corner, folder, clock):
    """Decision delays of the line with this corner's mismatch, each SAFF's first-order offset
    added, and the SAFF clock dither's levels given."""
    deck = tdc_runs.line_deck(corner)
    names = " ".join(f"n.xtdc.xsaff{k}.nind n.xtdc.xsaff{k}.nindb" for k in range(SAFFS))
    deck = deck.replace("run\n", f"run\nshow {names} : delvtrand\n", 1)
    text = spice.run(deck, folder, "line")
    offsets = pair_offsets(read_shown(text, "delvtrand"))

    taps = ["ckv_b", "fref_tdc"] + tdc_runs.TAPS
    time, waves = spice.read_wrdata(folder / "line.dat", taps)
    spice.check_span(time, tdc_runs.LINE_STOP)
    middle = corner.vdd / 2
    line = [waves[t] for t in tdc_runs.TAPS]
    edges, starts, shifts = {}, {}, {}
    for sense in tdc_fit.SENSES:
        start = crossings(time, waves["ckv_b"], middle, sense)
        if start.size != 1:
            raise MeasurementError(f"ckv_b has {start.size} {sense} edges, not one")
        starts[sense] = start[0]
        edges[sense] = tdc_fit.tap_edge_times(time, line, start[0], sense, middle)
        slopes = crossing_slopes(time, line, edges[sense], middle)
        shifts[sense] = offset_delays(offsets, slopes[:SAFFS], slopes[1:SAFFS + 1])
    fit = TdcFit.from_tap_times(edges, starts)
    return TdcFit(fit.rise + shifts["rise"], fit.fall + shifts["fall"], clock=clock), offsets, shifts
