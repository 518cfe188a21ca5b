"""Block runs at the corner that signoff gives, and the model's parameter file from them.

Every deck runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one ngspice thread a
run, in its own folder under $SIGNOFF_DIR. The parameters go to
$SIGNOFF_DIR/model.params, the figures to stdout as `name = number`. Any failed
simulation or unreadable figure raises Failure; nothing falls back to a default.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import loopgain, records, staircase, trim  # noqa: E402
from model import simulate  # noqa: E402

FULL_SCALE = 1.2
PERIOD = 195.3125e-9
BOLTZMANN = 1.380649e-23
OSR = 128
BAND = 20e3
PH2_NS = 93.0
OFFSET_SAMPLES = 30
ERROR_ORDER = 5
RECORD = 2 ** 16
FLOOR_HZ = 1e6

# the staircase and step decks' clocks: ph1 ends at 138.3 ns, ph2 runs from 145.26 ns
STAIR_PH1_END = 138.3125e-9
STEP_PH2_START = 145.26e-9
STEP_HOLD = 6
STEP_COUNT = 5
INT2_STEPS = (20e-9, 220e-9, 420e-9)
INT2_SPAN = 199e-9

# the part of a step's closing that gives its small-signal time constant
TAIL_HIGH = 10e-3
TAIL_LOW = 0.3e-3

# an open-loop gain of 40 dB is taken as the end of an integrator's swing
SWING_GAIN = 100.0


class Failure(Exception):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def drawn_cells(config=ROOT / "signoff/vestrim.toml"):
    """Cells that the configuration simulates from their layout.

    A command bench's netlist holds only the cells of its own list, and a drawn cell left
    out would be read from spice/ as a schematic with no error, so the runner refuses it.
    """
    try:
        settings = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"cannot read {config}: {error}") from error
    return {cell["name"] for cell in settings.get("cell", []) if "layout" in cell}


class Runner:
    """Writes and runs decks with the corner's header and netlist."""

    def __init__(self, work):
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.work = work
        self.cells = set(re.findall(r"(?im)^\.subckt\s+(\S+)", self.netlist.read_text()))
        self.cpu = {}
        missing = sorted(drawn_cells() - self.cells)
        if missing:
            raise Failure(f"the netlist lacks the drawn {', '.join(missing)}; list every drawn cell in the bench's cell")

    def expand(self, path):
        lines = []
        for line in path.read_text().splitlines():
            match = re.match(r"(?i)^\.include\s+\$ROOT/(\S+)", line.strip())
            if not match:
                lines.append(line)
                continue
            target = Path(match.group(1))
            if target.parent == Path("spice") and target.stem in self.cells:
                continue
            lines.extend(self.expand(ROOT / target))
        return lines

    def run(self, name, deck, seed=None):
        """Run `deck` (a path under the root) in work/name; the folder and the log's text."""
        folder = self.work / name
        folder.mkdir(parents=True, exist_ok=True)
        header = self.header
        if seed is not None:
            text = self.header.read_text()
            text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", text)
            text, seeded = re.subn(r"seed=\d+", f"seed={seed}", text)
            if switched != 1 or seeded != 1:
                raise Failure(f"{name}: the header has no mismatch switch or seed to set")
            header = folder / "header.spice"
            header.write_text(text)
        lines = self.expand(ROOT / deck)
        body = [lines[0], f".include {header}", f".include {self.netlist}"] + lines[1:]
        (folder / "run.sp").write_text("\n".join(body) + "\n")
        before = cpu_seconds()
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        self.cpu[name] = self.cpu.get(name, 0.0) + cpu_seconds() - before
        text = (folder / "run.log").read_text(errors="replace")
        bad = [line for line in text.splitlines()
               if not line.startswith("Circuit:")
               and re.search(r"^\s*error|\berror\b.*:|fatal|aborted|no such vector|meas.*fail", line, re.IGNORECASE)]
        if result.returncode != 0 or bad:
            raise Failure(f"{name}: ngspice failed (exit {result.returncode}): {bad[:3]}; see {folder}/run.log")
        return folder, text


def printed(text, name):
    """The value printed as `name = number` in an ngspice log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise Failure(f"no figure {name} in the log")
    try:
        return float(found[-1])
    except ValueError as error:
        raise Failure(f"{name} = {found[-1]} is not a number") from error


def columns(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise Failure(f"cannot read {path}: {error}") from error
    if table.shape[1] != count or table.shape[0] < 2:
        raise Failure(f"{path}: expected {count} columns of data")
    if not np.all(np.isfinite(table)):
        raise Failure(f"{path}: a value is not finite")
    return table


# capacitors

def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
    if not match:
        raise Failure(f"no subcircuit {name} in the netlist")
    return re.sub(r"\n\+", " ", match.group(1))


def capacitor_table(body, unit_ff):
    """{frozenset of two nets: fF} for every MIM and plain capacitor of a subcircuit body."""
    table = {}

    def add(first, second, value):
        key = frozenset((first, second))
        table[key] = table.get(key, 0.0) + value

    for line in body.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "xX" and "sky130_fd_pr__cap_mim_m3_1" in words:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            if abs(float(values["w"]) - 1.85) > 1e-6 or abs(float(values["l"]) - 1.85) > 1e-6:
                continue
            add(words[1], words[2], unit_ff * float(values.get("m", 1)))
        elif words[0][0] in "cC" and len(words) >= 4:
            add(words[1], words[2], spice_number(words[3]) * 1e15)
    return table


def spice_number(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", word)
    if not match:
        raise Failure(f"cannot read the capacitor value {word}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    suffix = match.group(2).lower()[:1]
    if suffix not in scale:
        raise Failure(f"cannot read the capacitor value {word}")
    return float(match.group(1)) * scale[suffix]


def between(table, first, seconds):
    return sum(table.get(frozenset((first, second)), 0.0) for second in seconds)


def on_net(table, net):
    return sum(value for key, value in table.items() if net in key and len(key) == 2)


def int1_ratios(table):
    """a1 of the input and of the dac, and the top-plate load over Ci1, the mean of both sides.

    In ph2 top_p meets sum_n, whose Ci1 goes to outp. A plate on the side's own bottom
    net counts for the side, one on the other side's against it.
    """
    ratios = []
    for side, other, summing, output, crossed in (("p", "n", "sum_n", "outp", "outn"),
                                                  ("n", "p", "sum_p", "outn", "outp")):
        top = f"top_{side}"
        dac = [f"dac_{side}{group}" for group in (1, 2, 4, 8, 16, 89)]
        dac_other = [f"dac_{other}{group}" for group in (1, 2, 4, 8, 16, 89)]
        sampling = (between(table, top, [f"bottom_{side}"]) + between(table, summing, [f"bottom_{side}"])
                    - between(table, top, [f"bottom_{other}"]) - between(table, summing, [f"bottom_{other}"]))
        feedback = (between(table, top, dac) + between(table, summing, dac)
                    - between(table, top, dac_other) - between(table, summing, dac_other))
        integrating = between(table, summing, [output]) - between(table, summing, [crossed])
        plates = on_net(table, top) - table.get(frozenset((top, summing)), 0.0)
        if min(sampling, feedback, integrating) <= 0:
            raise Failure(f"int1 side {side}: a capacitor group is missing from the netlist")
        ratios.append((sampling / integrating, feedback / integrating, plates / integrating,
                       sampling, feedback, integrating, on_net(table, summing)))
    return [sum(values) / 2 for values in zip(*ratios)]


def int2_ratios(table):
    """a2, b2 and the top-plate load over Ci2 from int2's schematic, where top_p meets sum_n."""
    sampling = between(table, "top_p", ["bottom_p"])
    feedback = between(table, "top_p", ["dac_p"])
    integrating = between(table, "sum_n", ["outp"])
    plates = on_net(table, "top_p")
    if min(sampling, feedback, integrating) <= 0:
        raise Failure("int2: a capacitor group is missing")
    beta = integrating / (on_net(table, "sum_n") + plates)
    return sampling / integrating, feedback / integrating, plates / integrating, beta


# block figures

def loop_figures(runner, name, deck):
    folder, _ = runner.run(name, deck)
    table = columns(folder / "loopgain.txt", 8)
    try:
        unity, margin = loopgain.crossing(list(table[:, 0]), list(table[:, 1]), list(table[:, 3]))
    except records.RecordError as error:
        raise Failure(f"{name}: {error}") from error
    return unity, margin, float(table[0, 1])


def swing_limits(drive, output):
    """(-limit, limit): the output where the incremental gain falls through SWING_GAIN.

    The sweep covers the positive half; the gain of each interval is placed at its middle
    and the crossing is interpolated in log gain.
    """
    gain = np.diff(output) / np.diff(drive)
    middle = (output[1:] + output[:-1]) / 2
    below = np.flatnonzero(gain < SWING_GAIN)
    if below.size == 0 or below[0] == 0:
        raise Failure("the swing sweep does not cross 40 dB of open-loop gain")
    k = below[0]
    share = math.log(gain[k - 1] / SWING_GAIN) / math.log(gain[k - 1] / gain[k])
    limit = float(middle[k - 1] + share * (middle[k] - middle[k - 1]))
    return -limit, limit


def error_fit(x1, error):
    """Summing-node error over x1 as a polynomial without its constant, signed so that it leaks.

    The constant is ota1's own offset at this corner, which the model takes apart.
    """
    coefficients = np.polynomial.polynomial.polyfit(x1, error, ERROR_ORDER)
    residual = float(np.max(np.abs(error - np.polynomial.polynomial.polyval(x1, coefficients))))
    terms = coefficients[1:] if coefficients[1] > 0 else -coefficients[1:]
    return terms, residual


def step_records(time_axis, x, starts, pres, finals, window_s, summing=None):
    """Each step's size, kick and remaining error from the kick's peak to the end of ph2.

    With the summing-node voltage, also its value at the end of ph2 less its static value
    at the end of the next ph1.
    """
    results = []
    for start, pre, final in zip(starts, pres, finals):
        before = float(np.interp(pre, time_axis, x))
        after = float(np.interp(final, time_axis, x))
        step = after - before
        if abs(step) < 0.05:
            raise Failure(f"the step at {1e9 * start:.1f} ns moved x by {1e3 * step:.1f} mV only")
        inside = (time_axis >= start) & (time_axis <= start + window_s)
        moment = time_axis[inside] - start
        remaining = (after - x[inside]) * math.copysign(1.0, step)
        peak = int(np.argmax(np.where(moment <= 15e-9, remaining, -np.inf)))
        record = {"step": step, "kick": remaining[peak] / abs(step) - 1, "peak_s": moment[peak],
                  "moment": moment[peak:] - moment[peak], "remaining": remaining[peak:]}
        if summing is not None:
            record["summing_end"] = float(np.interp(start + window_s - 0.66e-9, time_axis, summing)
                                          - np.interp(final, time_axis, summing))
        results.append(record)
    return results


def closing(reach, moment, knee, tau):
    """Remaining error of d(error)/dt = -slew tanh(error / knee), knee = slew tau."""
    return knee * np.arcsinh(np.sinh(np.minimum(reach / knee, 700.0)) * np.exp(-moment / tau))


def in_tail(record):
    """The points of a step's closing between TAIL_HIGH and TAIL_LOW of remaining error.

    Below TAIL_LOW the reference, x1 at the end of the next ph1, differs from the settled ph2
    value by a few tens of microvolts, so the tail is read above it.
    """
    return (record["remaining"] < TAIL_HIGH) & (record["remaining"] > TAIL_LOW)


def reaches_tail(record):
    return int(in_tail(record).sum()) >= 5


def tail_tau(record):
    """Time constant of a step's last decades, from its remaining error in its tail."""
    if not reaches_tail(record):
        raise Failure(f"the step of {record['step']:+.3f} V has no tail between {TAIL_LOW * 1e3:g} and "
                      f"{TAIL_HIGH * 1e3:g} mV")
    inside = in_tail(record)
    slope = np.polyfit(record["moment"][inside], np.log(record["remaining"][inside]), 1)[0]
    if slope >= 0:
        raise Failure(f"the step of {record['step']:+.3f} V does not close in its tail")
    return -1 / slope


def tails(records_, name, direction):
    """tail_tau of every step that reaches its tail within ph2.

    A step still slewing at the end of ph2 (a weak ota1, as under the fault ota1_bias_half,
    ended the +0.38 V step at ss 67 mV short) has no small-signal tail to read; it is left
    to the slew fit, which still takes it, so the model ends it as far short. Only when no
    step of the direction reaches its tail is there no tau; a step whose tail does not close
    is still refused.
    """
    reaching = [record for record in records_ if reaches_tail(record)]
    if not reaching:
        raise Failure(f"{name}: no {direction} step reaches its tail between {TAIL_LOW * 1e3:g} and "
                      f"{TAIL_HIGH * 1e3:g} mV")
    return [tail_tau(record) for record in reaching]


def fit_slew(records_, tau):
    """The slew rate that, with tau, fits every step's closing, large errors weighted relatively."""
    slews = np.geomspace(2e6, 200e6, 400)[:, None]
    error = np.zeros(slews.shape[0])
    for record in records_:
        fitted = closing(record["remaining"][0], record["moment"][None, :], slews * tau, tau)
        weight = np.abs(record["remaining"]) + 1e-3
        error += np.sum(((fitted - record["remaining"]) / weight) ** 2, axis=1)
    return float(slews[int(np.argmin(error)), 0])


def settling_terms(records_, name):
    """Kick, the window after the kick's peak, and tau and slew of rising and of falling steps.

    ota1's outputs slew faster one way than the other, so a rising differential step and a
    falling one are fitted apart. tau is the median of the steps' own tails, because a fit of
    tau and slew together over the whole closing let the slewing part set tau, and the model
    then ended ph2 up to nine times closer than the steps at ss.
    """
    terms = {f"{name}_kick": float(np.median([record["kick"] for record in records_])),
             f"{name}_settle_ns": PH2_NS - 1e9 * float(np.median([record["peak_s"] for record in records_]))}
    for direction, sign in (("rise", 1), ("fall", -1)):
        chosen = [record for record in records_ if record["step"] * sign > 0]
        if not chosen:
            raise Failure(f"{name}: no {direction} step")
        tau = float(np.median(tails(chosen, name, direction)))
        slew = fit_slew(chosen, tau)
        terms.update({f"{name}_{direction}_tau_ns": 1e9 * tau, f"{name}_{direction}_slew_v_per_us": slew / 1e6})
    for key, value in terms.items():
        if not math.isfinite(value) or value < 0:
            raise Failure(f"{name}: no {key} from the steps")
    return terms


def settle_model(step, params, name):
    """The model's output error at the end of ph2 for a step, as the SV module has it."""
    direction = "rise" if step > 0 else "fall"
    tau_ns = params[f"{name}_{direction}_tau_ns"]
    reach = (1 + params[f"{name}_kick"]) * abs(step)
    knee = params[f"{name}_{direction}_slew_v_per_us"] * 1e-3 * tau_ns
    return float(closing(reach, params[f"{name}_settle_ns"], knee, tau_ns))


def noise_terms(folder, beta, plates_over_sampling):
    """Per-sample rms in V at the input of ota1's thermal noise, and its in-band flicker.

    The differential output density in ph2 is taken back to the summing node by beta and
    to the input by the top-plate capacitance over Cs1, because the charge of the top
    plates at the end of ph2 is what the next cycle keeps. The density at 1 MHz stands for
    the thermal floor below it; what lies above the floor from the record's first counted
    bin to 20 kHz is the flicker in band.
    """
    table = columns(folder / "noise.txt", 2)
    frequency, density = table[:, 0], table[:, 1] ** 2
    floor = float(np.interp(FLOOR_HZ, frequency, density))
    thermal_density = np.where(frequency < FLOOR_HZ, floor, density)
    thermal_out = integrate(thermal_density, frequency) + floor * frequency[0]
    low = 8 * 5.12e6 / RECORD
    fine = np.geomspace(low, BAND, 400)
    flicker_out = integrate(np.interp(fine, frequency, density) - floor, fine)
    if frequency[0] > low or frequency[-1] < 1e9 or thermal_out <= 0:
        raise Failure("the noise spectrum does not cover 625 Hz to 1 GHz")
    scale = beta * plates_over_sampling
    return scale * math.sqrt(thermal_out), scale * math.sqrt(max(flicker_out, 0.0)), beta * math.sqrt(floor)


def integrate(values, axis):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(axis)))


def offset_spread(runner):
    values = []
    for sample in range(1, OFFSET_SAMPLES + 1):
        _, text = runner.run(f"ota1_offset/sample_{sample}", "benches/ota1_offset.sp", seed=sample)
        values.append(printed(text, "offset_mv"))
    return float(np.mean(values)), float(np.std(values, ddof=1)), values


def characterise(work, with_trim):
    runner = Runner(work)
    figures = {}
    params = {"full_scale_v": FULL_SCALE}
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    # unit capacitance and the capacitor ratios that the netlist simulates
    _, text = runner.run("unit_cap", "benches/char_unit_cap.sp")
    unit_ff = printed(text, "unit_ff")
    netlist = runner.netlist.read_text()
    int1 = capacitor_table(subcircuit(netlist, "int1"), unit_ff)
    a1, a1_dac, top1, sampling1, feedback1, integrating1, summing1 = int1_ratios(int1)
    int2_source = netlist if "int2" in runner.cells else "\n".join(runner.expand(ROOT / "spice/int2.spice"))
    int2 = capacitor_table(subcircuit(int2_source, "int2"), unit_ff)
    a2, b2, top2, beta2 = int2_ratios(int2)
    beta1 = integrating1 / (summing1 + top1 * integrating1)
    figures.update(unit_ff=unit_ff, cs1_ff=sampling1, cdac1_ff=feedback1, ci1_ff=integrating1,
                   a1=a1, a1_dac=a1_dac, int1_top_ratio=top1, a2=a2, b2=b2, int2_top_ratio=top2,
                   int1_beta=beta1, int2_beta=beta2)
    params.update(int1_input_gain=a1, int1_dac_gain=a1_dac, int1_top_ratio=top1,
                  int2_input_gain=a2, int2_dac_gain=b2, int2_top_ratio=top2)

    # ota loop gains
    unity1, margin1, dc_loop1 = loop_figures(runner, "ota1_ac", "benches/ota1_ac.sp")
    unity2, margin2, dc_loop2 = loop_figures(runner, "ota2_ac", "benches/ota2_ac.sp")
    figures.update(ota1_unity_gain_mhz=unity1 / 1e6, ota1_phase_margin_deg=margin1, ota1_dc_loop_gain_db=dc_loop1,
                   ota2_unity_gain_mhz=unity2 / 1e6, ota2_dc_loop_gain_db=dc_loop2,
                   ota1_ac_tau_ns=1e9 / (2 * math.pi * unity1))

    # swing: where each ota's open-loop gain falls to 40 dB
    folder, _ = runner.run("ota_swing", "benches/char_ota_swing.sp")
    table = columns(folder / "swing.txt", 8)
    for name, column in (("int1", 1), ("int2", 5)):
        low, high = swing_limits(table[:, column], table[:, column + 2])
        params.update({f"{name}_clip_low_v": low, f"{name}_clip_high_v": high})
        figures.update({f"{name}_clip_low_v": low, f"{name}_clip_high_v": high})

    # int1 gain over its swing, on the netlist's int1
    folder, _ = runner.run("int1_gain", "benches/int1_gain.sp")
    table = columns(folder / "staircase.txt", 4)
    x1, error, common = list(table[:, 1]), list(table[:, 2]), list(table[:, 3])
    try:
        staircase.start_drift(x1, common)
        least, where = staircase.least_gain(x1, error)
    except records.RecordError as error_text:
        raise Failure(f"int1_gain: {error_text}") from error_text
    terms, residual = error_fit(np.array(x1[1:]), np.array(error[1:]))
    params.update((f"int1_error_{k + 1}", float(value)) for k, value in enumerate(terms))
    params.update(int1_error_low_v=min(x1), int1_error_high_v=max(x1))
    figures.update(int1_least_gain_db=20 * math.log10(least), int1_least_gain_at_v=where,
                   int1_gain_mid_db=-20 * math.log10(terms[0]), int1_error_fit_uv=1e6 * residual,
                   int1_staircase_low_v=min(x1), int1_staircase_high_v=max(x1))

    # int1 settling from the step deck on the netlist's int1
    folder, _ = runner.run("int1_step", "benches/char_int1_step.sp")
    table = columns(folder / "step.txt", 4)
    cycles = [STEP_HOLD + k for k in range(STEP_COUNT)]
    steps1 = step_records(table[:, 0], table[:, 1], [c * PERIOD + STEP_PH2_START for c in cycles],
                          [c * PERIOD + STAIR_PH1_END for c in cycles],
                          [(c + 1) * PERIOD + STAIR_PH1_END for c in cycles], PH2_NS * 1e-9, table[:, 3])
    params.update(settling_terms(steps1, "int1"))
    params.update(int1_error_kept=top1 * beta1)
    worst_ratio = 0.0
    with open(work / "int1_settling.txt", "w") as out:
        out.write("# step_v kick summing_node_end_of_ph2_mv: step deck, model (beta times the output error)\n")
        for record in steps1:
            predicted = beta1 * settle_model(record["step"], params, "int1")
            measured = abs(record["summing_end"])
            out.write(f"{record['step']:+.4f} {record['kick']:.3f} {1e3 * measured:.4f} {1e3 * predicted:.4f}\n")
            if measured > 0.1e-3:
                worst_ratio = max(worst_ratio, predicted / measured, measured / predicted)
    figures.update(int1_settling_fit_worst_ratio=worst_ratio)
    figures.update((name, value) for name, value in params.items() if name.startswith("int1_")
                   and name.endswith(("kick", "tau_ns", "slew_v_per_us", "settle_ns")))

    # int2: leakage from ota2_ac's dc loop gain, settling from its own step deck
    gain2 = 10 ** (dc_loop2 / 20) / beta2
    params.update(int2_error_1=1 / gain2, int2_error_2=0.0, int2_error_3=0.0, int2_error_4=0.0,
                  int2_error_5=0.0, int2_error_low_v=params["int2_clip_low_v"],
                  int2_error_high_v=params["int2_clip_high_v"])
    folder, _ = runner.run("int2_step", "benches/char_int2_step.sp")
    table = columns(folder / "step.txt", 4)
    steps2 = step_records(table[:, 0], table[:, 1], list(INT2_STEPS), [start - 1e-9 for start in INT2_STEPS],
                          [start + INT2_SPAN for start in INT2_STEPS], PH2_NS * 1e-9)
    params.update(settling_terms(steps2, "int2"))
    params.update(int2_error_kept=top2 * beta2)
    figures.update(int2_gain_db=20 * math.log10(gain2))
    figures.update((name, value) for name, value in params.items() if name.startswith("int2_")
                   and name.endswith(("kick", "tau_ns", "slew_v_per_us")))

    # comparator trip points
    _, text = runner.run("comp_offset", "benches/comp_offset.sp")
    params.update(comp_trip_high_v=printed(text, "trip_high_mv") / 1e3,
                  comp_trip_low_v=printed(text, "trip_low_mv") / 1e3)
    figures.update(comp_trip_high_mv=1e3 * params["comp_trip_high_v"],
                   comp_trip_low_mv=1e3 * params["comp_trip_low_v"])

    # noise: kT/C of Cs1 and Cdac1 in both phases, ota1 from .noise in its ph2 network
    folder, _ = runner.run("ota1_noise", "benches/char_ota1_noise.sp")
    thermal, flicker, floor = noise_terms(folder, beta1, top1 / a1)
    ktc = math.sqrt(4 * BOLTZMANN * temperature * top1 * integrating1 * 1e-15) / (sampling1 * 1e-15)
    params.update(noise_ktc_fs=ktc / FULL_SCALE, noise_ota1_thermal_fs=thermal / FULL_SCALE,
                  noise_ota1_flicker_fs=flicker * math.sqrt(OSR) / FULL_SCALE, noise_seed=1)
    figures.update(ktc_in_band_uv=1e6 * ktc / math.sqrt(OSR),
                   ota1_thermal_in_band_uv=1e6 * thermal / math.sqrt(OSR),
                   ota1_flicker_in_band_uv=1e6 * flicker,
                   ota1_noise_floor_nv=1e9 * floor)

    # trim weights and ota1's offset spread, for the trim search
    weights = {1: 1.0, 2: 2.0, 4: 4.0, 8: 8.0, 16: 16.0, -1: -1.0, -2: -2.0, -4: -4.0, -8: -8.0, -16: -16.0}
    if with_trim:
        folder, _ = runner.run("trim_weights", "benches/trim_weights.sp")
        table = columns(folder / "trim.txt", 2)
        try:
            weights = trim.weights(list(table[:, 1]))
        except records.RecordError as error_text:
            raise Failure(f"trim_weights: {error_text}") from error_text
        mean, sigma, _ = offset_spread(runner)
        figures.update(ota1_offset_mean_mv=mean, ota1_offset_sigma_mv=sigma,
                       ota1_offset_3sigma_mv=abs(mean) + 3 * sigma)
        figures.update((trim.name(code), weights[code]) for code in (1, 2, 4, 8, 16, -1, -2, -4, -8, -16))
    for size in (1, 2, 4, 8, 16):
        params[f"trim_pos_{size}"] = weights[size]
        params[f"trim_neg_{size}"] = weights[-size]
    params["ota1_offset_v"] = 0.0

    return params, figures, runner.cpu


ORDER = ("full_scale_v int1_input_gain int1_dac_gain int1_top_ratio int1_error_1 int1_error_2 "
         "int1_error_3 int1_error_4 int1_error_5 int1_error_low_v int1_error_high_v int1_kick "
         "int1_error_kept int1_rise_tau_ns int1_rise_slew_v_per_us int1_fall_tau_ns "
         "int1_fall_slew_v_per_us int1_settle_ns int1_clip_high_v int1_clip_low_v int2_input_gain "
         "int2_dac_gain int2_top_ratio int2_error_1 int2_error_2 int2_error_3 int2_error_4 int2_error_5 "
         "int2_error_low_v int2_error_high_v int2_kick int2_error_kept int2_rise_tau_ns "
         "int2_rise_slew_v_per_us int2_fall_tau_ns int2_fall_slew_v_per_us int2_settle_ns "
         "int2_clip_high_v int2_clip_low_v comp_trip_high_v comp_trip_low_v trim_pos_1 trim_pos_2 "
         "trim_pos_4 trim_pos_8 trim_pos_16 trim_neg_1 trim_neg_2 trim_neg_4 trim_neg_8 trim_neg_16 "
         "ota1_offset_v noise_ktc_fs noise_ota1_thermal_fs noise_ota1_flicker_fs noise_seed ").split()


def quiet_model(work):
    """Characterises the corner that signoff gives and writes the model's parameters with every
    noise source at zero: (parameter file, compiled tone_tb, characterised figures, CPU time)."""
    params, characterised, cpu = characterise(work / "characterise", with_trim=False)
    quiet = dict(params, **{name: 0.0 for name in simulate.NOISE_SOURCES})
    params_file = work / "model.params"
    write_params(params_file, quiet)
    return params_file, simulate.compile_model(work / "model"), characterised, cpu


def write_params(path, params):
    missing = [name for name in ORDER if name not in params]
    if missing or not all(math.isfinite(params[name]) for name in ORDER):
        raise Failure(f"parameters missing or not finite: {missing}")
    simulate.write_params(path, {name: params[name] for name in ORDER})


def print_cpu(cpu):
    """CPU seconds of each deck (the offset samples together) and of all of them."""
    groups = {}
    for name, value in cpu.items():
        groups[name.split("/")[0]] = groups.get(name.split("/")[0], 0.0) + value
    for name, value in groups.items():
        print(f"cpu_{name}_s = {value:.3g}")
    print(f"characterise_cpu_s = {sum(cpu.values()):.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--trim", action="store_true", help="also trim weights and ota1's offset spread")
    parser.add_argument("--out", default="model.params", help="parameter file in $SIGNOFF_DIR")
    options = parser.parse_args(argv)
    work = Path(os.environ["SIGNOFF_DIR"])
    started = time.time()
    try:
        params, figures, cpu = characterise(work / "characterise", options.trim)
        write_params(work / options.out, params)
    except (Failure, KeyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print_cpu(cpu)
    print(f"characterise_wall_s = {time.time() - started:.4g}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
