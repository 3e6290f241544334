import math
from dataclasses import dataclass

import numpy as np

REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 125e6
GRID_POINTS = 2000


class NoiseError(ValueError):
    pass


def _positive(value, name, zero=True):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} must be a number, not {value!r}") from None
    if not np.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise NoiseError(f"{name} must be finite and {'not negative' if zero else 'positive'}, not {value}")
    return value


@dataclass
class ModelNoise:
    """Seeded noise of the ring and the TDC in the edge model.

    thermal_hz and flicker_hz2 are the ring's phase noise as L(f) = thermal_hz / f^2 +
    flicker_hz2 / f^3 (linear, single sideband), estimated from its ISF and .noise. tdc_rms_s is
    the TDC's own noise referred to its input, white from edge to edge."""
    thermal_hz: float
    flicker_hz2: float
    tdc_rms_s: float
    seed: int = 1

    def __post_init__(self):
        self.thermal_hz = _positive(self.thermal_hz, "thermal_hz")
        self.flicker_hz2 = _positive(self.flicker_hz2, "flicker_hz2")
        self.tdc_rms_s = _positive(self.tdc_rms_s, "tdc_rms_s")
        if isinstance(self.seed, bool) or not isinstance(self.seed, (int, np.integer)) or self.seed < 0:
            raise NoiseError(f"the seed must be a whole number, not {self.seed!r}")

    def phase_noise(self, f):
        f = np.asarray(f, dtype=float)
        return self.thermal_hz / f**2 + self.flicker_hz2 / f**3

    def draw(self, cycles, seed=None):
        """Ring phase in UI gained over each reference period, and the TDC's noise in s at each edge."""
        if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
            raise NoiseError(f"need a whole number of cycles, not {cycles!r}")
        rng = np.random.default_rng(self.seed if seed is None else seed)
        increments = thermal_increments(self.thermal_hz, cycles, rng)
        increments += flicker_increments(self.flicker_hz2, cycles, rng)
        return increments, rng.normal(0.0, self.tdc_rms_s, cycles)


def thermal_increments(thermal_hz, cycles, rng):
    """A random walk of phase: L(f) = c / f^2 is a phase diffusion of c (2 pi)^2 rad^2 a second,
    so each reference period adds c T UI^2."""
    return rng.normal(0.0, math.sqrt(thermal_hz * REFERENCE_PERIOD), cycles)


def flicker_increments(flicker_hz2, cycles, rng):
    """Phase increments whose sum has L(f) = c / f^3 at the reference instants, shaped in frequency.

    The phase's one-sided spectrum in UI^2/Hz is 2 L / (2 pi)^2, and a first difference
    multiplies it by |1 - exp(-j 2 pi f T)|^2."""
    if flicker_hz2 == 0:
        return np.zeros(cycles)
    size = 1 << max(1, math.ceil(math.log2(cycles)))
    f = np.fft.rfftfreq(size, REFERENCE_PERIOD)[1:]
    phase = 2 * flicker_hz2 / f**3 / (2 * math.pi) ** 2
    spectrum = np.abs(1 - np.exp(-2j * math.pi * f * REFERENCE_PERIOD)) ** 2 * phase
    # E|X|^2 = S N fs / 2 for a one-sided S; the top bin is real
    scale = np.sqrt(spectrum * size * REFERENCE_HZ / 2)
    bins = np.zeros(size // 2 + 1, dtype=complex)
    bins[1:] = scale * (rng.normal(size=f.size) + 1j * rng.normal(size=f.size)) / math.sqrt(2)
    bins[-1] = scale[-1] * rng.normal()
    return np.fft.irfft(bins, size)[:cycles]


def band(points=GRID_POINTS):
    return np.geomspace(BAND_LOW_HZ, BAND_HIGH_HZ * (1 - 1e-9), points)


def integrated_ps(f, spectrum_s2):
    """rms in ps of a one-sided time-jitter spectrum in s^2/Hz over the grid f."""
    f = np.asarray(f, dtype=float)
    spectrum_s2 = np.asarray(spectrum_s2, dtype=float)
    if f.ndim != 1 or f.size < 2 or spectrum_s2.shape != f.shape:
        raise NoiseError("need a spectrum value at each of two or more frequencies")
    if not (np.all(np.isfinite(spectrum_s2)) and np.all(spectrum_s2 >= 0) and np.all(np.diff(f) > 0)):
        raise NoiseError("the spectrum must be finite and not negative on rising frequencies")
    return math.sqrt(np.trapezoid(spectrum_s2, f)) * 1e12


def jitter_terms(f, closed, carrier_hz, noise, tdc_step_s, fine_step_hz, dither_on=True):
    """Integrated jitter of each source in ps at the DCO output, through the closed loop H at f.

    The ring's noise and what the fine code adds (the sigma-delta's quantisation and the gain
    dither) enter at the DCO and see 1 - H. The TDC's quantisation, subtractively dithered by
    the SAFF clock dither so that it is uniform over one step, and its own noise enter at the
    phase detector and see H. Returns the terms and, for a plot, each term's spectrum."""
    f = np.asarray(f, dtype=float)
    closed = np.asarray(closed, dtype=complex)
    if closed.shape != f.shape or not np.all(np.isfinite(closed)):
        raise NoiseError("need a finite closed-loop transfer at each frequency")
    carrier_hz = _positive(carrier_hz, "carrier_hz", zero=False)
    tdc_step_s = _positive(tdc_step_s, "tdc_step_s", zero=False)
    fine_step_hz = _positive(fine_step_hz, "fine_step_hz", zero=False)
    to_time = 2 / (2 * math.pi * carrier_hz) ** 2
    high = np.abs(1 - closed) ** 2
    low = np.abs(closed) ** 2
    white = 1 / (REFERENCE_HZ / 2)
    # the fine code's phase in UI: the sigma-delta leaves its error e (1/12 code^2) on the phase,
    # the dither the sequence itself (1/4 code^2)
    code_ui = fine_step_hz * REFERENCE_PERIOD
    spectra = {
        "dco_thermal": noise.thermal_hz / f**2 * to_time * high,
        "dco_flicker": noise.flicker_hz2 / f**3 * to_time * high,
        "fine_quantisation": (code_ui / carrier_hz) ** 2 / 12 * white * high,
        "gain_dither": ((code_ui / carrier_hz) ** 2 / 4 * white * high) if dither_on else np.zeros(f.size),
        "tdc_quantisation": tdc_step_s**2 / 12 * white * low,
        "tdc_noise": noise.tdc_rms_s**2 * white * low,
    }
    terms = {name: integrated_ps(f, spectrum) for name, spectrum in spectra.items()}
    terms["total"] = math.sqrt(sum(value**2 for value in terms.values()))
    return terms, spectra


def edge_jitter_ps(error_s):
    """rms in ps of the DCO's phase at the reference edges over BAND_LOW_HZ to BAND_HIGH_HZ,
    from the spectrum of the phase error of a run with a noiseless reference."""
    error_s = np.asarray(error_s, dtype=float)
    if error_s.ndim != 1 or error_s.size < 2 * REFERENCE_HZ / BAND_LOW_HZ:
        raise NoiseError(f"need at least {int(2 * REFERENCE_HZ / BAND_LOW_HZ)} cycles to reach "
                         f"{BAND_LOW_HZ / 1e3:g} kHz")
    if not np.all(np.isfinite(error_s)):
        raise NoiseError("the phase error must be finite")
    window = np.hanning(error_s.size)
    bins = np.fft.rfft((error_s - error_s.mean()) * window)
    f = np.fft.rfftfreq(error_s.size, REFERENCE_PERIOD)
    # one-sided spectrum, the window's power taken out
    spectrum = 2 * np.abs(bins) ** 2 / (REFERENCE_HZ * np.sum(window**2))
    spectrum[-1] /= 2
    inside = (f >= BAND_LOW_HZ) & (f <= BAND_HIGH_HZ)
    return math.sqrt(np.sum(spectrum[inside]) * (f[1] - f[0])) * 1e12
