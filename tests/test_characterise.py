import numpy as np
import pytest

from model import characterise


def write_netlist(tmp_path, monkeypatch, cells):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\nr1 a b 1k\n.ends {cell}\n" for cell in cells))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def test_the_configuration_draws_int1():
    assert "int1" in characterise.drawn_cells()


def test_runner_refuses_a_netlist_without_a_drawn_cell(tmp_path, monkeypatch):
    write_netlist(tmp_path, monkeypatch, ["bias", "ota1"])
    with pytest.raises(characterise.Failure, match="int1"):
        characterise.Runner(tmp_path)


def test_runner_takes_a_netlist_with_every_drawn_cell(tmp_path, monkeypatch):
    write_netlist(tmp_path, monkeypatch, ["int1", "bias"])
    assert "int1" in characterise.Runner(tmp_path).cells


def test_drawn_cells_of_a_missing_or_garbled_configuration(tmp_path):
    with pytest.raises(characterise.Failure):
        characterise.drawn_cells(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[cell]\nname = ")
    with pytest.raises(characterise.Failure):
        characterise.drawn_cells(garbled)


def test_tail_time_constant_of_a_known_closing():
    moment = np.arange(0, 90e-9, 1e-9)
    record = {"step": -0.4, "moment": moment, "remaining": 0.2 * np.exp(-moment / 7e-9)}
    assert characterise.tail_tau(record) == pytest.approx(7e-9, rel=1e-6)
    flat = dict(record, remaining=np.full(moment.size, 0.05))
    with pytest.raises(characterise.Failure):
        characterise.tail_tau(flat)


MOMENT = np.arange(0, 90e-9, 1e-9)


def slewing_record(step):
    """A step still slewing at 9 V/us when ph2 ends, 90 mV short."""
    return {"step": step, "moment": MOMENT, "remaining": 0.9 - 9e6 * MOMENT}


def closing_record(step):
    return {"step": step, "moment": MOMENT, "remaining": 0.2 * np.exp(-MOMENT / 7e-9)}


def test_a_step_still_slewing_leaves_tau_to_the_others():
    slewing = slewing_record(+0.38)
    closing = closing_record(+0.26)
    assert characterise.tails([slewing, closing], "int1", "rise") == [pytest.approx(7e-9, rel=1e-6)]


def test_no_step_reaching_its_tail_is_refused():
    slewing = slewing_record(+0.38)
    with pytest.raises(characterise.Failure, match="no rise step reaches its tail"):
        characterise.tails([slewing, slewing], "int1", "rise")


def test_a_step_whose_tail_does_not_close_is_still_refused():
    rising = {"step": +0.26, "moment": MOMENT, "remaining": 0.5e-3 * np.exp(MOMENT / 30e-9)}
    with pytest.raises(characterise.Failure, match="does not close"):
        characterise.tails([rising, closing_record(+0.38)], "int1", "rise")
