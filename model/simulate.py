"""Runs of the real-number model in Icarus, driven by model/tone_tb.sv."""

import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RATE = 5.12e6
NOISE_SOURCES = ("noise_ktc_fs", "noise_ota1_thermal_fs", "noise_ota1_flicker_fs")


class ModelError(Exception):
    pass


def compile_model(work, top="tone_tb"):
    """Build the testbench model/TOP.sv with the model into work; the path of the vvp file."""
    work.mkdir(parents=True, exist_ok=True)
    target = work / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", top,
                             str(ROOT / f"model/{top}.sv"), str(ROOT / "model/vestrim_model.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return target


def run_vvp(command):
    """Run a compiled testbench; a non-zero exit or a FATAL or ERROR line is a ModelError."""
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise ModelError(f"vvp failed: {(result.stdout + result.stderr).strip()[-500:]}")


def run(vvp, params, bits, cycles, amplitude=0.0, tone=0, dc=0.0, code=0, skip=0, trace=None, x1_start=None,
        x2_start=None):
    """Bits (+1 and -1) of one model run; bits is the file that tone_tb writes. x1_start and
    x2_start (FS) replace the zero states that the reset leaves in int1 and int2."""
    command = ["vvp", "-n", str(vvp), f"+params={params}", f"+cycles={cycles}", f"+bits={bits}",
               f"+amplitude={amplitude!r}", f"+tone={tone}", f"+dc={dc!r}", f"+code={code}", f"+skip={skip}"]
    for name, start in (("x1_start", x1_start), ("x2_start", x2_start)):
        if start is not None:
            command.append(f"+{name}={float(start)!r}")
    if trace:
        command.append(f"+trace={trace}")
    run_vvp(command)
    values = np.loadtxt(bits, dtype=str, ndmin=1)
    if values.size != cycles or not np.all(np.isin(values, ("0", "1"))):
        raise ModelError(f"{bits}: expected {cycles} bits of 0 and 1")
    return np.where(values == "1", 1.0, -1.0)


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            params[name] = float(value)
    return params


def write_params(path, params):
    Path(path).write_text("".join(f"{name} {value:.10g}\n" for name, value in params.items()))
