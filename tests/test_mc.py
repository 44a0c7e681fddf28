# ==============================================================================
# test_mc.py  Mismatch bench rules
# ==============================================================================
import pytest

from benches import mc
from measure.polefit import Fit

HEADER = """* ss_cold sample 3
.lib /models/cornerMOSlv.lib mos_ss_mismatch
.lib /models/cornerCAP.lib cap_wcs_mismatch
.lib /models/cornerDIO.lib dio_ss
.option seed=3
"""


def fit(ok=True, q=0.7, gain=5.0, droop=-2.0):
    return Fit(ok=ok, q=q, fn_mhz=9.0, gain_db=gain, droop_db=droop, rms_error=0.01)


def test_nominal_header_swaps_every_mismatch_section():
    text = mc.nominal_header(HEADER)
    assert "mismatch" not in text
    assert ".lib /models/cornerMOSlv.lib mos_ss\n" in text
    assert ".lib /models/cornerCAP.lib cap_wcs\n" in text
    assert ".lib /models/cornerDIO.lib dio_ss\n" in text


def test_header_without_mismatch_fails():
    with pytest.raises(mc.BenchError):
        mc.nominal_header(".lib /models/cornerMOSlv.lib mos_ss\n")


def test_good_sample_keeps():
    assert mc.keeps(fit(), fit())


@pytest.mark.parametrize("sample", [fit(ok=False), fit(q=1.6), fit(gain=6.6), fit(gain=3.4),
                                    fit(droop=-4.1), fit(droop=4.1)])
def test_each_rule_rejects(sample):
    assert not mc.keeps(sample, fit())


@pytest.mark.parametrize("sample_gain, nominal_gain, kept", [(5.0, 6.4, True), (6.4, 5.0, True),
                                                             (5.0, 6.6, False), (6.6, 5.0, False)])
def test_gain_spread_in_both_orders(sample_gain, nominal_gain, kept):
    assert mc.keeps(fit(gain=sample_gain), fit(gain=nominal_gain)) is kept


NETLIST = """.subckt spq_bias vdd vss vbn vbp
.ends spq_bias
.subckt spq_fmod vdd vdd18 vss vbn bbip bbin bbqp bbqn l1 l2 l3 l4 vop von
X0 vip l1 cfp1 vss sg13_lv_nmos w=5u l=0.13u
C0 vip vss 1e-16
C1 vop vin 8e-15
C2 vip net_4_7 2e-17
C3 net_4_7 net_5_8 3e-17
.ends spq_fmod
.subckt spq_tia vdd18 vss vop von drp drn
.ends spq_tia
"""


def test_core_schematic_replaces_the_layout():
    text = mc.schematic_core(NETLIST)
    assert "C0 vip vss" not in text
    assert text.count(".subckt spq_fmod") == 1
    assert "XM1P" in text
    assert "XW0 vip vss cparasitic c=1e-16" in text
    assert "XW1 vop vin cparasitic c=8e-15" in text
    assert text.index("XW1") < text.index(".ends spq_fmod")
    assert ".subckt spq_bias" in text and ".subckt spq_tia" in text


def test_wiring_to_an_unnamed_net_goes_to_vss():
    text = mc.schematic_core(NETLIST)
    assert "XW2 vip vss cparasitic c=2e-17" in text
    assert "3e-17" not in text and "net_4_7" not in text


def test_core_without_wiring_fails():
    bare = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("C"))
    with pytest.raises(mc.BenchError):
        mc.schematic_core(bare)


def test_netlist_without_core_fails():
    with pytest.raises(mc.BenchError):
        mc.schematic_core(NETLIST.replace("spq_fmod", "spq_other"))


# ------------------------------------------------------------------------------
# Nominal and sample runs
# ------------------------------------------------------------------------------
def test_nominal_then_sample(tmp_path, monkeypatch):
    batches = []
    monkeypatch.setattr(mc, "body", lambda deck, cells: f"* body of {deck}")
    monkeypatch.setattr(mc, "run_all", lambda decks: batches.append(list(decks)))
    nominal, sample = mc.simulate(tmp_path, HEADER, "* cells")

    assert [len(batch) for batch in batches] == [1, 1]
    assert [batch[0].parent.name for batch in batches] == ["nominal", "sample"]
    assert nominal == tmp_path / "nominal" / "step.txt"
    assert sample == tmp_path / "sample" / "step.txt"
    nominal_deck = (tmp_path / "nominal" / "step.sp").read_text()
    sample_deck = (tmp_path / "sample" / "step.sp").read_text()
    assert "mismatch" not in nominal_deck and "mos_ss\n" in nominal_deck
    assert "mos_ss_mismatch" in sample_deck and "cap_wcs_mismatch" in sample_deck
    assert "* body of step.sp" in nominal_deck and "* body of step.sp" in sample_deck


def test_header_without_mismatch_runs_nothing(tmp_path, monkeypatch):
    batches = []
    monkeypatch.setattr(mc, "body", lambda deck, cells: "")
    monkeypatch.setattr(mc, "run_all", lambda decks: batches.append(decks))
    with pytest.raises(mc.BenchError):
        mc.simulate(tmp_path, ".lib /models/cornerMOSlv.lib mos_ss\n", "* cells")
    assert batches == []
