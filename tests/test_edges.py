# ==============================================================================
# test_edges.py  Level crossings and LO phase gap
# ==============================================================================
import numpy as np
import pytest

from measure import MeasureError
from measure.edges import crossings, phase_gap

PERIOD = 690e-12
STEP = 1e-12
T = np.arange(0.0, 10 * PERIOD, STEP)


def pulse(start, width, edge=30e-12):
    """Trapezoid train of 0 to 1.2 V crossing 0.6 V at start and start + width."""
    phase = np.mod(T - start + PERIOD / 2, PERIOD) - PERIOD / 2
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((width - phase + edge / 2) / edge, 0, 1)
    return 1.2 * np.minimum(rise, fall)


def four(gap):
    width = PERIOD / 4 - gap
    return [pulse(k * PERIOD / 4, width) for k in range(4)]


def test_crossings_of_a_ramp():
    t = np.linspace(0, 1e-9, 101)
    x = 1.2 * t / 1e-9
    assert crossings(t, x, 0.6, rising=True) == pytest.approx([0.5e-9])
    assert crossings(t, x, 0.6, rising=False).size == 0


@pytest.mark.parametrize("gap", [10e-12, -6e-12])
def test_known_gap(gap):
    assert phase_gap(T, four(gap), 0.6, PERIOD, 9 * PERIOD) == pytest.approx(gap, abs=0.2e-12)


def test_level_moves_the_gap():
    low = phase_gap(T, four(0.0), 0.3, PERIOD, 9 * PERIOD)
    high = phase_gap(T, four(0.0), 0.9, PERIOD, 9 * PERIOD)
    assert low == pytest.approx(-15e-12, abs=0.5e-12)
    assert high == pytest.approx(15e-12, abs=0.5e-12)


@pytest.mark.parametrize("late", [1, 3])
def test_worst_pair_in_either_place(late):
    phases = four(10e-12)
    phases[late] = pulse(late * PERIOD / 4 - 8e-12, PERIOD / 4 - 10e-12)
    assert phase_gap(T, phases, 0.6, PERIOD, 9 * PERIOD) == pytest.approx(2e-12, abs=0.3e-12)


def test_swapped_order_is_an_overlap():
    phases = four(10e-12)
    assert phase_gap(T, phases[::-1], 0.6, PERIOD, 9 * PERIOD) < -PERIOD / 8


def test_flat_phase_fails():
    phases = four(10e-12)
    phases[2] = np.zeros_like(T)
    with pytest.raises(MeasureError):
        phase_gap(T, phases, 0.6, PERIOD, 9 * PERIOD)


def test_garbled_input_fails():
    with pytest.raises(MeasureError):
        phase_gap(T[:-1], four(10e-12), 0.6, PERIOD, 9 * PERIOD)
