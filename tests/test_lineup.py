# ==============================================================================
# test_lineup.py  Path loss and core skirt
# ==============================================================================
import math

import pytest

from measure import MeasureError, lineup

F_LO = 1448.5e6
C_B = 1e-12


def test_path_loss_known_answer():
    # a path holding 10 % less than its input node loses 0.1 f_LO C_B / 0.9
    v_path = 0.09
    loss = lineup.path_loss(F_LO, C_B, 0.1, v_path * lineup.PATH_FUNDAMENTAL)
    assert loss == pytest.approx(F_LO * C_B * 0.01 / 0.09, rel=1e-9)
    assert loss == pytest.approx(0.161e-3, rel=0.01)


def test_path_loss_sign_follows_regeneration():
    held = 0.1 / lineup.PATH_FUNDAMENTAL
    assert lineup.path_loss(F_LO, C_B, 0.1, 0.09) > 0
    assert lineup.path_loss(F_LO, C_B, held * 0.9, 0.1) < 0
    assert lineup.path_loss(F_LO, C_B, held, 0.1) == pytest.approx(0.0, abs=1e-12)


def test_staircase_fundamental():
    assert lineup.PATH_FUNDAMENTAL == pytest.approx(0.9003, abs=1e-4)


def test_core_skirt_known_answer():
    assert lineup.core_skirt_db(1.0, 0.1, 0.1, 0.05) == pytest.approx(20 - 20 * math.log10(2))
    assert lineup.core_skirt_db(0.1, 0.05, 1.0, 0.1) == pytest.approx(-14.0, abs=0.03)


@pytest.mark.parametrize("values", [(0.0, 1.0, 1.0, 1.0), (1.0, math.nan, 1.0, 1.0),
                                    (1.0, 1.0, -1.0, 1.0), (1.0, 1.0, 1.0, math.inf)])
def test_core_skirt_refuses_bad_amplitudes(values):
    with pytest.raises(MeasureError):
        lineup.core_skirt_db(*values)


@pytest.mark.parametrize("args", [(F_LO, C_B, 0.0, 0.1), (F_LO, -C_B, 0.1, 0.1),
                                  (F_LO, C_B, 0.1, math.nan)])
def test_path_loss_refuses_bad_input(args):
    with pytest.raises(MeasureError):
        lineup.path_loss(*args)


def test_mim_of_a_cell(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("XCB1  a  vss  cap_cmim  w=25u  l=20u   ; note\n"
                    "XCB2  a  vss  cap_cmim  w=10u  l=10u  m=3\n"
                    "XM1   a  b  c  d  sg13_lv_nmos  w=1u  l=0.13u\n")
    assert lineup.mim_farads(cell, "XCB1") == pytest.approx(1.5e-15 * 500 + 40e-18 * 90)
    assert lineup.mim_farads(cell, "XCB2") == pytest.approx(3 * (1.5e-15 * 100 + 40e-18 * 40))
    with pytest.raises(MeasureError):
        lineup.mim_farads(cell, "XM1")
    with pytest.raises(MeasureError):
        lineup.mim_farads(cell, "XCB9")
