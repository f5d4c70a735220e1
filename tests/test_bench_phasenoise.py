import math

import numpy as np
import pytest

from benches import phasenoise
from rimtank import spice
from rimtank.measure import MeasurementError

NETLIST = """\
* The cells of bench phasenoise
* vco
.subckt vco outp outn vti vtp vb b0 b1 b2 ibias vdd vss
XM1 outp outn tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=16 m=1
XM2 outn outp tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=16 m=1
XM3 tail nbias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=60 nf=30 m=1
XC1 tail vss sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 mf=1 m=1
XM4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 m=1
XR1 nbias ibias vss sky130_fd_pr__res_high_po w=0.35 l=20 mult=1 m=1
XC5 outp gmp sky130_fd_pr__cap_mim_m3_1 w=37 l=37 mf=1 m=1
XC6 gmp vti vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=11 m=11
XR2 vb gmp vss sky130_fd_pr__res_high_po w=0.35 l=100 mult=1 m=1
XC9 outn gmn sky130_fd_pr__cap_mim_m3_1 w=37 l=37 mf=1 m=1
XC10 gmn vti vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=11 m=11
XR4 vb gmn vss sky130_fd_pr__res_high_po w=0.35 l=100 mult=1 m=1
XC7 outp gpp sky130_fd_pr__cap_mim_m3_1 w=46 l=46 mf=1 m=1
XC8 gpp vtp
+ vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=13 m=13
XR3 vb gpp vss sky130_fd_pr__res_high_po w=0.35 l=100 mult=1 m=1
XC11 outn gpn sky130_fd_pr__cap_mim_m3_1 w=46 l=46 mf=1 m=1
XC12 gpn vtp vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=13 m=13
XR5 vb gpn vss sky130_fd_pr__res_high_po w=0.35 l=100 mult=1 m=1
XM8 sp0 bn0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=2 m=1
Cw3 tail vss 5f m=1
.ends vco

* div2
.subckt div2 inp inn outp outn ibias vdd vss
XM1 outp inp tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4
XC1 tail vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
.ends div2
"""

PERIOD = 400e-12


# netlist copy

def test_topology_of_the_vco_cell():
    topology = phasenoise.vco_topology(NETLIST)
    assert topology["tail"] == "tail"
    assert topology["tail_cap"] == "xc1"
    assert topology["gates"] == {"main_p": ["gmp"], "main_n": ["gmn"], "prop_p": ["gpp"], "prop_n": ["gpn"]}
    assert topology["bias_nets"] == set()


# the main varactor in two halves, gates biased from vb_high and vb_low
SPLIT = NETLIST.replace("XR2 vb gmp", "XR2 vb_high gmp").replace("XR4 vb gmn", "XR4 vb_high gmn").replace(
    "XR5 vb gpn vss sky130_fd_pr__res_high_po w=0.35 l=100 mult=1 m=1\n",
    "XR5 vb gpn vss sky130_fd_pr__res_high_po w=0.35 l=100 mult=1 m=1\n"
    "XC20 outp gmp_low sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1\n"
    "XC21 gmp_low vti vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=9 m=9\n"
    "XR13 gmp_low vb_low vss sky130_fd_pr__res_xhigh_po w=0.35 l=138 mult=1 m=1\n"
    "XC22 outn gmn_low sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1\n"
    "XC23 gmn_low vti vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=9 m=9\n"
    "XR14 gmn_low vb_low vss sky130_fd_pr__res_xhigh_po w=0.35 l=138 mult=1 m=1\n"
    "XM20 vb_low nbias vss vss sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1 m=1\n"
    "XR15 vb vb_high vss sky130_fd_pr__res_xhigh_po w=0.35 l=27 mult=1 m=1\n")


def test_topology_of_a_split_main_varactor():
    topology = phasenoise.vco_topology(SPLIT)
    assert topology["gates"] == {"main_p": ["gmp", "gmp_low"], "main_n": ["gmn", "gmn_low"],
                                 "prop_p": ["gpp"], "prop_n": ["gpn"]}
    assert topology["bias_nets"] == {"vb_high", "vb_low"}
    assert phasenoise.group_of("xtank.xvco.xr13.r0", topology) == "gate"
    assert phasenoise.group_of("xtank.xvco.xr15.r0", topology) == "gate"
    assert phasenoise.group_of("xtank.xvco.xm20", topology) == "gate"
    assert phasenoise.group_of("xtank.xvco.xm8", topology) == "bank"


def test_probe_copy_brings_out_the_mean_of_split_gates():
    ports, lines = spice.subcircuit(phasenoise.probe_netlist(SPLIT), "vco_probe")
    assert ports[-5:] == ["tail", "main_p_mean", "main_n_mean", "gpp", "gpn"]
    assert "emain_p_mean main_p_mean vss poly(2) gmp vss gmp_low vss 0 0.5 0.5" in lines
    assert "emain_n_mean main_n_mean vss poly(2) gmn vss gmn_low vss 0 0.5 0.5" in lines


def test_probe_copy_brings_out_the_tail_and_gates():
    text = phasenoise.probe_netlist(NETLIST, shaped=True)
    ports, lines = spice.subcircuit(text, "vco_probe")
    assert ports[-5:] == ["tail", "gmp", "gmn", "gpp", "gpn"]
    assert any(line.startswith("XC1 tail vss") for line in lines)
    # the cell itself stays as it is
    assert spice.subcircuit(text, "vco")[1] == spice.subcircuit(NETLIST, "vco")[1]


def test_unshaped_copy_loses_only_the_tail_capacitor():
    shaped = spice.subcircuit(phasenoise.probe_netlist(NETLIST, shaped=True), "vco_probe")[1]
    unshaped = spice.subcircuit(phasenoise.probe_netlist(NETLIST, shaped=False), "vco_probe")[1]
    assert [line for line in shaped if line not in unshaped] == [line for line in shaped if line.startswith("XC1 ")]
    assert len(unshaped) == len(shaped) - 1
    # div2's own tail capacitor is untouched
    assert "XC1 tail vss sky130_fd_pr__cap_mim_m3_1 w=10" in phasenoise.probe_netlist(NETLIST, shaped=False)


def test_vco_without_a_tail_capacitor_fails():
    text = NETLIST.replace("XC1 tail vss sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 mf=1 m=1\n", "")
    with pytest.raises(spice.SimulationError, match="one MIM"):
        phasenoise.vco_topology(text)


def test_varactor_on_an_unknown_well_fails():
    with pytest.raises(spice.SimulationError):
        phasenoise.vco_topology(NETLIST.replace("XC6 gmp vti", "XC6 gmp vb"))


def test_groups_of_devices():
    topology = phasenoise.vco_topology(NETLIST)
    assert phasenoise.group_of("xtank.xvco.xm1", topology) == "pair"
    assert phasenoise.group_of("xtank.xvco.xm3", topology) == "tail"
    assert phasenoise.group_of("xtank.xvco.xm4", topology) == "bias"
    assert phasenoise.group_of("xtank.xvco.xr2.r0", topology) == "gate"
    assert phasenoise.group_of("xtank.xvco.xm8", topology) == "bank"
    assert phasenoise.group_of("xtank.xcoil.r1", topology) == "coil"
    assert phasenoise.group_of("xtank.xlpf.xm6", topology) == "lpf"
    assert phasenoise.group_of("xtank.xdiv2.xm1", topology) == "loads"


def test_held_sign_of_the_pair_is_source_less_drain():
    topology = phasenoise.vco_topology(NETLIST)
    weights = {"outp": np.array([3.0, -1.0]), "outn": np.array([-3.0, 1.0]), "tail": np.array([0.5, 0.5])}
    assert phasenoise.held_sign("xtank.xvco.xm1", topology, weights).tolist() == [-2.5, 1.5]
    assert phasenoise.held_sign("xtank.xvco.xm2", topology, weights).tolist() == [3.5, -0.5]
    assert phasenoise.held_sign("xtank.xvco.xm3", topology, weights).tolist() == [-0.5, -0.5]
    assert phasenoise.held_sign("xtank.xbias.xm5", topology, weights).tolist() == [0.5, 0.5]


# kick responses

def kicked_crossings(shifts, starts, drift=0.0, count=400):
    """Rising crossings of a carrier whose period drifts, each kick delaying all later ones."""
    index = np.arange(count)
    times = index * PERIOD + 0.5 * drift * index ** 2
    for shift, start in zip(shifts, starts):
        times = np.where(times > start + 5e-12, times + shift, times)
    return times


def test_kick_shifts_and_phases_are_recovered():
    starts = np.array([20.25, 60.5, 100.75, 140.1]) * PERIOD
    shifts = np.array([0.6e-12, -0.3e-12, 0.05e-12, -0.45e-12])
    crossings = kicked_crossings(shifts, starts)
    found, phases = phasenoise.kick_shifts(crossings, starts, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-16)
    # each kick's phase is read against the crossings as the earlier kicks left them
    earlier = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    expected = 2 * math.pi * (np.array([0.25, 0.5, 0.75, 0.1]) - earlier / PERIOD)
    assert phases == pytest.approx(expected, abs=1e-6)


def test_kick_shifts_survive_a_slow_drift_of_the_period():
    starts = np.array([40.3, 80.3, 120.3]) * PERIOD
    shifts = np.array([0.2e-12, 0.4e-12, -0.1e-12])
    # the period grows 1e-5 over 100 cycles, as the varactor gates settle
    crossings = kicked_crossings(shifts, starts, drift=4e-17)
    found, _ = phasenoise.kick_shifts(crossings, starts, PERIOD)
    assert found == pytest.approx(shifts, abs=5e-16)


def test_a_delay_reads_as_a_positive_shift_and_a_lost_phase():
    starts = np.array([30.5]) * PERIOD
    crossings = kicked_crossings([1e-12], starts)
    found, _ = phasenoise.kick_shifts(crossings, starts, PERIOD)
    assert found[0] > 0
    assert -2 * math.pi * found[0] / PERIOD < 0


def test_kicks_out_of_order_fail():
    crossings = kicked_crossings([0.0, 0.0], [0.0, 0.0])
    with pytest.raises(MeasurementError):
        phasenoise.kick_shifts(crossings, np.array([60.5, 20.5]) * PERIOD, PERIOD)


def test_kicks_too_close_for_their_windows_fail():
    crossings = kicked_crossings([0.0, 0.0], [0.0, 0.0])
    with pytest.raises(MeasurementError, match="closer"):
        phasenoise.kick_shifts(crossings, np.array([20.5, 21.5]) * PERIOD, PERIOD)


# noise results

def test_noise_contributions_are_keyed_by_instance_and_component():
    data = {
        "frequency": np.array([1e6, 2.5e9]),
        "onoise_spectrum": np.array([1.0, 1.0]),
        "onoise.m.xtank.xvco.xm1.msky130_fd_pr__nfet_01v8.id": np.array([2e-20, 2e-20]),
        "onoise.m.xtank.xvco.xm1.msky130_fd_pr__nfet_01v8.1overf": np.array([5e-19, 2e-22]),
        "onoise_r.xtank.xcoil.r1_thermal": np.array([1e-21, 1e-21]),
    }
    values = phasenoise.noise_contributions(data)
    assert set(values) == {("xtank.xvco.xm1", "id"), ("xtank.xvco.xm1", "1overf"), ("xtank.xcoil.r1", "thermal")}
    assert values[("xtank.xvco.xm1", "1overf")].tolist() == [5e-19, 2e-22]


def test_negative_noise_fails():
    data = {"onoise.m.xtank.xvco.xm8.msky130_fd_pr__nfet_g5v0d10v5.id": np.array([-1e-20, -1e-20])}
    with pytest.raises(MeasurementError, match="negative"):
        phasenoise.noise_contributions(data)


def test_noise_data_without_devices_fails():
    with pytest.raises(MeasurementError):
        phasenoise.noise_contributions({"frequency": np.array([1e6]), "onoise_spectrum": np.array([1.0])})


def test_negative_noise_can_be_counted_at_its_magnitude_and_named():
    data = {"onoise.m.xtank.xvco.xm8.msky130_fd_pr__nfet_01v8.id": np.array([-1e-20, 2e-20])}
    negative = set()
    values = phasenoise.noise_contributions(data, negative)
    assert negative == {"xtank.xvco.xm8"}
    assert values[("xtank.xvco.xm8", "id")].tolist() == [1e-20, 2e-20]


# noise deck at every frozen point

DECK = (phasenoise.BENCHES / "phasenoise_noise.sp").read_text()


def test_point_params_hold_every_point_in_order():
    values = {"vp": np.array([1.25, 0.5]), "ht": np.array([-2e11, 3e11])}
    params = phasenoise.point_params(2.5e9, values)
    assert list(params) == ["f0", "points", "vp_0", "ht_0", "vp_1", "ht_1"]
    assert params["points"] == 2 and params["f0"] == 2.5e9
    assert (params["vp_0"], params["vp_1"], params["ht_0"], params["ht_1"]) == (1.25, 0.5, -2e11, 3e11)


@pytest.mark.parametrize("values", [
    {"vp": np.array([]), "ht": np.array([])},
    {"vp": np.array([1.0, 0.5]), "ht": np.array([2e11])},
], ids=["no_points", "uneven"])
def test_point_params_without_a_value_at_every_point_fail(values):
    with pytest.raises(spice.SimulationError):
        phasenoise.point_params(2.5e9, values)


def test_noise_deck_sets_each_point_before_its_analysis():
    control = DECK.split(".control\n")[1].splitlines()
    loop = control.index("repeat $&points")
    body = [line.strip() for line in control[loop + 1:control.index("end")]]
    names = ["vp", "vn", "vt", "hp", "hn", "ht"]
    assert body[:len(names) + 1] == [f"alterparam {name} = {name}_$&point" for name in names] + ["reset"]
    assert body[len(names) + 1].startswith("noise v(phase)")
    assert "wrdata noise_point_{$&point}.txt all" in body
    assert body[-1] == "let point = point + 1"
    assert ".include phasenoise_tank.spice" in DECK


def test_missing_point_data_fails(tmp_path):
    for j in (0, 2):
        (tmp_path / f"noise_point_{j}.txt").write_text("frequency onoise_spectrum\n1e6 1e-12\n2.5e9 1e-14\n")
    first = phasenoise.read_points(tmp_path, 1)
    assert spice.column(first[0], "frequency").tolist() == [1e6, 2.5e9]
    with pytest.raises(spice.SimulationError):
        phasenoise.read_points(tmp_path, 3)


# tail pushing

def gain_run(path, frequency, current=None):
    time = np.arange(0.0, 12e-9, 4e-12)
    differential = 0.9 * np.sin(2 * np.pi * frequency * time)
    columns = {"time": time, "v(outp)": 1.8 + differential / 2, "v(outn)": 1.8 - differential / 2}
    if current is not None:
        columns["i(v.xtank.vct)"] = np.full_like(time, current)
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments=" ")


def gain_runs(folder, tail_gain, current=3e-3, step=0.01):
    gain_run(folder / "gain_base.txt", 2.5e9, current)
    for name, gain in (("vti", 170e6), ("vtp", 250e6), ("vb", -40e6)):
        gain_run(folder / f"gain_{name}.txt", 2.5e9 + gain * phasenoise.GAIN_STEP)
    for name, sign in (("tail_up", 1), ("tail_down", -1)):
        gain_run(folder / f"gain_{name}.txt", 2.5e9 + sign * step * current * tail_gain, current * (1 + sign * step))


@pytest.mark.parametrize("tail_gain", [-2.4e12, 0.8e12])
def test_tail_gain_over_the_measured_current(tmp_path, tail_gain):
    gain_runs(tmp_path, tail_gain)
    frequency, amplitude, gains = phasenoise.frequency_gains(tmp_path)
    assert frequency == pytest.approx(2.5e9, rel=1e-5)
    assert amplitude == pytest.approx(0.9, rel=1e-3)
    assert gains["tail"] == pytest.approx(tail_gain, rel=0.01)
    assert gains["vti"] == pytest.approx(170e6, rel=0.01) and gains["vb"] == pytest.approx(-40e6, rel=0.01)


@pytest.mark.parametrize("case", ["no_step", "step_too_large", "no_current", "no_file"])
def test_tail_runs_that_did_not_move_the_tail_fail(tmp_path, case):
    gain_runs(tmp_path, -2.4e12, step={"no_step": 0.0, "step_too_large": 0.1}.get(case, 0.01))
    if case == "no_current":
        gain_run(tmp_path / "gain_tail_up.txt", 2.5e9)
    if case == "no_file":
        (tmp_path / "gain_tail_down.txt").unlink()
    with pytest.raises((spice.SimulationError, MeasurementError)):
        phasenoise.frequency_gains(tmp_path)


@pytest.mark.parametrize("level", [3e11, -1e11])
def test_isf_pushing_is_the_dc_part_with_the_sign_reversed(level):
    phase = np.linspace(0.0, 2 * math.pi, 10, endpoint=False)
    response = level + 5e11 * np.cos(2 * phase)
    assert phasenoise.isf_pushing(phase, response) == pytest.approx(-level / (2 * math.pi), rel=1e-6)


def flicker_point(tail, bias, pair=1e-18):
    return {
        "frequency": np.array([1e6, 2.5e9]),
        "onoise.m.xtank.xvco.xm3.msky130_fd_pr__nfet_01v8.1overf": np.array([tail, 0.0]),
        "onoise.m.xtank.xvco.xm4.msky130_fd_pr__nfet_01v8.1overf": np.array([bias, 0.0]),
        "onoise.m.xtank.xvco.xm1.msky130_fd_pr__nfet_01v8.1overf": np.array([pair, 0.0]),
        "onoise.m.xtank.xvco.xm3.msky130_fd_pr__nfet_01v8.id": np.array([1e-22, 1e-22]),
    }


def test_flicker_as_modulation_of_known_densities():
    topology = phasenoise.vco_topology(NETLIST)
    # the tail's root density is 1 and 3 pA/rtHz at the two points, so its slow current is 2 pA/rtHz
    points = [flicker_point(1e-24, 4e-24), flicker_point(9e-24, 4e-24)]
    table = phasenoise.modulation_flicker(points, 2e12, topology)
    assert table["tail"] == pytest.approx((2e12 * 2e-12) ** 2 / (2 * 1e6 ** 2), rel=1e-9)
    assert table["bias"] == pytest.approx((2e12 * 2e-12) ** 2 / (2 * 1e6 ** 2), rel=1e-9)
    # the pair reaches the frequency through the tank, not through the tail
    assert set(table) == {"tail", "bias"}


def test_flicker_as_modulation_without_a_group_fails():
    topology = phasenoise.vco_topology(NETLIST)
    with pytest.raises(MeasurementError, match="bias"):
        phasenoise.modulation_flicker([flicker_point(1e-24, 0.0)], 2e12, topology)


def test_flicker_as_modulation_needs_the_offset():
    topology = phasenoise.vco_topology(NETLIST)
    point = flicker_point(1e-24, 4e-24) | {"frequency": np.array([2e6, 2.5e9])}
    with pytest.raises(MeasurementError):
        phasenoise.modulation_flicker([point], 2e12, topology)


def test_gain_deck_moves_the_tail_either_way_by_one_percent():
    deck = (phasenoise.BENCHES / "phasenoise_gain.sp").read_text()
    assert "itail_step tail 0 dc 0" in deck
    assert "let tail_step = 0.01 * tail_current" in deck
    assert deck.index("alter itail_step dc = $tail_step") < deck.index("wrdata gain_tail_up.txt")
    assert deck.index("alter itail_step dc = -$tail_step") < deck.index("wrdata gain_tail_down.txt")
    tank = (phasenoise.BENCHES / "phasenoise_tank.spice").read_text()
    assert "vct vdd ct dc 0" in tank and "xcoil outp outn ct coil" in tank
