"""The loop_dc bench: the model, then the transistor loop from the same input and start.

The corner is characterised and the model run first, so that a refusal there costs the
characterisation alone. benches/loop_dc.sp then runs through the header and netlist as a
plain deck, and its run is read as loop_trim's post reads it. Both loops take the deck's
input, code and start states, and both count the bits of the same cycles. The transient is
noiseless, so the model runs with its noise off. Last, model/follow.py drives the model's
int1 with the transistor loop's own bits and compares x1 cycle by cycle.
"""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import bitstream, cycles, loop, records  # noqa: E402
from model import characterise, follow, simulate  # noqa: E402

DECK = "benches/loop_dc.sp"
SETTINGS = ("input_fs", "trim_code", "first", "counted", "x1_start_v", "x2_start_v")
FAILURES = (characterise.Failure, simulate.ModelError, records.RecordError, ValueError, KeyError, OSError)


def deck_settings(runner):
    """The deck's input, code, counted cycles and start states, from its .param lines."""
    found = {}
    for line in runner.expand(ROOT / DECK):
        match = re.fullmatch(r"(?i)\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*", line.strip())
        if match and match.group(1) in SETTINGS:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in SETTINGS if name not in found]
    if missing:
        raise characterise.Failure(f"{DECK} sets no plain value for {', '.join(missing)}")
    return found


def model_bits(vvp, params_file, work, settings):
    """Bits of the counted cycles from the model, started where the deck starts.

    tone_tb's output n is the decision after n + 1 integrations and the deck's bit k the
    decision after k, so bit k is output k - 1. The deck's x2 starts below the comparator's
    threshold, so its bit 0 is the zero that the model's reset leaves in y.
    """
    if settings["x2_start_v"] >= 0:
        raise characterise.Failure(f"{DECK}: x2 must start below zero, as the model's y does")
    return simulate.run(vvp, params_file, work / "bits.txt", int(settings["counted"]), dc=settings["input_fs"],
                        code=int(settings["trim_code"]), skip=int(settings["first"]) - 1,
                        x1_start=settings["x1_start_v"] / characterise.FULL_SCALE,
                        x2_start=settings["x2_start_v"] / characterise.FULL_SCALE)


def transistor_loop(runner, settings):
    """Figures of the deck's run, its per-cycle table and its CPU seconds."""
    folder, text = runner.run("loop_dc", DECK)
    written = bitstream.read_settings(folder)
    for name in ("input_fs", "trim_code", "first", "counted"):
        if written[name] != settings[name]:
            raise characterise.Failure(f"{DECK} ran {name} = {written[name]:g}, the model {settings[name]:g}")
    figures, table = loop.figures(folder)
    figures["power_mw"] = characterise.printed(text, "power_mw")
    return figures, table, runner.cpu["loop_dc"]


def per_cycle_figures(params_file, work, settings, table):
    """model/follow.py's comparison of int1 over the counted cycles."""
    inputs = np.full(table.shape[0], settings["input_fs"])
    return follow.compare(params_file, work / "follow", inputs, table, int(settings["first"]))


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    started = time.time()
    try:
        runner = characterise.Runner(work)
        settings = deck_settings(runner)

        # model side
        params_file, vvp, _, char_cpu = characterise.quiet_model(work)
        mean_model = bitstream.record_mean(model_bits(vvp, params_file, work / "model", settings))

        # transistor side
        figures, table, loop_cpu = transistor_loop(runner, settings)
        cycles.write(work / "cycles.txt", table)
        figures.update(per_cycle_figures(params_file, work, settings, table))
    except FAILURES as error:
        print(f"loop_dc: {error}", file=sys.stderr)
        return 1

    figures.update(mean_model=mean_model, model_diff_fs=abs(mean_model - figures["mean"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"loop_cpu_s = {loop_cpu:.4g}")
    characterise.print_cpu(char_cpu)
    print(f"bench_wall_s = {time.time() - started:.4g}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
