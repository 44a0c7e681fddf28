# ==============================================================================
# test_dft.py  Single-bin phasor and dBm
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError  # noqa: E402
from measure.dft import dbm, tone  # noqa: E402

# tones of 8 and 24 periods over the 1 us window
LOW = (8e6, 0.30, 0.4)
HIGH = (24e6, 0.05, -2.1)
T0, T1 = 0.25e-6, 1.25e-6


def record(step=0.5e-9, span=1.5e-6):
    t = np.arange(0.0, span + step / 2, step)
    tones = (amplitude * np.cos(2 * np.pi * f * t + phase) for f, amplitude, phase in (LOW, HIGH))
    x = 0.6 + sum(tones)
    return t, x


@pytest.mark.parametrize("f, amplitude, phase", [LOW, HIGH])
def test_two_tones(f, amplitude, phase):
    t, x = record()
    expected = amplitude * np.exp(1j * phase)
    assert abs(tone(t, x, f, T0, T1) - expected) < 1e-3 * amplitude


def test_empty_bin_and_uneven_samples():
    t, x = record()
    assert abs(tone(t, x, 16e6, T0, T1)) < 1e-6

    # a nonuniform record is resampled onto a uniform grid first
    bent = t + 0.1e-9 * np.sin(2 * np.pi * t / 1.5e-6) ** 2
    f, amplitude, phase = LOW
    x = 0.6 + amplitude * np.cos(2 * np.pi * f * bent + phase)
    assert abs(tone(bent, x, f, T0, T1) - amplitude * np.exp(1j * phase)) < 1e-3 * amplitude


@pytest.mark.parametrize("t0, t1", [(-1e-9, 0.999e-6), (0.6e-6, 1.6e-6), (1.0e-6, 0.5e-6)])
def test_window_not_covered(t0, t1):
    t, x = record()
    with pytest.raises(MeasureError):
        tone(t, x, LOW[0], t0, t1)


def test_too_few_samples_per_period():
    t, x = record(step=10e-9)
    with pytest.raises(MeasureError, match="a period"):
        tone(t, x, 24e6, T0, T1)


def test_mismatched_arrays():
    t, x = record()
    with pytest.raises(MeasureError):
        tone(t, x[:-1], LOW[0], T0, T1)


def test_dbm_hand_values():
    assert dbm(1.0) == pytest.approx(10.0)
    assert dbm(0.2236) == pytest.approx(-3.01, abs=0.005)
    assert dbm(0.25) == pytest.approx(-2.04, abs=0.005)
    assert dbm(1.0, 25.0) == pytest.approx(10.0 + 10 * np.log10(2))


@pytest.mark.parametrize("v_peak, r_ohm",
                         [(0.0, 50.0), (-0.1, 50.0), (0.1, 0.0), (float("nan"), 50.0)])
def test_dbm_refuses_nonpositive(v_peak, r_ohm):
    with pytest.raises(MeasureError):
        dbm(v_peak, r_ohm)
