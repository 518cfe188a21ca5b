"""The floor under a sine record's harmonics: the model's record from many starting states.

One record of 4,096 cycles reads each harmonic from three bins that also hold the loop's
quantisation noise at that place in the band, and a second-order loop shapes that noise to
rise steeply toward the band's edge: the bins of bin 5's third harmonic (14 to 16) are the
band's top three. What one record's harmonic may read through noise alone is therefore
found by running the same record again from other starting states, with nothing else
changed. The model runs as model/sine_match.py runs it beside the transistor records (its
noise sources at zero, tone bin 5, 4,096 counted cycles after 31 discarded), once from the
reset state and COUNT - 1 times with int2 started at k x 1e-3 FS, which changes only the
realisation of the quantisation noise. For each amplitude it prints the median and the 5th
and 95th percentiles of SNDR, HD2, HD3 and the floor as measure.sine reads them, and for
bins 7 to 16 the mean power and the power of the mean spectrum, which keeps what is the same
in every realisation (a harmonic) and averages the noise away. The per-bin table goes to
sine_spread_AMPLITUDE.txt in $SIGNOFF_DIR and each realisation's figures to
sine_spread_AMPLITUDE_runs.txt, against which a transistor record's figure can be ranked.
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

from measure import sine  # noqa: E402
from model import characterise, simulate  # noqa: E402
from model.sine_match import FAILURES, label, print_figures  # noqa: E402

TONE_BIN = 5
COUNTED = 4096
SKIP = 31            # the records' 32 discarded cycles less the one that the model's start takes
START_STEP_FS = 1e-3
FIGURES = ("sndr_db", "hd2_dbc", "hd3_dbc", "floor_dbc")
FIRST_SHOWN_BIN = 7


def summary(runs, spectra, tone_bin=TONE_BIN):
    """Spread of each figure over the realisations and, for each bin, the mean power and the
    power of the mean spectrum, both in dB under the mean tone."""
    spectra = np.asarray(spectra)
    if len(runs) < 20 or spectra.shape[0] != len(runs):
        raise ValueError("the spread needs 20 or more realisations, each with its spectrum")
    power = np.abs(spectra) ** 2
    tone = power[:, tone_bin - 1:tone_bin + 2].sum(axis=1).mean()
    figures = {}
    for name in FIGURES:
        values = np.array([run[name] for run in runs])
        figures[f"{name}_median"] = float(np.median(values))
        figures[f"{name}_p5"] = float(np.percentile(values, 5))
        figures[f"{name}_p95"] = float(np.percentile(values, 95))
    mean_db = 10 * np.log10(np.maximum(power.mean(axis=0), 1e-30) / tone)
    coherent_db = 10 * np.log10(np.maximum(np.abs(spectra.mean(axis=0)) ** 2, 1e-30) / tone)
    return figures, mean_db, coherent_db


def realisations(vvp, params_file, work, amplitude_dbfs, count):
    """Figures and spectrum of each of count model records at one amplitude."""
    runs, spectra = [], []
    for k in range(count):
        bits = simulate.run(vvp, params_file, work / "bits.txt", COUNTED, amplitude=10 ** (amplitude_dbfs / 20),
                            tone=TONE_BIN, skip=SKIP, x2_start=k * START_STEP_FS)
        runs.append(sine.harmonics(bits, TONE_BIN))
        spectra.append(sine.spectrum(bits))
    return runs, spectra


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--amplitudes", required=True, help="comma-separated amplitudes in dBFS")
    parser.add_argument("--count", type=int, required=True, help="realisations at each amplitude")
    options = parser.parse_args(argv)
    work = Path(os.environ["SIGNOFF_DIR"])
    started = time.time()
    printed = {}
    try:
        levels = [float(word) for word in options.amplitudes.split(",")]
        params_file, vvp, characterised, cpu = characterise.quiet_model(work)
        for level in levels:
            runs, spectra = realisations(vvp, params_file, work / "model", level, options.count)
            figures, mean_db, coherent_db = summary(runs, spectra)
            name = label(level)
            printed.update((f"{key}_{name}", value) for key, value in figures.items())
            printed.update((f"{key}_from_reset_{name}", runs[0][key]) for key in FIGURES)
            shown = np.arange(FIRST_SHOWN_BIN, mean_db.size)
            printed.update((f"bin{index}_mean_dbc_{name}", mean_db[index]) for index in shown)
            printed.update((f"bin{index}_coherent_dbc_{name}", coherent_db[index]) for index in shown)
            np.savetxt(work / f"sine_spread_{name}_runs.txt", [[k] + [run[key] for key in FIGURES] for k, run in enumerate(runs)],
                       fmt="%.6g", header=f"start_k {' '.join(FIGURES)}, one model record a line at {level:g} dBFS, "
                                          f"int2 started at start_k x {START_STEP_FS:g} FS")
            np.savetxt(work / f"sine_spread_{name}.txt", np.column_stack([np.arange(mean_db.size), mean_db, coherent_db]),
                       fmt="%.6g", header=f"bin mean_dbc coherent_dbc, {options.count} model records of {COUNTED} "
                                          f"cycles at {level:g} dBFS, noise off, int2 started at k x {START_STEP_FS:g} FS")
    except FAILURES as error:
        print(f"sine_spread: {error}", file=sys.stderr)
        return 1
    print_figures(started, cpu, characterised, printed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
