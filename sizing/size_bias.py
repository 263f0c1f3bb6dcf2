#!/usr/bin/env python3
"""Sizes of halec_bias, halec_pseudores and the clkgen delay devices from the gm/ID tables."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import point, width  # noqa: E402

UNIT = 0.25e-6  # core branch current at tt

# name, device, L (um), gm/ID at tt, drain current (A), drawn W (um)
DEVICES = [
    ("xm1 core NMOS diode", "nfet_01v8", 4.0, 20, UNIT, 2.0),
    ("xm2a..d core NMOS, K = 4", "nfet_01v8", 4.0, 23, UNIT / 4, 2.0),
    ("xm3/xm4 PMOS mirror unit", "pfet_01v8", 4.0, 15, UNIT, 4.0),
    ("xtail NMOS output (2 units)", "nfet_01v8", 4.0, 20, 2 * UNIT, 4.0),
    ("xpcas1 NMOS output (1 unit)", "nfet_01v8", 4.0, 20, UNIT, 2.0),
    ("xsink, xst2, xcmfb PMOS outputs (2 units)", "pfet_01v8", 4.0, 15, 2 * UNIT, 8.0),
    ("xncas1 PMOS output (1 unit)", "pfet_01v8", 4.0, 15, UNIT, 4.0),
    ("xrep replica of the input pair", "pfet_01v8_lvt", 4.0, 16, UNIT, 12.5),
    ("xfold cascode replica, 8/6.4 as 10/8", "nfet_01v8", 8.0, 22, UNIT, 10.0),
]


def main():
    print(f"{'device':38s} {'type':14s} {'L':>5s} {'gm/ID':>6s} {'I (uA)':>7s} {'W tt':>6s} {'W drawn':>7s}"
          f" {'Vgs tt':>7s} {'Vgs ss':>7s} {'Vgs ff':>7s}")
    for name, device, length, gm_id, current, drawn in DEVICES:
        w_tt = width(device, length, gm_id, current, "tt")
        vgs = []
        for corner in ("tt", "ss", "ff"):
            try:
                vgs.append(f"{point(device, length, gm_id, corner)['vgs']:7.3f}")
            except ValueError:
                vgs.append(f"{'n/a':>7s}")
        print(f"{name:38s} {device:14s} {length:5.2f} {gm_id:6.1f} {current * 1e6:7.3f} {w_tt:6.2f} {drawn:7.2f} "
              + " ".join(vgs))

    # beta multiplier resistor for n Vt ln K at the unit current
    n_slope, thermal, ratio = 1.35, 0.02585, 4
    import math
    resistance = n_slope * thermal * math.log(ratio) / UNIT
    print(f"\ncore resistor: {resistance / 1e3:.0f} kOhm for {UNIT * 1e6:.2f} uA "
          f"(drawn 4 x 50 um of res_high_po, w = 0.35 um; about 200 kOhm by simulation)")
    print(f"vcm_in lift: 11 x the core resistor (22 x 100 um), {11 * resistance * UNIT:.2f} V above the folding "
          f"nodes at tt, PTAT; vcm_in = folding-node level + lift - Vsg of the pair")


if __name__ == "__main__":
    main()
