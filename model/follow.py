"""The model's first integrator driven by a transistor loop's own bits and input.

Each cycle the model's int1 takes the input and the bit that the transistor loop used in
that ph2 and its x1 is read at the end of ph2, as the transistor's is. Seeded, the model
starts every cycle from the transistor's x1 at the end of ph1, so each difference is that
of one cycle; free, it starts from the first cycle's alone and carries its own x1 on, so
an offset or a leak that the model lacks shows as a drift. Both are seeded up to the first
compared cycle, so the loop's start stays out of the comparison.
"""

import numpy as np

from model import simulate

COLUMNS = ("cycle", "bit", "x1_end_ph1_v", "x1_end_ph2_v", "sum_end_ph1_v", "sum_end_ph2_v")


def run(vvp, params, work, inputs_fs, table, seeded, start):
    """(x1 at the end of ph2, x1 after ph1) of the model for every row of the table, in V."""
    inputs_fs = np.asarray(inputs_fs, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(COLUMNS) or inputs_fs.shape != (table.shape[0],):
        raise ValueError("the input and the per-cycle table must have one row a cycle")
    label = "seeded" if seeded else "free"
    cycles = work / f"follow_{label}_in.txt"
    out = work / f"follow_{label}_out.txt"
    cycles.write_text("".join(f"{float(u)!r} {int(bit)} {float(x1)!r}\n" for u, bit, x1 in zip(inputs_fs, table[:, 1], table[:, 2])))
    command = ["vvp", "-n", str(vvp), f"+params={params}", f"+cycles={cycles}", f"+out={out}", f"+start={start}"]
    if seeded:
        command.append("+seeded")
    simulate.run_vvp(command)
    values = np.loadtxt(out, ndmin=2)
    if values.shape != (table.shape[0], 2) or not np.all(np.isfinite(values)):
        raise simulate.ModelError(f"{out}: expected {table.shape[0]} rows of two finite values")
    return values[:, 0], values[:, 1]


def compare(params, work, inputs_fs, table, first):
    """Largest, rms and mean difference of x1 at the end of ph2, model less transistor, in mV,
    over the cycles from `first` on, seeded and free."""
    work.mkdir(parents=True, exist_ok=True)
    vvp = simulate.compile_model(work, top="follow_tb")
    figures = {}
    for seeded, label in ((True, "step"), (False, "free")):
        end_ph2, _ = run(vvp, params, work, inputs_fs, table, seeded, first)
        difference = 1e3 * (end_ph2 - table[:, 3])[first:]
        if difference.size == 0:
            raise ValueError("no cycle to compare")
        figures[f"follow_{label}_max_mv"] = float(np.max(np.abs(difference)))
        figures[f"follow_{label}_rms_mv"] = float(np.sqrt(np.mean(difference ** 2)))
        figures[f"follow_{label}_mean_mv"] = float(np.mean(difference))
    return figures
