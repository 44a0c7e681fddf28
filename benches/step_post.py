#!/usr/bin/env python3
# ==============================================================================
# step_post.py  Pole fit of the baseband-step envelope
# ==============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, envelope, polefit, wrdata  # noqa: E402

F_LO = 1448.5e6
T_STEP = 50e-9
V_STEP = 0.2


def fit_record(path: Path) -> polefit.Fit:
    t, v = wrdata.read(path, ["rfout"])["rfout"]
    te, env = envelope.demodulate(t, v, F_LO)
    return polefit.fit_step(te, env, T_STEP, V_STEP)


def figure_lines(fit: polefit.Fit, tag: str = "") -> list[str]:
    return [f"q{tag} = {fit.q:.4g}",
            f"fn{tag}_mhz = {fit.fn_mhz:.4g}",
            f"gain{tag}_db = {fit.gain_db:.4g}",
            f"droop{tag}_db = {fit.droop_db:.4g}"]


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        fit = fit_record(folder / "step.txt")
    except MeasureError as error:
        print(f"step_post: {error}", file=sys.stderr)
        return 1
    if not fit.ok:
        print(f"step_post: no stable fit (rms error {fit.rms_error:.3g})", file=sys.stderr)
        return 1
    print("\n".join(figure_lines(fit)))
    print(f"fit_error_pct = {100 * fit.rms_error:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
