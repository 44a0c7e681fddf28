# ==============================================================================
# test_model.py  Model bench: parameter file, fit of compression, model records
# ==============================================================================
import math

import numpy as np
import pytest

from benches import decks, model
from measure import MeasureError, modelparams, polefit

PARAMS = {"g": 1.9, "a_ns": 27.5, "b_ns": 9.9, "t_ns": 7.0, "tau_in_ns": 1.5,
          "kappa_re": -0.016, "kappa_im": -0.20, "c3": 0.0, "tau_det_ns": 19.0,
          "thr_dbm": -9.5}


def fit_of(values):
    return polefit.Fit(ok=True, q=0.6, fn_mhz=10.6, gain_db=5.5, droop_db=-2.1,
                       rms_error=0.01, params=modelparams.pole_params(values))


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    modelparams.write(path, PARAMS, ["generated for a test"])
    assert modelparams.read(path) == pytest.approx(PARAMS)
    assert path.read_text().startswith("# generated for a test\n")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("a_ns", "a_us"),
    lambda text: text.replace("27.5", "27,5"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("t_ns")),
    lambda text: text + "g 2.0\n",
    lambda text: text.replace("1.5 ", "-1.5 ", 1),
])
def test_garbled_parameter_file_fails(tmp_path, change):
    path = tmp_path / "params.txt"
    modelparams.write(path, PARAMS, ["test"])
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError):
        modelparams.read(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        modelparams.read(tmp_path / "none.txt")


# ------------------------------------------------------------------------------
# Compression and envelope tones
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("c3", [0.4, 0.8])
def test_compression_recovers_the_cubic(c3):
    fit = fit_of(PARAMS)
    level = model.AMPLITUDE * abs(polefit.response(fit.params, [model.F_TONE])[0]) / PARAMS["g"]
    upper = level * (1 - 0.75 * c3 * level ** 2)
    counter = -0.25 * c3 * level ** 3 * 1j
    assert model.compression(fit, upper, counter) == pytest.approx(c3, rel=1e-9)


def test_compression_without_tone_fails():
    with pytest.raises(MeasureError):
        model.compression(fit_of(PARAMS), 0.0, 0.01)


def record(path, components, span=1000.0, step=0.5):
    t = 1000.0 + step * np.arange(int(span / step))
    z = sum(a * np.exp(2j * np.pi * f * t * 1e-9) for f, a in components)
    np.savetxt(path, np.column_stack((t, z.real, z.imag)))
    return path


def test_envelope_tone_known_answer_and_sign(tmp_path):
    path = record(tmp_path / "r.txt", [(8e6, 0.3 + 0.1j), (-24e6, 0.01)])
    assert model.envelope_tone(path, 8e6) == pytest.approx(0.3 + 0.1j, abs=1e-9)
    assert model.envelope_tone(path, -24e6) == pytest.approx(0.01, abs=1e-9)
    assert abs(model.envelope_tone(path, -8e6)) < 1e-9


@pytest.mark.parametrize("text", ["", "1 2\n3 4\n", "1 2 x\n"])
def test_garbled_model_record_fails(tmp_path, text):
    path = tmp_path / "r.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.envelope_tone(path, 8e6)


def test_tone_not_whole_over_record_fails(tmp_path):
    path = record(tmp_path / "r.txt", [(8e6, 1.0)], span=900.0)
    with pytest.raises(MeasureError):
        model.envelope_tone(path, 8e6)


def test_decibels_of_nothing_fail():
    with pytest.raises(MeasureError):
        model.db(0.0, 1.0)


# ------------------------------------------------------------------------------
# Model in Icarus against the pole model it discretises
# ------------------------------------------------------------------------------
def test_model_matches_its_equations_on_both_sidebands(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SETTLE_NS", 400.0)
    modelparams.write(tmp_path / "params.txt", PARAMS, ["test"])
    figures = model.model_figures(model.run_model(tmp_path))
    expected = polefit.response(modelparams.pole_params(PARAMS), [5e6, 8e6, 10e6, -8e6])
    for name, h in zip(("upper5", "upper8", "upper10", "lower8"), expected):
        error = 20 * math.log10(abs(figures[name]) / (model.AMPLITUDE * abs(h)))
        assert abs(error) < 0.05, name
    # the charge-sharing loss makes the sidebands differ by more than 1 dB here
    assert model.db(figures["upper8"], figures["lower8"]) == pytest.approx(
        20 * math.log10(abs(expected[1]) / abs(expected[3])), abs=0.05)
    assert abs(figures["counter"]) < 1e-6


def test_model_compression_gives_counter_im3(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SETTLE_NS", 400.0)
    modelparams.write(tmp_path / "params.txt", {**PARAMS, "c3": 0.5}, ["test"])
    figures = model.model_figures(model.run_model(tmp_path))
    level = abs(figures["upper8"]) / PARAMS["g"]
    expected = 0.25 * 0.5 * level ** 2 / (1 - 0.75 * 0.5 * level ** 2)
    assert abs(figures["counter"] / figures["upper8"]) == pytest.approx(expected, rel=0.05)


def test_model_refuses_garbled_parameters(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SETTLE_NS", 10.0)
    modelparams.write(tmp_path / "params.txt", PARAMS, ["test"])
    text = (tmp_path / "params.txt").read_text().replace("t_ns", "x_ns")
    (tmp_path / "params.txt").write_text(text)
    with pytest.raises(decks.BenchError):
        model.run_model(tmp_path)

