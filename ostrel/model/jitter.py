import math

import numpy as np

from ostrel import loop as linear
from ostrel.model import loop
from ostrel.model.figures import ModelError
from ostrel.model.noise import ModelNoise, band, edge_jitter_ps, jitter_terms

JITTER_FCW = 20
EDGE_SETTLE = 30000
EDGE_CYCLES = 1 << 16


def model_noise(ring, tdc, seed=1):
    """The edge model's noise from the ring's ISF estimate and the TDC's .noise estimate."""
    return ModelNoise(thermal_hz=sum(ring.thermal.values()), flicker_hz2=sum(ring.flicker.values()),
                      tdc_rms_s=tdc.input_rms_s, seed=seed)


def closed_on(transfer, f):
    """Closed-loop transfer at f: the measured points, interpolated on log f in real and imaginary
    parts, inside the measured span, and the sampled loop at the fitted gain and delay outside it."""
    f = np.asarray(f, dtype=float)
    measured = np.asarray(transfer.frequencies_hz, dtype=float)
    response = np.asarray(transfer.response, dtype=complex)
    if measured.ndim != 1 or measured.size < 2 or response.shape != measured.shape or np.any(np.diff(measured) <= 0):
        raise ModelError("need two or more measured points of the transfer on rising frequencies")
    fitted = linear.closed_loop(f, loop.ALPHA, loop.RHO, int(transfer.fit_delay), float(transfer.fit_gain))
    inside = (f >= measured[0]) & (f <= measured[-1])
    where = np.log(f[inside])
    fitted[inside] = (np.interp(where, np.log(measured), response.real)
                      + 1j * np.interp(where, np.log(measured), response.imag))
    return fitted


def phase_noise_dbc(spectrum_s2, carrier_hz):
    """A one-sided time-jitter spectrum as L(f) in dBc/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(spectrum_s2) * (2 * math.pi * carrier_hz) ** 2 / 2, 1e-30))


def jitter_figures(model, home, transfer, fcw=JITTER_FCW):
    """Integrated jitter at the codes of fcw by source through the measured transfer, and the same
    from an edge run of the model with its noise, with the spectra for a plot."""
    if model.noise is None:
        raise ModelError("the model has no noise to give a jitter")
    codes = model.nearest_codes(fcw, home)
    seeds = model.truth(codes, home)
    carrier = fcw * loop.REFERENCE_HZ
    f = band()
    terms, spectra = jitter_terms(f, closed_on(transfer, f), carrier, model.noise, model.tdc_at(home).mean_step,
                                  seeds[1] * loop.REFERENCE_HZ)
    figures = {f"jitter_{name}_ps": value for name, value in terms.items() if name != "total"}
    figures["jitter_ps"] = terms["total"]

    out = model.run(np.full(EDGE_SETTLE + EDGE_CYCLES, float(home)), fcw, cold=False, preset=codes, seeds=seeds)
    if not np.all(out["locked"][EDGE_SETTLE:]):
        raise ModelError(f"the edge run at fcw {fcw} lost lock while its jitter was read")
    figures["jitter_edge_ps"] = edge_jitter_ps(out["error_s"][EDGE_SETTLE:])

    curves = {"dco_free": 10 * np.log10(np.maximum(model.noise.phase_noise(f), 1e-30))}
    curves.update({name: phase_noise_dbc(spectrum, carrier) for name, spectrum in spectra.items()})
    curves["total"] = phase_noise_dbc(sum(spectra.values()), carrier)
    return figures, f, curves
