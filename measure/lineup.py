# ==============================================================================
# lineup.py  Path loss and core skirt of the filter-modulator
# ==============================================================================
import math
import re
from pathlib import Path

from . import MeasureError

# RF fundamental of a four-path staircase over the voltage its paths hold
PATH_FUNDAMENTAL = 2 * math.sqrt(2) / math.pi

# cap_cmim at the typical corner, per um2 of plate and per um of edge
MIM_AREA_F = 1.5e-15
MIM_EDGE_F = 40e-18
MIM_SIZE = re.compile(r"\bw=([\d.]+)u\s+l=([\d.]+)u", re.I)


def path_loss(f_lo: float, c_b: float, v_in: float, v_rf: float) -> float:
    """Net loss conductance of one path in S, f_LO C_B (v_in - v_path) / v_path.

    v_in is the amplitude at the input node that C_B samples, v_rf the RF node's
    amplitude at the wanted tone, which is PATH_FUNDAMENTAL times the voltage the
    path holds. A negative loss is a path that the RF node regenerates.
    """
    for name, value in (("f_lo", f_lo), ("c_b", c_b), ("v_in", v_in), ("v_rf", v_rf)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be finite and positive, got {value}")
    v_path = v_rf / PATH_FUNDAMENTAL
    return f_lo * c_b * (v_in - v_path) / v_path


def core_skirt_db(out_near: float, in_near: float, out_far: float, in_far: float) -> float:
    """Skirt from the input node to the output: near-tone gain over far-tone gain in dB."""
    values = (out_near, in_near, out_far, in_far)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"amplitudes must be finite and positive, got {values}")
    return 20 * math.log10((out_near / in_near) / (out_far / in_far))


def mim_farads(cell: Path, device: str) -> float:
    """Typical capacitance of one cap_cmim instance of a schematic, m included."""
    if not Path(cell).is_file():
        raise MeasureError(f"{cell}: no such file")
    for line in Path(cell).read_text().splitlines():
        body = line.split(";")[0]
        fields = body.split()
        if fields and fields[0] == device:
            size = MIM_SIZE.search(body)
            if "cap_cmim" not in fields or size is None:
                raise MeasureError(f"{device} in {cell} is not a sized cap_cmim")
            count = re.search(r"\bm=(\d+)", body)
            w, l = float(size[1]), float(size[2])
            return (int(count[1]) if count else 1) * (MIM_AREA_F * w * l + MIM_EDGE_F * 2 * (w + l))
    raise MeasureError(f"no device {device} in {cell}")
