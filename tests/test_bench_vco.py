import re
from pathlib import Path

import numpy as np
import pytest

from benches import vco
from rimtank import spice
from rimtank.measure import MeasurementError

CARRIER = 2.5e9
# length of each transient in the plain decks
STOP = 20e-9
RAMP = vco.ramp((vco.BENCHES / "vco_ramp.sp").read_text())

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
    time = np.linspace(0.0, STOP, 5001)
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
    time = np.linspace(0.0, STOP, 5001)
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
    time = np.linspace(0.0, STOP, 40001)
    envelope = 0.9 * (1.0 - np.exp(-time / rise))
    differential = envelope * np.sin(2 * np.pi * CARRIER * time)
    # 0.9 of the settled peak is reached at rise times ln 10, within a period
    assert vco.start_time(time, differential) == pytest.approx(rise * np.log(10.0), abs=1.0 / CARRIER)


def test_start_time_without_oscillation_fails():
    time = np.linspace(0.0, STOP, 4001)
    with pytest.raises(MeasurementError):
        vco.start_time(time, 1e-3 * np.ones_like(time))


def test_start_time_of_an_oscillation_that_dies_fails():
    time = np.linspace(0.0, STOP, 40001)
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


# decks and their setup

def deck(name):
    return (vco.BENCHES / name).read_text()


def deck_lines(name):
    return [line.strip() for line in deck(name).splitlines()]


@pytest.mark.parametrize("name", ["vco_refs.sp", "vco_cell.sp", "vco_points.sp", "vco_ramp.sp", "vco_supply.sp"])
def test_plain_decks_name_the_setup_and_run_one_thread(name):
    lines = deck_lines(name)
    assert lines[0] and not lines[0].startswith(("*", "."))
    assert ".include vco_setup.spice" in lines
    assert "set num_threads=1" in lines


def test_points_deck_takes_bias_vb_and_vp0_from_the_cells():
    lines = deck_lines("vco_points.sp")
    # one supply level for the oscillator, its loads and the bias and lpf cells
    assert {"vsupply vdd 0 dc {supply}", "vloads vddl 0 dc {supply}", "vrefs vddr 0 dc {supply}"} <= set(lines)
    assert "xbias 0 ivco_bias idiv iref_p iref_i vddr 0 bias" in lines
    assert "xlpf vtp vti vb_lpf 0 vddr 0 lpf" in lines
    assert "xvco outp outn vti vtp vb b0 b1 b2 0 ivco vdd 0 vco" in lines
    # no ideal bias current, vb or vtp source
    assert not [line for line in lines if re.match(r"^i(osc|div)\b", line)]
    assert not [line for line in lines if re.match(r"^v(b|tp)_src\b", line)]
    assert "rti vti_s vti 100k" in lines
    assert "ivtp 0 vtp dc 0" in lines


def test_points_deck_measures_lpf_r_before_the_points():
    control = deck("vco_points.sp").split(".control")[1]
    head, loop = control.split("foreach vti $vti_values")
    commands = [line.strip() for line in head.splitlines() if not line.startswith("*")]
    assert "op" in commands and not [line for line in commands if line.startswith("tran")]
    assert "$?gate_sweep" in head
    assert "let ivtp_dc = $vtp_steps[$&index] / $r_lpf" in loop
    assert "wrdata point_{$&index}.txt $vectors" in loop
    assert loop.index("reset") < loop.index("alter vti_src") < loop.index("tran")


def test_ramp_deck_drives_the_vtp_port_alone():
    lines = deck_lines("vco_ramp.sp")
    assert "xlpf vtp_lpf vti vb_lpf 0 vddr 0 lpf" in lines
    assert any(line.startswith("vtp_src vtp 0 pwl") for line in lines)
    assert not [line for line in lines if line.startswith("ivtp")] and "$r_lpf" not in deck("vco_ramp.sp")


@pytest.mark.parametrize("code", range(8))
def test_band_bits_follow_the_code(code):
    # the decks' bit expressions, read as written
    expressions = dict(re.findall(r"(bit\d)=\{([^}]*)\}", deck("vco_points.sp")))
    assert expressions == dict(re.findall(r"(bit\d)=\{([^}]*)\}", deck("vco_cell.sp")))
    bits = [eval(expressions[f"bit{bit}"], {"floor": np.floor, "band": code}) for bit in range(3)]
    assert bits == [(code >> bit) & 1 for bit in range(3)]


def test_ramp_is_read_from_the_deck():
    assert vco.ramp("vtp_src vtp 0 pwl(0 0.8 10e-9 0.8 20e-9 0.9)\n") == pytest.approx((10e-9, 20e-9, 0.8, 0.9))
    assert vco.ramp("VTP_SRC vtp 0 pwl(0 0.9 5e-9 0.9 15e-9 0.7)") == pytest.approx((5e-9, 15e-9, 0.9, 0.7))


@pytest.mark.parametrize(
    "text",
    ["", "vtp_src vtp 0 dc 0.8", "vtp_src vtp 0 pwl(0 0.8 10n 0.8 20n 0.9)",
     "vtp_src vtp 0 pwl(0 0.8 10e-9 0.85 20e-9 0.9)", "vtp_src vtp 0 pwl(0 0.8 20e-9 0.8 10e-9 0.9)",
     "vtp_src vtp 0 pwl(0 0.8 10e-9 0.8)"],
    ids=["none", "dc", "suffixes", "no_hold", "backwards", "short"],
)
def test_unreadable_ramp_fails(text):
    with pytest.raises(MeasurementError):
        vco.ramp(text)


@pytest.fixture
def deck_env(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    return {"netlist": str(netlist), "header": "header.spice", "root": str(tmp_path), "vdd": 1.71,
            "dir": str(tmp_path / "run")}


def setup_lines(folder):
    return (Path(folder) / vco.SETUP).read_text().splitlines()


def test_band_setup_holds_its_band_points_and_start(deck_env, tmp_path):
    points = [vco.Point(5, 0.35), vco.Point(5, 0.85, -0.15)]
    vco.write_band_setup(deck_env, tmp_path, points, 125.0, 1.62, ".nodeset v(xbias.vn)=0.6", gate_ac=True)
    lines = setup_lines(tmp_path)
    assert lines[:4] == [f".include {Path('header.spice').absolute()}", f".include {deck_env['netlist']}",
                         f".include {tmp_path / 'spice' / 'coil.spice'}", ".temp 125.0"]
    assert f".param supply=1.62 vti=0.85 band=5 time_step={vco.TIME_STEP}" in lines
    assert ".nodeset v(xbias.vn)=0.6" in lines
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control[:2] == ["set vti_values = ( 0.35 0.85 )", "set vtp_steps = ( 0.0 -0.15 )"]
    vectors = control[2]
    assert vectors.startswith("set vectors = ( ") and "v(xvco.tail)" in vectors and "v(outp)" in vectors
    assert "i(vtp_src)" not in vectors
    assert control[3:] == ["set gate_sweep"]


def test_ramp_setup_lists_no_vtp_steps(deck_env, tmp_path):
    vco.write_band_setup(deck_env, tmp_path, [vco.Point(4, 0.85)], None, 1.8, ".nodeset v(xbias.vn)=0.6",
                         vtp_ramp=True)
    text = "\n".join(setup_lines(tmp_path))
    assert "vtp_steps" not in text and "i(vtp_src)" in text and "gate_sweep" not in text and ".temp" not in text


def test_a_deck_of_two_bands_is_refused(deck_env, tmp_path):
    with pytest.raises(ValueError):
        vco.write_band_setup(deck_env, tmp_path, [vco.Point(5, 0.35), vco.Point(4, 0.35)], None, 1.8, "")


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
    """Stands in for ngspice on the plain decks, keeps each run's setup and writes the files it would."""

    def __init__(self):
        self.runs = []

    def __call__(self, deck, workdir, name=None):
        workdir = Path(workdir)
        setup = (workdir / vco.SETUP).read_text()
        self.runs.append((Path(deck).name, workdir, setup))
        if Path(deck).name == "vco_refs.sp":
            (workdir / "refs.txt").write_text("vb = 1.15\nvtp = 0.85\nivco = 1.1\nxbias.vn = 0.6\nxlpf.vp0 = 0.85\n")
        elif Path(deck).name == "vco_cell.sp":
            for band in re.search(r"set bands = \( (.*) \)", setup).group(1).split():
                (workdir / f"cell_{band}.txt").write_text(f"xvco.sp0 = {band}\n")
        elif "gate_sweep" in setup:
            (workdir / "gate.txt").write_text("gate")
        return ""


def test_simulate_runs_a_deck_for_each_band_from_its_own_starting_point(monkeypatch, deck_env, tmp_path):
    runs = StartingDecks()
    monkeypatch.setattr(spice, "run_file", runs)
    monkeypatch.setattr(vco, "analyse", lambda path, probes: path.relative_to(tmp_path / "run").as_posix())
    points = [vco.Point(4, 0.35), vco.Point(2, 0.35), vco.Point(4, 0.85), vco.Point(4, 0.85, 0.02)]
    results = vco.simulate(deck_env, points, "bands", temperature=125.0, supply=1.71, gate_ac=True)
    assert results == ["bands/band_4/point_1.txt", "bands/band_2/point_1.txt", "bands/band_4/point_2.txt",
                       "bands/band_4/point_3.txt"]
    run = tmp_path / "run" / "bands"
    assert [(deck, folder) for deck, folder, _ in runs.runs] == [
        ("vco_refs.sp", run), ("vco_cell.sp", run), ("vco_points.sp", run / "band_4"),
        ("vco_points.sp", run / "band_2")]
    setups = [setup for _, _, setup in runs.runs]
    assert all(".temp 125.0" in setup and ".param supply=1.71 " in setup for setup in setups)
    # each band starts from the oscillator's own operating point at that band, and only the first runs the AC
    assert ".nodeset v(xbias.vn)=0.6 v(xlpf.vp0)=0.85 v(xvco.sp0)=4" in setups[2]
    assert ".nodeset v(xbias.vn)=0.6 v(xlpf.vp0)=0.85 v(xvco.sp0)=2" in setups[3]
    assert "set vti_values = ( 0.35 0.85 0.85 )" in setups[2] and "set vtp_steps = ( 0.0 0.0 0.02 )" in setups[2]
    assert "set gate_sweep" in setups[2] and "gate_sweep" not in setups[3]
    assert (run / "band_4" / "gate.txt").is_file()
    # the oscillator alone takes the bias current that the reference point gave into its 11k, in the listed bands
    assert "vb_level=1.15 vtp_level=0.85 ivco_current=0.0001" in setups[1]
    assert "set bands = ( 4 2 )" in setups[1]


def test_simulate_with_the_ramp_runs_the_ramp_deck(monkeypatch, deck_env):
    runs = StartingDecks()
    monkeypatch.setattr(spice, "run_file", runs)
    monkeypatch.setattr(vco, "analyse", lambda path, probes: path.name)
    assert vco.simulate(deck_env, [vco.Point(4, 0.85)], "vtp_load", vtp_ramp=True) == ["point_1.txt"]
    assert [deck for deck, _, _ in runs.runs] == ["vco_refs.sp", "vco_cell.sp", "vco_ramp.sp"]


def test_operating_point_file_of_an_earlier_run_is_not_read(monkeypatch, deck_env):
    folder = Path(deck_env["dir"]) / "bands"
    folder.mkdir(parents=True)
    (folder / "refs.txt").write_text("vb = 1.15\nvtp = 0.85\nivco = 1.1\n")
    monkeypatch.setattr(spice, "run_file", lambda deck, workdir, name=None: "")
    with pytest.raises(spice.SimulationError, match="refs.txt"):
        vco.reference_point(deck_env, "bands", None, 1.8)


def test_point_file_of_an_earlier_run_is_not_read(monkeypatch, deck_env):
    runs = StartingDecks()
    monkeypatch.setattr(spice, "run_file", runs)
    stale = vco.band_folder(deck_env, "swing", 4)
    stale.mkdir(parents=True)
    (stale / "point_1.txt").write_text(" time v(outp)\n 0 1.8\n")
    with pytest.raises(spice.SimulationError, match="point_1.txt"):
        vco.simulate(deck_env, [vco.Point(4, 0.85)], "swing")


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
    time = np.linspace(0.0, STOP, 20001)
    t0, t1, v0, v1 = RAMP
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
    monkeypatch.setattr(vco, "supply_pushing", lambda env: {0.0: PUSHING, 1e6: -388e6, 156.25e6: -301e6})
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
        "pushing_dc_mhz_per_v": -120.0,
        "pushing_1mhz_mhz_per_v": -388.0,
        "pushing_156mhz_mhz_per_v": -301.0,
        "pushing_worst_mhz_per_v": 388.0,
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


# supply pushing

def supply_run(path, pushing, frequency, ripple=vco.RIPPLE, phase=0.0, drop=None):
    """The supply deck's record: vdd with a sine from SETTLED, and the carrier pushed by it through pushing in Hz/V."""
    start = vco.SETTLED
    time = np.arange(0.0, start + 2 / frequency + 1e-9, 2e-12)
    after = np.maximum(time - start, 0.0)
    omega = 2 * np.pi * frequency
    supply = 1.8 + ripple * np.sin(omega * after) * (time >= start)
    swing = pushing * ripple / omega * (np.cos(phase) - np.cos(omega * after + phase))
    differential = 0.9 * np.sin(2 * np.pi * (CARRIER * time + swing))
    columns = {"time": time, "v(outp)": 1.8 + differential / 2, "v(outn)": 1.8 - differential / 2, "v(vdd)": supply}
    if drop:
        del columns[drop]
    return write_wrdata(path, columns)


@pytest.mark.parametrize("pushing", [-388e6, 25e6])
def test_ripple_pushing_of_a_known_deviation(tmp_path, pushing):
    path = supply_run(tmp_path / "supply.txt", pushing, 156.25e6)
    assert vco.ripple_pushing(path, 156.25e6) == pytest.approx(pushing, rel=0.01)


@pytest.mark.parametrize("phase, sign", [(0.3, 1), (np.pi - 0.3, -1)])
def test_ripple_pushing_with_a_lag_keeps_its_size_and_sign(tmp_path, phase, sign):
    path = supply_run(tmp_path / "supply.txt", 200e6, 156.25e6, phase=phase)
    assert vco.ripple_pushing(path, 156.25e6) == pytest.approx(sign * 200e6, rel=0.01)


@pytest.mark.parametrize("case", ["no_ripple", "wrong_frequency", "no_vdd", "no_outn"])
def test_ripple_pushing_of_a_broken_record_fails(tmp_path, case):
    ripple = 0.0 if case == "no_ripple" else vco.RIPPLE
    drop = {"no_vdd": "v(vdd)", "no_outn": "v(outn)"}.get(case)
    path = supply_run(tmp_path / "supply.txt", -388e6, 156.25e6, ripple=ripple, drop=drop)
    frequency = 100e6 if case == "wrong_frequency" else 156.25e6
    with pytest.raises((spice.SimulationError, MeasurementError)):
        vco.ripple_pushing(path, frequency)


PUSHING_POINTS = {0.0: -10.3e6, 1e6: -388e6, 156.25e6: 150e6}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pushing_is_the_largest_magnitude_in_either_order(order):
    values = list(PUSHING_POINTS.values())[::order]
    pushing = dict(zip(PUSHING_POINTS, values))
    assert vco.worst_pushing(pushing) == pytest.approx(388e6)
    assert vco.worst_pushing({0.0: -5e6, 1e6: 7e6}) == pytest.approx(7e6)
    assert vco.worst_pushing({0.0: 7e6, 1e6: -5e6}) == pytest.approx(7e6)


def test_pushing_figures_name_each_frequency():
    figures = vco.pushing_figures(PUSHING_POINTS)
    assert figures == {"pushing_dc_mhz_per_v": pytest.approx(-10.3), "pushing_1mhz_mhz_per_v": pytest.approx(-388),
                       "pushing_156mhz_mhz_per_v": pytest.approx(150), "pushing_worst_mhz_per_v": pytest.approx(388)}


def test_pushing_figures_without_a_frequency_fail():
    with pytest.raises(MeasurementError):
        vco.pushing_figures({0.0: -10.3e6, 1e6: -388e6})


def test_supply_deck_puts_every_block_on_the_one_rippled_supply():
    lines = deck_lines("vco_supply.sp")
    sources = [line for line in lines if re.match(r"^v\w*\s+vdd\w*\s+0\b", line)]
    assert sources == ["vsupply vdd 0 dc {supply} sin({supply} {ripple} {ripple_frequency} {ripple_start})"]
    assert "xcoil outp outn vdd coil" in lines
    assert "xvco outp outn vti vtp vb b0 b1 b2 0 ivco vdd 0 vco" in lines
    assert "xbias 0 ivco idiv iref_p iref_i vdd 0 bias" in lines
    assert "xlpf vtp vti vb 0 vdd 0 lpf" in lines
    assert not [line for line in lines if re.search(r"\bvdd[lr]\b", line)]


def test_supply_deck_runs_each_frequency_for_its_count_of_periods():
    control = deck("vco_supply.sp").split(".control")[1]
    assert "foreach frequency $ripple_frequencies" in control
    assert "let tstop = ripple_start + $ripple_periods[$&index] / $frequency" in control
    assert "wrdata supply_{$&index}.txt v(outp) v(outn) v(vdd)" in control
    assert control.index("alterparam ripple_frequency") < control.index("reset") < control.index("tran")


def test_supply_deck_runs_at_the_ripple_step():
    control = deck("vco_supply.sp").split(".control")[1]
    steps = re.findall(r"^\s*tran (\S+) \S+ 0 (\S+)$", control, re.M)
    assert len(steps) == 1 and all(float(step) == pytest.approx(vco.RIPPLE_STEP) for step in steps[0])
    assert vco.RIPPLE_STEP == pytest.approx(2 * vco.TIME_STEP)


def test_supply_pushing_runs_the_static_points_and_the_sine_deck(monkeypatch, deck_env):
    runs = StartingDecks()
    static = []
    monkeypatch.setattr(spice, "run_file", runs)
    monkeypatch.setattr(vco, "simulate", lambda env, points, name, supply=None: static.append((name, supply))
                        or [{"frequency": 2.5e9 + 10e6 * (supply - 1.71)}])
    monkeypatch.setattr(vco, "ripple_pushing", lambda path, frequency: (path.name, frequency))
    pushing = vco.supply_pushing(deck_env)
    assert static == [("supply_low", 1.62), ("supply_high", 1.8)]
    assert pushing[0.0] == pytest.approx(10e6)
    assert pushing[1e6] == ("supply_1.txt", 1e6) and pushing[156.25e6] == ("supply_2.txt", 156.25e6)
    deck_name, folder, setup = runs.runs[-1]
    assert deck_name == "vco_supply.sp" and folder == Path(deck_env["dir"]) / "supply" / "band_4"
    assert ".param supply=1.71 vti=0.85 band=4 ripple=0.01 ripple_start=1.4e-08" in setup
    assert "set ripple_frequencies = ( 1000000.0 156250000.0 )" in setup
    assert "set ripple_periods = ( 1 2 )" in setup


@pytest.mark.parametrize("taus", [(3.5e-6, 4.8e-6), (4.8e-6, 3.5e-6)])
def test_gate_corner_is_the_slower_gate_in_either_order(monkeypatch, deck_env, taus):
    runs = []
    monkeypatch.setattr(vco, "simulate", lambda env, points, name, **options: runs.append((points, name, options)))
    monkeypatch.setattr(vco, "gate_time_constants", lambda path: taus)
    assert vco.gate_corner_hz(deck_env) == pytest.approx(1 / (2 * np.pi * 4.8e-6))
    assert runs == [([vco.Point(4, 0.85)], "gates", {"gate_ac": True})]
