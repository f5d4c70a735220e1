import copy
from pathlib import Path
import re

import numpy as np
import pytest

from benches import model
from rimtank import spice
from rimtank.measure import MeasurementError

NETLIST = """\
* lpf
.subckt lpf vtp vti vb preset vdd vss
XR1 vtp vp0 vss sky130_fd_pr__res_high_po W=1.41 L=14.45 mult=1 m=1
XC3 vtp vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=3 m=3
XC1 vti vss sky130_fd_pr__cap_mim_m3_1
+ W=25 L=25 MF=18 m=18
XM1 vti preset vi0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
.ends lpf
"""


def fits(**changes):
    values = copy.deepcopy(model.NOMINAL)
    values.update(changes)
    return values


# oscillator tables

def test_interpolation_joins_the_points_and_extends_the_ends():
    grid, values = (0.0, 1.0, 2.0), (0.0, 10.0, 30.0)
    assert model.interpolate(0.5, grid, values) == pytest.approx(5.0)
    assert model.interpolate(1.5, grid, values) == pytest.approx(20.0)
    assert model.interpolate(-1.0, grid, values) == pytest.approx(-10.0)
    assert model.interpolate(3.0, grid, values) == pytest.approx(50.0)


def test_nominal_oscillator_meets_its_own_equation():
    nominal = fits()
    assert model.frequency(nominal, 4, 0.85, 0.85) == pytest.approx(2.5e9 + 20.5e6)
    assert model.frequency(nominal, 3, 0.95, 0.85) == pytest.approx(2.5e9 - 20.5e6 + 15e6)
    assert model.frequency(nominal, 4, 0.85, 0.95) == pytest.approx(2.5205e9 + 24e6 * (2.5205 / 2.5) ** 3)


def test_vti_for_target_inside_and_outside_the_table():
    nominal = fits()
    assert model.vti_for(nominal, 4) == pytest.approx(0.85 - 20.5 / 150, abs=1e-9)
    assert model.vti_for(nominal, 0) == pytest.approx(0.85 + 143.5 / 150, abs=1e-9)


def test_a_band_that_falls_with_vti_fails():
    table = dict(model.NOMINAL["table"])
    table[2] = list(reversed(table[2]))
    with pytest.raises(MeasurementError):
        model.vti_for(fits(table=table), 2)


# rest of the model

def test_rest_vti_with_vtp_at_the_table_centre():
    assert model.rest_vti(fits(), 4) == pytest.approx(0.85 - 20.5 / 150, abs=1e-6)
    assert model.rest_vti(fits(), 3) == pytest.approx(0.85 + 20.5 / 150, abs=1e-6)


@pytest.mark.parametrize("vp0", [0.9, 0.8])
def test_rest_vti_allows_for_vtp_off_the_table_centre(vp0):
    shifted = fits(vp0=vp0)
    vti = model.rest_vti(shifted, 4)
    assert model.frequency(shifted, 4, vti, vp0) == pytest.approx(2.5e9, abs=1.0)
    # 240 MHz/V on vtp against 150 MHz/V on vti, scaled from 2.5 GHz as f cubed
    assert vti - model.vti_for(shifted, 4) == pytest.approx(-(vp0 - 0.85) * 240 / 150, rel=0.02)


def first_model_run(monkeypatch, call):
    """The parameters of the first model run that call makes, which is stopped there."""
    runs = []

    def capture(fits, run, workdir, name):
        runs.append(run)
        raise spice.SimulationError("stop")

    monkeypatch.setattr(model, "run_model", capture)
    with pytest.raises(spice.SimulationError):
        call()
    return runs


def test_phase_step_starts_at_rest(monkeypatch, tmp_path):
    runs = first_model_run(monkeypatch, lambda: model.phase_step({}, fits(vp0=0.9), {"band": 4, "ptrim": 18, "vti": 0.5},
                                                                 tmp_path, cycles=220))
    assert runs[0]["vti_start"] == pytest.approx(model.rest_vti(fits(vp0=0.9), 4))
    assert runs[0]["ptrim"] == 18 and runs[0]["band"] == 4
    assert runs[0]["stop_time"] == pytest.approx(model.ENABLE_TIME + 220 * model.REF_PERIOD)


@pytest.mark.parametrize("vti, offset", [(0.6, 9e-12), (1.1, 22e-12)])
def test_loop_start_takes_the_pfd_offset_at_the_final_vti(monkeypatch, tmp_path, vti, offset):
    started = {"band": 4, "ptrim": 18, "lock_us": 53.0, "vti": vti}
    monkeypatch.setattr(model, "cold_start", lambda given, workdir: dict(started))
    # the proportional pump gives 1 fC a cycle per ps of fb delay at the lock code
    monkeypatch.setattr(model, "prop_charge", lambda workdir, delay, vdd: delay * 1e-3 * vdd / 1.8)
    given = fits(static_offsets={0.35: 4e-12, 0.85: 14e-12, 1.35: 30e-12})
    chosen, loop_fits = model.loop_start(given, tmp_path)
    shift = 3.6e3 * offset * 1e-3 / model.REF_PERIOD * 18 / 16
    assert chosen == dict(started, vti=pytest.approx(vti), vtp_shift=pytest.approx(shift))
    assert loop_fits["pfd_offset"] == pytest.approx(offset, abs=1e-18)
    assert given["pfd_offset"] == 0.0


def test_loop_start_without_static_offsets_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "cold_start", lambda given, workdir: {"band": 4, "ptrim": 18, "vti": 0.9})
    with pytest.raises(MeasurementError):
        model.loop_start(fits(), tmp_path)


def test_loop_start_without_a_final_vti_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "cold_start", lambda given, workdir: {"band": 4, "ptrim": 18})
    with pytest.raises(MeasurementError):
        model.loop_start(fits(static_offsets={0.35: 4e-12, 1.35: 30e-12}), tmp_path)


# lock time from the phase record

def test_phase_error_from_the_divided_phase():
    time = np.array([0.0, 6.4e-9, 12.8e-9])
    behind = np.array([0.0, 1.0, 2.0]) - 500e-12 * model.F_REF
    assert model.phase_error_record(time, behind) == pytest.approx([500e-12] * 3)
    ahead = np.array([0.0, 1.0, 2.0]) + 100e-12 * model.F_REF
    assert model.phase_error_record(time, ahead) == pytest.approx([-100e-12] * 3)
    # a whole cycle slipped reads as no error
    assert model.phase_error_record(time, behind + 1) == pytest.approx([500e-12] * 3)


def test_lock_time_is_the_start_of_the_last_stretch_inside():
    time = np.arange(0, 10e-6, 10e-9)
    errors = np.where(time < 3e-6, 1e-9, 5e-12)
    errors[400] = -30e-12
    assert model.lock_time(time, errors) == pytest.approx(4.01e-6)


def test_lock_time_fails_when_the_last_stretch_is_short():
    time = np.arange(0, 10e-6, 10e-9)
    errors = np.where(time < 9e-6, 1e-9, 5e-12)
    with pytest.raises(MeasurementError):
        model.lock_time(time, errors)
    with pytest.raises(MeasurementError):
        model.lock_time(time, np.full(time.size, 1e-9))


def test_lock_time_fails_on_garbled_input():
    with pytest.raises(MeasurementError):
        model.lock_time([0.0], [0.0])
    with pytest.raises(MeasurementError):
        model.lock_time([0.0, 1e-6, 2e-6], [0.0, float("nan"), 0.0])


# pump and oscillator figures

def test_pump_figures_average_both_directions():
    gains = {("prop", 0.85, 20e-12): (1.2, 250e-6), ("prop", 0.85, -20e-12): (1.0, 230e-6),
             ("int", 0.85, 20e-12): (0.9, 70e-6), ("int", 0.85, -20e-12): (1.1, 90e-6),
             ("int", 0.35, 20e-12): (5.0, 1e-6)}
    figures = model.pump_figures(gains)
    assert figures["prop"] == pytest.approx((1.1, 240e-6))
    assert figures["int"] == pytest.approx((1.0, 80e-6))


def test_pump_figures_fail_without_a_direction():
    with pytest.raises(MeasurementError):
        model.pump_figures({("prop", 0.85, 20e-12): (1.0, 1e-4), ("int", 0.85, 20e-12): (1.0, 1e-4),
                            ("int", 0.85, -20e-12): (1.0, 1e-4)})


def test_vtp_table_from_the_point_at_vp0():
    table = model.vtp_table([0.55, 0.7, 0.85, 1.0, 1.15], [2.40e9, 2.44e9, 2.47e9, 2.49e9, 2.50e9])
    assert table["vtp_frequency"] == pytest.approx(2.47e9)
    assert table["vtp_offsets"] == pytest.approx((-70e6, -30e6, 0.0, 20e6, 30e6))
    assert table["vtp_grid"][2] == pytest.approx(0.85)


def test_vtp_table_fails_when_frequency_falls_or_points_are_missing():
    with pytest.raises(MeasurementError):
        model.vtp_table([0.55, 0.7, 0.85, 1.0, 1.15], [2.50e9, 2.49e9, 2.47e9, 2.44e9, 2.40e9])
    with pytest.raises(MeasurementError):
        model.vtp_table([0.7, 0.85, 1.0], [2.44e9, 2.47e9, 2.49e9])


# loop filter devices and the parameter file

def test_filter_devices_come_from_lpf():
    lines = model.filter_devices(NETLIST)
    assert [line.split()[0] for line in lines] == ["XR1", "XC3", "XC1"]
    assert lines[2].endswith("W=25 L=25 MF=18 m=18")


@pytest.mark.parametrize("log, values", [("c3 = -3.1e-12\nc1 = 2.4e-11\n", {"c3": 3.1e-12, "c1": 2.4e-11}),
                                         ("c3 = 3.1e-12\n", None)])
def test_filter_values_from_the_plain_deck(monkeypatch, tmp_path, log, values):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    decks = []
    monkeypatch.setattr(spice, "run_file", lambda deck, workdir, name=None: decks.append(deck) or log)
    env = {"header": "header.spice", "netlist": str(netlist)}
    if values is None:
        with pytest.raises(MeasurementError, match="no capacitance"):
            model.filter_values(env, tmp_path)
    else:
        assert model.filter_values(env, tmp_path) == pytest.approx(values)
    assert decks == [model.FILTER_DECK]
    setup = (tmp_path / "model_filter_setup.spice").read_text().splitlines()
    assert setup[0] == ".include header.spice" and [line.split()[0] for line in setup[1:]] == ["XR1", "XC3", "XC1"]


def test_filter_devices_fail_without_lpf_or_a_device():
    with pytest.raises(spice.SimulationError):
        model.filter_devices(NETLIST.replace("lpf", "other"))
    with pytest.raises(spice.SimulationError):
        model.filter_devices(NETLIST.replace("XC3", "XC9"))


def test_parameter_file_holds_the_fit_and_the_run():
    text = model.parameter_file(fits(), {"band": 3, "ptrim": 12, "waveforms": True})
    assert ".param band=3" in text
    assert ".param ptrim=12" in text
    assert "set waveforms" in text
    assert "+ f3_2=2.4795e+09" in text
    assert "held.spice" in text


def test_parameter_file_carries_the_pfd_offset():
    assert ".param pfd_offset=1.5e-11" in model.parameter_file(fits(pfd_offset=15e-12), {})
    with pytest.raises(KeyError):
        model.parameter_file({key: value for key, value in fits().items() if key != "pfd_offset"}, {})


def test_pfd_offset_between_and_beyond_the_levels():
    # levels given out of order, as the pump bench reads them: middle, then the window's ends
    offsets = {0.85: 14e-12, 0.35: 4e-12, 1.35: 30e-12}
    assert model.pfd_offset(offsets, 0.6) == pytest.approx(9e-12, abs=1e-18)
    assert model.pfd_offset(offsets, 1.1) == pytest.approx(22e-12, abs=1e-18)
    assert model.pfd_offset(offsets, 0.2) == pytest.approx(4e-12, abs=1e-18)
    assert model.pfd_offset(offsets, 1.5) == pytest.approx(30e-12, abs=1e-18)


@pytest.mark.parametrize("offsets, vti", [({0.85: 14e-12}, 0.85), ({0.35: 4e-12, 0.85: float("nan")}, 0.6),
                                          ({0.35: 4e-12, 0.85: 14e-12}, float("nan"))])
def test_pfd_offset_refuses_short_or_garbled_input(offsets, vti):
    with pytest.raises(MeasurementError):
        model.pfd_offset(offsets, vti)


def test_parameter_file_refuses_an_unknown_parameter():
    with pytest.raises(ValueError):
        model.parameter_file(fits(), {"bnad": 3})
    with pytest.raises(ValueError):
        model.parameter_file(fits(), {"logic": True})


def test_nominal_deck_parameters_match_the_nominal_set():
    text = (model.ROOT / "model" / "nominal.spice").read_text()
    for name in ("iu_p", "ii", "vp0", "vi0"):
        value = float(text.split(f" {name}=")[1].split()[0].rstrip("u")) * (1e-6 if name in ("iu_p", "ii") else 1)
        assert value == pytest.approx(model.NOMINAL[name])


# varactor gate networks

def vco_fixture(lines):
    return "\n".join(["**.subckt vco outp outn vti vtp vb_high vb_low vb", *lines, "**.ends", ""])


SPLIT_VCO = vco_fixture([
    "XC1 outp gmp sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=1 m=1",
    "XC2 gmp vti vss sky130_fd_pr__cap_var_lvt W=2 L=0.18 VM=6 m=6",
    "XR1 vb_high gmp vss sky130_fd_pr__res_xhigh_po W=0.35 L=138 mult=1 m=1",
    "XC3 outn gmn sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=1 m=1",
    "XC4 gmn vti vss sky130_fd_pr__cap_var_lvt W=2 L=0.18 VM=6 m=6",
    "XR2 gmn vb_high vss sky130_fd_pr__res_xhigh_po W=0.35 L=138 mult=1 m=1",
    "XC5 gmp_low outp sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=1 m=1",
    "XC6 gmp_low vti vss sky130_fd_pr__cap_var_lvt W=2 L=0.18 VM=5 m=5",
    "XR3 vb_low gmp_low vss sky130_fd_pr__res_xhigh_po W=0.35 L=138 mult=1 m=1",
    "XC7 outn gmn_low sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=1 m=1",
    "XC8 gmn_low vti vss sky130_fd_pr__cap_var_lvt W=2 L=0.18 VM=5 m=5",
    "XR4 gmn_low vb_low vss sky130_fd_pr__res_xhigh_po W=0.35 L=138 mult=1 m=1",
    "XC9 outp gpp sky130_fd_pr__cap_mim_m3_1 W=46 L=46 MF=1 m=1",
    "XC10 gpp vtp vss sky130_fd_pr__cap_var_lvt W=2 L=0.18 VM=13 m=13",
    "XR5 vb gpp vss sky130_fd_pr__res_xhigh_po W=0.35 L=138 mult=1 m=1",
    "XC11 outn gpn sky130_fd_pr__cap_mim_m3_1 W=46 L=46 MF=1 m=1",
    "XC12 gpn vtp vss sky130_fd_pr__cap_var_lvt W=2 L=0.18 VM=13 m=13",
    "XR6 gpn vb vss sky130_fd_pr__res_xhigh_po W=0.35 L=138 mult=1 m=1",
])


def test_gate_network_with_two_bias_nodes_and_either_resistor_order():
    network = model.gate_network(SPLIT_VCO)
    assert {gate: (entry["port"], entry["tank"], entry["bias"]) for gate, entry in network.items()} == {
        "gmp": ("vti", "outp", "vb_high"), "gmn": ("vti", "outn", "vb_high"),
        "gmp_low": ("vti", "outp", "vb_low"), "gmn_low": ("vti", "outn", "vb_low"),
        "gpp": ("vtp", "outp", "vb"), "gpn": ("vtp", "outn", "vb")}


def test_gate_setup_holds_the_networks_devices_for_the_plain_deck():
    network = model.gate_network(SPLIT_VCO)
    setup = model.gate_setup("header.spice", network, model.GATE_DECK.read_text()).splitlines()
    assert setup[0] == ".include header.spice"
    assert "XR2 gmn vb_high vss sky130_fd_pr__res_xhigh_po W=0.35 L=138 mult=1 m=1" in setup
    assert len(setup) == 13 and not any("cap_var" in line for line in setup)


def test_plain_gate_deck_measures_every_gate_of_the_fixture():
    deck = model.GATE_DECK.read_text()
    printed = set(re.findall(r"^let ([gc]_\w+) =", deck, re.M))
    assert printed == {f"{kind}_{gate}" for kind in "gc" for gate in model.gate_network(SPLIT_VCO)}


@pytest.mark.parametrize("node", ["vb_mid", "vdd"])
def test_gate_setup_refuses_a_node_that_the_deck_leaves_floating(node):
    network = model.gate_network(SPLIT_VCO.replace("XR3 vb_low gmp_low vss", f"XR3 {node} gmp_low vss"))
    with pytest.raises(MeasurementError, match=node):
        model.gate_setup("header.spice", network, model.GATE_DECK.read_text())


def figure_values(value=1e-6):
    return {f"{kind}_{gate}": value for kind in "gc" for gate in ("gmn", "gmn_low", "gmp", "gmp_low", "gpn", "gpp")}


def test_gate_figures_sum_each_port():
    network = model.gate_network(SPLIT_VCO)
    values = {"g_gmn": 1e-6, "g_gmn_low": 2e-6, "g_gmp": 3e-6, "g_gmp_low": 4e-6, "g_gpn": -5e-6, "g_gpp": 6e-6,
              "c_gmn": 1e-12, "c_gmn_low": 2e-12, "c_gmp": 3e-12, "c_gmp_low": 4e-12, "c_gpn": 5e-12, "c_gpp": -6e-12}
    figures = model.gate_figures(network, values)
    assert figures["vti"] == {"conductance": pytest.approx(10e-6), "coupling": pytest.approx(10e-12)}
    assert figures["vtp"] == {"conductance": pytest.approx(11e-6), "coupling": pytest.approx(11e-12)}


@pytest.mark.parametrize("missing", ["g_gmp_low", "c_gpp"])
def test_gate_figures_refuse_a_missing_figure(missing):
    network = model.gate_network(SPLIT_VCO)
    values = figure_values()
    del values[missing]
    with pytest.raises(MeasurementError, match="no figure"):
        model.gate_figures(network, values)


def test_gate_figures_refuse_a_gate_that_the_oscillator_lacks():
    network = model.gate_network(SPLIT_VCO)
    with pytest.raises(MeasurementError, match="lacks: gmq"):
        model.gate_figures(network, figure_values() | {"g_gmq": 1e-6, "c_gmq": 1e-12})


def test_gate_figures_refuse_zero_conductance():
    network = model.gate_network(SPLIT_VCO)
    values = figure_values()
    values["g_gmp"] = 0.0
    with pytest.raises(MeasurementError, match="above zero"):
        model.gate_figures(network, values)


@pytest.mark.parametrize("dropped, message", [(("XR5 ",), "0 resistors"), (("XC10 ", "XC12 "), "no varactor gate on vtp"),
                                              (("XC11 ",), "0 MIM")])
def test_gate_network_refuses_a_missing_device_or_port(dropped, message):
    text = "\n".join(line for line in SPLIT_VCO.splitlines() if not line.startswith(dropped))
    with pytest.raises(MeasurementError, match=message):
        model.gate_network(text)


def test_gate_network_refuses_a_varactor_on_another_port():
    with pytest.raises(MeasurementError, match="not on vti or vtp"):
        model.gate_network(SPLIT_VCO.replace("gpp vtp vss", "gpp vb vss"))


def test_varactor_parameters_take_the_coupling_out_of_the_load():
    values = model.varactor_parameters(fits(cvti=1.5e-12, cvtp=0.9e-12))
    # 1.5 pF in series with 5.5 pF of coupling leaves 2.0625 pF of varactor
    assert values["cv_vti"] == pytest.approx(2.0625e-12)
    assert values["cv_vtp"] == pytest.approx(1 / (1 / 0.9e-12 - 1 / 8.5e-12))
    assert values["gb_vti"] == pytest.approx(2 / 1.02e6) and values["cc_vtp"] == pytest.approx(8.5e-12)
    with pytest.raises(MeasurementError):
        model.varactor_parameters(fits(cvti=6e-12))


def test_cold_start_takes_the_lock_time_with_an_ideal_pfd(monkeypatch, tmp_path):
    runs = first_model_run(monkeypatch, lambda: model.cold_start(fits(pfd_offset=24e-12), tmp_path))
    assert runs[0]["pfd_offset"] == 0.0 and runs[0]["logic"]


BYPASS = [
    "XR7 bypass_high gmp vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1",
    "XR8 gmn bypass_high vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1",
    "XM1 bypass_high presetb vb_high vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1",
]


def bypassed_vco(extra=(), first=True):
    lines = SPLIT_VCO.splitlines()
    added = BYPASS + list(extra)
    return "\n".join(lines[:1] + added + lines[1:] if first else lines[:-2] + added + lines[-2:])


@pytest.mark.parametrize("first", [True, False])
def test_gate_network_leaves_the_preset_bypass_out(first):
    network = model.gate_network(bypassed_vco(first=first))
    assert (network["gmp"]["bias"], network["gmn"]["bias"]) == ("vb_high", "vb_high")
    assert network["gmp"]["resistor"].startswith("XR1 ") and network["gmn"]["resistor"].startswith("XR2 ")


def test_preset_paths_are_switch_nodes_between_gates_alone():
    ports, lines = spice.subcircuit(bypassed_vco(), "vco")
    assert model.preset_paths(lines, ports) == {"bypass_high"}


@pytest.mark.parametrize("extra", [["XC20 bypass_high vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1"],
                                   ["XR9 bypass_high vb vss sky130_fd_pr__res_xhigh_po W=0.35 L=27 mult=1 m=1"]])
def test_a_bypass_node_that_carries_more_is_a_second_bias_node(extra):
    with pytest.raises(MeasurementError, match="2 resistors"):
        model.gate_network(bypassed_vco(extra))


def test_a_bypass_without_its_switch_is_a_second_bias_node():
    text = "\n".join(line for line in bypassed_vco().splitlines() if not line.startswith("XM1 "))
    with pytest.raises(MeasurementError, match="2 resistors"):
        model.gate_network(text)


# jitter figures

PUSHING = {0.0: -13.7e6, 1e6: -380e6, 156.25e6: -300e6}


def test_supply_jitter_is_printed_beside_the_clean_budget():
    figures = model.jitter_figures(525e-15, {"oscillator": 150e-15}, 1.4e-12, PUSHING)
    assert figures["jitter_ps"] == pytest.approx(0.525)
    assert figures["jitter_oscillator_fs"] == pytest.approx(150.0)
    assert figures["jitter_supply_fs"] == pytest.approx(1400.0)
    assert figures["pushing_1mhz_mhz_per_v"] == pytest.approx(-380.0)
    assert "jitter_supply_fs" not in model.jitter_figures(525e-15, {"oscillator": 150e-15})


def test_a_clean_budget_source_named_supply_is_refused():
    with pytest.raises(MeasurementError):
        model.jitter_figures(525e-15, {"supply": 1e-15}, 1.4e-12, PUSHING)


def test_supply_jitter_runs_the_pushing_in_its_own_folder(monkeypatch, tmp_path):
    folders = []
    monkeypatch.setattr(model.vco, "supply_pushing", lambda env: folders.append(env["dir"]) or PUSHING)
    monkeypatch.setattr(model.vco, "gate_corner_hz", lambda env: folders.append(env["dir"]) or 35e3)
    loop = model.loop_equations(fits(), 16, 4, 0.85)
    total, pushing = model.supply_jitter({"dir": "run"}, tmp_path / "supply", loop)
    assert folders == [str(tmp_path / "supply")] * 2
    assert pushing == PUSHING
    # a few hundred MHz/V through a 4 MHz loop gives about a picosecond for 100 nV/rtHz
    assert 0.3e-12 < total < 3e-12


# oscillator tables

def table_results(env, points, name, frequency):
    return [{"frequency": frequency(point.band, point.vti, point.vtp_step), "vtp": 0.85 + point.vtp_step}
            for point in points]


@pytest.mark.parametrize("shift, whole, nearest", [(-10e6, [3, 4], 4), (10e6, [3, 4], 3), (-130e6, [6, 7], 7),
                                                  (130e6, [0, 1], 0), (-200e6, [7], 7), (200e6, [0], 0)])
def test_only_the_bands_that_bracket_the_target_at_mid_window_run_whole(monkeypatch, tmp_path, shift, whole, nearest):
    # bands 41 MHz apart about 2.5 GHz and shift, 150 MHz/V bent by a square term
    def frequency(band, vti, step):
        return 2.5e9 + shift + 41e6 * (band - 3.5) + 150e6 * (vti - 0.85) + 40e6 * (vti - 0.85) ** 2 + 240e6 * step

    calls = []

    def simulate(env, points, name, time_step=None):
        assert time_step == model.TABLE_STEP
        calls.append((name, [(point.band, point.vti) for point in points]))
        return table_results(env, points, name, frequency)

    monkeypatch.setattr(model.vco, "simulate", simulate)
    table, bands_run_whole, vtp = model.oscillator_tables({"dir": str(tmp_path)}, tmp_path, list(model.BANDS))
    assert bands_run_whole == whole
    assert calls[0] == ("model_middle", [(band, 0.85) for band in model.BANDS])
    assert sorted(calls[1][1]) == sorted((band, vti) for band in whole for vti in model.VTI_GRID if vti != 0.85)
    assert calls[2][0] == "model_vtp" and {band for band, _ in calls[2][1]} == {nearest}
    for band in model.BANDS:
        assert table[band][2] == pytest.approx(frequency(band, 0.85, 0.0))
        # every band keeps the bend of the bands run whole, through its own mid-window point
        assert table[band] == pytest.approx([frequency(band, vti, 0.0) for vti in model.VTI_GRID], rel=1e-12)
    assert vtp["vtp_offsets"] == pytest.approx([240e6 * offset for offset in model.VTP_OFFSETS])


def test_a_band_run_at_mid_window_only_takes_the_shape_of_its_nearest_whole_band(monkeypatch, tmp_path):
    # band 6 bends four times as hard as the others; band 7 must follow it and band 0 must follow band 5
    def frequency(band, vti, step):
        bend = 80e6 if band == 6 else 20e6
        return 2.5e9 + 41e6 * (band - 5.5) + 150e6 * (vti - 0.85) + bend * (vti - 0.85) ** 2 + 240e6 * step

    monkeypatch.setattr(model.vco, "simulate",
                        lambda env, points, name, time_step=None: table_results(env, points, name, frequency))
    table, whole, _ = model.oscillator_tables({"dir": str(tmp_path)}, tmp_path, list(model.BANDS))
    assert whole == [5, 6]
    assert table[7][0] - table[7][2] == pytest.approx(-150e6 * 0.5 + 80e6 * 0.25)
    assert table[0][0] - table[0][2] == pytest.approx(-150e6 * 0.5 + 20e6 * 0.25)


def test_lock_figures_refuse_a_band_held_at_mid_window_only():
    started = {"band": 2, "ptrim": 16, "lock_us": 50.0, "locked": 1, "cal_fail": 0}
    with pytest.raises(MeasurementError, match="band 2"):
        model.lock_figures(fits(whole_bands=[3, 4, 5]), started)
    _, figures = model.lock_figures(fits(whole_bands=[1, 2, 3]), started)
    assert figures["gate_share_vti"] == pytest.approx(1 - 1.5 / 5.5)
    assert figures["gate_share_vtp"] == pytest.approx(1 - 0.9 / 8.5)


# cold start

def write_record(folder, time, errors, locked_from):
    """record.txt of a cold start whose phase error is errors and whose locked rises at locked_from."""
    folder.mkdir(parents=True, exist_ok=True)
    cycles = time * model.F_REF - errors * model.F_REF
    columns = {"time": time, "v(cycles)": cycles, "v(vti)": np.full(time.size, 0.9), "v(vtp)": np.full(time.size, 0.85)}
    for name, level in (("b0", 0), ("b1", 0), ("b2", 1), ("p0", 0), ("p1", 1), ("p2", 0), ("p3", 0), ("p4", 1)):
        columns[f"v({name})"] = np.full(time.size, 1.8 * level)
    columns["v(locked)"] = np.where(time >= locked_from, 1.8, 0.0)
    columns["v(cal_fail)"] = np.zeros(time.size)
    lines = [" ".join(columns)] + [" ".join(f"{values[row]:.12e}" for values in columns.values())
                                   for row in range(time.size)]
    (folder / "record.txt").write_text("\n".join(lines) + "\n")


def cold_start_runs(monkeypatch, records):
    """Stand in for the model deck: each run writes the next record as it would have stopped."""
    runs = []

    def run(fits, run, workdir, name):
        runs.append((name, run))
        time, errors, locked_from = records[len(runs) - 1]
        if run["stop_at_lock"] and np.any(time >= locked_from):
            kept = time <= time[time >= locked_from][0]
            time, errors = time[kept], errors[kept]
        write_record(Path(workdir) / name, time, errors, locked_from)
        return Path(workdir) / name, ""

    monkeypatch.setattr(model, "run_model", run)
    return runs


def phase_record(lock_at, stop=model.COLD_START):
    time = np.arange(0, stop + model.REF_PERIOD / 2, model.REF_PERIOD)
    return time, np.where(time < lock_at, 1e-9, 5e-12)


def test_cold_start_stops_where_locked_is_asserted_after_the_hold(monkeypatch, tmp_path):
    time, errors = phase_record(40e-6)
    runs = cold_start_runs(monkeypatch, [(time, errors, 50e-6)])
    started = model.cold_start(fits(), tmp_path)
    assert [name for name, _ in runs] == ["cold_start"] and runs[0][1]["stop_at_lock"]
    assert started["lock_us"] == pytest.approx(40.0, abs=0.01)
    assert started["stop_us"] == pytest.approx(50.0, abs=0.01)
    assert (started["band"], started["ptrim"], started["locked"], started["vti"]) == (4, 18, 1, pytest.approx(0.9))


def test_cold_start_runs_on_where_locked_comes_before_the_hold(monkeypatch, tmp_path):
    time, errors = phase_record(49e-6)
    runs = cold_start_runs(monkeypatch, [(time, errors, 50e-6), (time, errors, 50e-6)])
    started = model.cold_start(fits(), tmp_path)
    assert [(name, run["stop_at_lock"]) for name, run in runs] == [("cold_start", True), ("cold_start_whole", False)]
    assert started["lock_us"] == pytest.approx(49.0, abs=0.01)
    assert started["stop_us"] == pytest.approx(70.0, abs=0.01)


def test_cold_start_that_never_locks_fails_after_one_run(monkeypatch, tmp_path):
    time, errors = phase_record(1.0)
    runs = cold_start_runs(monkeypatch, [(time, errors, 1.0)])
    with pytest.raises(MeasurementError, match="does not stay under"):
        model.cold_start(fits(), tmp_path)
    assert len(runs) == 1


def test_parameter_file_sets_the_stop_at_half_the_supply_and_the_tolerance():
    assert "set stop_at_lock = 0.9" in model.parameter_file(fits(), {"stop_at_lock": True})
    assert "set solver_reltol = 0.001" in model.parameter_file(fits(), {"solver_reltol": 1e-3})
    plain = model.parameter_file(fits(), {})
    assert "stop_at_lock" not in plain and "solver_reltol" not in plain


def test_only_the_cold_start_eases_the_tolerance(monkeypatch, tmp_path):
    time, errors = phase_record(40e-6)
    runs = cold_start_runs(monkeypatch, [(time, errors, 50e-6)])
    model.cold_start(fits(), tmp_path)
    assert runs[0][1]["solver_reltol"] == model.COLD_START_RELTOL == 1e-3
    deck = model.DECK.read_text()
    assert "if $?solver_reltol\n  option reltol=$solver_reltol\nend" in deck
    assert ".options method=trap reltol=1e-4" in deck


def test_model_deck_keeps_a_stopped_record_off_linearize():
    deck = model.DECK.read_text()
    control = deck[deck.index("if $?stop_at_lock\n  option interp"):]
    assert "stop when v(locked) > $stop_at_lock" in control
    stopped, whole = control.split("else", 1)[0], control.split("else", 1)[1]
    assert "wrdata record.txt" in stopped and "linearize" not in stopped.split("run\n", 1)[1]
    assert "linearize" in whole.split("end", 1)[0]


# phase step against the equations

def test_step_comparison_of_a_deck_that_follows_the_equations(monkeypatch, tmp_path):
    started = {"band": 4, "ptrim": 16, "lock_us": 50.0, "locked": 1, "cal_fail": 0, "vti": 0.72}
    equations_model, _ = model.lock_figures(fits(), started)
    times, errors = model.equation_step(equations_model, model.COMPARISON_CYCLES + 1)
    ref = model.ENABLE_TIME + 1e-9 + times
    calls = []

    def phase_step(env, fits, codes, workdir, step, cycles):
        calls.append((codes, step, cycles))
        return ref, ref + errors, 0.72

    monkeypatch.setattr(model, "phase_step", phase_step)
    figures = model.step_comparison({}, fits(), started, equations_model, tmp_path)
    assert calls == [({"band": 4, "ptrim": 16, "vti": 0.72}, 500e-12, model.COMPARISON_CYCLES + 1)]
    assert figures["model_peak_ps"] == pytest.approx(figures["equations_peak_ps"], rel=1e-9)
    assert figures["equations_peak_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert 20 < figures["equations_peak_ps"] < 80 and 0.3 < figures["equations_settling_us"] < 1.2

    # a deck whose overshoot is half as large reads 50% apart
    half = np.where(times > times[np.argmax(errors < 0)], errors / 2, errors)
    monkeypatch.setattr(model, "phase_step", lambda *args, **kwargs: (ref, ref + half, 0.72))
    figures = model.step_comparison({}, fits(), started, equations_model, tmp_path)
    assert figures["equations_peak_error_pct"] == pytest.approx(50.0, rel=1e-6)


def test_step_comparison_fails_on_a_short_deck_run(monkeypatch, tmp_path):
    started = {"band": 4, "ptrim": 16, "lock_us": 50.0, "locked": 1, "cal_fail": 0, "vti": 0.72}
    equations_model, _ = model.lock_figures(fits(), started)
    times = np.arange(20) * model.REF_PERIOD + model.ENABLE_TIME + 1e-9
    monkeypatch.setattr(model, "phase_step", lambda *args, **kwargs: (times, times + 1e-10, 0.72))
    with pytest.raises(MeasurementError):
        model.step_comparison({}, fits(), started, equations_model, tmp_path)


@pytest.mark.parametrize("delay, charge", [(-20e-12, -13e-15), (10e-12, -5.25e-15), (110e-12, 19.5e-15),
                                           (-300e-12, -58e-15)])
def test_prop_charge_between_the_measured_delays(monkeypatch, tmp_path, delay, charge):
    from benches import pump

    def curve(work, level, name, vdd):
        assert (level, name, vdd) == (pump.MIDDLE, "prop", 1.71)
        return np.array([-200e-12, -20e-12, 0.0, 20e-12, 200e-12]), np.array([-58e-15, -13e-15, -8e-15, -2.5e-15, 41.5e-15])

    monkeypatch.setattr(pump, "charge_curve", curve)
    assert model.prop_charge(tmp_path, delay, 1.71) == pytest.approx(charge, abs=1e-20)


# the trim's forced levels of vtp

@pytest.mark.parametrize("up, dn, step", [(1.02, 0.68, 0.17), (0.68, 1.02, -0.17), (0.95, 0.70, 0.125)])
def test_forced_figures_give_each_level_and_half_their_distance(up, dn, step):
    figures = model.forced_figures({"force_up": up, "force_dn": dn})
    assert figures == pytest.approx({"vtp_force_up_v": up, "vtp_force_dn_v": dn, "vtp_force_step_v": step}, abs=1e-12)


@pytest.mark.parametrize("fits", [{"force_up": np.nan, "force_dn": 0.68}, {"force_up": 1.02, "force_dn": np.inf}])
def test_forced_levels_that_are_not_finite_fail(fits):
    with pytest.raises(MeasurementError):
        model.forced_figures(fits)


def test_missing_forced_level_fails():
    with pytest.raises(KeyError):
        model.forced_figures({"force_up": 1.02})
