# ==============================================================================
# polefit.py  Filter-modulator pole fit from a step envelope
# ==============================================================================
from dataclasses import dataclass
import math

import numpy as np
from scipy.optimize import least_squares

from . import MeasureError, trace

NS = 1e-9
MAX_RMS_ERROR = 0.05
MAX_POINTS = 500
MIN_POINTS = 20
SCOUT_EVALUATIONS = 40
MAX_EVALUATIONS = 2000

# a, T and tau_in in ns, b / a, one row a start
STARTS = (
    (16.0, 16.0, 0.5, 2.0),
    (25.0, 10.0, 0.6, 1.0),
    (10.0, 25.0, 0.3, 1.0),
    (40.0, 40.0, 0.9, 5.0),
    (6.0,  6.0,  0.2, 0.5),
    (60.0, 15.0, 1.1, 2.0),
)


@dataclass
class Params:
    g:      float
    a:      float
    b:      float
    T:      float
    tau_in: float
    kappa:  complex


@dataclass
class Fit:
    ok:        bool
    q:         float
    fn_mhz:    float
    gain_db:   float
    droop_db:  float
    rms_error: float
    params:    Params | None = None
    phase:     complex = 1.0 + 0.0j
    delay:     float = 0.0


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
def loop_poles(params: Params) -> np.ndarray:
    """The two roots of (1 + s T)(1 + s a + kappa) - s b, in 1/s."""
    p = params
    return np.roots([p.a * p.T, p.a + p.T * (1 + p.kappa) - p.b, 1 + p.kappa + 0j])


def response(params: Params, f) -> np.ndarray:
    """H(j 2 pi f), positive f being the upper sideband."""
    p = params
    s = 2j * np.pi * np.asarray(f, dtype=float)
    loop = (1 + s * p.T) * (1 + s * p.a + p.kappa) - s * p.b
    return p.g * (1 + s * p.T) / loop / (1 + s * p.tau_in)


def step_response(params: Params, t) -> np.ndarray:
    """Response to a unit step at t = 0, summed over poles and residues."""
    p = params
    t = np.asarray(t, dtype=float)
    points = np.concatenate(([0.0], loop_poles(p), [-1.0 / p.tau_in]))

    # Coincident poles are moved apart by 1e-5 of the largest one, so the
    # residues stay finite. The error is far below any fit tolerance.
    scale = np.max(np.abs(points))
    gaps = np.abs(points[:, None] - points[None, :]) + np.eye(points.size) * scale
    if np.min(gaps) < 1e-5 * scale:
        points[1:] += 1e-5 * scale * np.exp(2j * np.pi * np.arange(3) / 3)

    leading = p.a * p.T * p.tau_in
    spread = np.prod(points[:, None] - points[None, :] + np.eye(points.size), axis=1)
    residues = p.g * (1 + points * p.T) / (leading * spread)
    after = t >= 0
    return np.where(after, residues @ np.exp(np.outer(points, np.where(after, t, 0.0))), 0.0)


def strongest(poles) -> tuple[float, float]:
    """Q and natural frequency in Hz of the pole of larger Q."""
    poles = np.asarray(poles, dtype=complex)
    with np.errstate(divide="ignore"):
        quality = np.abs(poles) / (2 * np.abs(poles.real))
    index = int(np.argmax(quality))
    return float(quality[index]), float(np.abs(poles[index]) / (2 * np.pi))


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
def unpack(x) -> tuple[Params, complex, float]:
    g, log_a, log_T, ratio, log_tau, kappa_re, kappa_im, angle, delay = x
    a = math.exp(log_a) * NS
    params = Params(g=float(g), a=a, b=float(ratio) * a, T=math.exp(log_T) * NS,
                    tau_in=math.exp(log_tau) * NS, kappa=complex(kappa_re, kappa_im))
    return params, complex(np.exp(1j * angle)), float(delay) * NS


def fit_step(t, env, t_step: float, v_step: float) -> Fit:
    """Fit the envelope of a baseband step of v_step at t_step to H(s)."""
    t, env = trace(t, env, MIN_POINTS)
    env = env.astype(complex)
    if not (math.isfinite(t_step) and math.isfinite(v_step) and v_step != 0):
        raise MeasureError(f"step time and size must be finite, size nonzero: {t_step}, {v_step}")
    before, after = t < t_step, t >= t_step
    if not np.any(before):
        raise MeasureError("no envelope samples before the step")
    if np.count_nonzero(after) < MIN_POINTS:
        raise MeasureError(f"{np.count_nonzero(after)} envelope samples after the step, "
                           f"at least {MIN_POINTS} needed")

    offset = np.mean(env[before][-max(1, np.count_nonzero(before) // 10):])
    stride = max(1, int(np.ceil(np.count_nonzero(after) / MAX_POINTS)))
    times, values = t[after][::stride] - t_step, env[after][::stride] - offset
    size = np.sqrt(np.mean(np.abs(values) ** 2))
    if size == 0:
        return failed(math.inf)

    def residual(x):
        params, phase, delay = unpack(x)
        with np.errstate(all="ignore"):
            error = (v_step * phase * step_response(params, times - delay) - values) / size
        error = np.concatenate((error.real, error.imag))
        return np.clip(np.nan_to_num(error, nan=1e6), -1e6, 1e6)

    settled = np.mean(values[-max(1, values.size // 20):]) / v_step
    # The kappa box lies inside |kappa| < 3, and Re kappa >= -0.5 keeps a loop
    # pole away from s = 0, where the DC gain would blow up.
    limits = (math.log(0.1), math.log(200.0))
    lower = [0.0, limits[0], limits[0], 0.0, limits[0], -0.5, -2.1, -np.inf, 0.0]
    upper = [np.inf, limits[1], limits[1], 1.5, limits[1], 2.1, 2.1, np.inf, 5.0]

    # short runs from every start, then the best one run to convergence
    best = None
    for a, T, ratio, tau in STARTS:
        start = [abs(settled), math.log(a), math.log(T), ratio, math.log(tau),
                 0.0, 0.0, np.angle(settled), 0.5]
        result = solve(residual, start, lower, upper, SCOUT_EVALUATIONS)
        if result is not None and (best is None or result.cost < best.cost):
            best = result
    if best is not None:
        best = solve(residual, best.x, lower, upper, MAX_EVALUATIONS)
    if best is None:
        return failed(math.inf)

    params, phase, delay = unpack(best.x)
    rms_error = float(np.sqrt(2 * best.cost / times.size))
    poles = loop_poles(params)
    if best.status <= 0 or np.any(poles.real >= 0) or not rms_error <= MAX_RMS_ERROR:
        return failed(rms_error, params, phase, delay)

    q, fn = strongest(poles)
    band = np.abs(response(params, [0.0, 5e6, 10e6]))
    return Fit(ok=True, q=q, fn_mhz=fn / 1e6, gain_db=20 * math.log10(band[0]),
               droop_db=20 * math.log10(band[2] / band[1]), rms_error=rms_error,
               params=params, phase=phase, delay=delay)


def solve(residual, start, lower, upper, evaluations):
    try:
        return least_squares(residual, start, bounds=(lower, upper), x_scale="jac",
                             max_nfev=evaluations)
    except (ValueError, np.linalg.LinAlgError):
        return None


def failed(rms_error: float, params: Params | None = None, phase: complex = 1.0 + 0.0j,
           delay: float = 0.0) -> Fit:
    nan = math.nan
    return Fit(ok=False, q=nan, fn_mhz=nan, gain_db=nan, droop_db=nan, rms_error=rms_error,
               params=params, phase=phase, delay=delay)
