#!/usr/bin/env python3
"""Device sizes of the DC servo's integrator and window comparators from the gm/ID tables."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

# integrator OTA, 0.5 uA tail mirrored from ib_cmfb
INTEGRATOR_TAIL = 0.5e-6
# The pair and the mirror are sized for flicker at vfine, so gm/ID follows from the area chosen.
PAIR = ("pfet_01v8_lvt", 8.0, 18.5)
MIRROR = ("nfet_01v8", 16.0, 7.6)
MIRROR_STACK = 4

# second stage, 0.5 uA
SECOND = ("nfet_01v8", 1.0, 16.5)  # at the minimum width of 0.42 um
SECOND_CURRENT = 0.5e-6

# window comparators, 0.25 uA tails
COMPARATOR_TAIL = 0.25e-6
COMPARATOR_PAIR_P = ("pfet_01v8_lvt", 1.0, 20.0)
COMPARATOR_PAIR_N = ("nfet_01v8", 1.0, 20.0)
COMPARATOR_LOAD = ("nfet_01v8", 4.0, 10.0)
COMPARATOR_LOAD_P = ("pfet_01v8", 4.0, 10.0)


def size(name, device, length, gm_id, current, corner="tt"):
    op = gmid.point(device, length, gm_id, corner)
    w = current / op["id_per_um"]
    gm = gm_id * current
    print(f"{name:28s} {device:15s} L={length:5.2f} W={w:7.2f} gm/ID={gm_id:5.1f} I={current * 1e9:6.1f} nA "
          f"gm={gm * 1e6:6.2f} uS Vgs={op['vgs']:.3f} Vdsat={op['vdsat']:.3f} gm/gds={op['gm_gds']:.0f}")
    return w


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    size("integrator pair", *PAIR, INTEGRATOR_TAIL / 2, corner)
    width = size("integrator mirror, stack as one", *MIRROR, INTEGRATOR_TAIL / 2, corner)
    print(f"  {MIRROR_STACK} in series: W = {width * MIRROR_STACK:.2f} each")
    size("integrator second stage", *SECOND, SECOND_CURRENT, corner)
    size("comparator pair (low, P)", *COMPARATOR_PAIR_P, COMPARATOR_TAIL / 2, corner)
    size("comparator load (low, N)", *COMPARATOR_LOAD, COMPARATOR_TAIL / 2, corner)
    size("comparator pair (high, N)", *COMPARATOR_PAIR_N, COMPARATOR_TAIL / 2, corner)
    size("comparator load (high, P)", *COMPARATOR_LOAD_P, COMPARATOR_TAIL / 2, corner)


if __name__ == "__main__":
    main()
