import cmath
import math
import pathlib
import re
import shutil
import subprocess

import pytest

from measure import cmloop, loopgain, records, staircase, trim


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


# number tables

@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "-inf"])
def test_tables_refuse_values_that_are_not_finite(tmp_path, value):
    (tmp_path / "table.txt").write_text(f"1 2\n3 {value}\n")
    with pytest.raises(records.RecordError):
        records.read_table(tmp_path / "table.txt", 2)
    (tmp_path / "settings.txt").write_text(f"vdd {value}\n")
    with pytest.raises(records.RecordError):
        records.read_settings(tmp_path / "settings.txt", ["vdd"])


# staircase gain

def staircase_points(gains, step=0.05, start=-0.65):
    x1 = [start]
    error = [0.0]
    for gain in gains:
        x1.append(x1[-1] + step)
        error.append(error[-1] + step / gain)
    return x1, error


def test_least_gain_finds_the_weak_step():
    gains = [1000.0] * 26
    gains[20] = 400.0
    x1, error = staircase_points(gains)
    gain, middle = staircase.least_gain(x1, error)
    assert gain == pytest.approx(400.0)
    assert middle == pytest.approx(-0.65 + 0.05 * 20.5)


def test_least_gain_in_both_directions():
    gains = [1000.0] * 26
    gains[3] = 700.0
    gains[22] = 650.0
    up = staircase_points(gains)
    down = ([-v for v in up[0]], [-v for v in up[1]])
    for x1, error in (up, down, (up[0][::-1], up[1][::-1])):
        gain, _ = staircase.least_gain(x1, error)
        assert gain == pytest.approx(650.0)


def test_least_gain_ignores_steps_past_the_swing():
    gains = [1000.0] * 28
    gains[0] = 10.0
    gains[-1] = 10.0
    x1, error = staircase_points(gains, start=-0.7)
    gain, _ = staircase.least_gain(x1, error)
    assert gain == pytest.approx(1000.0)


def walk_down(gains, held=0.76, step=0.099):
    """x1 and error of a walk down from a held x1, as the deck walks it."""
    x1, error = [held], [0.0]
    for gain in gains:
        x1.append(x1[-1] - step)
        error.append(error[-1] - step / gain)
    return x1, error


@pytest.mark.parametrize("sign", [1, -1])
def test_least_gain_counts_a_weak_step_across_the_end(sign):
    gains = [1000.0] * 16
    gains[1] = 500.0
    x1, error = walk_down(gains)
    x1, error = [sign * v for v in x1], [sign * v for v in error]
    gain, middle = staircase.least_gain(x1, error)
    assert gain == pytest.approx(500.0)
    assert middle == pytest.approx(sign * (0.661 + 0.562) / 2)


@pytest.mark.parametrize("held, steps", [(0.76, 13), (0.59, 15), (0.599, 15)])
def test_least_gain_refuses_steps_short_of_an_end(held, steps):
    x1, error = walk_down([1000.0] * steps, held=held)
    assert max(x1) >= 0.6 or min(x1) <= -0.6
    with pytest.raises(records.RecordError):
        staircase.least_gain(x1, error)


@pytest.mark.parametrize("first, second", [(600.0, 650.0), (650.0, 600.0)])
def test_least_gain_picks_the_weaker_of_two_in_either_order(first, second):
    gains = [1000.0] * 26
    gains[5], gains[18] = first, second
    x1, error = staircase_points(gains)
    gain, middle = staircase.least_gain(x1, error)
    assert gain == pytest.approx(600.0)
    weaker = 5 if first < second else 18
    assert middle == pytest.approx(-0.65 + 0.05 * (weaker + 0.5))


def write_staircase(folder, x1, error, common=None, held=(0.0, 0.0)):
    """staircase.txt with two held rows first, whose x1 and common mode move by `held`."""
    x1 = [x1[0] - held[0]] + list(x1)
    error = [error[0]] + list(error)
    common = common or [0.8] * (len(x1) - 1)
    common = [common[0] - held[1]] + list(common)
    rows = (f"{k} {a} {b} {c}" for k, (a, b, c) in enumerate(zip(x1, error, common)))
    (folder / "staircase.txt").write_text("\n".join(rows) + "\n")


def test_staircase_figures(tmp_path, capsys):
    x1, error = staircase_points([1000.0] * 26)
    write_staircase(tmp_path, x1, error, held=(1e-4, 0.2e-3))
    staircase.main(["staircase", str(tmp_path)])
    result = figures(capsys)
    assert result["dc_gain_db"] == pytest.approx(60.0, abs=1e-3)
    assert result["held_common_drift_mv"] == pytest.approx(0.2, abs=1e-6)


def test_staircase_short_of_the_swing_fails(tmp_path):
    x1, error = staircase_points([1000.0] * 20, start=-0.5)
    write_staircase(tmp_path, x1, error)
    with pytest.raises(records.RecordError):
        staircase.main(["staircase", str(tmp_path)])


@pytest.mark.parametrize("held", [(0.0, 0.6e-3), (0.0, -0.6e-3), (0.02, 0.0), (-0.02, 0.0)])
def test_staircase_refuses_a_start_that_still_moves(tmp_path, held):
    x1, error = staircase_points([1000.0] * 26)
    write_staircase(tmp_path, x1, error, held=held)
    with pytest.raises(records.RecordError):
        staircase.main(["staircase", str(tmp_path)])


def test_staircase_refuses_three_columns(tmp_path):
    x1, error = staircase_points([1000.0] * 26)
    (tmp_path / "staircase.txt").write_text("\n".join(f"{k} {a} {b}" for k, (a, b) in enumerate(zip(x1, error))))
    with pytest.raises(records.RecordError):
        staircase.main(["staircase", str(tmp_path)])


def test_staircase_reads_the_gain_of_either_sign_of_error():
    x1, error = staircase_points([2000.0] * 26)
    gain, _ = staircase.least_gain(x1, [-value for value in error])
    assert gain == pytest.approx(2000.0)


def test_staircase_refuses_a_garbled_or_missing_table(tmp_path):
    x1, error = staircase_points([1000.0] * 26)
    write_staircase(tmp_path, x1, error)
    lines = (tmp_path / "staircase.txt").read_text().splitlines()
    fields = lines[7].split()
    fields[2] = "nan"
    lines[7] = " ".join(fields)
    (tmp_path / "staircase.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(records.RecordError):
        staircase.main(["staircase", str(tmp_path)])
    (tmp_path / "staircase.txt").unlink()
    with pytest.raises(records.RecordError):
        staircase.main(["staircase", str(tmp_path)])


def test_staircase_with_a_stuck_error_fails():
    with pytest.raises(records.RecordError):
        staircase.least_gain([0.0, 0.05], [1e-4, 1e-4])


# trim weights

def integrate(units, a1=1 / 6, offset=0.004, y_first=1):
    """x1 of the ideal first integrator under the trim bench's sequence, in volts."""
    full_scale = 1.2
    x1 = [0.0]
    codes = [0] * trim.SETTLE + [code for code in trim.CODES for _ in range(trim.HOLD)]
    for cycle, code in enumerate(codes):
        y = y_first if cycle % 2 == 0 else -y_first
        t = units[code] / 120
        x1.append(x1[-1] + a1 * full_scale * (offset - y - t))
    return x1


def nominal():
    return {code: float(code) for code in trim.CODES}


def test_weights_of_an_ideal_array():
    measured = trim.weights(integrate(nominal()))
    for code in trim.CODES:
        assert measured[code] == pytest.approx(code, abs=1e-9)


def test_weights_do_not_depend_on_a1():
    measured = trim.weights(integrate(nominal(), a1=0.2))
    assert measured[16] == pytest.approx(16)
    assert measured[-4] == pytest.approx(-4)


def test_weights_show_swapped_groups():
    swapped = nominal()
    swapped[8], swapped[16], swapped[-8], swapped[-16] = 16.0, 8.0, -16.0, -8.0
    measured = trim.weights(integrate(swapped))
    assert measured[8] == pytest.approx(16)
    assert measured[16] == pytest.approx(8)


def test_weights_flip_when_y_starts_low():
    measured = trim.weights(integrate(nominal(), y_first=-1))
    assert measured[16] == pytest.approx(-16)


def test_weights_need_every_cycle():
    with pytest.raises(records.RecordError):
        trim.weights(integrate(nominal())[:-1])


def test_trim_figures(tmp_path, capsys):
    units = nominal()
    units[2] = 2.5
    (tmp_path / "trim.txt").write_text("\n".join(f"{k} {v}" for k, v in enumerate(integrate(units))))
    trim.main(["trim", str(tmp_path)])
    result = figures(capsys)
    assert result["weight_pos2"] == pytest.approx(2.5)
    assert result["trim_weight_error"] == pytest.approx(0.5)
    assert not math.isnan(result["weight_neg16"])


def test_trim_deck_holds_the_sequence_that_the_weights_read():
    deck = (pathlib.Path(__file__).resolve().parent.parent / "benches/trim_weights.sp").read_text()
    first = re.search(r"\.func start\(j\) \{\((\d+) \+ (\d+)\*j\)\*period \+ edge\}", deck)
    reads = re.search(r"while n < (\d+)", deck)
    assert int(first.group(1)) + 1 == trim.SETTLE
    assert int(first.group(2)) == trim.HOLD
    assert int(reads.group(1)) == trim.SETTLE + trim.HOLD * len(trim.CODES) + 1


# loop gain crossings

def two_pole_loop(dc_gain=3000.0, first_pole=1e4, second_pole=60e6):
    """db and degrees of t = A / ((1 + jf/p1)(1 + jf/p2)) on the decks' sweep, 20 points a decade from 10 Hz."""
    frequency = [10 ** (1 + k / 20) for k in range(181)]
    gain, phase = [], []
    for f in frequency:
        t = dc_gain / ((1 + 1j * f / first_pole) * (1 + 1j * f / second_pole))
        gain.append(20 * math.log10(abs(t)))
        phase.append(math.degrees(math.atan2(t.imag, t.real)))
    return frequency, gain, phase


def test_crossing_of_a_single_pole_loop():
    unity, margin = loopgain.crossing(*two_pole_loop(second_pole=1e15))
    assert unity == pytest.approx(3e7, rel=0.01)
    assert margin == pytest.approx(90, abs=0.1)


def test_crossing_of_a_two_pole_loop():
    unity, margin = loopgain.crossing(*two_pole_loop())
    # |t| = 1 where f^2 (1 + f^2/p2^2) = (A p1)^2, about 27.3 MHz; the margin is 90 - atan(f/p2)
    expected = math.sqrt((-(60e6 ** 2) + math.sqrt(60e6 ** 4 + 4 * (3e7 * 60e6) ** 2)) / 2)
    assert unity == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected / 60e6)), abs=0.2)


def test_crossing_needs_gain_at_the_start():
    frequency, gain, phase = two_pole_loop(dc_gain=0.5)
    with pytest.raises(records.RecordError):
        loopgain.crossing(frequency, gain, phase)


def test_crossing_needs_a_fall_through_0_db():
    frequency, gain, phase = two_pole_loop(first_pole=1e12, second_pole=1e15)
    with pytest.raises(records.RecordError):
        loopgain.crossing(frequency, gain, phase)


def test_loop_gain_figures(tmp_path, capsys):
    frequency, gain2, phase2 = two_pole_loop()
    _, gain1, phase1 = two_pole_loop(second_pole=30e6)
    rows = zip(frequency, gain2, phase2, gain1, phase1)
    (tmp_path / "loopgain.txt").write_text("".join(f"{f} {g2} {f} {p2} {f} {g1} {f} {p1}\n" for f, g2, p2, g1, p1 in rows))
    assert loopgain.main(["loopgain", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["dc_loop_gain_db"] == pytest.approx(20 * math.log10(3000), abs=0.01)
    assert result["phase_margin_deg"] > result["phase_margin_ph1_deg"] > 45
    assert result["unity_gain_mhz"] == pytest.approx(27.3, rel=0.02)


def test_loop_gain_refuses_a_short_row(tmp_path):
    (tmp_path / "loopgain.txt").write_text("10 70 10 0 10 72\n")
    with pytest.raises(records.RecordError):
        loopgain.main(["loopgain", str(tmp_path)])


# common-mode loop gain

def middlebrook_ratios(loop, ratio):
    """tv and ti of a break point whose y side has `ratio` times the impedance of its x side.

    `loop` is the unloaded gain from x back to the y side's source; the loaded loop gain is
    loop / (1 + ratio).
    """
    return loop + ratio, (1 + loop) / ratio


def test_middlebrook_undoes_the_loading():
    loop = 200 / (1 + 1j * 3.0)
    ratio = 0.5 + 0.3j
    tv, ti = middlebrook_ratios(loop, ratio)
    assert cmloop.loop_gain(tv, ti) == pytest.approx(loop / (1 + ratio))
    assert abs(tv - loop / (1 + ratio)) > 0.1


def cm_table(first_pole=(1e4, 1e4), second_pole=(60e6, 60e6), dc_gain=(3000.0, 3000.0), ratio=0.4, sign=1):
    """Rows of cmloop.txt for two-pole loops of the ph2 and ph1 states behind a loaded break."""
    rows = []
    for k in range(181):
        f = 10 ** (1 + k / 20)
        row = []
        for state in range(2):
            unloaded = sign * dc_gain[state] * (1 + ratio) / ((1 + 1j * f / first_pole[state]) * (1 + 1j * f / second_pole[state]))
            tv, ti = middlebrook_ratios(unloaded, ratio)
            for value in (tv.real, tv.imag, ti.real, ti.imag):
                row += [f, value]
        rows.append(row)
    return rows


def write_cm(folder, rows):
    (folder / "cmloop.txt").write_text("".join(" ".join(f"{v:.12g}" for v in row) + "\n" for row in rows))


def test_cm_loop_figures(tmp_path, capsys):
    write_cm(tmp_path, cm_table(second_pole=(1e15, 30e6)))
    assert cmloop.main(["cmloop", str(tmp_path)]) == 0
    result = figures(capsys)
    expected = math.sqrt((-(30e6 ** 2) + math.sqrt(30e6 ** 4 + 4 * (3e7 * 30e6) ** 2)) / 2)
    assert result["unity_gain_ph2_mhz"] == pytest.approx(30, rel=0.01)
    assert result["phase_margin_ph2_deg"] == pytest.approx(90, abs=0.2)
    assert result["unity_gain_ph1_mhz"] == pytest.approx(expected / 1e6, rel=0.01)
    assert result["phase_margin_ph1_deg"] == pytest.approx(90 - math.degrees(math.atan(expected / 30e6)), abs=0.3)
    assert result["phase_margin_deg"] == result["phase_margin_ph1_deg"]


def test_cm_loop_takes_the_worse_state_in_either_order(tmp_path, capsys):
    for poles, worse in (((20e6, 80e6), "ph2"), ((80e6, 20e6), "ph1")):
        write_cm(tmp_path, cm_table(second_pole=poles))
        cmloop.main(["cmloop", str(tmp_path)])
        result = figures(capsys)
        assert result["phase_margin_deg"] == result[f"phase_margin_{worse}_deg"]
        assert result["phase_margin_ph2_deg"] != pytest.approx(result["phase_margin_ph1_deg"], abs=5)


def test_cm_loop_reads_a_phase_past_minus_180():
    frequency = [10 ** (1 + k / 20) for k in range(181)]
    gains = [3000 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 3e6) ** 2) for f in frequency]
    magnitude, phase = cmloop.bode(gains)
    assert min(phase) < -200
    _, margin = loopgain.crossing(frequency, magnitude, phase)
    assert margin < 0


def test_cm_loop_refuses_positive_feedback(tmp_path):
    write_cm(tmp_path, cm_table(sign=-1))
    with pytest.raises(records.RecordError):
        cmloop.main(["cmloop", str(tmp_path)])


def test_cm_loop_refuses_a_short_row(tmp_path):
    rows = cm_table()
    rows[3] = rows[3][:12]
    write_cm(tmp_path, rows)
    with pytest.raises(records.RecordError):
        cmloop.main(["cmloop", str(tmp_path)])


def test_cm_loop_refuses_a_garbled_value(tmp_path):
    rows = cm_table()
    write_cm(tmp_path, rows)
    lines = (tmp_path / "cmloop.txt").read_text().splitlines()
    fields = lines[40].split()
    fields[5] = "1.2.3"
    lines[40] = " ".join(fields)
    (tmp_path / "cmloop.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(records.RecordError):
        cmloop.main(["cmloop", str(tmp_path)])


def test_cm_loop_refuses_a_missing_table(tmp_path):
    with pytest.raises(records.RecordError):
        cmloop.main(["cmloop", str(tmp_path)])


def known_loop(f, output_capacitance, pole_capacitance):
    """Loop gain of the ideal loops of tests/cases/known_cm_loop.sp, break point closed."""
    s = 2j * math.pi * f
    output = 1e6 / (1 + s * 1e6 * output_capacitance)
    pole = 1 / (1 + s * 1e3 * pole_capacitance)
    divider = s * 100e-15 / (s * 200e-15 + 1e-12)
    return 1e-3 * output * pole * divider


def known_crossing(output_capacitance, pole_capacitance):
    low, high = 1e6, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(known_loop(middle, output_capacitance, pole_capacitance)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(known_loop(low, output_capacitance, pole_capacitance)))


@pytest.mark.parametrize("bench", ["cm1_ac", "cm2_ac"])
def test_cm_bench_lines_on_a_known_loop(tmp_path, capsys, bench):
    """The injections and control lines of each cm bench, run by ngspice on ideal loops."""
    assert shutil.which("ngspice"), "ngspice is needed to check the cm benches"
    root = pathlib.Path(__file__).resolve().parent.parent
    lines = (root / "benches" / f"{bench}.sp").read_text().splitlines()
    injections = [line for line in lines if line.startswith(("vinj", "iinj"))]
    first = next(k for k, line in enumerate(lines) if line.startswith("save cmcamp2"))
    last = next(k for k, line in enumerate(lines) if line.startswith("wrdata cmloop.txt"))
    assert len(injections) == 4
    deck = (root / "tests" / "cases" / "known_cm_loop.sp").read_text().splitlines()
    deck += injections + [".control"] + lines[first:last + 1] + [".endc", ".end"]
    (tmp_path / "known.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    capsys.readouterr()
    cmloop.main(["cmloop", str(tmp_path)])
    result = figures(capsys)
    for state, capacitances in (("ph2", (1e-12, 1e-12)), ("ph1", (0.4e-12, 2e-12))):
        unity, margin = known_crossing(*capacitances)
        assert result[f"unity_gain_{state}_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
        assert result[f"phase_margin_{state}_deg"] == pytest.approx(margin, abs=0.5)
