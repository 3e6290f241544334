import numpy as np
from scipy.optimize import brentq, minimize_scalar

REFERENCE_HZ = 250e6

_GRID = np.geomspace(REFERENCE_HZ * 1e-6, REFERENCE_HZ / 2 * (1 - 1e-9), 4001)


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _checked(alpha, rho, d, g):
    alpha = _number(alpha, "alpha")
    rho = _number(rho, "rho")
    g = _number(g, "g")
    if alpha < 0 or rho < 0:
        raise ValueError(f"gains must not be negative, got alpha {alpha} and rho {rho}")
    if alpha == 0 and rho == 0:
        raise ValueError("alpha and rho are both zero, so there is no loop")
    if g <= 0:
        raise ValueError(f"gain ratio g must be positive, got {g}")
    delay = _number(d, "d")
    if isinstance(d, bool) or delay < 0 or not delay.is_integer():
        raise ValueError(f"loop delay d must be a whole number of cycles, at least 0, got {d!r}")
    return alpha, rho, int(delay), g


def _frequencies(f):
    try:
        f = np.asarray(f, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("frequencies must be numbers") from None
    if f.size == 0:
        raise ValueError("no frequency given")
    if not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(f >= REFERENCE_HZ / 2):
        raise ValueError(f"frequencies must lie above 0 and below {REFERENCE_HZ / 2:.4g} Hz")
    return f


def _open(f, alpha, rho, d, g):
    delay = np.exp(-2j * np.pi * f / REFERENCE_HZ)
    integrator = 1 / (1 - delay)
    return g * (alpha + rho * integrator) * delay**d * integrator


def _closed(f, alpha, rho, d, g):
    gain = _open(f, alpha, rho, d, g)
    return gain / (1 + gain)


def _phase(f, alpha, rho, d, g):
    """Unwrapped phase of L in radians."""
    theta = 2 * np.pi * f / REFERENCE_HZ
    integrator = 1 / (1 - np.exp(-1j * theta))
    return np.angle(alpha + rho * integrator) - d * theta + theta / 2 - np.pi / 2


def open_loop(f, alpha, rho, d, g):
    return _open(_frequencies(f), *_checked(alpha, rho, d, g))


def closed_loop(f, alpha, rho, d, g):
    return _closed(_frequencies(f), *_checked(alpha, rho, d, g))


def stable(alpha, rho, d=2, g=1.0):
    """True when every closed-loop pole lies inside the unit circle."""
    alpha, rho, d, g = _checked(alpha, rho, d, g)

    # characteristic polynomial of 1 + L
    # Without the integral path the full polynomial keeps a root at z = 1 that cancels in L,
    # so the factor (z - 1) is divided out to avoid calling that loop unstable.
    if rho == 0:
        poly = np.zeros(d + 2)
        poly[:2] = [1, -1]
        poly[-2] += g * alpha
    else:
        poly = np.zeros(d + 3)
        poly[:3] = [1, -2, 1]
        poly[-3] += g * (alpha + rho)
        poly[-2] -= g * alpha
    return bool(np.max(np.abs(np.roots(poly))) < 1 - 1e-12)


def _require_stable(alpha, rho, d, g):
    if not stable(alpha, rho, d, g):
        raise ValueError(f"closed loop is unstable at alpha {alpha}, rho {rho}, d {d}, g {g}")


def _last_fall(function, what):
    """Highest grid frequency where function falls through zero, refined by Brent's method."""
    values = function(_GRID)
    if values[0] <= 0:
        raise ValueError(f"{what} lies below {_GRID[0]:.4g} Hz")
    falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if falls.size == 0:
        raise ValueError(f"{what} lies above half the reference frequency")
    i = falls[-1]
    if values[i + 1] == 0:
        return float(_GRID[i + 1])
    return float(brentq(function, _GRID[i], _GRID[i + 1], xtol=1e-3, rtol=1e-12))


def bandwidth_hz(alpha, rho, d=2, g=1.0):
    """Highest frequency where |H| falls through -3 dB."""
    parameters = _checked(alpha, rho, d, g)
    _require_stable(*parameters)
    level = 10 ** (-3 / 20)
    return _last_fall(lambda f: np.abs(_closed(f, *parameters)) - level, "the -3 dB point")


def peaking_db(alpha, rho, d=2, g=1.0):
    """Largest |H| in dB, where 0 dB is the gain at low frequency."""
    parameters = _checked(alpha, rho, d, g)
    _require_stable(*parameters)

    def level(f):
        return 20 * np.log10(np.abs(_closed(f, *parameters)))

    values = level(_GRID)
    i = int(np.argmax(values))
    low = _GRID[max(i - 1, 0)]
    high = _GRID[min(i + 1, _GRID.size - 1)]
    best = minimize_scalar(lambda f: -level(f), bounds=(low, high), method="bounded",
                           options={"xatol": 1e-3})
    return float(max(values[i], -best.fun))


def unity_gain_hz(alpha, rho, d=2, g=1.0):
    parameters = _checked(alpha, rho, d, g)
    return _last_fall(lambda f: np.abs(_open(f, *parameters)) - 1, "unity gain of L")


def phase_margin_deg(alpha, rho, d=2, g=1.0):
    parameters = _checked(alpha, rho, d, g)
    crossover = unity_gain_hz(*parameters)
    return float(180 + np.degrees(_phase(crossover, *parameters)))


def step_response(alpha, rho, d, g, n):
    """Phase error in UI at each reference edge after a unit reference phase step at edge 0.

    The DCO phase moves by g times the filter output d cycles earlier, and the integral
    includes the present error. With d = 0 the present error is solved for directly.
    """
    alpha, rho, d, g = _checked(alpha, rho, d, g)
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise ValueError(f"n must be a whole number of cycles, at least 1, got {n!r}")

    error = np.empty(n)
    drive = np.zeros(n)
    phase = 0.0
    integral = 0.0
    for k in range(n):
        if d == 0:
            error[k] = (1 - phase - g * rho * integral) / (1 + g * (alpha + rho))
        else:
            if k >= d:
                phase += g * drive[k - d]
            error[k] = 1 - phase
        integral += error[k]
        drive[k] = alpha * error[k] + rho * integral
        if d == 0:
            phase += g * drive[k]
    return error
