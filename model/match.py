"""The model_match bench: loop_dc's transistor transient and the model from the same input.

Both start from zero integrator states with +0.3 FS and code 0, and both count the bits
of cycles 32 to 287. The transient is noiseless, so the model runs with its noise off.
"""

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import bitstream, records, settling  # noqa: E402
from model import characterise, simulate  # noqa: E402

INPUT_FS = 0.3
FIRST = 32
COUNTED = bitstream.COUNTED
FAILURES = (characterise.Failure, simulate.ModelError, records.RecordError, ValueError, KeyError, OSError)


def transistor_mean(runner):
    """loop_dc's 256-cycle mean and its settling figures, as its post script reads them."""
    folder, _ = runner.run("loop_dc", "benches/loop_dc.sp")
    mean, settings, first = bitstream.read_loop(folder)
    if settings["input_fs"] != INPUT_FS or settings["trim_code"] != 0:
        raise characterise.Failure("loop_dc no longer runs +0.3 FS at code 0")
    if first != FIRST:
        raise characterise.Failure("loop_dc's counted cycles are not 32 to 287")
    time_axis, nets = settling.columns(records.read_table(folder / "settle.txt", 8))
    figures = settling.figures(time_axis, *nets, list(range(FIRST, FIRST + COUNTED)))
    return mean, figures


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    started = time.time()
    try:
        runner = characterise.Runner(work / "characterise")
        mean_transistor, settle_figures = transistor_mean(runner)
        loop_cpu = sum(runner.cpu.values())
        params, figures, cpu = characterise.characterise(work / "characterise", with_trim=False)
        quiet = dict(params, **{name: 0.0 for name in simulate.NOISE_SOURCES})
        params_file = work / "model.params"
        characterise.write_params(params_file, quiet)
        vvp = simulate.compile_model(work / "model")

        # tone_tb's output n is the decision after n + 1 integrations, loop_dc's bit k the
        # decision after k, so bit k is output k - 1
        bits = simulate.run(vvp, params_file, work / "model/bits.txt", COUNTED, dc=INPUT_FS, skip=FIRST - 1,
                            trace=work / "model/trace.txt")
        trace = np.loadtxt(work / "model/trace.txt", ndmin=2)
        mean_model = float(np.mean(bits))
    except FAILURES as error:
        print(f"model_match: {error}", file=sys.stderr)
        return 1

    residual = np.abs(trace[:, 1]) * figures["int1_beta"]
    print(f"mean_transistor = {mean_transistor:.6g}")
    print(f"mean_model = {mean_model:.6g}")
    print(f"mean_diff_fs = {abs(mean_model - mean_transistor):.6g}")
    print(f"loop_sum_end_ph2_mv = {settle_figures['sum_end_ph2_mv']:.4g}")
    print(f"model_settle_end_ph2_mv = {1e3 * residual.max():.4g}")
    print(f"model_settle_median_mv = {1e3 * float(np.median(residual)):.4g}")
    print(f"loop_dc_cpu_s = {loop_cpu:.4g}")
    characterise.print_cpu(cpu)
    print(f"bench_wall_s = {time.time() - started:.4g}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
