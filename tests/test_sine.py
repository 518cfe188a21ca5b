import math
import pathlib
import shutil

import numpy as np
import pytest

from measure import records, sine
from model import follow, simulate, sine_match, sine_spread

ROOT = pathlib.Path(__file__).resolve().parent.parent
LENGTH = 4096
TONE = 5


def tone(amplitude, harmonics=(), dc=0.0, length=LENGTH):
    n = np.arange(length)
    record = dc + amplitude * np.sin(2 * np.pi * TONE * n / length + 0.3)
    for order, level_dbc in harmonics:
        record += amplitude * 10 ** (level_dbc / 20) * np.sin(2 * np.pi * order * TONE * n / length + 0.7 * order)
    return record


# harmonics of a short record

def test_harmonics_of_a_known_record():
    figures = sine.harmonics(tone(0.6, [(2, -60.0), (3, -72.0)]), TONE)
    assert figures["hd2_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(-72.0, abs=0.05)
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(0.6), abs=0.01)
    # the harmonics are the only error, so SNDR is their sum
    assert figures["sndr_db"] == pytest.approx(-10 * math.log10(1e-6 + 10 ** -7.2), abs=0.1)


def test_harmonics_tell_the_second_from_the_third():
    second = sine.harmonics(tone(0.6, [(2, -60.0), (3, -90.0)]), TONE)
    third = sine.harmonics(tone(0.6, [(2, -90.0), (3, -60.0)]), TONE)
    assert second["hd2_dbc"] > second["hd3_dbc"] + 25
    assert third["hd3_dbc"] > third["hd2_dbc"] + 25


def test_dc_is_left_out_and_read_apart():
    plain = sine.harmonics(tone(0.5, [(2, -70.0)]), TONE)
    shifted = sine.harmonics(tone(0.5, [(2, -70.0)], dc=0.01), TONE)
    assert shifted["dc_fs"] == pytest.approx(0.01, abs=1e-9)
    assert plain["dc_fs"] == pytest.approx(0.0, abs=1e-9)
    assert shifted["sndr_db"] == pytest.approx(plain["sndr_db"], abs=0.01)


def test_noise_floor_and_sndr_of_white_noise():
    # white noise of 1e-3 rms puts 2e-6 / 4096 in each one-sided bin; the 15 counted bins (12 beside
    # DC and the tone, and the 3 under the tone) are averaged over 40 records
    per_bin = 2e-6 / LENGTH
    generator = np.random.default_rng(5)
    runs = [sine.harmonics(tone(0.5) + generator.normal(0.0, 1e-3, LENGTH), TONE) for _ in range(40)]
    noise = np.mean([0.125 / 10 ** (run["sndr_db"] / 10) for run in runs])
    floor = np.mean([0.125 * 10 ** (run["floor_dbc"] / 10) for run in runs])
    assert 10 * math.log10(noise / (15 * per_bin)) == pytest.approx(0.0, abs=0.5)
    assert 10 * math.log10(floor / (3 * per_bin)) == pytest.approx(0.0, abs=0.5)


def test_harmonics_refuse_bad_records():
    with pytest.raises(records.RecordError):
        sine.harmonics(np.ones(32), TONE)
    broken = tone(0.5)
    broken[7] = np.nan
    with pytest.raises(records.RecordError):
        sine.harmonics(broken, TONE)
    with pytest.raises(ValueError):
        sine.harmonics(tone(0.5), 2)


# settings and the per-cycle table

def write_settings(folder, **changes):
    settings = {"amplitude_dbfs": -4.5, "tone_bin": 5, "first": 2, "counted": 3, "vdd": 1.8}
    settings.update(changes)
    (folder / "sine.txt").write_text("".join(f"{name} {value}\n" for name, value in settings.items()))


def test_settings_must_be_counts(tmp_path):
    write_settings(tmp_path, first=2.5)
    with pytest.raises(records.RecordError):
        sine.read_settings(tmp_path)
    write_settings(tmp_path)
    assert sine.read_settings(tmp_path)["counted"] == 3


def test_cycle_table_of_a_written_wave(tmp_path):
    write_settings(tmp_path)
    period = sine.PERIOD
    time = np.arange(0, 5 * period + 1e-9, 1e-9)
    cycle = np.floor(time / period)
    y = np.where(cycle % 2 == 0, 1.8, 0.0)
    x1p = 0.8 + 0.01 * cycle + np.where((time % period) > 99e-9, 0.002, 0.0)
    x1n = np.full_like(time, 0.8)
    table = np.column_stack([np.column_stack([time, column]) for column in (y, x1p, x1n, x1n - 0.6, x1n - 0.6)])
    np.savetxt(tmp_path / "nets.txt", table)
    rows = sine.cycle_table(tmp_path, sine.read_settings(tmp_path))
    assert list(rows[:, 1]) == [1, -1, 1, -1, 1]
    assert rows[3, 2] == pytest.approx(0.03, abs=1e-9)
    assert rows[3, 3] == pytest.approx(0.032, abs=1e-9)


def test_cycle_table_refuses_a_short_wave(tmp_path):
    write_settings(tmp_path, counted=30)
    time = np.arange(0, 3e-6, 1e-9)
    np.savetxt(tmp_path / "nets.txt", np.column_stack([np.column_stack([time, np.zeros_like(time)])] * 5))
    with pytest.raises(records.RecordError):
        sine.cycle_table(tmp_path, sine.read_settings(tmp_path))


def test_model_figure_names():
    assert sine_match.label(-4.5) == "m4p5"
    assert sine_match.label(-10) == "m10"


# the model's int1 driven by a loop's own bits

@pytest.fixture(scope="module")
def ideal_loop(tmp_path_factory):
    """A loop table that the ideal model makes itself: its own bits and x1 at both phase ends."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    work = tmp_path_factory.mktemp("ideal")
    vvp = simulate.compile_model(work)
    count = 200
    bits = simulate.run(vvp, ROOT / "model/ideal.params", work / "bits.txt", count, dc=0.3, skip=0,
                        trace=work / "trace.txt")
    trace = np.loadtxt(work / "trace.txt", ndmin=2)
    # output n is the decision after integration n, used by integration n + 1
    used = np.concatenate([[-1.0], bits[:-1]])
    x1_after = trace[:, 0]
    x1_before = np.concatenate([[0.0], x1_after[:-1]])
    table = np.column_stack([np.arange(count), used, x1_before, x1_after, np.zeros(count), np.zeros(count)])
    return work, table, np.full(count, 0.3)


def test_follow_of_the_model_itself_reads_zero(ideal_loop):
    work, table, inputs = ideal_loop
    figures = follow.compare(ROOT / "model/ideal.params", work / "self", inputs, table, 10)
    for label in ("step", "free"):
        assert figures[f"follow_{label}_max_mv"] < 1e-6


def test_follow_sees_a_drift_and_its_sign(ideal_loop):
    work, table, inputs = ideal_loop
    drifting = table.copy()
    # the transistor gains 0.1 mV a cycle that the model lacks
    drifting[:, 2] += 1e-4 * np.arange(len(table))
    drifting[:, 3] += 1e-4 * (np.arange(len(table)) + 1)
    figures = follow.compare(ROOT / "model/ideal.params", work / "drift", inputs, drifting, 10)
    assert figures["follow_step_mean_mv"] == pytest.approx(-0.1, abs=1e-6)
    assert figures["follow_free_max_mv"] == pytest.approx(0.1 * (len(table) - 10), rel=1e-3)
    swapped = table.copy()
    swapped[:, 1] = -swapped[:, 1]
    figures = follow.compare(ROOT / "model/ideal.params", work / "swapped", inputs, swapped, 10)
    assert figures["follow_step_max_mv"] > 300


def test_follow_refuses_a_table_of_another_length(ideal_loop):
    work, table, inputs = ideal_loop
    with pytest.raises(ValueError):
        follow.compare(ROOT / "model/ideal.params", work / "short", inputs[:-1], table, 10)


# the model's spread over starting states

def test_spread_keeps_a_harmonic_and_averages_noise_away():
    # 40 records with the same third harmonic at -80 dBc and noise of their own: the power of the
    # mean spectrum keeps the harmonic at its bin and falls by about 10 log 40 at a noise bin
    generator = np.random.default_rng(11)
    records_ = [tone(0.5, [(3, -80.0)]) + generator.normal(0.0, 3e-5, LENGTH) for _ in range(40)]
    runs = [sine.harmonics(record, TONE) for record in records_]
    figures, mean_db, coherent_db = sine_spread.summary(runs, [sine.spectrum(record) for record in records_])
    assert coherent_db[15] == pytest.approx(mean_db[15], abs=0.5)
    assert mean_db[12] - coherent_db[12] > 10
    assert figures["hd3_dbc_p5"] <= figures["hd3_dbc_median"] <= figures["hd3_dbc_p95"]
    assert figures["hd3_dbc_median"] == pytest.approx(-80.0, abs=1.0)


def test_spread_refuses_too_few_realisations():
    records_ = [tone(0.5)] * 5
    with pytest.raises(ValueError):
        sine_spread.summary([sine.harmonics(record, TONE) for record in records_],
                            [sine.spectrum(record) for record in records_])


def test_a_start_of_int2_changes_only_the_realisation(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    vvp = simulate.compile_model(tmp_path)
    params = ROOT / "model/ideal.params"
    runs = {start: simulate.run(vvp, params, tmp_path / "bits.txt", LENGTH, amplitude=10 ** (-4.5 / 20), tone=TONE,
                                skip=31, x2_start=start) for start in (None, 0.0, 1e-3)}
    assert np.array_equal(runs[None], runs[0.0])
    assert not np.array_equal(runs[0.0], runs[1e-3])
    # the same tone in both, within the spread of one record
    assert sine.harmonics(runs[1e-3], TONE)["signal_dbfs"] == pytest.approx(-4.5, abs=0.05)
