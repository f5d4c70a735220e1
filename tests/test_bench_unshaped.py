import pytest

from benches import unshaped
from rimtank import spice
from test_bench_phasenoise import NETLIST

TAIL_CAP = "XC1 tail vss sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 mf=1 m=1"


def test_copy_loses_only_the_tail_capacitor_of_the_vco():
    text = unshaped.unshaped_netlist(NETLIST)
    before = spice.subcircuit(NETLIST, "vco")[1]
    after = spice.subcircuit(text, "vco")[1]
    assert [line for line in before if line not in after] == [TAIL_CAP]
    assert len(after) == len(before) - 1
    # the divider's own tail capacitor bears the same name and stays
    assert spice.subcircuit(text, "div2")[1] == spice.subcircuit(NETLIST, "div2")[1]
    assert len(text.splitlines()) == len(NETLIST.splitlines()) - 1


def test_copy_drops_the_continuations_of_the_tail_capacitor():
    split = NETLIST.replace(TAIL_CAP, "XC1 tail vss sky130_fd_pr__cap_mim_m3_1\n+ w=38.6 l=38.6\n+ mf=1 m=1")
    text = unshaped.unshaped_netlist(split)
    assert "+ w=38.6 l=38.6" not in text and "+ mf=1 m=1" not in text
    assert "+ vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=13 m=13" in text
    assert spice.subcircuit(text, "vco")[1] == spice.subcircuit(unshaped.unshaped_netlist(NETLIST), "vco")[1]


def test_copy_of_a_vco_without_a_tail_capacitor_fails():
    with pytest.raises(spice.SimulationError, match="one MIM"):
        unshaped.unshaped_netlist(NETLIST.replace(TAIL_CAP + "\n", ""))


def test_written_copy_is_named_in_the_settings(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    env = unshaped.write_netlist({"netlist": str(netlist), "corner": "tt"}, tmp_path / "run")
    assert env["corner"] == "tt"
    assert env["netlist"] == str((tmp_path / "run" / unshaped.NETLIST).resolve())
    assert TAIL_CAP not in (tmp_path / "run" / unshaped.NETLIST).read_text()
    assert netlist.read_text() == NETLIST


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        unshaped.write_netlist({"netlist": str(tmp_path / "missing.spice")}, tmp_path / "run")


def test_figures_take_the_suffix():
    assert unshaped.suffixed({"lock_us": 50.0, "pm_deg": 66.0}) == {"lock_us_unshaped": 50.0, "pm_deg_unshaped": 66.0}


def test_loop_figures_that_the_model_holds_are_renamed():
    listed = [("residual_ps", 4.5, "schematic"), ("band", 4, "model"), ("ptrim", 16, "model")]
    renamed = unshaped.loop_names(listed, {"band", "ptrim", "lock_us"})
    assert renamed == [("residual_ps", 4.5, "schematic"), ("loop_band", 4, "model"), ("loop_ptrim", 16, "model")]
    assert unshaped.loop_names(listed, set()) == listed


def test_fit_figures_are_the_fits_by_name():
    fits = {name: float(index) for index, name in enumerate(unshaped.FIT_NAMES)}
    fits["table"] = {}
    figures = unshaped.fit_figures(fits)
    assert figures == {f"fit_{name}": float(index) for index, name in enumerate(unshaped.FIT_NAMES)}
    with pytest.raises(KeyError):
        unshaped.fit_figures({name: 1.0 for name in unshaped.FIT_NAMES if name != "kvp"})