from pathlib import Path

import pytest

from rimtank import area
from rimtank.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
NETLIST = (CASES / "area_devices.spice").read_text()

# W x L x m, with VM as well for the varactor, and the PNP's emitter from its name
AREAS = {
    "XM1": 80 * 0.15,
    "XM2": 10 * 4 * 4,
    "XC1": 25 * 20 * 3,
    "XC2": 2 * 0.18 * 9 * 9,
    "XR1": 0.35 * 20 * 2,
    "XR2": 0.69 * 10,
    "XQ1": 3.4 * 3.4 * 2,
}


def test_each_device_kind():
    lines = {line.split()[0]: line for line in area.statements(NETLIST)}
    for name, expected in AREAS.items():
        assert area.device_area(lines[name]) == pytest.approx(expected, rel=1e-12), name
    assert area.device_area(lines["Cw1"]) is None


def test_cell_sums_its_devices_and_leaves_out_wire_loads():
    assert area.cell_area(NETLIST) == pytest.approx(sum(AREAS.values()), rel=1e-12)


def test_continuation_carries_the_instance_count():
    # m=4 sits on the continuation line of XM2, so reading the first line alone gives a quarter
    assert area.cell_area(NETLIST) - area.cell_area(NETLIST.replace("mult=4 m=4", "mult=4 m=1")) == pytest.approx(
        10 * 4 * 3, rel=1e-12)


def test_garbled_line_fails():
    with pytest.raises(MeasurementError, match="XM1"):
        area.cell_area((CASES / "area_garbled.spice").read_text())


@pytest.mark.parametrize("line", [
    "XM9 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 nf=1 m=1",
    "XC9 a vss sky130_fd_pr__cap_mim_m3_1 W=25 L=0 m=1",
    "XC9 a b vss sky130_fd_pr__cap_var_lvt W=2 L=0.18 m=9",
    "XD1 a vss sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4",
    "R1 a b 1k",
    "XM9 a b",
])
def test_unreadable_device_lines_fail(line):
    with pytest.raises(MeasurementError):
        area.device_area(line)


def test_netlist_without_devices_fails():
    with pytest.raises(MeasurementError):
        area.cell_area("** sch_path: empty.sch\nCw1 a vss 2f\n.end\n")


def test_placements_of_the_core():
    placed = area.placements((ROOT / "spice/pll_core.spice").read_text())
    assert placed["c2c"] == 2
    assert all(placed[cell] == 1 for cell in area.CELLS if cell != "c2c")
    assert placed["coil"] == 1 and placed["div2"] == 1


def test_command_prints_every_cell_and_fails_on_a_missing_netlist(tmp_path, capsys):
    for cell in area.CELLS:
        (tmp_path / f"{cell}.spice").write_text(NETLIST)
    core = ["--core", str(ROOT / "spice/pll_core.spice")]
    assert area.main(["--netlists", str(tmp_path)] + core) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(printed) == set(area.CELLS) | {"total"}
    assert float(printed["vco"].split()[0]) == pytest.approx(sum(AREAS.values()), abs=0.05)
    assert "placed 2 times" in printed["c2c"]
    # ten placements of nine cells
    assert float(printed["total"].split()[0]) == pytest.approx(10 * sum(AREAS.values()), abs=0.5)
    (tmp_path / "pfd.spice").unlink()
    assert area.main(["--netlists", str(tmp_path)] + core) == 1
    assert "pfd.spice" in capsys.readouterr().err


def test_command_fails_when_the_core_leaves_out_a_cell(tmp_path, capsys):
    core = tmp_path / "core.spice"
    core.write_text("\n".join(line for line in (ROOT / "spice/pll_core.spice").read_text().splitlines()
                              if not line.startswith("Xdiv8")))
    assert area.main(["--netlists", str(tmp_path), "--core", str(core)]) == 1
    assert "div8" in capsys.readouterr().err
