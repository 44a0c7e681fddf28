#!/usr/bin/env python3
# ==============================================================================
# step_post.py  Pole fit of the baseband-step envelope
# ==============================================================================
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, envelope, in_phase_ratio, polefit, wrdata  # noqa: E402

F_LO = 1448.5e6
T_STEP = 10e-9
V_STEP = 0.2
SETTLED = 30e-9
RECORD = ["rfout", "vi", "vo", "tap"]


def fit_record(path: Path, record: dict | None = None) -> polefit.Fit:
    t, v = (record or wrdata.read(path, RECORD))["rfout"]
    te, env = envelope.demodulate(t, v, F_LO)
    return polefit.fit_step(te, env, T_STEP, V_STEP)


def carriers(path: Path, record: dict | None = None) -> dict[str, complex]:
    """Settled carrier phasors at the RF node, the -Gm1 drain and the A_Z tap."""
    record = record or wrdata.read(path, RECORD)
    levels = {}
    for name in ("vi", "vo", "tap"):
        t, v = record[name]
        te, env = envelope.demodulate(t, v, F_LO)
        levels[name] = complex(np.mean(env[te >= te[-1] - SETTLED]))
    if not (abs(levels["vi"]) > 0 and abs(levels["vo"]) > 0):
        raise MeasureError("no carrier at the RF node or the drain after the step")
    return levels


def figure_lines(fit: polefit.Fit, tag: str = "") -> list[str]:
    return [f"q{tag} = {fit.q:.4g}",
            f"fn{tag}_mhz = {fit.fn_mhz:.4g}",
            f"gain{tag}_db = {fit.gain_db:.4g}",
            f"droop{tag}_db = {fit.droop_db:.4g}"]


def loop_lines(fit: polefit.Fit) -> list[str]:
    """Loop gain of the positive path, b/a, and its time constant T."""
    return [f"b_over_a = {fit.params.b / fit.params.a:.4g}",
            f"t_ns = {fit.params.T / polefit.NS:.4g}"]


def sideband_lines(fit: polefit.Fit) -> list[str]:
    """Fitted response on both sides of the carrier, upper minus lower at 8 MHz."""
    def level(f):
        return 20 * math.log10(abs(polefit.response(fit.params, [f])[0]))
    return [f"fit_balance_db = {level(8e6) - level(-8e6):.4g}",
            f"fit_skirt_upper_db = {level(8e6) - level(48e6):.4g}",
            f"fit_skirt_lower_db = {level(-8e6) - level(-48e6):.4g}"]


def main() -> int:
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "step.txt"
    try:
        record = wrdata.read(path, RECORD)
        levels = carriers(path, record)
        fit = fit_record(path, record)
    except MeasureError as error:
        print(f"step_post: {error}", file=sys.stderr)
        return 1

    # The tap follows the own drain in phase, so a negative ratio is a divider
    # returned to the wrong drain. These figures need no fit.
    print(f"gain_a = {abs(levels['vo'] / levels['vi']):.4g}")
    print(f"tap_ratio = {in_phase_ratio(levels['tap'], levels['vo']):.4g}")
    if math.isfinite(fit.rms_error):
        print(f"fit_error_pct = {100 * fit.rms_error:.3g}")

    # A record that admits no stable fit prints no pole figures, so every row
    # on them fails as unmeasured.
    if not fit.ok:
        print(f"step_post: no stable fit (rms error {fit.rms_error:.3g})", file=sys.stderr)
        return 0
    print("\n".join(figure_lines(fit) + loop_lines(fit) + sideband_lines(fit)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
