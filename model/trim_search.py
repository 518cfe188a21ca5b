"""The trim_search bench: trim_sar's RTL with the model in the loop over the bridge offsets.

Characterises with the trim weights and ota1's offset spread, then runs the harness over
every bridge offset with ota1's offset at plus and minus its three-sigma value. The
harness prints `case BRIDGE OFFSET_V CODE RESIDUAL_FS` a line, the residual being the
bitstream mean over 2**14 cycles with the code found. Noise is the model's estimate.
"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import characterise, simulate  # noqa: E402

HARNESS = "tb/trim_search_tb.sv"
# every 1% from -25% to +25%, the review's cases and a step of its own (11/120)
EXTRA = (0.01025, 0.2110, -0.2275, 11 / 120)


def bridge_offsets():
    values = {round(k / 100, 6) for k in range(-25, 26)} | {round(value, 6) for value in EXTRA}
    return sorted(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--harness", default=HARNESS, help="the search testbench, from the project's root")
    options = parser.parse_args(argv)
    work = Path(os.environ["SIGNOFF_DIR"])
    started = time.time()
    cpu_before = characterise.cpu_seconds()
    try:
        params, figures, cpu = characterise.characterise(work / "characterise", with_trim=True)
        params_file = work / "model.params"
        characterise.write_params(params_file, params)
        offset_v = figures["ota1_offset_3sigma_mv"] / 1e3
        cases = [(bridge, sign * offset_v) for bridge in bridge_offsets() for sign in (1, -1)]
        case_file = work / "cases.txt"
        case_file.write_text("".join(f"{bridge:.6f} {offset:.6e}\n" for bridge, offset in cases))

        build = work / "trim_search.vvp"
        harness = Path(options.harness)
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(build), "-s", "trim_search_tb", str(harness),
                                   str(ROOT / "rtl/trim_sar.sv"), str(ROOT / "model/vestrim_model.sv")],
                                  capture_output=True, text=True, cwd=ROOT)
        if compiled.returncode != 0:
            raise simulate.ModelError(f"iverilog failed: {compiled.stderr.strip()}")
        result = subprocess.run(["vvp", "-n", str(build), f"+params={params_file}", f"+cases={case_file}"],
                                capture_output=True, text=True)
        (work / "trim_search.log").write_text(result.stdout + result.stderr)
        rows = [line.split() for line in result.stdout.splitlines() if line.startswith("case ")]
        if result.returncode != 0 or "FATAL" in result.stdout or len(rows) != len(cases):
            raise simulate.ModelError(f"the harness gave {len(rows)} of {len(cases)} cases; see trim_search.log")
        residuals = [(abs(float(row[4])), row) for row in rows]
    except (characterise.Failure, simulate.ModelError, ValueError, KeyError, OSError, IndexError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1

    worst, row = max(residuals)
    for name in ("ota1_offset_mean_mv", "ota1_offset_sigma_mv", "ota1_offset_3sigma_mv", "trim_weight_error"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    for name, value in figures.items():
        if name.startswith("weight_"):
            print(f"{name} = {value:.6g}")
    print(f"cases = {len(rows)}")
    print(f"residual_max_fs = {worst:.6g}")
    print(f"worst_bridge_fs = {float(row[1]):.6g}")
    print(f"worst_ota1_offset_mv = {1e3 * float(row[2]):.6g}")
    characterise.print_cpu(cpu)
    print(f"bench_cpu_s = {characterise.cpu_seconds() - cpu_before:.4g}")
    print(f"bench_wall_s = {time.time() - started:.4g}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
