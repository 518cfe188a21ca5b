#!/usr/bin/env python3
"""Read one operating point out of build/sizing/gmid.csv.

  python3 sizing/lookup.py nfet 0.5 15 --corner ss_n40C_1v62

prints the current density, gm/gds, fT, VGS and VDSAT at that gm/ID, taken on
the strong-inversion side of the sweep and interpolated between its points.
"""

import argparse
import csv
import pathlib
import sys

FIELDS = ("id_ua_per_um", "gm_gds", "ft_ghz", "vgs", "vdsat")


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run 'make tables' first")
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def point(rows, corner, device, length, gm_id):
    sweep = [r for r in rows if r["corner"] == corner and r["device"] == device
             and abs(float(r["l_um"]) - length) < 1e-6]
    if not sweep:
        raise KeyError(f"no sweep for {device} L={length} at {corner}")
    sweep.sort(key=lambda r: float(r["vgs"]))
    # walk down from strong inversion to the first point at or above the target
    for upper, lower in zip(reversed(sweep), list(reversed(sweep))[1:]):
        high, low = float(upper["gm_id"]), float(lower["gm_id"])
        if high <= gm_id <= low:
            share = (gm_id - high) / (low - high) if low != high else 0.0
            return {f: float(upper[f]) + share * (float(lower[f]) - float(upper[f])) for f in FIELDS}
    raise ValueError(f"gm/ID {gm_id} is outside the sweep of {device} L={length} at {corner}")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("device", choices=("nfet", "pfet"))
    parser.add_argument("length", type=float)
    parser.add_argument("gm_id", type=float)
    parser.add_argument("--corner", default="tt_027C_1v80")
    parser.add_argument("--table", default="build/sizing/gmid.csv")
    args = parser.parse_args()
    result = point(load(args.table), args.corner, args.device, args.length, args.gm_id)
    print(" ".join(f"{k}={v:.4g}" for k, v in result.items()))


if __name__ == "__main__":
    sys.exit(main())
