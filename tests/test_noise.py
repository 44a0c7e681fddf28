# ==============================================================================
# test_noise.py  Noise estimate arithmetic and readers
# ==============================================================================
import math
from pathlib import Path

import pytest

from benches import noise
from measure import MeasureError
from measure.polefit import Params

CASES = Path(__file__).resolve().parent / "cases"
PRINTED = (CASES / "noise_print.txt").read_text()
NS = 1e-9

NETLIST = """* The cells of bench noise
.subckt spq_bias vdd vss vbn vbp
XM1 vbn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1
.ends spq_bias
.subckt spq_fmod vdd vdd18 vss vbn bbip bbin bbqp bbqn l1 l2 l3
+ l4 vop von
XS1P1 cbp1 l1 vip vss sg13_lv_nmos w=20u l=0.13u ng=4
XS1N1 cbn1 l1 vin vss sg13_lv_nmos w=20u l=0.13u ng=4
XM1P vop gp vss vss sg13_lv_nmos w=400u l=0.13u ng=40
XM1N von gn vss vss sg13_lv_nmos w=400u l=0.13u ng=40
.ends spq_fmod
.subckt spq_tia vdd18 vss vop von drp drn
.ends spq_tia
"""


def write(folder, name, text):
    (folder / name).write_text(text)
    return folder / name


def single_pole(a_ns=10.0, tau_in_ns=1e-6, g=1.0):
    """Loop of one real pole at 1/(2 pi a): no positive path, no loss."""
    return Params(g=g, a=a_ns * NS, b=0.0, T=5 * NS, tau_in=tau_in_ns * NS, kappa=0j)


# ------------------------------------------------------------------------------
# dBc/Hz
# ------------------------------------------------------------------------------
def test_known_density():
    # 2e-18 V^2/Hz against 0.2 V peak, 0.02 V^2 mean square: -160 dBc/Hz
    assert noise.dbc_hz(2e-18, 0.2) == pytest.approx(-160.0, abs=1e-9)


def test_density_doubles_by_three_db():
    assert noise.dbc_hz(4e-18, 0.2) - noise.dbc_hz(2e-18, 0.2) == pytest.approx(3.0103, abs=1e-4)
    assert noise.dbc_hz(2e-18, 0.4) - noise.dbc_hz(2e-18, 0.2) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("density, carrier", [(0.0, 0.2), (-1e-18, 0.2), (math.nan, 0.2),
                                              (1e-18, 0.0), (1e-18, math.inf)])
def test_no_decibel_value_fails(density, carrier):
    with pytest.raises(MeasureError):
        noise.dbc_hz(density, carrier)


# ------------------------------------------------------------------------------
# Filter shape and carrier
# ------------------------------------------------------------------------------
def test_shaping_is_half_power_at_the_pole():
    corner = 1 / (2 * math.pi * 10 * NS)
    assert noise.shaping(single_pole(), corner) == pytest.approx(0.5, rel=1e-9)
    assert noise.shaping(single_pole(), 2 * corner) == pytest.approx(0.2, rel=1e-9)


def test_shaping_leaves_out_the_input_pole():
    corner = 1 / (2 * math.pi * 10 * NS)
    assert noise.shaping(single_pole(tau_in_ns=30.0), corner) == pytest.approx(0.5, rel=1e-9)


def test_shaping_is_relative_to_the_carrier():
    loss = Params(g=3.0, a=10 * NS, b=0.0, T=5 * NS, tau_in=NS, kappa=0.5 + 0j)
    # (1 + kappa) / (1 + s a + kappa): half power where 2 pi f a = 1 + kappa
    assert noise.shaping(loss, 1.5 / (2 * math.pi * 10 * NS)) == pytest.approx(0.5, rel=1e-9)


def test_carrier_is_the_8_mhz_tone_through_h():
    params = single_pole(a_ns=10.0, tau_in_ns=1e-6, g=2.0)
    expected = 0.2 * 2.0 / math.hypot(1.0, 2 * math.pi * 8e6 * 10 * NS)
    assert noise.carrier_peak(params) == pytest.approx(expected, rel=1e-6)


# ------------------------------------------------------------------------------
# .noise output
# ------------------------------------------------------------------------------
def test_known_groups(tmp_path):
    parts = noise.group_densities(noise.read_printed(write(tmp_path, "noise.txt", PRINTED)))
    assert parts["gm1_bias"] == pytest.approx(1.2300001e-18, rel=1e-9)
    assert parts["driver"] == pytest.approx(1.27e-18, rel=1e-9)


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_printed(tmp_path / "noise.txt")


@pytest.mark.parametrize("old, new", [
    ("onoise_r.xxfmr.r1 = 5.0000000000e-20", "onoise_r.xxfmr.r1 = 5.0e-20e"),
    ("onoise_r.xxfmr.r1 = 5.0000000000e-20", "onoise_r.xxfmr.r1 5.0000000000e-20"),
    ("onoise_r.xxfmr.r1 = 5.0000000000e-20", "onoise_r.xxfmr.r1 = nan"),
])
def test_garbled_line_fails(tmp_path, old, new):
    with pytest.raises(MeasureError):
        noise.read_printed(write(tmp_path, "noise.txt", PRINTED.replace(old, new)))


@pytest.mark.parametrize("old, new", [
    ("onoise_spectrum = 2.5000001000e-18\n", ""),
    ("onoise_spectrum = 2.5000001000e-18", "onoise_spectrum = 5.0000002000e-18"),
    ("onoise_r.xxfmr.r1 = 5.0000000000e-20", "onoise_r.xxfmr.r1 = 1.0000000000e-19"),
    ("onoise_rbip = 0.0000000000e+00", "onoise_rbip = 1.0000000000e-20"),
    ("onoise_r.xxfmr.r1 = 5.0000000000e-20\n",
     "onoise_r.xxfmr.r1 = 5.0000000000e-20\nonoise_r.xxfmr.r1 = 5.0000000000e-20\n"),
])
def test_inconsistent_output_fails(tmp_path, old, new):
    pairs = noise.read_printed(write(tmp_path, "noise.txt", PRINTED.replace(old, new)))
    with pytest.raises(MeasureError):
        noise.group_densities(pairs)


def test_output_without_devices_fails(tmp_path):
    text = "frequency = 1.4965e+09\nonoise_spectrum = 2.5e-18\n"
    with pytest.raises(MeasureError):
        noise.group_densities(noise.read_printed(write(tmp_path, "noise.txt", text)))


# ------------------------------------------------------------------------------
# Figures of a run folder
# ------------------------------------------------------------------------------
def run_folder(tmp_path, gm1_ma=13.0, gain=2.0):
    write(tmp_path, "operating.txt", f"gm1_ma = {gm1_ma:.10e}\n")
    write(tmp_path, "gain.txt", f"rf_gain = {gain:.10e}\n")
    write(tmp_path, "noise.txt", PRINTED)
    return tmp_path


def test_figures_add_shaped_core_and_driver(tmp_path):
    params = single_pole(a_ns=10.0, tau_in_ns=1e-6)
    values = noise.figures(run_folder(tmp_path), params)
    shape = noise.shaping(params, 48e6)
    carrier = noise.carrier_peak(params)
    total = 1.2300001e-18 * shape + 1.27e-18
    assert values["dbc_hz"] == pytest.approx(10 * math.log10(total / (carrier ** 2 / 2)), abs=1e-6)
    assert values["driver_dbc_hz"] == pytest.approx(noise.dbc_hz(1.27e-18, carrier), abs=1e-9)
    assert values["gm1_bias_dbc_hz"] < values["gm1_unshaped_dbc_hz"]
    assert values["shaping_db"] == pytest.approx(10 * math.log10(shape), abs=1e-9)
    assert values["gm1_in_nv_hz"] == pytest.approx(1e9 * math.sqrt(1.2300001e-18) / 2.0, rel=1e-9)


@pytest.mark.parametrize("gm1_ma, gain", [(0.2, 2.0), (55.0, 2.0), (13.0, 0.0)])
def test_dead_operating_point_fails(tmp_path, gm1_ma, gain):
    with pytest.raises(MeasureError):
        noise.figures(run_folder(tmp_path, gm1_ma, gain), single_pole())


def test_missing_gain_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "gain.txt").unlink()
    with pytest.raises(MeasureError):
        noise.figures(folder, single_pole())


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_core_gets_rf_ports():
    text = noise.core_with_rf_ports(NETLIST)
    assert ".subckt spq_fmod_rf vdd vdd18 vss vbn bbip bbin bbqp bbqn l1 l2 l3\n+ l4 vop von\n" \
           "+ vip vin\nXS1P1" in text
    assert ".ends spq_fmod_rf\n" in text
    assert ".subckt spq_bias" in text and ".subckt spq_tia" in text
    assert "spq_fmod " not in text.replace("spq_fmod_rf", "")


@pytest.mark.parametrize("netlist", [NETLIST.replace(" vip ", " vx "),
                                     NETLIST.replace("spq_fmod", "spq_core")])
def test_core_without_rf_node_fails(netlist):
    with pytest.raises(noise.BenchError):
        noise.core_with_rf_ports(netlist)


def test_deck_keeps_the_sparse_solver():
    text = noise.deck_body()
    assert "klu" not in text.lower()
    assert "noise v(rfout) vrf lin 1 1496500000.0 1496500000.0 1" in text
    assert "spq_fmod_rf" in text and ".end\n" not in text


@pytest.mark.parametrize("log, failed", [
    ("Using SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 1\n", False),
    ("Warning: source stepping failed\nNote: Transient op started\n", True),
    ("Using KLU as Direct Linear Solver\n", True),
    ("doAnalyses: iteration limit reached\nnoise simulation(s) aborted\n", True),
])
def test_log_check(log, failed):
    assert bool(noise.FAILED.search(log)) is failed
