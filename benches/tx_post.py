#!/usr/bin/env python3
# ==============================================================================
# tx_post.py  Figures of the transmit records
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, dft, wrdata  # noqa: E402

F_LO = 1448.5e6
WINDOW = (150e-9, 400e-9)
RECORD8 = ["rfout", "vi", "vdd", "vdd18", "i_vdd", "i_vdd18", "vop", "von", "drp", "drn",
           "vdss1p", "vdss1n", "vdss3p", "vdss3n"]


def figures(folder: Path) -> dict[str, float]:
    rec8 = wrdata.read(folder / "tx8.txt", RECORD8)
    rec48 = wrdata.read(folder / "tx48.txt", ["rfout"])

    def bin_of(record, name, f):
        t, x = record[name]
        return dft.tone(t, x, f, *WINDOW)

    wanted8 = abs(bin_of(rec8, "rfout", F_LO + 8e6))
    image8 = abs(bin_of(rec8, "rfout", F_LO - 8e6))
    wanted48 = abs(bin_of(rec48, "rfout", F_LO + 48e6))
    pout8 = dft.dbm(wanted8)
    pout48 = dft.dbm(wanted48)

    t = rec8["vdd"][0]
    inside = (t >= WINDOW[0]) & (t < WINDOW[1])
    drawn = -(rec8["vdd"][1] * rec8["i_vdd"][1] + rec8["vdd18"][1] * rec8["i_vdd18"][1])

    def least(values):
        return float(np.min(values[inside]))

    gm1_room = min(least(rec8["vop"][1] - rec8["vdss1p"][1]),
                   least(rec8["von"][1] - rec8["vdss1n"][1]))
    hv_room = min(least(rec8["drp"][1] - rec8["vop"][1] - rec8["vdss3p"][1]),
                  least(rec8["drn"][1] - rec8["von"][1] - rec8["vdss3n"][1]))

    return {
        "pout8_dbm": pout8,
        "pout48_dbm": pout48,
        "skirt_db": pout8 - pout48,
        "sideband_db": 20 * np.log10(wanted8 / image8) if image8 > 0 else 200.0,
        "vi_mv": 1e3 * abs(bin_of(rec8, "vi", F_LO + 8e6)),
        "power_mw": 1e3 * float(np.mean(drawn[inside])),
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
