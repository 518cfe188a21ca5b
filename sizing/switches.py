#!/usr/bin/env python3
"""On-resistance and delay tables for the switch and gate cells.

Writes build/sizing/switches.csv with, at each corner and each signal level
from 0.1 to 1.3 V: the on-resistance of a transmission gate (nfet 10 um,
pfet 20 um), of the nfet alone and of the pfet alone with full gate drive,
and of a bootstrapped nfet whose gate sits one supply above the signal, all
at L = 0.15 um. Writes build/sizing/gates.csv with the fanout-of-four delay
of a minimum inverter (nfet 0.42 um, pfet 1 um) at each corner.
"""

import argparse
import pathlib

import kit

NFET_UM = 10.0
PFET_UM = 20.0
PROBE_V = 1e-3


def resistance_deck(corner):
    # each switch carries a 1 mV drop at its signal level; Ron = 1 mV / I
    nfet = f"sky130_fd_pr__nfet_01v8 w={NFET_UM} l=0.15 {kit.diffusion(NFET_UM)}"
    pfet = f"sky130_fd_pr__pfet_01v8 w={PFET_UM} l=0.15 {kit.diffusion(PFET_UM)}"
    lines = [
        "switch on-resistance",
        kit.header(corner),
        "vsup vdd 0 {vdd}",
        "vlevel a 0 0.7",
        f"vtg a tg_b {-PROBE_V}",
        f"xtg_n tg_b vdd a 0 {nfet}",
        f"xtg_p tg_b 0 a vdd {pfet}",
        f"vn a n_b {-PROBE_V}",
        f"xn n_b vdd a 0 {nfet}",
        f"vp a p_b {-PROBE_V}",
        f"xp p_b 0 a vdd {pfet}",
        f"vboot a boot_b {-PROBE_V}",
        "vgate boot_g a {vdd}",
        f"xboot boot_b boot_g a 0 {nfet}",
        ".control",
        "dc vlevel 0.1 1.3 0.05",
        "wrdata ron.dat i(vtg) i(vn) i(vp) i(vboot)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def inverter_deck(corner):
    # a chain of minimum inverters, each loaded by four more; delay read on the third stage
    cell = (".subckt invmin a y vdd\n"
            f"xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 {kit.diffusion(1.0)}\n"
            f"xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {kit.diffusion(0.42)}\n"
            ".ends\n")
    stages = []
    for stage in range(4):
        stages.append(f"x{stage} s{stage} s{stage + 1} vdd invmin")
        for load in range(3):
            stages.append(f"xload{stage}_{load} s{stage + 1} dead{stage}_{load} vdd invmin")
    lines = [
        "fanout-of-four inverter delay",
        kit.header(corner),
        cell,
        "vsup vdd 0 {vdd}",
        "vin s0 0 pulse(0 {vdd} 1n 50p 50p 4n 8n)",
        *stages,
        ".control",
        "tran 2p 9n",
        "let half = v(vdd)[0] / 2",
        "meas tran fall trig v(s2) val=$&half rise=1 targ v(s3) val=$&half fall=1",
        "meas tran rise trig v(s2) val=$&half fall=1 targ v(s3) val=$&half rise=1",
        "echo fall=$&fall rise=$&rise > delay.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_pairs(path):
    rows = []
    for line in pathlib.Path(path).read_text().split("\n"):
        if line.strip():
            rows.append({k: float(v) for k, v in (item.split("=") for item in line.split())})
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    switch_rows, gate_rows = [], []
    for corner in kit.CORNERS:
        work = folder / "runs" / f"switch_{corner}"
        kit.run(resistance_deck(corner), work, "ron")
        for level, *currents in kit.read_columns(work / "ron.dat", ("tg", "n", "p", "boot")):
            entry = {"corner": corner, "level_v": round(level, 3)}
            for key, current in zip(("tg", "n", "p", "boot"), currents):
                current = abs(current)
                entry[f"{key}_kohm"] = PROBE_V / current / 1e3 if current > 0 else float("inf")
            switch_rows.append(entry)
        work = folder / "runs" / f"inverter_{corner}"
        kit.run(inverter_deck(corner), work, "delay")
        delay = parse_pairs(work / "delay.txt")[0]
        gate_rows.append({"corner": corner, "fo4_fall_ps": delay["fall"] * 1e12, "fo4_rise_ps": delay["rise"] * 1e12})
    kit.write_table(folder / "switches.csv", switch_rows, "sizing/switches.py")
    kit.write_table(folder / "gates.csv", gate_rows, "sizing/switches.py")
    print(f"switches.csv: {len(switch_rows)} rows, gates.csv: {len(gate_rows)} rows")


if __name__ == "__main__":
    main()
