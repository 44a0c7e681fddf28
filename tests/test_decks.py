# ==============================================================================
# test_decks.py  Deck assembly and merged fingers
# ==============================================================================
import pytest

from benches import decks

NETLIST = """.subckt spq_bias vdd vss vbn vbp
X0 vbn vbn vss vss sg13_lv_nmos ad=1p as=1p pd=4u ps=4u w=4u l=1u
X1 vbn vbn vss vss sg13_lv_nmos ad=1p as=1p pd=4u ps=4u w=4u l=1u
.ends spq_bias
.subckt spq_fmod vdd vss gp vop
X0 vop gp vss vss sg13_lv_nmos ad=1p as=2p pd=10u ps=12u w=10u l=0.13u pre_layout=0
X1 vss gp vop vss sg13_lv_nmos ad=4p as=3p pd=16u ps=14u w=10u l=0.13u pre_layout=0
X2 vop gp vss vss sg13_lv_nmos ad=1p as=2p pd=10u ps=12u w=5u l=0.13u pre_layout=0
X3 vop vdd vss vss sg13_lv_nmos ad=1p as=2p pd=10u ps=12u w=10u l=0.13u pre_layout=0
X4 vop gp vss vss cap_cmim w=15.6u l=15.6u
C0 vop vss 1.5e-15
.ends spq_fmod
"""


def devices(text):
    core = decks.subckt(text, "spq_fmod")[0]
    return [line.split() for line in core.splitlines() if line.startswith("XM")]


def test_parallel_fingers_merge_with_mean_junctions():
    merged = devices(decks.merge_fingers(NETLIST))
    pair = [d for d in merged if "w=10u" in d and "gp" in d]
    assert len(pair) == 1
    fields = dict(field.split("=") for field in pair[0][6:])
    assert fields["m"] == "2"
    # X1 is X0 with drain and source swapped, so its areas swap too
    assert float(fields["ad"]) == pytest.approx(2e-12)
    assert float(fields["as"]) == pytest.approx(3e-12)
    assert float(fields["pd"]) == pytest.approx(12e-6)
    assert float(fields["ps"]) == pytest.approx(14e-6)


def test_other_size_or_gate_stays_apart_and_the_rest_is_kept():
    text = decks.merge_fingers(NETLIST)
    merged = devices(text)
    assert len(merged) == 3
    assert sum(int(dict(f.split("=") for f in d[6:])["m"]) for d in merged) == 4
    core = decks.subckt(text, "spq_fmod")[0]
    assert "X4 vop gp vss vss cap_cmim" in core and "C0 vop vss 1.5e-15" in core


def test_other_cells_are_untouched():
    text = decks.merge_fingers(NETLIST)
    assert decks.subckt(text, "spq_bias")[0] == decks.subckt(NETLIST, "spq_bias")[0]


def test_missing_core_fails():
    with pytest.raises(decks.BenchError):
        decks.merge_fingers(NETLIST.replace("spq_fmod", "spq_other"))


def test_garbled_device_fails():
    with pytest.raises(decks.BenchError):
        decks.merge_fingers(NETLIST.replace("ad=4p", "ad=4q"))


def test_mismatch_header_refused():
    with pytest.raises(decks.BenchError):
        decks.nominal_only(".lib /models/cornerMOSlv.lib mos_tt_mismatch\n")
    decks.nominal_only(".lib /models/cornerMOSlv.lib mos_tt\n")


def test_body_drops_title_end_and_the_netlist_cells():
    text = decks.body("step.sp", NETLIST)
    assert "Spoquad baseband step" not in text
    assert "cells/spq_fmod.spice" not in text and "cells/spq_bias.spice" not in text
    assert f".include {decks.ROOT / 'cells' / 'spq_tia.spice'}" in text
    assert f".include {decks.ROOT / 'cells' / 'spoquad.spice'}" in text
    assert not any(line.strip().lower() == ".end" for line in text.splitlines())


def test_missing_deck_fails():
    with pytest.raises(decks.BenchError):
        decks.body("nodeck.sp")


# ------------------------------------------------------------------------------
# LO phase sources
# ------------------------------------------------------------------------------
LO_SOURCES = {"benches/lo_pulse.inc", "benches/lo_smooth.inc"}


@pytest.mark.parametrize("deck", ["tx.sp", "step.sp", "model_tones.sp", "testmode.sp"])
def test_each_modulator_deck_has_one_lo_after_the_modulator(deck):
    lines = (decks.ROOT / "benches" / deck).read_text().splitlines()
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    chosen = [name for name in includes if name in LO_SOURCES]
    assert len(chosen) == 1
    assert includes.index(chosen[0]) > includes.index("benches/modulator.inc")


@pytest.mark.parametrize("name", sorted(LO_SOURCES))
def test_lo_file_drives_four_phases(name):
    lines = (decks.ROOT / name).read_text().splitlines()
    sources = [line.split()[:3] for line in lines if line[:3] in ("Vlo", "Blo")]
    assert [source[1:] for source in sources] == [[f"los{k}", "0"] for k in range(1, 5)]
    assert sum(line.startswith("Rlo") for line in lines) == 4
