# ==============================================================================
# test_step_post.py  Carrier ratios of the step record
# ==============================================================================
import numpy as np
import pytest

from benches import step_post
from measure import MeasureError, polefit

F_LO = step_post.F_LO
STEP = 10e-12
T = np.arange(0.0, 200e-9 + STEP / 2, STEP)


def carrier(amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * F_LO * T + phase)


def write(path, columns):
    path.write_text("\n".join(" ".join(f"{t:.6e} {x:.9e}" for x in row) for t, row in
                              zip(T, np.array(columns).T)) + "\n")


@pytest.mark.parametrize("tap_sign", [1.0, -1.0])
def test_known_carriers(tmp_path, tap_sign):
    vo = carrier(0.17, 0.3)
    write(tmp_path / "step.txt", [carrier(0.4), carrier(0.1, 0.5), 0.6 + vo, tap_sign * 0.9 * vo])
    levels = step_post.carriers(tmp_path / "step.txt")
    assert abs(levels["vo"] / levels["vi"]) == pytest.approx(1.7, rel=1e-3)
    assert (levels["tap"] / levels["vo"]).real == pytest.approx(tap_sign * 0.9, rel=1e-3)


def test_dead_node_fails(tmp_path):
    write(tmp_path / "step.txt", [carrier(0.4), 0 * T, carrier(0.17), carrier(0.15)])
    with pytest.raises(MeasureError):
        step_post.carriers(tmp_path / "step.txt")


def test_missing_column_fails(tmp_path):
    write(tmp_path / "step.txt", [carrier(0.4), carrier(0.1), carrier(0.17)])
    with pytest.raises(MeasureError):
        step_post.carriers(tmp_path / "step.txt")


def test_no_fit_still_prints_the_tap(tmp_path, monkeypatch, capsys):
    # carriers with no step admit no fit, but the tap figures need none
    # A short search fails as the full one does, in a second in place of 20 s.
    monkeypatch.setattr(polefit, "SCOUT_EVALUATIONS", 2)
    monkeypatch.setattr(polefit, "MAX_EVALUATIONS", 2)
    vo = carrier(0.17)
    write(tmp_path / "step.txt", [carrier(0.4), carrier(0.1), 0.6 + vo, -0.9 * vo])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert step_post.main() == 0
    out = capsys.readouterr().out
    assert "tap_ratio = -0.9" in out
    assert "q = " not in out and "fn_mhz" not in out


def test_unreadable_record_exits_nonzero(tmp_path, monkeypatch):
    (tmp_path / "step.txt").write_text("0 1\nx y\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert step_post.main() == 1
