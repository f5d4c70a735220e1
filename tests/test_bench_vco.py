import re

import numpy as np
import pytest

from benches import vco
from rimtank import spice
from rimtank.measure import MeasurementError

CARRIER = 2.5e9

NETLIST = """\
* The cells of bench vco
* vco
.subckt vco outp outn vti vtp vb b0 b1 b2 ibias vdd vss
XM1 outp outn tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XM5 bn0 b0
+ vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 mult=1 m=1
XC5 outp gmp sky130_fd_pr__cap_mim_m3_1 W=37 L=37 MF=1 m=1
XC6 gmp vti vss sky130_fd_pr__cap_var_lvt W=2 L=0.18 VM=11 m=11
XR2 vb gmp vss sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
* XM9 a b c d sky130_fd_pr__nfet_01v8
Cw1 tail vss 20f m=1
.ends vco

* vco_bank
.subckt vco_bank x y vss
XM1 x y vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends vco_bank

* div2
.subckt div2 inp inn outp outn ibias vdd vss
XM1 outp inp tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4
.ends div2
"""


def frequency_table(shift=0.0, bands=vco.BANDS):
    """Bands 41 MHz apart at three points of the window, 150 MHz/V, band 0 at 2.40 GHz mid-window."""
    return {(band, vti): 2.40e9 + 41e6 * band + 150e6 * (vti - vco.VTI_MIDDLE) + shift
            for band in bands for vti in (vco.WINDOW[0], vco.VTI_MIDDLE, vco.WINDOW[1])}


def write_wrdata(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments=" ")
    return path


def tank_columns(time, amplitude=0.45):
    carrier = np.sin(2 * np.pi * CARRIER * time)
    # the swing overshoots to about 0.6 V near 5 ns and has settled well before 14 ns
    envelope = amplitude * (np.minimum(1.0, 0.2 + time / 4e-9) + np.exp(-((time - 5e-9) / 2e-9) ** 2) / 3)
    return {"v(outp)": 1.8 + envelope * carrier, "v(outn)": 1.8 - envelope * carrier}


# netlist parsing

def test_devices_of_the_vco_subcircuit_only():
    ports, pairs = vco.vco_devices(NETLIST)
    assert ports == "outp outn vti vtp vb b0 b1 b2 ibias vdd vss".split()
    assert pairs == [
        ("xm1", "outp", "outn"), ("xm1", "outn", "tail"), ("xm1", "outp", "tail"),
        ("xm5", "bn0", "b0"), ("xm5", "b0", "vdd"), ("xm5", "bn0", "vdd"),
        ("xc6", "gmp", "vti"),
    ]


def test_devices_of_an_xschem_netlist():
    text = NETLIST.replace(".subckt vco ", "**.subckt vco ").replace(".ends vco\n", "**.ends\n")
    assert vco.vco_devices(text) == vco.vco_devices(NETLIST)


@pytest.mark.parametrize(
    "text",
    [
        NETLIST.split("* vco_bank")[1],
        ".subckt vco outp outn vti vtp vb b0 b1 b2 ibias vdd vss\n"
        "XR2 vb gmp vss sky130_fd_pr__res_high_po W=0.35 L=100\n.ends vco\n",
        "",
    ],
    ids=["no_vco", "no_device", "empty"],
)
def test_netlist_without_vco_devices_fails(text):
    with pytest.raises(spice.SimulationError):
        vco.vco_devices(text)


PORTS_AND_CONNECTIONS = ("outp outn vti vtp vb b0 b1 b2 ibias vdd vss".split(),
                         "outp outn vti vtp vb b0 b1 b2 ibias vdd 0".split())


def test_probes_name_bench_nets_for_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    probes = vco.stress_probes({"netlist": str(netlist)})
    assert probes[:3] == [
        ("xm1", "v(outp)", "v(outn)"), ("xm1", "v(outn)", "v(xvco.tail)"), ("xm1", "v(outp)", "v(xvco.tail)"),
    ]
    assert probes[-1] == ("xc6", "v(xvco.gmp)", "v(vti)")
    # vss is ground in the bench, so it has no vector
    assert vco.probe("vss", *PORTS_AND_CONNECTIONS) is None
    assert vco.probe("b2", *PORTS_AND_CONNECTIONS) == "v(b2)"


# one operating point

def oscillator_run(path, drop=None):
    time = np.linspace(0.0, vco.STOP, 5001)
    columns = {"time": time} | tank_columns(time)
    ripple = 1e-3 * np.cos(2 * np.pi * 2 * CARRIER * time)
    starting = time < 12e-9
    columns["i(vct)"] = np.where(starting, 5e-3, 3.0e-3) + ripple
    columns["i(vsupply)"] = -np.where(starting, 5e-3, 3.1e-3) - ripple
    columns["i(vm_ivco)"] = np.where(starting, 90e-6, 101e-6)
    columns["v(vtp)"] = 0.87 + 2e-3 * np.sin(2 * np.pi * 2 * CARRIER * time)
    columns["v(xlpf.vp0)"] = np.full_like(time, 0.85)
    columns["v(vb)"] = np.where(starting, 1.1, 1.15)
    columns["v(vdd)"] = np.full_like(time, 1.8)
    columns["v(vti)"] = np.full_like(time, 0.35)
    columns["v(xvco.gmp)"] = 1.15 + 0.45 * np.sin(2 * np.pi * CARRIER * time)
    columns["v(xvco.bn0)"] = np.full_like(time, 0.2)
    if drop:
        del columns[drop]
    return write_wrdata(path, columns)


STRESS_PROBES = [
    ("xm1", "v(outp)", "v(outn)"),
    ("xc6", "v(xvco.gmp)", "v(vti)"),
    ("xm5", "v(xvco.bn0)", "v(vdd)"),
    ("xm3", "v(xvco.bn0)", None),
]


def test_operating_point_figures(tmp_path):
    result = vco.analyse(oscillator_run(tmp_path / "run.txt"), STRESS_PROBES)
    assert result["frequency"] == pytest.approx(CARRIER, rel=1e-4)
    assert result["amplitude"] == pytest.approx(0.45, rel=1e-3)
    assert result["tail"] == pytest.approx(3.0e-3, rel=1e-3)
    assert result["supply_current"] == pytest.approx(3.1e-3, rel=1e-3)
    # vdd less bn0
    assert result["stress"] == pytest.approx(1.6)
    # the bias and control nodes are read over the settled part only
    assert result["ivco"] == pytest.approx(101e-6)
    assert result["vtp"] == pytest.approx(0.87, abs=1e-4)
    assert result["vp0"] == pytest.approx(0.85)
    assert result["vb"] == pytest.approx(1.15)
    # the envelope passes 0.9 of its settled value near 2.5 ns, helped by the overshoot
    assert 2.0e-9 < result["start"] < 2.9e-9


@pytest.mark.parametrize("order", [1, -1])
def test_stress_is_the_worst_pair_in_either_order(tmp_path, order):
    path = oscillator_run(tmp_path / "run.txt")
    assert vco.analyse(path, STRESS_PROBES[1:][::order])["stress"] == pytest.approx(1.6)
    # outp less outn peaks at 1.2 V in the overshoot, gmp less vti at 1.15 + 0.45 - 0.35
    assert vco.analyse(path, STRESS_PROBES[:2][::order])["stress"] == pytest.approx(1.25, abs=1e-3)


def test_stopped_oscillator_fails(tmp_path):
    time = np.linspace(0.0, vco.STOP, 5001)
    columns = {"time": time} | tank_columns(time, amplitude=0.0)
    columns |= {"i(vct)": np.full_like(time, 3e-3), "i(vsupply)": np.full_like(time, -3e-3)}
    with pytest.raises(MeasurementError):
        vco.analyse(write_wrdata(tmp_path / "run.txt", columns), STRESS_PROBES[:1])


def test_garbled_run_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(outp) v(outn)\n 0.0 1.8\n")
    with pytest.raises(spice.SimulationError):
        vco.analyse(path, STRESS_PROBES[:1])


@pytest.mark.parametrize("drop", ["v(outn)", "i(vct)", "i(vsupply)", "v(xvco.gmp)", "i(vm_ivco)", "v(xlpf.vp0)"])
def test_missing_vector_fails(tmp_path, drop):
    with pytest.raises((spice.SimulationError, MeasurementError)):
        vco.analyse(oscillator_run(tmp_path / "run.txt", drop), STRESS_PROBES)


@pytest.mark.parametrize("vector", ["i(vct)", "i(vsupply)", "v(xvco.bn0)"])
def test_vector_that_is_not_finite_fails(tmp_path, vector):
    path = oscillator_run(tmp_path / "run.txt")
    wave = spice.read_wrdata(path)
    wave[vector][-10] = np.nan
    write_wrdata(path, wave)
    with pytest.raises(MeasurementError):
        vco.analyse(path, STRESS_PROBES)


# start-up

@pytest.mark.parametrize("rise", [1e-9, 3e-9])
def test_start_time_follows_the_envelope(rise):
    time = np.linspace(0.0, vco.STOP, 40001)
    envelope = 0.9 * (1.0 - np.exp(-time / rise))
    differential = envelope * np.sin(2 * np.pi * CARRIER * time)
    # 0.9 of the settled peak is reached at rise times ln 10, within a period
    assert vco.start_time(time, differential) == pytest.approx(rise * np.log(10.0), abs=1.0 / CARRIER)


def test_start_time_without_oscillation_fails():
    time = np.linspace(0.0, vco.STOP, 4001)
    with pytest.raises(MeasurementError):
        vco.start_time(time, 1e-3 * np.ones_like(time))


def test_start_time_of_an_oscillation_that_dies_fails():
    time = np.linspace(0.0, vco.STOP, 40001)
    differential = np.where(time < 10e-9, 0.5, 0.0) * np.sin(2 * np.pi * CARRIER * time)
    with pytest.raises(MeasurementError):
        vco.start_time(time, differential)


# gate nodes

def gate_sweep(path, tau_main, tau_prop):
    frequency = np.logspace(3, 9, 121)
    columns = {"frequency": frequency}
    for name, tau in (("h_main", tau_main), ("h_prop", tau_prop)):
        columns[name] = 1.0 / np.abs(1.0 + 2j * np.pi * frequency * tau)
    return write_wrdata(path, columns)


def test_gate_time_constants_from_the_pole(tmp_path):
    taus = vco.gate_time_constants(gate_sweep(tmp_path / "gate.txt", 3.5e-6, 5.3e-6))
    assert taus == pytest.approx((3.5e-6, 5.3e-6), rel=0.02)


def test_gate_without_a_pole_in_the_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError):
        vco.gate_time_constants(gate_sweep(tmp_path / "gate.txt", 3.5e-6, 1e-12))


# deck

@pytest.fixture
def deck_env(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    return {"netlist": str(netlist), "header": "header.spice", "root": str(tmp_path), "vdd": 1.71}


def test_deck_takes_bias_vb_and_vp0_from_the_cells(deck_env):
    deck = vco.write_deck(deck_env, "bands", [vco.Point(4, 0.85)], supply=1.62, nodesets=".nodeset v(xbias.vn)=0.6")
    lines = deck.splitlines()
    # one supply level for the oscillator, its loads and the bias and lpf cells
    assert {"vsupply vdd 0 dc 1.62", "vloads vddl 0 dc 1.62", "vrefs vddr 0 dc 1.62"} <= set(lines)
    assert ".nodeset v(xbias.vn)=0.6" in lines
    assert "xbias 0 ivco_bias idiv iref_p iref_i vddr 0 bias" in lines
    assert "xlpf vtp vti vb_lpf 0 vddr 0 lpf" in lines
    assert "xvco outp outn vti vtp vb b0 b1 b2 ivco vdd 0 vco" in lines
    # no ideal bias current, vb or vtp source
    assert not [line for line in lines if re.match(r"^i(osc|div)\b", line)]
    assert not [line for line in lines if re.match(r"^v(b|tp)_src\b", line)]
    assert "rti vti_s vti 100k" in lines


def test_a_deck_holds_its_band_in_the_bit_sources(deck_env):
    points = [vco.Point(5, 0.35), vco.Point(5, 0.85, -0.15)]
    deck = vco.write_deck(deck_env, "bands", points, supply=1.62)
    assert {"vbit0 b0 0 dc 1.62", "vbit1 b1 0 dc 0", "vbit2 b2 0 dc 1.62"} <= set(deck.splitlines())
    control = deck.split(".control")[1]
    # lpf's R is measured once, before the points, and each point starts with a reset
    head, first, second = control.split("reset\n")
    assert "op" in head.splitlines() and "tran" not in head
    assert "alter vti_src dc = 0.35" in first
    assert "let ivtp_dc = 0.0 / $r_lpf" in first
    assert "alter vti_src dc = 0.85" in second
    assert "let ivtp_dc = -0.15 / $r_lpf" in second
    assert "wrdata bands_1.txt" in second
    assert "alter vbit" not in control


def test_a_deck_of_two_bands_is_refused(deck_env):
    with pytest.raises(ValueError):
        vco.write_deck(deck_env, "bands", [vco.Point(5, 0.35), vco.Point(4, 0.35)])


def test_nodesets_take_the_inner_nodes_of_bias_lpf_and_vco():
    values = {"xbias.vn": 0.61, "xlpf.vp0": 0.85, "xlpf.xm1.msky130_fd_pr__nfet_01v8": 0.2, "vb": 1.15,
              "xvco.sp0": 1.15, "xvco.xc6.p2": 0.85}
    assert vco.nodeset_lines(values) == ".nodeset v(xbias.vn)=0.61 v(xlpf.vp0)=0.85 v(xvco.sp0)=1.15"


def test_long_nodesets_are_split_over_lines():
    values = {f"xbias.n{index:02d}": 0.5 for index in range(10)} | {"xlpf.vp0": 0.85, "xvco.sp0": 0.0}
    lines = vco.nodeset_lines(values).splitlines()
    assert [line.count("v(") for line in lines] == [8, 4]
    assert all(line.startswith(".nodeset ") for line in lines)


def test_nodesets_without_the_cells_fail():
    with pytest.raises(spice.SimulationError):
        vco.nodeset_lines({"xbias.vn": 0.61, "xlpf.vp0": 0.85, "vb": 1.15})


class StartingDecks:
    """Stands in for ngspice on the starting-point decks and the band decks, and writes their files."""

    def __init__(self, directory):
        self.directory = directory
        self.decks = []

    def __call__(self, deck, name, workdir):
        self.decks.append((name, deck))
        if name.endswith("_refs"):
            (self.directory / f"{name}.txt").write_text(
                "vb = 1.15\nvtp = 0.85\nivco = 1.1\nxbias.vn = 0.6\nxlpf.vp0 = 0.85\n")
        elif name.endswith("_vco"):
            for band in re.findall(r"> \w+_vco_(\d)\.txt", deck):
                (self.directory / f"{name}_{band}.txt").write_text(f"xvco.sp0 = {band}\n")
        elif "gate" in deck:
            (self.directory / f"{name}_gate.txt").write_text("gate")
        return ""


def test_simulate_runs_a_deck_for_each_band_from_its_own_starting_point(monkeypatch, deck_env, tmp_path):
    runs = StartingDecks(tmp_path)
    monkeypatch.setattr(spice, "run", runs)
    monkeypatch.setattr(vco, "analyse", lambda path, probes: path.name)
    env = deck_env | {"dir": str(tmp_path)}
    points = [vco.Point(4, 0.35), vco.Point(2, 0.35), vco.Point(4, 0.85), vco.Point(4, 0.85, 0.02)]
    results = vco.simulate(env, points, "bands", temperature=125.0, supply=1.71, gate_ac=True)
    assert results == ["bands_b4_0.txt", "bands_b2_0.txt", "bands_b4_1.txt", "bands_b4_2.txt"]
    assert [name for name, _ in runs.decks] == ["bands_refs", "bands_vco", "bands_b4", "bands_b2"]
    decks = dict(runs.decks)
    assert all(".temp 125.0" in deck for deck in decks.values())
    # each band starts from the oscillator's own operating point at that band, and only the first runs the AC
    assert ".nodeset v(xbias.vn)=0.6 v(xlpf.vp0)=0.85 v(xvco.sp0)=4" in decks["bands_b4"]
    assert ".nodeset v(xbias.vn)=0.6 v(xlpf.vp0)=0.85 v(xvco.sp0)=2" in decks["bands_b2"]
    assert "ac dec" in decks["bands_b4"] and "ac dec" not in decks["bands_b2"]
    assert (tmp_path / "bands_gate.txt").is_file()
    # the oscillator alone takes the bias current that the reference point gave into its 11k
    assert "iosc vdd ivco dc 0.0001" in decks["bands_vco"]
    assert "vb vb 0 dc 1.15" in decks["bands_vco"]


def test_ramp_deck_drives_the_vtp_port_alone(deck_env):
    deck = vco.write_deck(deck_env, "vtp_load", [vco.Point(4, 0.85)], vtp_ramp=True)
    assert "xlpf vtp_lpf vti vb_lpf 0 vddr 0 lpf" in deck.splitlines()
    assert "vtp_src vtp 0 pwl" in deck
    assert "ivtp" not in deck and "$r_lpf" not in deck
    assert "i(vtp_src)" in deck


# bands and the choice of band

def test_band_curve_is_sorted_by_vti():
    table = dict(reversed(list(frequency_table().items())))
    vti, frequency = vco.band_curve(table, 2)
    assert vti.tolist() == [0.35, 0.85, 1.35]
    assert frequency == pytest.approx([2.407e9, 2.482e9, 2.557e9])


@pytest.mark.parametrize(
    "table",
    [
        {(2, 0.85): 2.48e9},
        {(1, 0.35): 2.40e9, (1, 1.35): 2.50e9},
        {(2, 0.35): 2.40e9, (2, 0.85): 2.45e9, (2, 1.35): 2.45e9},
        {(2, 0.35): 2.50e9, (2, 0.85): 2.45e9, (2, 1.35): 2.40e9},
    ],
    ids=["one_point", "band_absent", "flat", "falling"],
)
def test_broken_band_curve_fails(table):
    with pytest.raises(MeasurementError):
        vco.band_curve(table, 2)


def test_vti_inside_and_outside_the_band():
    table = frequency_table()
    assert vco.vti_for(table, 3, 2.538e9) == pytest.approx(0.95)
    assert vco.vti_for(table, 0, 2.5e9) == pytest.approx(0.85 + 0.1e9 / 150e6)
    assert vco.vti_for(table, 7, 2.5e9) == pytest.approx(0.85 - 0.187e9 / 150e6)


def test_vti_extrapolates_from_the_end_segments():
    table = {(5, 0.35): 2.40e9, (5, 0.85): 2.45e9, (5, 1.35): 2.47e9}
    assert vco.vti_for(table, 5, 2.48e9) == pytest.approx(1.6)
    assert vco.vti_for(table, 5, 2.39e9) == pytest.approx(0.25)


@pytest.mark.parametrize("target, band, vti", [(2.538e9, 3, 0.95), (2.549e9, 4, 0.75), (2.5e9, 2, 0.97)])
def test_pick_takes_the_band_nearest_at_mid_window(target, band, vti):
    assert vco.pick(frequency_table(), target) == (band, pytest.approx(vti))
    assert vco.pick(dict(reversed(list(frequency_table().items()))), target) == (band, pytest.approx(vti))


def test_pick_off_the_range_takes_the_end_band():
    assert vco.pick(frequency_table(), 2.2e9) == (0, pytest.approx(0.85 - 0.2e9 / 150e6))
    assert vco.pick(frequency_table(), 2.8e9) == (7, pytest.approx(0.85 + 0.113e9 / 150e6))


# vtp load

def vtp_ramp_wave(capacitance, leak=2e-6, amplitude=0.45):
    time = np.linspace(0.0, vco.STOP, 20001)
    t0, t1, v0, v1 = vco.RAMP
    vtp = np.interp(time, [0.0, t0, t1], [v0, v0, v1])
    slope = np.where((time > t0) & (time < t1), (v1 - v0) / (t1 - t0), 0.0)
    ripple = 5e-6 * np.sin(2 * np.pi * 2 * CARRIER * time)
    wave = {"time": time, "v(vtp)": vtp, "i(vtp_src)": -(capacitance * slope + leak + ripple)}
    return wave | tank_columns(time, amplitude)


class Simulation:
    """Stands in for simulate and hands back one prepared wave."""

    def __init__(self, wave):
        self.wave = wave
        self.options = None

    def __call__(self, env, points, name, **options):
        self.options = options
        return [{"wave": self.wave}]


@pytest.mark.parametrize("capacitance", [0.9e-12, 1.8e-12])
def test_vtp_load_from_the_ramp_charge(monkeypatch, capacitance):
    simulation = Simulation(vtp_ramp_wave(capacitance))
    monkeypatch.setattr(vco, "simulate", simulation)
    assert vco.vtp_load({}) == pytest.approx(capacitance, rel=1e-2, abs=0)
    assert simulation.options == {"vtp_ramp": True}


def test_vtp_load_ignores_a_steady_leak(monkeypatch):
    monkeypatch.setattr(vco, "simulate", Simulation(vtp_ramp_wave(0.9e-12, leak=-40e-6)))
    assert vco.vtp_load({}) == pytest.approx(0.9e-12, rel=1e-2, abs=0)


def test_vtp_load_without_oscillation_fails(monkeypatch):
    monkeypatch.setattr(vco, "simulate", Simulation(vtp_ramp_wave(0.9e-12, amplitude=0.0)))
    with pytest.raises(MeasurementError):
        vco.vtp_load({})


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_vtp_load_without_ramp_fails(monkeypatch):
    wave = vtp_ramp_wave(0.9e-12)
    wave["v(vtp)"] = np.full_like(wave["time"], 0.8)
    monkeypatch.setattr(vco, "simulate", Simulation(wave))
    with pytest.raises(MeasurementError):
        vco.vtp_load({})


# drift margin

class DriftSweeps:
    """Stands in for sweep: each temperature end and supply shifts the band's frequency."""

    def __init__(self, shifts):
        self.shifts = shifts
        self.runs = []

    def __call__(self, env, bands, **options):
        self.runs.append((options["temperature"], options["supply"]))
        return frequency_table(self.shifts.get((options["temperature"], options["supply"]), 0.0), bands)


# band 2 gives 2.5 GHz at vti 0.97 V, and the targets half a step (20.5 MHz) away at 0.7133 and 0.9867 V
# a shift of -30 MHz raises each vti by 0.2 V, and one of +45 MHz lowers it by 0.3 V
@pytest.mark.parametrize(
    "shifts, nominal, worst",
    [
        # 1.17 V is 0.18 V from the top edge and the lower target, at 0.4133 V, 0.0633 V from the bottom
        ({(125.0, 1.71): -30e6, (-40.0, 1.89): 45e6}, 0.18, 0.0633333),
        ({(-40.0, 1.71): -30e6, (125.0, 1.89): 45e6}, 0.18, 0.0633333),
        # 1.27 V is 0.08 V from the top edge and the upper target, at 1.2867 V, 0.0633 V from it
        ({(125.0, 1.71): 30e6, (-40.0, 1.89): -45e6}, 0.08, 0.0633333),
        ({(-40.0, 1.71): 30e6, (125.0, 1.89): -45e6}, 0.08, 0.0633333),
    ],
    ids=["hot_high", "cold_high", "hot_low", "cold_low"],
)
def test_drift_margin_takes_the_worst_table_and_target(monkeypatch, shifts, nominal, worst):
    sweeps = DriftSweeps(shifts)
    monkeypatch.setattr(vco, "sweep", sweeps)
    assert vco.drift_margin({"temp": 27.0}, frequency_table(), 2, 0.97) == pytest.approx((nominal, worst), abs=1e-6)
    assert sorted(sweeps.runs) == [(-40.0, 1.71), (-40.0, 1.89), (125.0, 1.71), (125.0, 1.89)]


def test_drift_margin_without_drift_is_the_window_distance(monkeypatch):
    monkeypatch.setattr(vco, "sweep", DriftSweeps({}))
    nominal, worst = vco.drift_margin({"temp": 27.0}, frequency_table(), 2, 0.97)
    assert nominal == pytest.approx(1.35 - 0.97)
    assert worst == pytest.approx(1.35 - 0.9866667, abs=1e-6)


def test_drift_margin_outside_the_window_is_negative(monkeypatch):
    monkeypatch.setattr(vco, "sweep", DriftSweeps({(125.0, 1.71): -90e6}))
    nominal, _ = vco.drift_margin({"temp": 27.0}, frequency_table(), 2, 0.97)
    assert nominal == pytest.approx(1.35 - 1.57)


@pytest.mark.parametrize("temp, ends", [(-40.0, [125.0]), (125.0, [-40.0])])
def test_drift_margin_sweeps_only_the_other_end(monkeypatch, temp, ends):
    sweeps = DriftSweeps({})
    monkeypatch.setattr(vco, "sweep", sweeps)
    vco.drift_margin({"temp": temp}, frequency_table(), 2, 0.97)
    assert sorted(sweeps.runs) == [(end, supply) for end in ends for supply in vco.DRIFT_SUPPLIES]


# printed figures

# lpf's R reads 2% above the 3.6k that the offsets assume, so vtp moves 1.02 times the offset
VTP_SCALE = 1.02
VP0 = 0.85
PUSHING = -120e6


def operating_point(point, supply):
    """Frequency of a point: the varactor curve compresses as k (1 - 4 u^2), so the forced slope reads low."""
    dv = point.vtp_step * VTP_SCALE
    return (2.40e9 + 41e6 * point.band + 150e6 * (point.vti - 0.85) + 245e6 * (dv - 4 * dv ** 3)
            + PUSHING * (supply - 1.8))


@pytest.mark.parametrize("worst_point", [0, -1])
def test_main_prints_the_signoff_figures(monkeypatch, capsys, worst_point):
    def simulate(env, points, name, **options):
        supply = options.get("supply", 1.8)
        assert options == ({"gate_ac": True} if name == "bands" else {"supply": supply})
        results = []
        for point in points:
            middle = point == vco.Point(4, vco.VTI_MIDDLE)
            results.append({
                "frequency": operating_point(point, supply),
                "amplitude": 0.45 if middle else 0.3,
                "stress": 1.2,
                "tail": 3.0e-3 if middle else 2.0e-3,
                "supply_current": 3.1e-3 if middle else 2.0e-3,
                "ivco": 101e-6 if middle else 90e-6,
                "vtp": VP0 + point.vtp_step * VTP_SCALE,
                "vp0": VP0,
                "vb": 1.15,
                "start": 4e-9 if point.band == 0 else 2e-9,
            })
        results[worst_point]["stress"] = 1.7
        return results

    monkeypatch.setattr(spice, "signoff_env", lambda: {"vdd": 1.8, "temp": 27.0, "dir": "run"})
    monkeypatch.setattr(vco, "simulate", simulate)
    monkeypatch.setattr(vco, "gate_time_constants", lambda path: (3.5e-6, 5.3e-6))
    monkeypatch.setattr(vco, "vtp_load", lambda env: 0.9e-12)
    monkeypatch.setattr(vco, "drift_margin", lambda env, table, band, vti: (0.3463, 0.208))
    vco.main()
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    small = 1 - 4 * (0.02 * VTP_SCALE) ** 2
    forced = 1 - 4 * (0.15 * VTP_SCALE) ** 2
    assert printed == pytest.approx({
        "f_low_ghz": 2.325,
        "f_high_ghz": 2.762,
        "overlap_pct": 100 * (150 - 41) / 150,
        "step_mhz": 41.0,
        "kvi_mhz_per_v": 150.0,
        # slopes over the measured vtp, not over the offsets asked for
        "kvp_mhz_per_v": 245.0 * small,
        "kvp_force_ratio": forced / small,
        "cvtp_pf": 0.9,
        "supply_pushing_mhz_per_v": -120.0,
        "swing_v": 0.45,
        "stress_v": 1.7,
        "start_ns": 4.0,
        "tail_ma": 3.0,
        "ivco_ua": 101.0,
        "power_mw": 3.1 * 1.8,
        "vb_v": 1.15,
        "vp0_v": 0.85,
        "gate_tau_main_us": 3.5,
        "gate_tau_prop_us": 5.3,
        "band_2g5": 2,
        "vti_2g5_v": 0.97,
        "drift_margin_v": 0.3463,
        "drift_worst_v": 0.208,
    }, rel=1e-3)


def test_gain_points_that_do_not_move_vtp_fail():
    with pytest.raises(MeasurementError):
        vco.slope({"frequency": 2.5e9, "vtp": 0.85}, {"frequency": 2.51e9, "vtp": 0.8505})
