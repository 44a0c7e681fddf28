# ==============================================================================
# test_envelope.py  Complex envelope around the carrier
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError  # noqa: E402
from measure.envelope import demodulate  # noqa: E402

F_LO = 1448.5e6
PERIOD = 1 / F_LO


def carrier(span=40e-9, points=256):
    return np.arange(0.0, span, PERIOD / points)


@pytest.mark.parametrize("amplitude, phase", [(0.25, 0.0), (0.25, 1.1), (0.1, -2.5)])
def test_tone_gives_its_phasor(amplitude, phase):
    t = carrier()
    v = 0.6 + amplitude * np.cos(2 * np.pi * F_LO * t + phase) + 0.05 * np.cos(4 * np.pi * F_LO * t)
    te, env = demodulate(t, v, F_LO)
    assert te[0] == pytest.approx(t[0] + PERIOD)
    assert np.max(np.abs(env - amplitude * np.exp(1j * phase))) < 1e-3 * amplitude


def test_amplitude_step_time():
    t = carrier()
    t_step = 20.3e-9
    v = np.where(t < t_step, 0.1, 0.3) * np.cos(2 * np.pi * F_LO * t)
    te, env = demodulate(t, v, F_LO)
    crossing = te[np.argmax(np.abs(env) > 0.2)]
    assert abs(crossing - t_step) < PERIOD
    assert np.abs(env[-1]) == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("offset, direction", [(8e6, 1), (-8e6, -1)])
def test_sideband_sense(offset, direction):
    t = carrier(span=200e-9, points=64)
    v = 0.2 * np.cos(2 * np.pi * (F_LO + offset) * t)
    te, env = demodulate(t, v, F_LO)
    slope = np.polyfit(te, np.unwrap(np.angle(env)), 1)[0]
    assert slope == pytest.approx(direction * 2 * np.pi * 8e6, rel=1e-3)


def test_given_step():
    t = carrier()
    te, env = demodulate(t, 0.2 * np.cos(2 * np.pi * F_LO * t), F_LO, step=PERIOD / 32)
    assert te[1] - te[0] == pytest.approx(PERIOD / 32)
    assert np.max(np.abs(env - 0.2)) < 1e-3


def test_bad_input():
    t = carrier()
    v = np.cos(2 * np.pi * F_LO * t)
    with pytest.raises(MeasureError):
        demodulate(t[:100], v[:100], F_LO)
    with pytest.raises(MeasureError):
        demodulate(t, v, F_LO, step=PERIOD / 4)
    with pytest.raises(MeasureError):
        demodulate(t, v[:-1], F_LO)
    v[7] = np.nan
    with pytest.raises(MeasureError):
        demodulate(t, v, F_LO)
