# ==============================================================================
# test_tx_post.py  Figures of the transmit records
# ==============================================================================
import math

import numpy as np
import pytest

from benches import tx_post
from measure import MeasureError

F_LO = tx_post.F_LO
STEP = 10e-12
T = np.arange(0.0, 400e-9 + STEP / 2, STEP)


def tone(f, amplitude):
    return amplitude * np.cos(2 * np.pi * f * T)


def write(path, columns):
    path.write_text("\n".join(" ".join(f"{t:.6e} {x:.9e}" for x in row) for t, row in
                              zip(T, np.array(columns).T)) + "\n")


def records(folder, vop_dip=0.0, von_dip=0.0):
    room = np.full(T.size, 0.3)
    vop = 0.6 - vop_dip * (np.abs(T - 300e-9) < 1e-9)
    von = 0.6 - von_dip * (np.abs(T - 200e-9) < 1e-9)
    rec8 = [tone(F_LO + 8e6, 0.25) + tone(F_LO - 8e6, 0.0025),      # rfout, image 40 dB down
            tone(F_LO + 8e6, 0.1),                                   # vi
            np.full(T.size, 1.2), np.full(T.size, 1.8),              # vdd, vdd18
            np.full(T.size, -5e-3), np.full(T.size, -20e-3),         # supply currents
            vop, von, np.full(T.size, 1.5), np.full(T.size, 1.5),    # drains
            room, room, room, room]                                  # vdss
    write(folder / "tx8.txt", rec8)
    write(folder / "tx48.txt", [tone(F_LO + 48e6, 0.025)])


def test_known_record(tmp_path):
    records(tmp_path)
    values = tx_post.figures(tmp_path)
    pout = 10 * math.log10(0.25 ** 2 / 2 / 50 / 1e-3)
    assert values["pout8_dbm"] == pytest.approx(pout, abs=0.01)
    assert values["skirt_db"] == pytest.approx(20.0, abs=0.01)
    assert values["sideband_db"] == pytest.approx(40.0, abs=0.2)
    assert values["vi_mv"] == pytest.approx(100.0, rel=1e-3)
    assert values["power_mw"] == pytest.approx(1.2 * 5 + 1.8 * 20, rel=1e-6)
    assert values["gm1_room_v"] == pytest.approx(0.3, abs=1e-9)
    assert values["hv_room_v"] == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("vop_dip, von_dip, least", [(0.2, 0.1, 0.1), (0.1, 0.2, 0.1)])
def test_headroom_takes_the_worse_side(tmp_path, vop_dip, von_dip, least):
    records(tmp_path, vop_dip, von_dip)
    values = tx_post.figures(tmp_path)
    assert values["gm1_room_v"] == pytest.approx(least, abs=1e-9)


def test_missing_record_fails(tmp_path):
    records(tmp_path)
    (tmp_path / "tx48.txt").unlink()
    with pytest.raises(MeasureError):
        tx_post.figures(tmp_path)


def test_garbled_record_fails(tmp_path):
    records(tmp_path)
    (tmp_path / "tx8.txt").write_text("0 1 2\nx y z\n")
    with pytest.raises(MeasureError):
        tx_post.figures(tmp_path)
