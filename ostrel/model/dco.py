from dataclasses import dataclass

import numpy as np
from numba import njit

from ostrel.dco_fit import COARSE_BITS, MEDIUM_UNITS

BANDS = 2**COARSE_BITS
NODES = 3
MEDIUM_MID = 32
FINE_MID = 16


class FitError(ValueError):
    pass


def node_counts(medium):
    """Connected medium units on nodes a, b and c, with unit i on node i mod 3."""
    medium = int(medium)
    if not 0 <= medium <= MEDIUM_UNITS:
        raise FitError(f"medium code {medium} out of range")
    return np.array([(medium + 2) // 3, (medium + 1) // 3, medium // 3], dtype=float)


@dataclass
class DcoFit:
    """Period model at each fitted temperature, in connected units.

    band_period holds the period of every coarse code with medium and fine at mid-scale
    (32 and 16 connected). medium_unit and fine_unit hold the period added by one unit,
    fitted in two reference bands whose mid-scale periods are reference_period; between
    bands the unit periods are linear in the band period."""
    temps: np.ndarray
    band_period: np.ndarray
    reference_period: np.ndarray
    medium_unit: np.ndarray
    fine_unit: np.ndarray
    duty: np.ndarray

    def __post_init__(self):
        self.temps = np.asarray(self.temps, dtype=float)
        count = self.temps.size
        shapes = dict(band_period=(count, BANDS), reference_period=(count, 2), medium_unit=(count, 2, NODES),
                      fine_unit=(count, 2), duty=(count,))
        for name, shape in shapes.items():
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != shape:
                raise FitError(f"{name} has shape {value.shape}, not {shape}")
            if not np.all(np.isfinite(value)):
                raise FitError(f"{name} holds a value that is not finite")
            setattr(self, name, value)
        if count == 0 or np.any(np.diff(self.temps) <= 0):
            raise FitError("fit temperatures must rise")
        if np.any(self.band_period <= 0) or np.any(self.medium_unit <= 0) or np.any(self.fine_unit <= 0):
            raise FitError("periods and unit steps must be positive")
        if np.any(np.abs(np.diff(self.reference_period, axis=1)) < 1e-15):
            raise FitError("the two reference bands must differ in period")
        if np.any((self.duty <= 0.2) | (self.duty >= 0.8)):
            raise FitError("duty cycle outside 20 to 80 %")

    def arrays(self):
        return self.temps, self.band_period, self.reference_period, self.medium_unit, self.fine_unit, self.duty

    def period(self, coarse, medium, fine, temp):
        parameters = at_temperature(*self.arrays(), float(temp))
        return unit_period(*parameters[:4], int(coarse), int(medium), int(fine))

    def frequency(self, coarse, medium, fine, temp):
        return 1 / self.period(coarse, medium, fine, temp)

    def duty_at(self, temp):
        return float(np.interp(temp, self.temps, self.duty))


@njit(cache=False)
def _interp(temps, values, temp):
    if temps.size == 1 or temp <= temps[0]:
        if temps.size == 1:
            return values[0]
        share = (temp - temps[0]) / (temps[1] - temps[0])
        return values[0] + share * (values[1] - values[0])
    for i in range(temps.size - 1):
        if temp <= temps[i + 1]:
            share = (temp - temps[i]) / (temps[i + 1] - temps[i])
            return values[i] + share * (values[i + 1] - values[i])
    last = temps.size - 1
    share = (temp - temps[last - 1]) / (temps[last] - temps[last - 1])
    return values[last - 1] + share * (values[last] - values[last - 1])


@njit(cache=False)
def at_temperature(temps, band_period, reference_period, medium_unit, fine_unit, duty, temp):
    """Fit parameters at temp, linear between the fitted temperatures."""
    band = np.empty(band_period.shape[1])
    for c in range(band.size):
        band[c] = _interp(temps, band_period[:, c], temp)
    reference = np.empty(2)
    fine = np.empty(2)
    medium = np.empty((2, medium_unit.shape[2]))
    for r in range(2):
        reference[r] = _interp(temps, reference_period[:, r], temp)
        fine[r] = _interp(temps, fine_unit[:, r], temp)
        for n in range(medium.shape[1]):
            medium[r, n] = _interp(temps, medium_unit[:, r, n], temp)
    return band, reference, medium, fine, _interp(temps, duty, temp)


@njit(cache=False)
def unit_period(band, reference, medium, fine, coarse_units, medium_units, fine_units):
    """DCO period for connected-unit codes, linear in switched capacitance."""
    base = band[coarse_units]
    share = (base - reference[0]) / (reference[1] - reference[0])
    period = base + (fine_units - 16) * (fine[0] + share * (fine[1] - fine[0]))
    counts = ((medium_units + 2) // 3, (medium_units + 1) // 3, medium_units // 3)
    mids = (34 // 3, 33 // 3, 32 // 3)
    for n in range(3):
        step = medium[0, n] + share * (medium[1, n] - medium[0, n])
        period += (counts[n] - mids[n]) * step
    return period


@njit(cache=False)
def logic_period(band, reference, medium, fine, coarse, medium_code, fine_code):
    """Period for the logic's codes, which rise with frequency."""
    return unit_period(band, reference, medium, fine, 31 - coarse, 63 - medium_code, 32 - fine_code)


def fit_units(codes, periods):
    """Mid-scale period, medium unit period on each node and fine unit period of one band.

    codes are (medium, fine) in connected units; a least-squares fit of the period on the
    units connected on each node and on the fine units."""
    codes = np.asarray(codes, dtype=int)
    periods = np.asarray(periods, dtype=float)
    if codes.ndim != 2 or codes.shape[1] != 2 or periods.shape != (codes.shape[0],):
        raise FitError("need one period for every (medium, fine) code")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise FitError("periods must be positive numbers")
    design = np.array([[1.0, *(node_counts(m) - node_counts(MEDIUM_MID)), f - FINE_MID] for m, f in codes])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise FitError("the codes do not separate the three nodes and the fine bank")
    solution, *_ = np.linalg.lstsq(design, periods, rcond=None)
    return solution[0], solution[1:4], solution[4]


def local_fit(coarse, medium, fine, above_hz, below_hz, medium_hz, duty, temp):
    """A fit at one temperature that holds near one code, from the frequencies of the fine codes
    fine and fine + 1 and the step of one more medium unit (codes in connected units).

    Every medium unit takes the measured step and every other band is a placeholder, so it
    serves a run that stays near these codes, such as a phase step from a preset start."""
    values = np.array([above_hz, below_hz, medium_hz], dtype=float)
    if not np.all(np.isfinite(values)) or not above_hz > below_hz > 0 or not 0 < medium_hz < above_hz:
        raise FitError("need frequencies above > below > 0 and a medium step below them")
    fine_unit = 1 / below_hz - 1 / above_hz
    at_mid = 1 / above_hz - (int(fine) - FINE_MID) * fine_unit
    medium_unit = 1 / (1 / at_mid - medium_hz) - at_mid
    base = at_mid - float(np.sum((node_counts(medium) - node_counts(MEDIUM_MID)) * medium_unit))
    # placeholder bands 5 % apart, geometric so that every band stays positive at high coarse codes
    bands = base * 1.05 ** (np.arange(BANDS) - int(coarse))
    return DcoFit(temps=[float(temp)], band_period=[bands], reference_period=[[base, 1.05 * base]],
                  medium_unit=[[[medium_unit] * NODES] * 2], fine_unit=[[fine_unit, fine_unit]],
                  duty=[float(duty)])
