import math

import pytest

from measure import gain_sweep, records


def sweep_points(gain_at, low=-0.803, high=0.797, step=0.01, offset=0.0):
    """x1 and error of a sweep whose local gain at x1 is gain_at(x1)."""
    count = round((high - low) / step)
    x1 = [low + step * k for k in range(count + 1)]
    error = [offset]
    for k in range(1, len(x1)):
        middle = (x1[k] + x1[k - 1]) / 2
        error.append(error[-1] + step / gain_at(middle))
    below = max(k for k in range(len(x1)) if x1[k] <= 0)
    at_zero = error[below] - x1[below] / gain_at(x1[below] / 2)
    return x1, [value - at_zero + offset for value in error]


def write_sweep(folder, x1, error, common=0.8):
    rows = (f"{k * 1e-5:.6e} {a:.12e} {b:.12e} {common}" for k, (a, b) in enumerate(zip(x1, error)))
    (folder / "sweep.txt").write_text("\n".join(rows) + "\n")


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def falling(x):
    return 3000.0 * (1 - 0.5 * x * x)


def test_sweep_figures(tmp_path, capsys):
    x1, error = sweep_points(falling, offset=2e-4)
    write_sweep(tmp_path, x1, error)
    gain_sweep.main(["gain_sweep", str(tmp_path)])
    result = figures(capsys)
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(falling(0.602)), abs=0.01)
    assert result["least_gain_at_v"] == pytest.approx(0.602, abs=1e-6)
    assert result["mid_gain_db"] == pytest.approx(20 * math.log10(3000.0), abs=0.01)
    assert result["offset_uv"] == pytest.approx(200.0, abs=1e-3)
    assert result["swing_high_v"] == pytest.approx(0.797)


@pytest.mark.parametrize("weak_end", [1, -1])
def test_sweep_finds_the_weaker_end_in_either_order(tmp_path, capsys, weak_end):
    def gain(x):
        return 3000.0 * (1 - (0.7 if x * weak_end > 0 else 0.5) * x * x)

    x1, error = sweep_points(gain)
    write_sweep(tmp_path, x1, error)
    gain_sweep.main(["gain_sweep", str(tmp_path)])
    result = figures(capsys)
    middle = 0.602 if weak_end > 0 else -0.598
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(gain(middle)), abs=0.01)
    assert result["least_gain_at_v"] == pytest.approx(middle, abs=1e-6)


def test_sweep_counts_a_weak_step_across_the_end(tmp_path, capsys):
    def gain(x):
        return 300.0 if 0.6 < x < 0.61 else 3000.0

    x1, error = sweep_points(gain)
    write_sweep(tmp_path, x1, error)
    gain_sweep.main(["gain_sweep", str(tmp_path)])
    assert figures(capsys)["dc_gain_db"] == pytest.approx(20 * math.log10(300.0), abs=0.01)


def test_sweep_short_of_an_end_fails(tmp_path):
    x1, error = sweep_points(falling, high=0.587)
    write_sweep(tmp_path, x1, error)
    with pytest.raises(records.RecordError):
        gain_sweep.main(["gain_sweep", str(tmp_path)])


def test_sweep_whose_x1_falls_back_fails(tmp_path):
    x1, error = sweep_points(falling)
    x1[100] = x1[98]
    write_sweep(tmp_path, x1, error)
    with pytest.raises(records.RecordError):
        gain_sweep.main(["gain_sweep", str(tmp_path)])


def test_sweep_refuses_a_garbled_table(tmp_path):
    x1, error = sweep_points(falling)
    write_sweep(tmp_path, x1, error)
    lines = (tmp_path / "sweep.txt").read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[2], "nan")
    (tmp_path / "sweep.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(records.RecordError):
        gain_sweep.main(["gain_sweep", str(tmp_path)])


def test_offset_is_the_error_at_zero():
    error, row = gain_sweep.offset([-0.02, -0.01, 0.01, 0.02], [-3e-6, -1e-6, 3e-6, 5e-6])
    assert error == pytest.approx(1e-6)
    assert row == 2
