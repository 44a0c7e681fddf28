#!/usr/bin/env python3
# ==============================================================================
# model.py  Model fit from the transistors, then the model's own records
# ==============================================================================
import math
import os
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import decks  # noqa: E402
from benches.step_post import fit_record  # noqa: E402
from measure import MeasureError, dft, modelparams, polefit, wrdata  # noqa: E402

F_LO = 1448.5e6
F_TONE = 8e6
AMPLITUDE = 0.2
WINDOW = (100e-9, 225e-9)

# spq_det's load resistor and filter capacitor (XRL, XCF) set its time
# constant. The threshold is the det bench's, at the log-centre of -2 and
# -17 dBm. Neither is fitted.
TAU_DET_NS = 19.0
THR_DBM = -9.5

# Model records, in ns: the tones run whole cycles over the window, and so
# does the counter-IM3 product of the 8 MHz tone at -24 MHz.
SETTLE_NS = 1000.0
WINDOW_NS = 1000.0
STEP_NS = 0.5
RECORDS = {"upper5": (5e6, 1), "upper8": (8e6, 1), "upper10": (10e6, 1), "lower8": (8e6, -1)}
SOURCES = ["model/spq_model.sv", "benches/model_tb.sv"]


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------
def transistor_figures(folder: Path) -> dict[str, complex]:
    """Output phasors of the transistor record: the upper 8 MHz sideband and its counter-IM3."""
    upper = wrdata.read(folder / "tone.txt", ["rfout"])["rfout"]
    return {"upper": dft.tone(*upper, F_LO + F_TONE, *WINDOW),
            "counter": dft.tone(*upper, F_LO - 3 * F_TONE, *WINDOW)}


def compression(fit: polefit.Fit, upper: complex, counter: complex) -> float:
    """Per-rail cubic c3 that gives the transistors' counter-IM3 at the 8 MHz level.

    A cubic x - c3 x^3 on each rail of an envelope of amplitude A puts
    c3 A^3 / 4 at minus three times the tone and leaves A (1 - 3 c3 A^2 / 4) on
    it, so the ratio r of the two gives c3 = 4 r / (A^2 (1 + 3 r)). The sign is
    taken as compressive. The fitted gain stays the model's small-signal gain:
    at tt the linear fit already gives the transistors' 8 MHz tone, so the step
    shows none of the extra compression that the cubic would put on its level.
    """
    if not (abs(upper) > 0 and math.isfinite(abs(counter))):
        raise MeasureError(f"no tone to fit the compression to: {upper}, {counter}")
    ratio = abs(counter) / abs(upper)
    level = AMPLITUDE * abs(polefit.response(fit.params, [F_TONE])[0]) / fit.params.g
    return 4 * ratio / (level ** 2 * (1 + 3 * ratio))


def parameters(fit: polefit.Fit, c3: float) -> dict[str, float]:
    p = fit.params
    return {"g": p.g, "a_ns": p.a / modelparams.NS, "b_ns": p.b / modelparams.NS,
            "t_ns": p.T / modelparams.NS, "tau_in_ns": p.tau_in / modelparams.NS,
            "kappa_re": p.kappa.real, "kappa_im": p.kappa.imag, "c3": c3,
            "tau_det_ns": TAU_DET_NS, "thr_dbm": THR_DBM}


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
def envelope_tone(path: Path, f: float) -> complex:
    """Amplitude of exp(j 2 pi f t) in a model record of t (ns), real and imaginary parts."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 3 or table.shape[0] < 16 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: need rows of time, real and imaginary part")
    t = table[:, 0] * 1e-9
    span = t[-1] - t[0] + (t[1] - t[0])
    if np.any(np.diff(t) <= 0) or abs(f * span - round(f * span)) > 1e-6:
        raise MeasureError(f"{path}: time not increasing or {f:g} Hz not whole over the record")
    z = table[:, 1] + 1j * table[:, 2]
    return complex(np.mean(z * np.exp(-2j * np.pi * f * t)))


def run_model(folder: Path) -> dict[str, Path]:
    binary = folder / "model.vvp"
    compile_ = subprocess.run(["iverilog", "-g2012", "-DMODEL_PARAMS=\"params.txt\"",
                               "-o", str(binary), *[str(decks.ROOT / s) for s in SOURCES]],
                              cwd=folder, capture_output=True, text=True)
    if compile_.returncode != 0:
        raise decks.BenchError(f"iverilog failed: {compile_.stderr.strip()}")
    paths, runs = {}, []
    for name, (f, side) in RECORDS.items():
        paths[name] = folder / f"model_{name}.txt"
        with (folder / f"model_{name}.log").open("w") as log:
            runs.append((name, subprocess.Popen(
                ["vvp", "-n", str(binary), f"+frequency={f}", f"+side={side}",
                 f"+amplitude={AMPLITUDE}", f"+settle={SETTLE_NS}", f"+window={WINDOW_NS}",
                 f"+step={STEP_NS}", f"+record={paths[name].name}"],
                cwd=folder, stdout=log, stderr=subprocess.STDOUT)))
    failed = [name for name, run in runs
              if run.wait() != 0 or "FATAL" in (folder / f"model_{name}.log").read_text()]
    if failed:
        raise decks.BenchError(f"the model failed on {', '.join(failed)}")
    return paths


def model_figures(paths: dict[str, Path]) -> dict[str, complex]:
    return {"upper5": envelope_tone(paths["upper5"], 5e6),
            "upper8": envelope_tone(paths["upper8"], F_TONE),
            "upper10": envelope_tone(paths["upper10"], 10e6),
            "lower8": envelope_tone(paths["lower8"], -F_TONE),
            "counter": envelope_tone(paths["upper8"], -3 * F_TONE)}


def db(x: complex, reference: complex) -> float:
    if not (abs(x) > 0 and abs(reference) > 0):
        raise MeasureError(f"no decibel ratio of {x} to {reference}")
    return 20 * math.log10(abs(x) / abs(reference))


def figures(fit: polefit.Fit, c3: float, transistor: dict, model: dict) -> dict[str, float]:
    return {
        "flat_db":          db(model["upper10"], model["upper5"]),
        "err8_db":          db(model["upper8"], transistor["upper"]),
        "cim3_dbc":         db(model["counter"], model["upper8"]),
        "model8_dbm":       dft.dbm(abs(model["upper8"])),
        "model8_lower_dbm": dft.dbm(abs(model["lower8"])),
        "tr8_dbm":          dft.dbm(abs(transistor["upper"])),
        "tr_cim3_dbc":      db(transistor["counter"], transistor["upper"]),
        "fit_q":            fit.q,
        "fit_fn_mhz":       fit.fn_mhz,
        "fit_error_pct":    100 * fit.rms_error,
        **{f"p_{name}": value for name, value in parameters(fit, c3).items()
           if name not in ("tau_det_ns", "thr_dbm")},
    }


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main() -> int:
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        folder, header, cells = decks.environment()
        decks.nominal_only(header)
        cells = decks.merge_fingers(cells)
        step = decks.write(folder, "step", "model fit, baseband step", header, cells,
                           decks.body("step.sp", cells))
        tone = decks.write(folder, "tone", "model check, 8 MHz upper tone", header, cells,
                           decks.body("model_tones.sp", cells))
        decks.run_all([step, tone])

        fit = fit_record(folder / "step.txt")
        if not fit.ok:
            raise MeasureError(f"the step admits no stable fit (rms error {fit.rms_error:.3g})")
        transistor = transistor_figures(folder)
        c3 = compression(fit, transistor["upper"], transistor["counter"])
        modelparams.write(folder / "params.txt", parameters(fit, c3), [
            f"Generated by benches/model.py (make model) at corner {corner}: pole fit of",
            "the step bench and compression from the 8 MHz record, both on transistors",
            "with the extracted core. Do not edit.",
            f"fitted Q {fit.q:.4g}, natural frequency {fit.fn_mhz:.4g} MHz, "
            f"rms error {100 * fit.rms_error:.3g} %"])
        values = figures(fit, c3, transistor, model_figures(run_model(folder)))
    except (decks.BenchError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
