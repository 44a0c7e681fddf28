# ==============================================================================
# envelope.py  Complex envelope around the LO carrier
# ==============================================================================
import numpy as np

from . import MeasureError, trace

POINTS_PER_PERIOD = 64


def demodulate(t, v, f_lo: float, step: float | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Complex envelope of v around f_lo, A cos(w t + phi) giving A exp(j phi).

    Each output point is twice the mean of v exp(-j w t) over the one carrier
    period ending at it, so DC and every harmonic of f_lo cancel. The grid step
    is rounded to a whole fraction of the period for the same reason.
    """
    t, v = trace(t, v)
    if not f_lo > 0:
        raise MeasureError(f"carrier frequency must be positive, got {f_lo}")
    period = 1.0 / f_lo
    points = POINTS_PER_PERIOD if step is None else int(round(period / step))
    if points < 8:
        raise MeasureError(f"step {step} leaves {points} points a carrier period, "
                           "at least 8 needed")
    step = period / points

    size = int(np.floor((t[-1] - t[0]) / step * (1 + 1e-12))) + 1
    if size <= points:
        raise MeasureError(f"record of {t[-1] - t[0]:.3g} s is shorter than a carrier period")
    grid = t[0] + step * np.arange(size)
    mixed = np.interp(grid, t, v) * np.exp(-2j * np.pi * f_lo * grid)

    # trapezoidal running integral, differenced one period apart
    area = np.concatenate(([0.0], np.cumsum(0.5 * (mixed[1:] + mixed[:-1]) * step)))
    envelope = 2.0 / period * (area[points:] - area[:-points])
    return grid[points:], envelope
