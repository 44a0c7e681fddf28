#!/usr/bin/env python3
# ==============================================================================
# tx_post.py  Figures of the transmit records
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, dft, in_phase_ratio, lineup, wrdata  # noqa: E402

F_LO = 1448.5e6
F_BB = 8e6
F_FAR = 48e6
CORE = Path(__file__).resolve().parent.parent / "cells" / "spq_fmod.spice"
WINDOW = (100e-9, 225e-9)
WINDOW_FAR = (100e-9, 100e-9 + 3 / F_FAR)
UPPER = ["rfout", "vi", "vdd", "vdd18", "i_vdd", "i_vdd18", "vop", "von", "drp", "drn",
         "vdss1p", "vdss1n", "vdss3p", "vdss3n", "tap", "fin", "gate"]
FAR = ["rfout", "fin"]
LOWER = ["rfout", "vi", "fin"]


def db(ratio: float) -> float:
    if not ratio > 0:
        raise MeasureError(f"ratio {ratio} has no decibel value")
    return 20 * float(np.log10(ratio))


def figures(folder: Path, core: Path = CORE) -> dict[str, float]:
    upper = wrdata.read(folder / "tx8.txt", UPPER)
    far = wrdata.read(folder / "tx48.txt", FAR)
    lower = wrdata.read(folder / "tx8lower.txt", LOWER)
    c_b = lineup.mim_farads(core, "XCBP1")

    def bin_of(record, name, f, window=WINDOW):
        t, x = record[name]
        return dft.tone(t, x, f, *window)

    wanted = abs(bin_of(upper, "rfout", F_LO + F_BB))
    image = abs(bin_of(upper, "rfout", F_LO - F_BB))
    counter = abs(bin_of(upper, "rfout", F_LO - 3 * F_BB))
    wanted48 = abs(bin_of(far, "rfout", F_LO + F_FAR, WINDOW_FAR))
    wanted_lower = abs(bin_of(lower, "rfout", F_LO - F_BB))
    vi = bin_of(upper, "vi", F_LO + F_BB)
    vi_lower = abs(bin_of(lower, "vi", F_LO - F_BB))
    gate = bin_of(upper, "gate", F_LO + F_BB)
    vo = bin_of(upper, "vop", F_LO + F_BB)
    tap = bin_of(upper, "tap", F_LO + F_BB)
    fin = abs(bin_of(upper, "fin", F_BB))
    fin_far = abs(bin_of(far, "fin", F_FAR, WINDOW_FAR))
    fin_lower = abs(bin_of(lower, "fin", F_BB))
    loss_upper = lineup.path_loss(F_LO, c_b, fin, abs(vi))
    loss_lower = lineup.path_loss(F_LO, c_b, fin_lower, vi_lower)

    pout_upper = dft.dbm(wanted)
    pout_lower = dft.dbm(wanted_lower)
    pout48 = dft.dbm(wanted48)

    t = upper["vdd"][0]
    inside = (t >= WINDOW[0]) & (t < WINDOW[1])
    drawn_vdd = -upper["vdd"][1] * upper["i_vdd"][1]
    drawn_vdd18 = -upper["vdd18"][1] * upper["i_vdd18"][1]

    def mean_mw(values):
        return 1e3 * float(np.mean(values[inside]))

    def least(values):
        return float(np.min(values[inside]))

    gm1_room = min(least(upper["vop"][1] - upper["vdss1p"][1]),
                   least(upper["von"][1] - upper["vdss1n"][1]))
    hv_room = min(least(upper["drp"][1] - upper["vop"][1] - upper["vdss3p"][1]),
                  least(upper["drn"][1] - upper["von"][1] - upper["vdss3n"][1]))

    return {
        "pout8_dbm": min(pout_upper, pout_lower),
        "pout8_upper_dbm": pout_upper,
        "pout8_lower_dbm": pout_lower,
        "balance_db": pout_upper - pout_lower,
        "pout48_dbm": pout48,
        "skirt_db": pout_upper - pout48,
        "core_skirt_db": lineup.core_skirt_db(wanted, fin, wanted48, fin_far),
        "sideband_db": db(wanted / image) if image > 0 else 200.0,
        "cim3_dbc": db(counter / wanted),
        "fin_mv": 1e3 * fin,
        "fin_lower_mv": 1e3 * fin_lower,
        "vi_mv": 1e3 * abs(vi),
        "vi_lower_mv": 1e3 * vi_lower,
        "gate_ratio": abs(gate) / abs(vi),
        "gain_a": abs(vo) / abs(gate),
        "rfout_mv": 1e3 * wanted,
        "loss_upper_ms": 1e3 * loss_upper,
        "loss_lower_ms": 1e3 * loss_lower,
        "loss_ms": 1e3 * min(loss_upper, loss_lower),
        "tap_ratio": in_phase_ratio(tap, vo),
        "power_mw": mean_mw(drawn_vdd + drawn_vdd18),
        "power_vdd_mw": mean_mw(drawn_vdd),
        "power_vdd18_mw": mean_mw(drawn_vdd18),
        "gm1_room_v": gm1_room,
        "hv_room_v": hv_room,
    }


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder)
    except MeasureError as error:
        print(f"tx_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
