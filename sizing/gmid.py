#!/usr/bin/env python3
"""gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice sweeps at the three corners.

Writes build/sizing/gmid.csv: for each corner, device and length, the sweep of
gate-source voltage at |VDS| = VDD/2 and zero source-body voltage, with the
current density, gm/ID, intrinsic gain gm/gds, transit frequency and VDSAT.
"""

import argparse
import math
import pathlib

import kit

WIDTH_UM = 5.0
LENGTHS_UM = (0.15, 0.3, 0.5, 1.0, 2.0)
PARAMETERS = ("id", "gm", "gds", "cgg", "vdsat", "vth")


def deck(corner, device, length):
    process, vdd, temp, rc = kit.CORNERS[corner]
    sign = -1 if device == "pfet" else 1
    inner = f"@m.xm.msky130_fd_pr__{device}_01v8"
    saves = " ".join(f"{inner}[{p}]" for p in PARAMETERS)
    bulk = "vdd" if device == "pfet" else "0"
    source = "vdd" if device == "pfet" else "0"
    gate_sweep = "vsg" if device == "pfet" else "vgs"
    lines = [
        f"gm/ID sweep {device} L={length}",
        kit.header(corner),
        "vsup vdd 0 {vdd}",
        f"vds d {source} {sign * vdd / 2:.4f}",
        f"v{gate_sweep} g {source} 0",
        f"xm d g {source} {bulk} sky130_fd_pr__{device}_01v8 w={WIDTH_UM} l={length} {kit.diffusion(WIDTH_UM)}",
        ".control",
        f"save {saves}",
        f"dc v{gate_sweep} 0 {sign * vdd:.4f} {sign * 0.005:.4f}",
        "wrdata sweep.dat " + " ".join(f"abs({inner}[{p}])" for p in PARAMETERS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def table(corner, device, length, folder):
    name = f"{device}_{corner}_{length}"
    work = kit.run(deck(corner, device, length), folder / name, name)
    rows = kit.read_columns(work / "sweep.dat", PARAMETERS)
    out = []
    for vgs, current, gm, gds, cgg, vdsat, vth in rows:
        if current < 1e-12 or gds <= 0 or cgg <= 0:
            continue
        out.append({
            "corner": corner,
            "device": device,
            "l_um": length,
            "vgs": round(abs(vgs), 4),
            "id_ua_per_um": current / WIDTH_UM * 1e6,
            "gm_id": gm / current,
            "gm_gds": gm / gds,
            "ft_ghz": gm / (2 * math.pi * cgg) * 1e-9,
            "vdsat": vdsat,
            "vth": vth,
        })
    if not out:
        raise ValueError(f"{name}: empty sweep")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    rows = []
    for corner in kit.CORNERS:
        for device in ("nfet", "pfet"):
            for length in LENGTHS_UM:
                rows += table(corner, device, length, folder / "runs")
    kit.write_table(folder / "gmid.csv", rows, "sizing/gmid.py")
    print(f"gmid.csv: {len(rows)} rows")


if __name__ == "__main__":
    main()
