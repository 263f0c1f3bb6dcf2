#!/usr/bin/env python3
"""Device sizes of the HALEC OTA (stage 1, stage 2, CMFB) from the gm/ID tables."""
import numpy as np

import gmid

CORNERS = ("tt", "ss", "ff")
TABLE_LENGTHS = (0.15, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0)

# name, device, L (um), target gm/ID at tt, drawn W (um), current per instance (A), instances, reason
# Composite devices (two in series, one gate) are listed with their total length.
DEVICES = [
    ("stage1 tail unit", "pfet_01v8", 4.0, 13.5, 4.5, 0.5e-6, 15, "14 units of tail, 1 diode: headroom at ss, 85 C"),
    ("stage1 input pair", "pfet_01v8_lvt", 4.0, 15, 100.0, 3.5e-6, 2, "L = 4 for g_fold/gm1 under 0.01, gm1 for noise"),
    ("stage1 sink unit (2 x 20)", "nfet_01v8", 40.0, 5.5, 2.8, 1.0e-6, 8, "4 units a side: sink noise below the pair's"),
    ("stage1 sink reference (4 x 20)", "nfet_01v8", 80.0, 5.5, 2.8, 0.5e-6, 1, "half a unit's W/L at its width"),
    ("stage1 NMOS cascode", "nfet_01v8", 8.0, 22, 20.0, 0.5e-6, 2, "160 um2 for offset and 1 Hz flicker, low Vdsat"),
    ("stage1 NMOS cascode bias (4 x 16)", "nfet_01v8", 64.0, None, 0.66, 0.25e-6, 1, "folding nodes above the sinks' Vdsat, one bias unit"),
    ("stage1 PMOS source unit", "pfet_01v8", 4.0, 10, 1.8, 0.5e-6, 2, "1 unit a side: noise, current moved to the pair"),
    ("stage1 PMOS cascode", "pfet_01v8", 0.5, None, 50.0, 0.5e-6, 2, "weak inversion: low Vsg"),
    ("stage1 PMOS cascode bias", "pfet_01v8", 8.0, None, 1.2, 0.25e-6, 1, "sources kept 0.25 V from vdd, one bias unit"),
    ("stage2 driver", "pfet_01v8", 0.5, None, 40.0, 2.0e-6, 2, "weak inversion: o1 kept high at slow"),
    ("stage2 sink unit", "nfet_01v8", 8.0, 10, 1.0, 0.5e-6, 9, "4 units a side, 1 diode: output swing"),
    ("cmfb pair", "pfet_01v8_lvt", 0.5, 20, 20.0, 0.5e-6, 2, "common-mode loop gain"),
    ("cmfb tail unit", "pfet_01v8", 4.0, 12, 3.0, 0.5e-6, 3, "2 units of tail, 1 diode"),
    ("cmfb NMOS unit", "nfet_01v8", 6.0, 12, 1.0, 0.5e-6, 5, "loads, mirror, ib_cmfb diode, bias sink"),
    ("cmfb vcmfb diode", "pfet_01v8", 4.0, 10, 1.8, 0.5e-6, 1, "unit of the stage-1 sources"),
]


def table_length(device, length):
    """Longest table length at or below L; current density is scaled as 1/L from there."""
    shortest = 0.35 if device == "pfet_01v8_lvt" else 0.15
    usable = [value for value in TABLE_LENGTHS if shortest <= value <= length]
    return usable[-1]


def density(device, length, gm_id, corner):
    """Current per um of width at a gm/ID."""
    base = table_length(device, length)
    return gmid.point(device, base, gm_id, corner)["id_per_um"] * base / length


def at_density(device, length, current_per_um, corner):
    """Operating point of a drawn device at a given current per um of width."""
    base = table_length(device, length)
    data = gmid.table(corner)[(device, float(base))]
    target = current_per_um * length / base
    order = np.argsort(data[:, 1])
    log_current = np.log(data[order, 1])
    pick = lambda column: float(np.interp(np.log(target), log_current, data[order, column]))
    return {"vgs": pick(0), "gm_id": pick(2), "vdsat": pick(6)}


def fold_ratio(corner, sink_units=4, sink_current=1.0e-6):
    """g_fold / gm1 from the tables: the pair's gds and the sinks' (one L = 40 device a unit) over gm1."""
    pair = at_density("pfet_01v8_lvt", 4.0, 3.5e-6 / 100.0, corner)
    base = gmid.table(corner)[("pfet_01v8_lvt", 4.0)]
    gm1 = pair["gm_id"] * 3.5e-6
    gm_gds = float(np.interp(pair["gm_id"], base[::-1, 2], base[::-1, 3]))
    sink = at_density("nfet_01v8", 40.0, sink_current / 2.8, corner)
    sink_table = gmid.table(corner)[("nfet_01v8", 16.0)]
    sink_gm_gds = float(np.interp(sink["gm_id"], sink_table[::-1, 2], sink_table[::-1, 3])) * 40.0 / 16.0
    return (gm1 / gm_gds + sink_units * sink["gm_id"] * sink_current / sink_gm_gds) / gm1


def main():
    print(f"{'device':36s} {'type':14s} {'L':>6s} {'W gm/ID':>8s} {'W':>6s} {'I uA':>5s} {'n':>3s}  "
          + "  ".join(f"{corner}: Vgs  gm/ID Vdsat" for corner in CORNERS))
    for name, device, length, gm_id, width, current, count, reason in DEVICES:
        sized = f"{current / density(device, length, gm_id, 'tt'):8.2f}" if gm_id else f"{'-':>8s}"
        cells = []
        for corner in CORNERS:
            point = at_density(device, length, current / width, corner)
            cells.append(f"{point['vgs']:6.3f} {point['gm_id']:5.1f} {point['vdsat']:5.3f}")
        print(f"{name:36s} {device:14s} {length:6.2f} {sized} {width:6.2f} {current * 1e6:5.2f} {count:3d}  "
              + "  ".join(cells) + f"   {reason}")
    print("\ng_fold / gm1 (tables, Vds = 0.6 V): "
          + ", ".join(f"{corner} {fold_ratio(corner):.4f}" for corner in CORNERS))


if __name__ == "__main__":
    main()
