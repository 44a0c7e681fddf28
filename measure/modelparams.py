# ==============================================================================
# modelparams.py  Parameter file of the real-number model
# ==============================================================================
import math
from pathlib import Path

from . import MeasureError
from .polefit import Params

NS = 1e-9

# name, meaning, as spq_model.sv reads them
NAMES = {
    "g":          "output gain, rfout volts peak per differential baseband volt",
    "a_ns":       "RF node time constant Z_S C_a",
    "b_ns":       "positive-feedback time constant Z_S C_b",
    "t_ns":       "C_Z time constant T",
    "tau_in_ns":  "input pole",
    "kappa_re":   "charge-sharing loss, real part",
    "kappa_im":   "charge-sharing loss, imaginary part",
    "c3":         "cubic compression on each rail, per volt squared",
    "tau_det_ns": "detector low-pass time constant",
    "thr_dbm":    "comparator threshold into 50 ohm",
}
POSITIVE = ("g", "a_ns", "t_ns", "tau_in_ns", "tau_det_ns")


def write(path, values: dict[str, float], header: list[str]) -> None:
    """Write every parameter as a `name value` line under # header lines."""
    missing = set(NAMES) - set(values)
    if missing:
        raise MeasureError(f"parameters missing: {sorted(missing)}")
    lines = [f"# {line}" for line in header]
    lines += [f"{name:<11} {values[name]:<16.9g} # {about}" for name, about in NAMES.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path) -> dict[str, float]:
    """Every parameter of a file, checked as spq_model.sv checks it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 or fields[0] not in NAMES:
            raise MeasureError(f"{path}:{number}: not a parameter line: {line.strip()!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {fields[1]!r}") from None
        if not math.isfinite(value) or fields[0] in values:
            raise MeasureError(f"{path}:{number}: {fields[0]} not finite or given twice")
        values[fields[0]] = value
    missing = set(NAMES) - set(values)
    if missing:
        raise MeasureError(f"{path}: parameters missing: {sorted(missing)}")
    if not all(values[name] > 0 for name in POSITIVE):
        raise MeasureError(f"{path}: a gain or time constant is not positive")
    return values


def pole_params(values: dict[str, float]) -> Params:
    """The filter of a parameter set, in the pole fit's own form."""
    return Params(g=values["g"], a=values["a_ns"] * NS, b=values["b_ns"] * NS,
                  T=values["t_ns"] * NS, tau_in=values["tau_in_ns"] * NS,
                  kappa=complex(values["kappa_re"], values["kappa_im"]))
