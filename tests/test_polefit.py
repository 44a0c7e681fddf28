# ==============================================================================
# test_polefit.py  Step response model and pole fit
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, polefit  # noqa: E402
from measure.polefit import Params, fit_step, loop_poles, step_response, strongest  # noqa: E402

T_STEP = 20e-9
V_STEP = 0.1
OFFSET = 0.02 - 0.01j
PHASE = np.exp(0.7j)
DELAY = 1e-9

# f_n 10 MHz and Q 0.75 with kappa = 0
DESIGN = dict(g=2.0, a=20e-9, b=11.45e-9, T=12.67e-9, tau_in=1.5e-9)


def transfer(p, f):
    s = 2j * np.pi * f
    loop = (1 + s * p.T) * (1 + s * p.a + p.kappa) - s * p.b
    return p.g * (1 + s * p.T) / loop / (1 + s * p.tau_in)


def truth(p):
    poles = np.roots([p.a * p.T, p.a + p.T * (1 + p.kappa) - p.b, 1 + p.kappa])
    quality = [abs(pole) / (2 * abs(pole.real)) for pole in poles]
    pick = int(np.argmax(quality))
    band = [abs(transfer(p, f)) for f in (0.0, 5e6, 10e6, -5e6, -10e6)]
    return dict(q=quality[pick], fn_mhz=abs(poles[pick]) / (2 * np.pi) / 1e6,
                gain_db=20 * math.log10(band[0]), upper_db=20 * math.log10(band[2] / band[1]),
                lower_db=20 * math.log10(band[4] / band[3]))


def envelope(p, span=600e-9, points=6000, ripple=0.005):
    """Step envelope with a small deterministic disturbance."""
    t = np.linspace(0.0, span, points)
    env = OFFSET + V_STEP * PHASE * step_response(p, t - T_STEP - DELAY)
    disturbance = np.sin(2 * np.pi * 37e6 * t) + 0.5j * np.cos(2 * np.pi * 23e6 * t + 1)
    return t, env + ripple * V_STEP * p.g * disturbance


def state_space_step(p, t):
    """Step response from the matrix exponential of a companion realisation."""
    loop = np.array([p.a * p.T, p.a + p.T * (1 + p.kappa) - p.b, 1 + p.kappa])
    denominator = np.polymul(loop, [p.tau_in, 1.0])
    d3, d2, d1, d0 = denominator
    a = np.array([[0, 1, 0], [0, 0, 1], [-d0 / d3, -d1 / d3, -d2 / d3]])
    b = np.array([0, 0, 1])
    c = np.array([p.g / d3, p.g * p.T / d3, 0])
    inverse = np.linalg.inv(a)
    return np.array([c @ inverse @ (expm(a * time) - np.eye(3)) @ b for time in t])


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kappa", [0.0, 0.1 + 0.1j, 0.3 - 0.8j])
def test_step_response_against_state_space(kappa):
    p = Params(kappa=kappa, **DESIGN)
    t = np.array([0.5, 3.0, 12.0, 40.0, 150.0]) * 1e-9
    np.testing.assert_allclose(step_response(p, t), state_space_step(p, t), rtol=1e-9, atol=1e-12)
    assert step_response(p, [-1e-9])[0] == 0
    assert step_response(p, [5e-6])[0] == pytest.approx(transfer(p, 0.0), rel=1e-9)


def test_coincident_poles():
    # b = 0 cancels the T zero, and a = tau_in leaves g / (1 + s a)^2
    a = 10e-9
    p = Params(g=1.5, a=a, b=0.0, T=a, tau_in=a, kappa=0.0)
    t = np.array([1.0, 5.0, 10.0, 30.0]) * 1e-9
    expected = 1.5 * (1 - np.exp(-t / a) * (1 + t / a))
    np.testing.assert_allclose(step_response(p, t).real, expected, rtol=1e-4, atol=1e-6)
    assert np.all(np.isfinite(step_response(p, t)))


@pytest.mark.parametrize("order", [1, -1])
def test_strongest_in_both_orders(order):
    sharp = 2 * np.pi * 10e6 * np.exp(1j * (np.pi - np.arccos(1 / 2.0)))
    soft = 2 * np.pi * 30e6 * np.exp(1j * (np.pi - np.arccos(1 / 1.2)))
    q, fn = strongest([sharp, soft][::order])
    assert q == pytest.approx(1.0)
    assert fn == pytest.approx(10e6)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
def test_fit_recovers_design():
    p = Params(kappa=0.1 + 0.1j, **DESIGN)
    expected = truth(p)
    assert expected["q"] == pytest.approx(0.78, abs=0.03)
    assert expected["fn_mhz"] == pytest.approx(10.6, abs=0.3)

    fit = fit_step(*envelope(p), T_STEP, V_STEP)
    assert fit.ok
    assert fit.rms_error < 0.01
    assert fit.q == pytest.approx(expected["q"], rel=0.05)
    assert fit.fn_mhz == pytest.approx(expected["fn_mhz"], rel=0.05)
    assert fit.droop_db == pytest.approx(expected["upper_db"], abs=0.3)
    assert fit.gain_db == pytest.approx(expected["gain_db"], abs=0.2)
    assert 0 <= fit.delay <= 5e-9


@pytest.mark.parametrize("kappa", [0.1 + 0.5j, 0.1 - 0.5j])
def test_droop_is_the_upper_sideband(kappa):
    p = Params(kappa=kappa, **DESIGN)
    expected = truth(p)
    assert abs(expected["upper_db"] - expected["lower_db"]) > 2.5

    fit = fit_step(*envelope(p), T_STEP, V_STEP)
    assert fit.ok
    assert fit.droop_db == pytest.approx(expected["upper_db"], abs=0.3)
    assert fit.q == pytest.approx(expected["q"], rel=0.05)


def test_growing_envelope_fails_softly():
    # b > a + T puts the loop past unity, so one pole of the pair grows
    p = Params(g=2.0, a=20e-9, b=26e-9, T=5e-9, tau_in=1.5e-9, kappa=0.1 + 0.1j)
    fit = fit_step(*envelope(p, span=400e-9, points=2000), T_STEP, V_STEP)
    assert not fit.ok
    assert math.isnan(fit.q) and math.isnan(fit.droop_db)
    assert fit.rms_error < 0.01
    assert max(loop_poles(fit.params).real) > 0


def test_ringing_envelope_fails_softly():
    t = np.linspace(0.0, 400e-9, 2000)
    elapsed = np.clip(t - T_STEP, 0.0, None)
    ringing = 1 - np.exp(elapsed / 100e-9) * np.cos(2 * np.pi * 10e6 * elapsed)
    env = OFFSET + V_STEP * (t >= T_STEP) * ringing
    fit = fit_step(t, env, T_STEP, V_STEP)
    assert not fit.ok
    assert math.isnan(fit.q)


def test_unconverged_fit_fails_softly(monkeypatch):
    monkeypatch.setattr(polefit, "SCOUT_EVALUATIONS", 2)
    monkeypatch.setattr(polefit, "MAX_EVALUATIONS", 2)
    fit = fit_step(*envelope(Params(kappa=0.1 + 0.1j, **DESIGN)), T_STEP, V_STEP)
    assert not fit.ok
    assert math.isnan(fit.gain_db)


def test_poor_match_fails_softly():
    t = np.linspace(0.0, 400e-9, 2000)
    elapsed = np.clip(t - T_STEP, 0.0, None)
    wobble = (1 - np.exp(-elapsed / 30e-9)) * (1 + 0.3 * np.sin(2 * np.pi * 25e6 * elapsed))
    fit = fit_step(t, OFFSET + V_STEP * (t >= T_STEP) * wobble, T_STEP, V_STEP)
    assert not fit.ok
    assert fit.rms_error > 0.05
    assert max(loop_poles(fit.params).real) < 0


def test_garbage_input():
    p = Params(kappa=0.1 + 0.1j, **DESIGN)
    t, env = envelope(p, points=600)
    with pytest.raises(MeasureError):
        fit_step(t, env[:-1], T_STEP, V_STEP)
    with pytest.raises(MeasureError):
        fit_step(t[:10], env[:10], T_STEP, V_STEP)
    with pytest.raises(MeasureError):
        fit_step(t, env, t[-1] + 1e-9, V_STEP)
    with pytest.raises(MeasureError):
        fit_step(t, env, T_STEP, 0.0)
    bad = env.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        fit_step(t, bad, T_STEP, V_STEP)
