# ==============================================================================
# edges.py  Level crossings and the gap between adjacent LO phases
# ==============================================================================
import numpy as np

from . import MeasureError, trace


def crossings(t, x, level: float, rising: bool) -> np.ndarray:
    """Times at which x crosses level upward (rising) or downward, interpolated."""
    t, x = trace(t, x)
    above = x >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - x[index]) / (x[index + 1] - x[index])
    return t[index] + share * (t[index + 1] - t[index])


def phase_gap(t, phases, level: float, t0: float, t1: float) -> float:
    """Least time from phase k falling through level to phase k+1 rising through it.

    phases are the gate waveforms in firing order, the last followed by the
    first. Only falling edges inside [t0, t1) count. A negative gap is an
    overlap.
    """
    if len(phases) < 2:
        raise MeasureError(f"{len(phases)} phases given, at least 2 needed")
    least = np.inf
    for index, wave in enumerate(phases):
        after = phases[(index + 1) % len(phases)]
        falls = crossings(t, wave, level, rising=False)
        falls = falls[(falls >= t0) & (falls < t1)]
        rises = crossings(t, after, level, rising=True)
        if falls.size == 0 or rises.size == 0:
            raise MeasureError(f"phase {index + 1} or the next has no edge through {level} V "
                               f"in [{t0}, {t1})")
        nearest = rises[np.argmin(np.abs(rises[None, :] - falls[:, None]), axis=1)]
        least = min(least, float(np.min(nearest - falls)))
    return least
