"""Plots of the datasheet, from the run folders of `signoff run signoff/vestrim.toml`.

    python3 doc/plots.py [build/signoff/vestrim] [doc] [SINE_MODEL_RUN]

writes sndr.png, spectrum.png, trim.png and power.png, and with the run folder of
`make sine-model` (build/sine/model) sine.png. Needs matplotlib.
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt_027C_1v80", "ss_n40C_1v62", "ff_085C_1v98")
WEIGHTS = (1, 2, 4, 8, 16)


def figures(path):
    """`name = number` lines of a bench's log."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def columns(path, count):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != count:
            raise ValueError(f"{path}: expected {count} fields in '{line}'")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path} is empty")
    return list(zip(*rows))


def figure(width=4.8, height=3.2):
    fig, axis = plt.subplots(figsize=(width, height), dpi=110)
    axis.grid(True, color="#dddddd", linewidth=0.6)
    return fig, axis


def save(fig, out, name):
    fig.tight_layout()
    fig.savefig(out / name)
    plt.close(fig)


def sndr(runs, out):
    fig, axis = figure()
    for corner in CORNERS:
        amplitude, value = columns(runs / "spec" / "model" / corner / "sweep.txt", 2)
        axis.plot(amplitude, value, marker=".", linewidth=1, label=corner)
    axis.axhline(80, color="#c03030", linewidth=0.8, linestyle="--", label="limit, 80 dB")
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR in 20 kHz (dB)")
    axis.legend(fontsize=7)
    save(fig, out, "sndr.png")


def spectrum(runs, out):
    fig, axis = figure()
    frequency, level = columns(runs / "spec" / "model" / "tt_027C_1v80" / "spectrum.txt", 2)
    axis.semilogx([f / 1e3 for f in frequency], level, linewidth=0.6)
    axis.axvline(20, color="#c03030", linewidth=0.8, linestyle="--", label="band edge, 20 kHz")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBFS)")
    axis.legend(fontsize=7)
    save(fig, out, "spectrum.png")


def trim(runs, out):
    values = figures(runs / "spec" / "trim_weights" / "tt_027C_1v80" / "post.log")
    positive = [values[f"weight_pos{w}"] for w in WEIGHTS]
    negative = [-values[f"weight_neg{w}"] for w in WEIGHTS]
    codes = list(range(-31, 32))
    measured = []
    for code in codes:
        weights = positive if code >= 0 else negative
        units = sum(weight for bit, weight in enumerate(weights) if abs(code) >> bit & 1)
        measured.append((units if code >= 0 else -units) / 120)
    fig, axis = figure()
    axis.plot(codes, [code / 120 for code in codes], color="#999999", linewidth=0.8, label="k/120")
    axis.plot(codes, measured, marker=".", linestyle="none", label="measured weights, tt")
    axis.set_xlabel("signed code (TRIM[5] = 1 negative)")
    axis.set_ylabel("trim t (FS)")
    axis.legend(fontsize=7)
    save(fig, out, "trim.png")


def power(runs, out):
    power = [figures(runs / "spec" / "loop_dc" / corner / "command.log")["power_mw"] for corner in CORNERS]
    fig, axis = figure(4.0, 2.8)
    axis.bar(range(len(CORNERS)), power, color="#4070b0")
    # the limit holds at typical, 1.8 V and 27 C alone
    axis.plot([-0.4, 0.4], [1.0, 1.0], color="#c03030", linewidth=0.8, linestyle="--", label="limit at tt, 1 mW")
    axis.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7)
    axis.set_ylabel("supply power (mW)")
    axis.legend(fontsize=7)
    save(fig, out, "power.png")


def sine(run, out):
    fig, axis = figure()
    path = run / "spec" / "sine_model" / "ss_n40C_1v62" / "sine_spectra_m4p5.txt"
    frequency, transistor, model = columns(path, 3)
    kilohertz = [f / 1e3 for f in frequency]
    axis.plot(kilohertz, transistor, marker=".", linewidth=0.8, label="transistor loop, extracted int1")
    axis.plot(kilohertz, model, marker=".", linewidth=0.8, label="model, noise off")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBFS)")
    axis.legend(fontsize=7)
    save(fig, out, "sine.png")


def main(argv):
    runs = pathlib.Path(argv[1] if len(argv) > 1 else "build/signoff/vestrim")
    out = pathlib.Path(argv[2] if len(argv) > 2 else "doc")
    for plot in (sndr, spectrum, trim, power):
        plot(runs, out)
    if len(argv) > 3:
        sine(pathlib.Path(argv[3]), out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
