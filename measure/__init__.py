# ==============================================================================
# __init__.py  Waveform measurements for the Spoquad benches
# ==============================================================================
import numpy as np


class MeasureError(ValueError):
    """Input a measurement cannot be taken from."""


def trace(t, x, minimum: int = 2) -> tuple[np.ndarray, np.ndarray]:
    """Checked copies of a sampled waveform: 1-D, finite, time strictly increasing."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x)
    if t.ndim != 1 or x.ndim != 1 or t.size != x.size:
        raise MeasureError(f"time and value arrays differ in shape: {t.shape} and {x.shape}")
    if t.size < minimum:
        raise MeasureError(f"{t.size} samples, at least {minimum} needed")
    if not np.issubdtype(x.dtype, np.number):
        raise MeasureError(f"values are not numbers ({x.dtype})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError("samples hold NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, x


def in_phase_ratio(x: complex, reference: complex) -> float:
    """Part of phasor x in phase with reference, over its magnitude; negative when inverted."""
    if not (abs(reference) > 0 and np.isfinite(reference) and np.isfinite(x)):
        raise MeasureError(f"no ratio of {x} to reference {reference}")
    return float((x / reference).real)
