import math

import pytest

from measure import bitstream, loopgain, records, staircase, trim


def write_loop(folder, ones, input_fs=0.3, trim_code=0, vdd=1.8, count=256, first=32):
    (folder / "loop.txt").write_text(f"input_fs {input_fs}\ntrim_code {trim_code}\nvdd {vdd}\n")
    lines = [f"{first + k} {vdd if k < ones else 1e-6}" for k in range(count)]
    (folder / "bits.txt").write_text("\n" + "\n".join(lines) + "\n")


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


# bitstream mean

def test_mean_counts_ones_as_plus_one():
    assert bitstream.mean([1.8] * 192 + [0.0] * 64, 1.8) == 0.5
    assert bitstream.mean([0.0] * 192 + [1.8] * 64, 1.8) == -0.5


def test_mean_threshold_is_half_the_supply():
    assert bitstream.mean([0.95, 0.85], 1.8) == 0.0
    assert bitstream.mean([0.95, 0.95], 1.98) == -1.0


def test_ideal_subtracts_the_trim():
    assert bitstream.ideal(0.3, 0) == 0.3
    assert bitstream.ideal(0.3, 31) == pytest.approx(0.3 - 31 / 120)
    assert bitstream.ideal(0.3, -31) == pytest.approx(0.3 + 31 / 120)


def test_loop_figures(tmp_path, capsys):
    write_loop(tmp_path, ones=166)
    assert bitstream.main(["bitstream", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["mean"] == pytest.approx(76 / 256)
    assert result["mean_error_fs"] == pytest.approx(0.3 - 76 / 256)


def test_loop_figures_with_negative_code(tmp_path, capsys):
    write_loop(tmp_path, ones=200, trim_code=-31)
    bitstream.main(["bitstream", str(tmp_path)])
    result = figures(capsys)
    assert result["mean_error_fs"] == pytest.approx(abs(144 / 256 - (0.3 + 31 / 120)))


@pytest.mark.parametrize("count", [255, 257])
def test_loop_needs_256_bits(tmp_path, count):
    write_loop(tmp_path, ones=100, count=count)
    with pytest.raises(records.RecordError):
        bitstream.main(["bitstream", str(tmp_path)])


def test_loop_refuses_garbled_bits(tmp_path):
    write_loop(tmp_path, ones=100)
    text = (tmp_path / "bits.txt").read_text().replace("1.8", "1.8x", 1)
    (tmp_path / "bits.txt").write_text(text)
    with pytest.raises(records.RecordError):
        bitstream.main(["bitstream", str(tmp_path)])


def test_loop_refuses_missing_settings(tmp_path):
    write_loop(tmp_path, ones=100)
    (tmp_path / "loop.txt").write_text("input_fs 0.3\nvdd 1.8\n")
    with pytest.raises(records.RecordError):
        bitstream.main(["bitstream", str(tmp_path)])


def test_loop_refuses_a_gap_in_cycles(tmp_path):
    write_loop(tmp_path, ones=100)
    lines = (tmp_path / "bits.txt").read_text().split("\n")
    lines[5] = "999 1.8"
    (tmp_path / "bits.txt").write_text("\n".join(lines))
    with pytest.raises(records.RecordError):
        bitstream.main(["bitstream", str(tmp_path)])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(records.RecordError):
        bitstream.main(["bitstream", str(tmp_path / "absent")])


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
    gains = [1000.0] * 26
    gains[0] = 10.0
    x1, error = staircase_points(gains)
    gain, _ = staircase.least_gain(x1, error)
    assert gain == pytest.approx(1000.0)


def test_staircase_figures(tmp_path, capsys):
    x1, error = staircase_points([1000.0] * 26)
    (tmp_path / "staircase.txt").write_text("\n".join(f"{k} {a} {b}" for k, (a, b) in enumerate(zip(x1, error))))
    staircase.main(["staircase", str(tmp_path)])
    result = figures(capsys)
    assert result["dc_gain_db"] == pytest.approx(60.0, abs=1e-3)


def test_staircase_short_of_the_swing_fails(tmp_path):
    x1, error = staircase_points([1000.0] * 20, start=-0.5)
    (tmp_path / "staircase.txt").write_text("\n".join(f"{k} {a} {b}" for k, (a, b) in enumerate(zip(x1, error))))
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
