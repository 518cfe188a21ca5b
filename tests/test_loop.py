import pathlib
import shutil

import numpy as np
import pytest

from measure import bitstream, cycles, loop, records, settling
from model import characterise, loop_dc, simulate

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = cycles.PERIOD


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


# a loop run as the deck writes it

def loop_wave(bits, peaks=None, end_ph2=1e-4, end_ph1=-2e-5, ph1_spike=0.0, vdd=1.8, x1=None):
    """time, y, x1p, x1n, sum_p and sum_n of one cycle a bit: y holds its level all cycle, x1
    moves from its ph1 value to its ph2 value in ph2, and the summing node spikes to the given
    differential height in ph2 and to ph1_spike in ph1, flat at the ends of both phases."""
    peaks = peaks if peaks is not None else [0.3] * len(bits)
    x1 = x1 if x1 is not None else [(0.01 * k, 0.01 * k + 0.005) for k in range(len(bits))]
    rows = []
    for index, bit in enumerate(bits):
        start = index * PERIOD
        level = vdd if bit > 0 else 0.0
        before, after = x1[index]
        for offset, difference, output in ((0.0, end_ph1, before), (40e-9, ph1_spike, before),
                                           (settling.PH1_READ, end_ph1, before), (98e-9, end_ph1, before),
                                           (105e-9, peaks[index], after), (150e-9, end_ph2, after),
                                           (settling.PH2_READ, end_ph2, after)):
            rows.append((start + offset, level, output, difference))
    rows.append((len(bits) * PERIOD + 1e-9, rows[-1][1], rows[-1][2], 0.0))
    time = [row[0] for row in rows]
    y = [row[1] for row in rows]
    x1p = [0.8 + row[2] / 2 for row in rows]
    x1n = [0.8 - row[2] / 2 for row in rows]
    sum_p = [0.2 + row[3] / 2 for row in rows]
    sum_n = [0.2 - row[3] / 2 for row in rows]
    return time, y, x1p, x1n, sum_p, sum_n


def write_run(folder, ones, first=16, counted=256, input_fs=0.3, trim_code=0, vdd=1.8, **wave):
    """loop.txt and nets.txt of a run whose counted cycles hold `ones` ones first."""
    bits = [-1] * first + [1 if k < ones else -1 for k in range(counted)]
    (folder / "loop.txt").write_text(f"input_fs {input_fs}\ntrim_code {trim_code}\nvdd {vdd}\n"
                                     f"first {first}\ncounted {counted}\n")
    write_nets(folder, loop_wave(bits, vdd=vdd, **wave))


def write_nets(folder, wave):
    time, *nets = wave
    lines = [" ".join(f"{t!r} {values[k]!r}" for values in nets) for k, t in enumerate(time)]
    (folder / "nets.txt").write_text("\n".join(lines) + "\n")


# per-cycle table

def test_table_reads_each_cycle():
    x1 = [(0.1, 0.3), (0.3, -0.2), (-0.2, 0.05)]
    wave = loop_wave([1, -1, 1], end_ph2=3e-4, end_ph1=-1e-5, x1=x1)
    table = cycles.table(*[np.array(values) for values in wave], 3, 1.8)
    assert table[:, 0].tolist() == [0, 1, 2]
    assert table[:, 1].tolist() == [1, -1, 1]
    assert table[:, 2] == pytest.approx([0.1, 0.3, -0.2])
    assert table[:, 3] == pytest.approx([0.3, -0.2, 0.05])
    assert table[:, 4] == pytest.approx([-1e-5] * 3)
    assert table[:, 5] == pytest.approx([3e-4] * 3)


def test_table_needs_every_cycle():
    wave = [np.array(values) for values in loop_wave([1, -1, 1])]
    with pytest.raises(records.RecordError):
        cycles.table(*wave, 4, 1.8)


def test_table_round_trip(tmp_path):
    wave = [np.array(values) for values in loop_wave([1, -1, 1, 1])]
    table = cycles.table(*wave, 4, 1.8)
    cycles.write(tmp_path / "cycles.txt", table)
    assert np.allclose(cycles.read(tmp_path / "cycles.txt", 4), table)
    with pytest.raises(records.RecordError):
        cycles.read(tmp_path / "cycles.txt", 5)


# bitstream mean

def test_ideal_subtracts_the_trim():
    assert bitstream.ideal(0.3, 0) == 0.3
    assert bitstream.ideal(0.3, 31) == pytest.approx(0.3 - 31 / 120)
    assert bitstream.ideal(0.3, -31) == pytest.approx(0.3 + 31 / 120)


def test_loop_figures(tmp_path, capsys):
    write_run(tmp_path, ones=166)
    assert bitstream.main(["bitstream", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["mean"] == pytest.approx(76 / 256)
    assert result["mean_error_fs"] == pytest.approx(0.3 - 76 / 256)


def test_loop_counts_from_the_first_counted_cycle(tmp_path, capsys):
    write_run(tmp_path, ones=166, first=4)
    bitstream.main(["bitstream", str(tmp_path)])
    assert figures(capsys)["mean"] == pytest.approx(76 / 256)


def test_loop_reads_the_bits_at_half_the_supply(tmp_path, capsys):
    write_run(tmp_path, ones=128, vdd=1.98)
    bitstream.main(["bitstream", str(tmp_path)])
    assert figures(capsys)["mean"] == 0.0


def test_loop_figures_with_negative_code(tmp_path, capsys):
    write_run(tmp_path, ones=200, trim_code=-31)
    bitstream.main(["bitstream", str(tmp_path)])
    result = figures(capsys)
    assert result["mean_error_fs"] == pytest.approx(abs(144 / 256 - (0.3 + 31 / 120)))


@pytest.mark.parametrize("counted", [255, 257])
def test_loop_needs_256_counted_cycles(tmp_path, counted):
    write_run(tmp_path, ones=100, counted=counted)
    with pytest.raises(records.RecordError):
        bitstream.main(["bitstream", str(tmp_path)])


def test_loop_needs_a_record_to_the_last_counted_cycle(tmp_path):
    write_run(tmp_path, ones=100)
    lines = (tmp_path / "nets.txt").read_text().splitlines()
    (tmp_path / "nets.txt").write_text("\n".join(lines[:-20]) + "\n")
    with pytest.raises(records.RecordError):
        bitstream.main(["bitstream", str(tmp_path)])


def test_loop_refuses_garbled_nets(tmp_path):
    write_run(tmp_path, ones=100)
    text = (tmp_path / "nets.txt").read_text().replace(" ", " x", 1)
    (tmp_path / "nets.txt").write_text(text)
    with pytest.raises(records.RecordError):
        bitstream.main(["bitstream", str(tmp_path)])


@pytest.mark.parametrize("settings", ["input_fs 0.3\nvdd 1.8\nfirst 16\ncounted 256\n",
                                      "input_fs 0.3\ntrim_code 0\nvdd 1.8\nfirst 15.5\ncounted 256\n"])
def test_loop_refuses_missing_or_broken_settings(tmp_path, settings):
    write_run(tmp_path, ones=100)
    (tmp_path / "loop.txt").write_text(settings)
    with pytest.raises(records.RecordError):
        bitstream.main(["bitstream", str(tmp_path)])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(records.RecordError):
        bitstream.main(["bitstream", str(tmp_path / "absent")])


def test_loop_refuses_time_columns_that_differ(tmp_path):
    write_run(tmp_path, ones=100)
    lines = (tmp_path / "nets.txt").read_text().splitlines()
    fields = lines[10].split()
    fields[4] = repr(float(fields[4]) + 1e-9)
    lines[10] = " ".join(fields)
    (tmp_path / "nets.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(records.RecordError):
        loop.main(["loop", str(tmp_path)])


def test_loop_refuses_time_that_goes_back(tmp_path):
    write_run(tmp_path, ones=100)
    lines = (tmp_path / "nets.txt").read_text().splitlines()
    lines[9], lines[10] = lines[10], lines[9]
    (tmp_path / "nets.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(records.RecordError):
        loop.main(["loop", str(tmp_path)])


# settling of int1 in the loop

def settling_nets(peaks, first=32, **wave):
    time, _, x1p, x1n, sum_p, sum_n = loop_wave([1] * (first + len(peaks)), peaks=[0.0] * first + peaks, **wave)
    return time, sum_p, sum_n, x1p, x1n


def test_settling_of_a_known_wave():
    peaks = [0.3, -0.5, 0.4, 0.2, -0.45]
    nets = settling_nets(peaks, ph1_spike=0.9)
    result = settling.figures(*nets, list(range(32, 37)))
    assert result["sum_excursion_max_v"] == pytest.approx(0.5)
    assert result["sum_excursion_median_v"] == pytest.approx(0.4)
    assert result["sum_end_ph2_mv"] == pytest.approx(0.1)
    assert result["sum_end_ph1_mv"] == pytest.approx(0.02)
    assert result["sum_low_v"] == pytest.approx(0.2 - 0.45)
    assert result["sum_high_v"] == pytest.approx(0.2 + 0.45)
    assert result["x1_node_high_v"] == pytest.approx(0.8 + (0.01 * 36 + 0.005) / 2)


def test_settling_picks_the_worst_cycle_in_either_order():
    for peaks in ([0.1, 0.2, 0.6], [0.6, 0.2, 0.1]):
        result = settling.figures(*settling_nets(peaks), [32, 33, 34])
        assert result["sum_excursion_max_v"] == pytest.approx(0.6)
        assert result["sum_excursion_median_v"] == pytest.approx(0.2)


def test_settling_reads_ph2_and_ph1_apart():
    result = settling.figures(*settling_nets([0.3] * 3, end_ph2=3e-4, end_ph1=1e-5), [32, 33, 34])
    assert result["sum_end_ph2_mv"] == pytest.approx(0.3)
    assert result["sum_end_ph1_mv"] == pytest.approx(0.01)


def test_settling_counts_only_the_counted_cycles(tmp_path, capsys):
    peaks = [0.3] * 272
    peaks[10] = 0.9
    peaks[100] = 0.7
    write_run(tmp_path, ones=166, peaks=peaks)
    assert settling.main(["settling", str(tmp_path)]) == 0
    assert figures(capsys)["sum_excursion_max_v"] == pytest.approx(0.7)


# whole-modulator post: bitstream mean, then settling

def test_loop_post_prints_both_sets_of_figures(tmp_path, capsys):
    peaks = [0.3] * 272
    peaks[116] = 0.7
    write_run(tmp_path, ones=166, peaks=peaks, end_ph2=-2.5e-4)
    assert loop.main(["loop", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["mean"] == pytest.approx(76 / 256)
    assert result["mean_error_fs"] == pytest.approx(0.3 - 76 / 256)
    assert result["sum_excursion_max_v"] == pytest.approx(0.7)
    assert result["sum_excursion_median_v"] == pytest.approx(0.3)
    assert result["sum_end_ph2_mv"] == pytest.approx(0.25)


def test_loop_post_needs_the_nets(tmp_path):
    write_run(tmp_path, ones=166)
    (tmp_path / "nets.txt").unlink()
    with pytest.raises(records.RecordError):
        loop.main(["loop", str(tmp_path)])


# the model's start in loop_dc

class Expander:
    """characterise.Runner's deck expansion with no netlist."""
    cells = set()
    expand = characterise.Runner.expand


def test_loop_dc_reads_the_decks_settings():
    settings = loop_dc.deck_settings(Expander())
    assert settings["input_fs"] == 0.3
    assert settings["trim_code"] == 0
    assert settings["counted"] == bitstream.COUNTED
    assert 0 < settings["first"] < 32
    assert settings["x2_start_v"] < 0


def ideal_bits(input_fs, x1, x2, count):
    """Bits of the architecture's difference equations, bit k the decision on x2 after k
    integrations, y = -1 before the first."""
    bits = []
    for _ in range(count):
        y = 1 if x2 > 0 else -1
        bits.append(y)
        x1, x2 = x1 + (input_fs - y) / 6, x2 + x1 / 2 - y / 6
    return bits


def test_loop_dc_starts_the_model_where_the_deck_starts(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is needed to run the model"
    vvp = simulate.compile_model(tmp_path)
    settings = {"input_fs": 0.3, "trim_code": 0, "first": 16, "counted": 64, "x1_start_v": 0.12, "x2_start_v": -0.06}
    bits = loop_dc.model_bits(vvp, ROOT / "model/ideal.params", tmp_path, settings)
    expected = ideal_bits(0.3, 0.1, -0.05, 80)
    assert bits.tolist() == expected[16:]
    assert bits.tolist() != ideal_bits(0.3, 0.0, -0.05, 80)[16:]


def test_loop_dc_refuses_an_x2_start_above_zero(tmp_path):
    settings = {"input_fs": 0.3, "trim_code": 0, "first": 16, "counted": 64, "x1_start_v": 0.0, "x2_start_v": 0.06}
    with pytest.raises(characterise.Failure):
        loop_dc.model_bits(tmp_path / "absent.vvp", ROOT / "model/ideal.params", tmp_path, settings)


def test_ideal_bits_hold_the_input():
    assert bitstream.record_mean(ideal_bits(0.3, 0.0, -0.05, 2 ** 12)) == pytest.approx(0.3, abs=1e-3)
