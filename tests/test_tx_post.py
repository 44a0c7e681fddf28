# ==============================================================================
# test_tx_post.py  Figures of the transmit records
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from benches import tx_post
from measure import MeasureError

F_LO = tx_post.F_LO
PERIOD = 1 / F_LO
STEP = 10e-12
CORE = Path(__file__).resolve().parent / "cases" / "tx_core.spice"
T = np.arange(0.0, 225e-9 + STEP / 2, STEP)


def tone(f, amplitude):
    return amplitude * np.cos(2 * np.pi * f * T)


def write(path, columns):
    table = np.empty((T.size, 2 * len(columns)))
    table[:, 0::2] = T[:, None]
    table[:, 1::2] = np.array(columns).T
    np.savetxt(path, table, fmt=["%.6e", "%.9e"] * len(columns))


def records(folder, upper=0.25, lower=0.2, vop_dip=0.0, von_dip=0.0, tap_sign=1.0,
            fin=0.12, fin_lower=0.12, vi_lower=0.08):
    room = np.full(T.size, 0.3)
    vop = 0.6 + tone(F_LO + 8e6, 0.17) - vop_dip * (np.abs(T - 200e-9) < 1e-9)
    von = 0.6 - tone(F_LO + 8e6, 0.17) - von_dip * (np.abs(T - 150e-9) < 1e-9)
    rfout = (tone(F_LO + 8e6, upper) + tone(F_LO - 8e6, upper / 100)     # image 40 dB down
             + tone(F_LO - 24e6, upper / 31.62))                          # counter-IM3 30 dB down
    columns = [rfout,
               tone(F_LO + 8e6, 0.1),                                   # vi
               np.full(T.size, 1.2), np.full(T.size, 1.8),              # vdd, vdd18
               np.full(T.size, -5e-3), np.full(T.size, -20e-3),         # supply currents
               vop, von, np.full(T.size, 1.5), np.full(T.size, 1.5),    # drains
               room, room, room, room,                                  # vdss
               tap_sign * 0.9 * (vop - 0.6),                            # tap
               0.15 + tone(8e6, fin),                                   # input node
               0.4 + tone(F_LO + 8e6, 0.08)]                            # gate
    write(folder / "tx8.txt", columns)
    write(folder / "tx48.txt", [tone(F_LO + 48e6, upper / 10), 0.15 + tone(48e6, fin / 2)])
    write(folder / "tx8lower.txt", [tone(F_LO - 8e6, lower), tone(F_LO - 8e6, vi_lower),
                                    0.15 + tone(8e6, fin_lower)])


def dbm(v_peak):
    return 10 * math.log10(v_peak ** 2 / 2 / 50 / 1e-3)


def test_known_record(tmp_path):
    records(tmp_path)
    values = tx_post.figures(tmp_path, CORE)
    assert values["pout8_upper_dbm"] == pytest.approx(dbm(0.25), abs=0.01)
    assert values["pout8_lower_dbm"] == pytest.approx(dbm(0.2), abs=0.01)
    assert values["pout8_dbm"] == pytest.approx(dbm(0.2), abs=0.01)
    assert values["balance_db"] == pytest.approx(20 * math.log10(1.25), abs=0.01)
    assert values["skirt_db"] == pytest.approx(20.0, abs=0.01)
    assert values["sideband_db"] == pytest.approx(40.0, abs=0.2)
    assert values["cim3_dbc"] == pytest.approx(-30.0, abs=0.1)
    assert values["vi_mv"] == pytest.approx(100.0, rel=1e-3)
    assert values["vi_lower_mv"] == pytest.approx(80.0, rel=1e-3)
    assert values["gain_a"] == pytest.approx(0.17 / 0.08, rel=5e-3)
    assert values["gate_ratio"] == pytest.approx(0.8, rel=5e-3)
    assert values["fin_mv"] == pytest.approx(120.0, rel=1e-3)
    assert values["rfout_mv"] == pytest.approx(250.0, rel=1e-3)
    assert values["core_skirt_db"] == pytest.approx(20.0 - 20 * math.log10(2), abs=0.01)
    assert values["power_vdd_mw"] == pytest.approx(1.2 * 5, rel=1e-6)
    assert values["power_vdd18_mw"] == pytest.approx(1.8 * 20, rel=1e-6)
    assert values["tap_ratio"] == pytest.approx(0.9, rel=5e-3)
    assert values["power_mw"] == pytest.approx(1.2 * 5 + 1.8 * 20, rel=1e-6)
    assert values["gm1_room_v"] == pytest.approx(0.13, abs=1e-3)
    assert values["hv_room_v"] == pytest.approx(0.6 - 0.17, abs=1e-3)


@pytest.mark.parametrize("upper, lower", [(0.25, 0.2), (0.2, 0.25)])
def test_output_takes_the_weaker_sideband(tmp_path, upper, lower):
    records(tmp_path, upper=upper, lower=lower)
    values = tx_post.figures(tmp_path, CORE)
    assert values["pout8_dbm"] == pytest.approx(dbm(0.2), abs=0.01)
    assert math.copysign(1, values["balance_db"]) == math.copysign(1, upper - lower)


def test_tap_on_the_wrong_drain_is_negative(tmp_path):
    records(tmp_path, tap_sign=-1.0)
    assert tx_post.figures(tmp_path, CORE)["tap_ratio"] == pytest.approx(-0.9, rel=5e-3)


@pytest.mark.parametrize("vop_dip, von_dip", [(0.2, 0.1), (0.1, 0.2)])
def test_headroom_takes_the_worse_side(tmp_path, vop_dip, von_dip):
    records(tmp_path, vop_dip=vop_dip, von_dip=von_dip)
    values = tx_post.figures(tmp_path, CORE)
    assert values["gm1_room_v"] == pytest.approx(0.13 - 0.2, abs=1e-3)


def far_record(path, end, late_scale=1.0):
    """A 48 MHz record ending at end, its tones scaled by late_scale after 162.5 ns."""
    t = np.arange(0.0, end + STEP / 2, STEP)
    scale = np.where(t > 162.5e-9 + STEP / 2, late_scale, 1.0)
    rfout = scale * 0.025 * np.cos(2 * np.pi * (F_LO + 48e6) * t)
    fin = 0.15 + scale * 0.06 * np.cos(2 * np.pi * 48e6 * t)
    path.write_text("\n".join(f"{a:.6e} {b:.9e} {a:.6e} {c:.9e}"
                              for a, b, c in zip(t, rfout, fin)) + "\n")


def test_far_window_is_three_periods_after_settling():
    assert tx_post.WINDOW_FAR[0] == pytest.approx(100e-9)
    assert tx_post.WINDOW_FAR[1] == pytest.approx(162.5e-9)


@pytest.mark.parametrize("late_scale", [0.5, 2.0])
def test_far_record_is_read_to_162_ns(tmp_path, late_scale):
    records(tmp_path)
    far_record(tmp_path / "tx48.txt", 225e-9, late_scale)
    values = tx_post.figures(tmp_path, CORE)
    assert values["skirt_db"] == pytest.approx(20.0, abs=0.01)
    assert values["core_skirt_db"] == pytest.approx(20.0 - 20 * math.log10(2), abs=0.01)


def test_far_record_of_162_ns_is_enough(tmp_path):
    records(tmp_path)
    far_record(tmp_path / "tx48.txt", 162.5e-9)
    assert tx_post.figures(tmp_path, CORE)["pout48_dbm"] == pytest.approx(dbm(0.025), abs=0.01)


def test_far_record_ending_early_fails(tmp_path):
    records(tmp_path)
    far_record(tmp_path / "tx48.txt", 150e-9)
    with pytest.raises(MeasureError):
        tx_post.figures(tmp_path, CORE)


@pytest.mark.parametrize("missing", ["tx48.txt", "tx8lower.txt"])
def test_missing_record_fails(tmp_path, missing):
    records(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError):
        tx_post.figures(tmp_path, CORE)


def test_garbled_record_fails(tmp_path):
    records(tmp_path)
    (tmp_path / "tx8.txt").write_text("0 1 2\nx y z\n")
    with pytest.raises(MeasureError):
        tx_post.figures(tmp_path, CORE)


def c_b():
    return 1.5e-15 * 25 * 25 + 40e-18 * 2 * 50


def loss(v_in, v_rf):
    v_path = v_rf * math.pi / (2 * math.sqrt(2))
    return 1e3 * F_LO * c_b() * (v_in - v_path) / v_path


def test_path_loss_of_each_sideband(tmp_path):
    records(tmp_path, fin=0.12, fin_lower=0.10, vi_lower=0.08)
    values = tx_post.figures(tmp_path, CORE)
    assert values["loss_upper_ms"] == pytest.approx(loss(0.12, 0.1), rel=5e-3)
    assert values["loss_lower_ms"] == pytest.approx(loss(0.10, 0.08), rel=5e-3)
    assert values["loss_upper_ms"] == pytest.approx(0.110, abs=0.002)


@pytest.mark.parametrize("fin, fin_lower", [(0.12, 0.095), (0.095, 0.12)])
def test_path_loss_takes_the_smaller_sideband(tmp_path, fin, fin_lower):
    records(tmp_path, fin=fin, fin_lower=fin_lower, vi_lower=0.1)
    values = tx_post.figures(tmp_path, CORE)
    assert values["loss_ms"] == pytest.approx(loss(0.095, 0.1), rel=5e-3)
    assert values["loss_ms"] < 0


def test_core_without_its_cell_fails(tmp_path):
    records(tmp_path)
    with pytest.raises(MeasureError):
        tx_post.figures(tmp_path, core=tmp_path / "none.spice")
