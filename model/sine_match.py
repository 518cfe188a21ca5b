"""The model beside the transistor sine records of `make sine`.

Characterises at the corner that signoff gives, then for every record of that corner under
the records folder runs the model with its noise sources at zero, from the same start, with
the same input and over the same counted cycles, and reads both records alike
(measure.sine.harmonics). The model's int1 is also driven by each record's own bits and
input (model.follow), cycle by cycle. Figures are printed as NAME_AMPLITUDE, the amplitude
in dBFS with m for minus and p for the point (hd2_dbc_transistor_m4p5); the per-bin spectra
go to sine_spectra_AMPLITUDE.txt in $SIGNOFF_DIR.
"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import records, sine  # noqa: E402
from model import characterise, follow, simulate  # noqa: E402

FAILURES = (characterise.Failure, simulate.ModelError, records.RecordError, ValueError, KeyError, OSError)


def record_folders(root, corner):
    """Every record of the corner: run folders named CORNER_amplitude_dbfs_LEVEL."""
    found = sorted(root.glob(f"*/spec/sine/{corner}_amplitude_dbfs_*"))
    if not found:
        raise records.RecordError(f"no sine record of {corner} under {root}")
    return found


def label(level):
    return f"{level:g}".replace("-", "m").replace(".", "p")


def inputs(settings):
    """The input of every cycle in FS, as benches/sine.sp and model/tone_tb.sv give it."""
    amplitude = 10 ** (settings["amplitude_dbfs"] / 20)
    cycle = np.arange(settings["first"] + settings["counted"])
    return amplitude * np.sin(2 * np.pi * settings["tone_bin"] * (cycle - settings["first"] + 1) / settings["counted"])


def print_figures(started, cpu, *tables):
    """Every figure as NAME = VALUE, then the CPU time of the characterisation and the wall time."""
    for table in tables:
        for key, value in table.items():
            print(f"{key} = {value:.6g}")
    characterise.print_cpu(cpu)
    print(f"bench_wall_s = {time.time() - started:.4g}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("records", help="the folder that make sine wrote its records into")
    options = parser.parse_args(argv)
    work = Path(os.environ["SIGNOFF_DIR"])
    started = time.time()
    figures = {}
    try:
        folders = record_folders((ROOT / options.records).resolve(), os.environ["SIGNOFF_CORNER"])
        params_file, vvp, characterised, cpu = characterise.quiet_model(work)
        for folder in folders:
            settings, table = sine.read_cycles(folder)
            name = label(settings["amplitude_dbfs"])
            transistor = sine.counted_bits(settings, table)
            model = simulate.run(vvp, params_file, work / "model/bits.txt", settings["counted"],
                                 amplitude=10 ** (settings["amplitude_dbfs"] / 20), tone=settings["tone_bin"],
                                 skip=settings["first"] - 1)
            for source, bits in (("transistor", transistor), ("model", model)):
                for key, value in sine.harmonics(bits, settings["tone_bin"]).items():
                    figures[f"{key}_{source}_{name}"] = value
            followed = follow.compare(params_file, work / f"follow_{name}", inputs(settings), table, settings["first"])
            figures.update((f"{key}_{name}", value) for key, value in followed.items())
            power = np.column_stack([sine.bin_power(transistor), sine.bin_power(model)])
            width = sine.RATE / settings["counted"]
            np.savetxt(work / f"sine_spectra_{name}.txt",
                       np.column_stack([np.arange(power.shape[0]) * width, 10 * np.log10(np.maximum(power, 1e-30) / 0.5)]),
                       fmt="%.6g", header=f"frequency_hz transistor_dbfs model_dbfs, Hann window, {settings['counted']} "
                                          f"cycles at {settings['amplitude_dbfs']:g} dBFS, {folder}")
    except FAILURES as error:
        print(f"sine_match: {error}", file=sys.stderr)
        return 1
    print_figures(started, cpu, characterised, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
