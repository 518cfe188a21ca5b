"""The model bench: characterise at the corner, then the amplitude sweep and the noise budget.

Prints peak_sndr_db and the amplitude of the peak, and writes sweep.txt and spectrum.txt
(the spectrum at the peak) into $SIGNOFF_DIR. Noise in these runs is the model's estimate
from .noise of ota1 and from kT/C, since ngspice has no periodic noise analysis.
"""

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import records, spectrum  # noqa: E402
from model import characterise, simulate  # noqa: E402

CYCLES = 2 ** 16
SETTLE = 512
BAND = 20e3
TONE_NEAR = 5e3
AMPLITUDES = (-60, -50, -40, -30, -20, -15, -12, -10, -9, -8, -7, -6.5, -6, -5.5, -5, -4.5, -4,
              -3.5, -3, -2.5, -2)
BUDGET_DBFS = -4
BOOST = 10
SUMMARY_BINS = 400
FAILURES = (characterise.Failure, simulate.ModelError, records.RecordError, ValueError, KeyError, OSError)


def spectrum_rows(bits, top_bin):
    """(frequency, dBFS) of every bin up to top_bin, then log-spaced maxima up to half the rate."""
    phase = 2 * np.pi * np.arange(bits.size) / bits.size
    window = sum((-1) ** term * weight * np.cos(term * phase) for term, weight in enumerate(spectrum.WINDOW))
    power = np.abs(np.fft.rfft(bits * window)) ** 2 * 2 / (bits.size * np.sum(window ** 2))
    width = simulate.RATE / bits.size
    rows = [(k * width, power[k]) for k in range(1, top_bin + 1)]
    edges = np.unique(np.geomspace(top_bin + 1, power.size - 1, SUMMARY_BINS).astype(int))
    for low, high in zip(edges[:-1], edges[1:]):
        rows.append((high * width, power[low:high].max()))
    # a full-scale sine (amplitude 1) reads 0 dBFS: its power is 1/2
    return [(frequency, 10 * math.log10(max(value, 1e-30) / 0.5)) for frequency, value in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", help="a parameter file in place of characterising (ideal.params)")
    options = parser.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    started = time.time()
    cpu_before = characterise.cpu_seconds()
    try:
        if options.params:
            params_file = Path(options.params).resolve()
            char_cpu = 0.0
        else:
            params, figures, cpu = characterise.characterise(work / "characterise", with_trim=False)
            params_file = work / "model.params"
            characterise.write_params(params_file, params)
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            char_cpu = sum(cpu.values())
            characterise.print_cpu(cpu)
        params = simulate.read_params(params_file)
        vvp = simulate.compile_model(work / "model")
        tone = spectrum.tone_frequency(simulate.RATE, CYCLES, TONE_NEAR)
        tone_bin = round(tone * CYCLES / simulate.RATE)

        # amplitude sweep, every source of noise on
        sweep = []
        records_by_amplitude = {}
        for level in AMPLITUDES:
            bits = simulate.run(vvp, params_file, work / "model/bits.txt", CYCLES, amplitude=10 ** (level / 20),
                                tone=tone_bin, skip=SETTLE)
            sweep.append((level, spectrum.sndr_db(bits, simulate.RATE, BAND, tone)))
            records_by_amplitude[level] = bits
        peak, where = spectrum.peak_sndr([row[0] for row in sweep], [row[1] for row in sweep])
        (work / "sweep.txt").write_text("# amplitude_dbfs sndr_db, model with noise estimated from .noise and kT/C\n"
                                        + "".join(f"{level:g} {value:.3f}\n" for level, value in sweep))
        top_bin = int(2 * BAND * CYCLES / simulate.RATE)
        (work / "spectrum.txt").write_text(
            f"# frequency_hz power_dbfs at {where:g} dBFS, 7-term Blackman-Harris, {CYCLES} cycles; in-band bins "
            f"up to {2 * BAND:g} Hz, then the largest bin of each log-spaced band\n"
            + "".join(f"{frequency:.6g} {level:.2f}\n" for frequency, level in spectrum_rows(records_by_amplitude[where], top_bin)))

        # noise budget at -4 dBFS: the model without noise, then each source alone at ten times
        # its size, so that it stands well above the rest, taken back by ten
        quiet = dict(params, **{name: 0.0 for name in simulate.NOISE_SOURCES})
        budget = {}
        for label, source in (("noiseless", None),) + tuple(zip(("ktc", "ota1_thermal", "ota1_flicker"), simulate.NOISE_SOURCES)):
            trial = dict(quiet)
            if source:
                trial[source] = BOOST * params[source]
            trial_file = work / "model" / f"budget_{label}.params"
            simulate.write_params(trial_file, trial)
            bits = simulate.run(vvp, trial_file, work / "model/bits.txt", CYCLES, amplitude=10 ** (BUDGET_DBFS / 20),
                                tone=tone_bin, skip=SETTLE)
            budget[label] = spectrum.in_band_noise(bits, simulate.RATE, BAND, tone) * params["full_scale_v"]
        total = spectrum.in_band_noise(records_by_amplitude[BUDGET_DBFS], simulate.RATE, BAND, tone) * params["full_scale_v"]
    except FAILURES as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"peak_sndr_db = {peak:.3f}")
    print(f"peak_amplitude_dbfs = {where:g}")
    print(f"noise_noiseless_uv = {1e6 * budget['noiseless']:.2f}")
    for label in ("ktc", "ota1_thermal", "ota1_flicker"):
        alone = math.sqrt(max(budget[label] ** 2 - budget["noiseless"] ** 2, 0.0)) / BOOST
        print(f"noise_{label}_uv = {1e6 * alone:.2f}")
    print(f"noise_total_uv = {1e6 * total:.2f}")
    print(f"model_cpu_s = {characterise.cpu_seconds() - cpu_before - char_cpu:.4g}")
    print(f"bench_cpu_s = {characterise.cpu_seconds() - cpu_before:.4g}")
    print(f"bench_wall_s = {time.time() - started:.4g}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
