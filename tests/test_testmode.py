# ==============================================================================
# test_testmode.py  Pass bits and sample levels of the test-mode record
# ==============================================================================
import numpy as np
import pytest

from benches import decks, testmode
from measure import MeasureError

VDD = 1.2
STEP = 0.1e-9
T = np.arange(0.0, 300e-9 + STEP / 2, STEP)
SEL_AT = 110e-9
DONE_AT = 210e-9
EDGE = 1e-9


def ramp(at, high=True, start=0.0):
    """A 1 ns edge from start to VDD (or back) beginning at a time."""
    share = np.clip((T - at) / EDGE, 0.0, 1.0)
    return start + (VDD - start if high else -start) * share


def record(**changes):
    """A run that passes both slots, with its flag rising at 30 ns and falling at 150 ns."""
    flag = ramp(30e-9) - ramp(150e-9)
    det = np.interp(T, [0, 30e-9, 60e-9, 150e-9, 190e-9, 300e-9], [0.01, 0.12, 0.9, 0.9, 0.03, 0.03])
    envelope = np.where(T < SEL_AT, 0.6, 0.1)
    waves = {
        "vdd": np.full_like(T, VDD),
        "det": det,
        "flag": flag,
        "vth": np.full_like(T, 0.12),
        "sel": ramp(SEL_AT),
        "pass_inband": ramp(SEL_AT),
        "pass_offset": ramp(DONE_AT),
        "done": ramp(DONE_AT),
        "rfout": envelope * np.sin(2 * np.pi * 1.4565e9 * T),
    }
    waves.update(changes)
    return {name: (T.copy(), np.asarray(value, dtype=float)) for name, value in waves.items()}


def test_known_run():
    values = testmode.figures(record())
    assert values["passes"] == 2
    assert values["pass_inband"] == 1 and values["pass_offset"] == 1
    assert values["sel_ns"] == pytest.approx(110.5, abs=0.01)
    assert values["done_ns"] == pytest.approx(210.5, abs=0.01)
    assert values["flag_held_inband_ns"] == pytest.approx(110.5 - 30.5, abs=0.05)
    assert values["flag_held_offset_ns"] == pytest.approx(210.5 - 150.5, abs=0.05)
    assert values["det_inband_mv"] == pytest.approx(900, abs=0.1)
    assert values["det_offset_mv"] == pytest.approx(30, abs=0.1)
    assert values["flag_inband_v"] == pytest.approx(VDD)
    assert values["flag_offset_v"] == pytest.approx(0, abs=1e-9)
    assert values["rf_inband_mv"] == pytest.approx(600, rel=0.01)
    assert values["rf_offset_mv"] == pytest.approx(100, rel=0.01)
    assert values["vth_mv"] == pytest.approx(120)


@pytest.mark.parametrize("low, passes", [("pass_inband", (0, 1)), ("pass_offset", (1, 0))])
def test_one_bit_low(low, passes):
    values = testmode.figures(record(**{low: np.zeros_like(T)}))
    assert (values["pass_inband"], values["pass_offset"]) == passes
    assert values["passes"] == 1


def test_last_flag_crossing_counts():
    # the flag drops at 60 ns and comes back at 80 ns, so it has held since 80.5
    flag = ramp(30e-9) - ramp(60e-9) + ramp(80e-9) - ramp(150e-9)
    values = testmode.figures(record(flag=flag))
    assert values["flag_held_inband_ns"] == pytest.approx(110.5 - 80.5, abs=0.05)


def test_flag_steady_through_slot():
    # a flag that never moves in the offset slot has held since sel rose
    values = testmode.figures(record(flag=ramp(30e-9)))
    assert values["flag_held_offset_ns"] == pytest.approx(210.5 - 110.5, abs=0.05)
    assert values["flag_offset_v"] == pytest.approx(VDD)


@pytest.mark.parametrize("changes", [
    {"done": np.zeros_like(T)},
    {"sel": np.zeros_like(T)},
    {"sel": ramp(DONE_AT), "done": ramp(SEL_AT) - ramp(SEL_AT + 20e-9)},
])
def test_never_done_fails(changes):
    with pytest.raises(MeasureError, match="never"):
        testmode.figures(record(**changes))


def test_done_falls_before_read_fails():
    with pytest.raises(MeasureError, match="fell"):
        testmode.figures(record(done=ramp(DONE_AT) - ramp(DONE_AT + 20e-9)))


def test_record_cut_at_done_fails():
    cut = T <= DONE_AT + 2e-9
    short = {name: (t[cut], x[cut]) for name, (t, x) in record().items()}
    with pytest.raises(MeasureError, match="before the pass bits"):
        testmode.figures(short)


def test_missing_vector_fails():
    values = record()
    del values["flag"]
    with pytest.raises(MeasureError, match="expected"):
        testmode.figures(values)


def test_garbled_vector_fails():
    flag = ramp(30e-9)
    flag[500] = np.nan
    with pytest.raises(MeasureError):
        testmode.figures(record(flag=flag))


def test_record_file_round_trip(tmp_path):
    values = record()
    columns = [column for name in testmode.VECTORS for column in values[name]]
    path = tmp_path / "testmode.txt"
    np.savetxt(path, np.array(columns).T, fmt="%.9e")
    from measure import wrdata
    assert testmode.figures(wrdata.read(path, testmode.VECTORS))["passes"] == 2
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError):
        wrdata.read(path, testmode.VECTORS)


def test_cosim_faults_are_caught():
    for text in ["Warning: mismatched XSPICE/co-simulator input counts: 11/12.",
                 "d_cosim failed to load simulation binary testmode.vvp.",
                 "WARNING: client simulator requested output in the past: 1e-9 < 2e-9"]:
        assert testmode.COSIM_FAILED.search(text)
    assert not testmode.COSIM_FAILED.search("Override trtol to 20 for xspice 'A' devices")


def test_deck_includes_are_absolute():
    body = decks.body(testmode.DECK)
    includes = [line.split()[1] for line in body.splitlines() if line.startswith(".include")]
    assert includes and all(include.startswith(str(decks.ROOT)) for include in includes)
    assert ".end" not in [line.strip().lower() for line in body.splitlines()]
    assert 'sim_args=["testmode.vvp"]' in body


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(testmode, "SOURCES", ["benches/testmode_top.sv", "logic/absent.sv"])
    with pytest.raises(decks.BenchError, match="missing"):
        testmode.compile_sequencer(tmp_path)
