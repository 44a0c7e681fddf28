# ==============================================================================
# dft.py  Single-bin DFT phasor and power in dBm
# ==============================================================================
import math

import numpy as np

from . import MeasureError, trace

SAMPLES_PER_PERIOD = 8


def tone(t, x, f: float, t0: float, t1: float) -> complex:
    """Peak phasor of x at f over [t0, t1), phase referred to t = 0.

    The window must hold a whole number of periods of every tone present,
    so no window function is applied.
    """
    t, x = trace(t, x)
    if not (f > 0 and t1 > t0):
        raise MeasureError(f"need f > 0 and t1 > t0, got f = {f}, window [{t0}, {t1})")
    slack = 1e-9 * (t1 - t0)
    if t[0] > t0 + slack or t[-1] < t1 - slack:
        raise MeasureError(f"window [{t0}, {t1}) not covered by samples [{t[0]}, {t[-1]}]")

    count = int(np.count_nonzero((t >= t0 - slack) & (t < t1 - slack)))
    periods = f * (t1 - t0)
    if count < SAMPLES_PER_PERIOD * periods:
        raise MeasureError(f"{count} samples over {periods:.3g} periods, "
                           f"at least {SAMPLES_PER_PERIOD} a period needed")

    grid = t0 + (t1 - t0) * np.arange(count) / count
    samples = np.interp(grid, t, x)
    return complex(2.0 / count * np.sum(samples * np.exp(-2j * np.pi * f * grid)))


def dbm(v_peak: float, r_ohm: float = 50.0) -> float:
    """Power in dBm of a sinusoid of peak voltage v_peak into r_ohm."""
    if not (v_peak > 0 and r_ohm > 0 and math.isfinite(v_peak) and math.isfinite(r_ohm)):
        raise MeasureError(f"need positive peak voltage and resistance, got {v_peak}, {r_ohm}")
    return 10.0 * math.log10(v_peak ** 2 / (2.0 * r_ohm) / 1e-3)
