import copy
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


def test_phase_step_starts_at_rest(monkeypatch, tmp_path):
    runs = []

    def capture(fits, run, workdir, name):
        runs.append(run)
        raise spice.SimulationError("stop")

    monkeypatch.setattr(model, "run_model", capture)
    with pytest.raises(spice.SimulationError):
        model.phase_step({}, fits(vp0=0.9), {"band": 4, "ptrim": 18, "vti": 0.5}, tmp_path, cycles=220)
    assert runs[0]["vti_start"] == pytest.approx(model.rest_vti(fits(vp0=0.9), 4))
    assert runs[0]["ptrim"] == 18 and runs[0]["band"] == 4
    assert runs[0]["stop_time"] == pytest.approx(model.ENABLE_TIME + 220 * model.REF_PERIOD)


def cold_start_record(folder, vti):
    folder.mkdir(parents=True)
    time = np.linspace(0.0, 70e-6, 8)
    values = np.column_stack([time, np.linspace(0.85, vti, 8)])
    np.savetxt(folder / "record.txt", values, header="time v(vti)", comments=" ")


@pytest.mark.parametrize("vti, offset", [(0.6, 9e-12), (1.1, 22e-12)])
def test_loop_start_takes_the_pfd_offset_at_the_final_vti(monkeypatch, tmp_path, vti, offset):
    started = {"band": 4, "ptrim": 18, "lock_us": 53.0}
    monkeypatch.setattr(model, "cold_start", lambda given, workdir: cold_start_record(tmp_path / "cold_start", vti)
                        or dict(started))
    # the proportional pump gives 1 fC a cycle per ps of fb delay at the lock code
    monkeypatch.setattr(model, "prop_charge", lambda workdir, delay: delay * 1e-3)
    given = fits(static_offsets={0.35: 4e-12, 0.85: 14e-12, 1.35: 30e-12})
    chosen, loop_fits = model.loop_start(given, tmp_path)
    shift = 3.6e3 * offset * 1e-3 / model.REF_PERIOD * 18 / 16
    assert chosen == dict(started, vti=pytest.approx(vti), vtp_shift=pytest.approx(shift))
    assert loop_fits["pfd_offset"] == pytest.approx(offset, abs=1e-18)
    assert given["pfd_offset"] == 0.0


def test_loop_start_without_static_offsets_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "cold_start", lambda given, workdir: cold_start_record(tmp_path / "cold_start", 0.9)
                        or {"band": 4, "ptrim": 18})
    with pytest.raises(MeasurementError):
        model.loop_start(fits(), tmp_path)


def test_loop_start_without_a_record_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "cold_start", lambda given, workdir: {"band": 4, "ptrim": 18})
    with pytest.raises(spice.SimulationError):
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
    runs = []

    def capture(fits, run, workdir, name):
        runs.append(run)
        raise spice.SimulationError("stop")

    monkeypatch.setattr(model, "run_model", capture)
    with pytest.raises(spice.SimulationError):
        model.cold_start(fits(pfd_offset=24e-12), tmp_path)
    assert runs[0]["pfd_offset"] == 0.0 and runs[0]["logic"]


@pytest.mark.parametrize("delay, charge", [(-20e-12, -13e-15), (10e-12, -5.25e-15), (110e-12, 19.5e-15)])
def test_prop_charge_between_the_deck_offsets(monkeypatch, tmp_path, delay, charge):
    from benches import pump

    charges = dict(zip(pump.OFFSETS, (-58e-15, -13e-15, -8e-15, -2.5e-15, 41.5e-15)))
    monkeypatch.setattr(spice, "read_wrdata", lambda path: {"time": np.zeros(2), pump.METERS["prop"]: np.zeros(2)}
                        if path.name == pump.charge_file(0) else {})
    monkeypatch.setattr(pump, "cycle_charges", lambda time, current: {pump.cycle_of(offset): value
                                                                     for offset, value in charges.items()})
    assert model.prop_charge(tmp_path, delay) == pytest.approx(charge, abs=1e-20)
