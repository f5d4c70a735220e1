from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SHEETS = sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))


def netlist_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def connections(text):
    """Ports of the sheet, and each net with the number of device pins on it."""
    ports, pins = None, Counter()
    for line in netlist_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0] == "**.subckt":
            ports = words[2:]
        elif words[0][0] in "XxCcRr" and not line.startswith("*"):
            fields = [word for word in words[1:] if "=" not in word]
            nodes = fields[:-1]
            if not nodes:
                raise ValueError(f"no nodes in {line!r}")
            pins.update(node.lower() for node in nodes)
    if ports is None:
        raise ValueError("no subcircuit line")
    return [port.lower() for port in ports], pins


def dangling(text):
    ports, pins = connections(text)
    loose = sorted(net for net, count in pins.items() if count < 2 and net not in ports)
    unused = sorted(port for port in ports if port not in pins)
    return loose, unused


@pytest.mark.parametrize("cell", SHEETS)
def test_every_net_of_a_drawn_sheet_joins_two_pins(cell):
    netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make netlists first"
    assert dangling(netlist.read_text()) == ([], [])


def test_a_wire_that_misses_its_pin_is_found():
    text = ("**.subckt inv a y vdd vss\n"
            "XM1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1\n"
            "XM2 y net1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1\n")
    assert dangling(text) == (["net1"], [])


def test_an_unused_port_is_found():
    text = "**.subckt buf a y vdd vss\nXM1 y a vss vss sky130_fd_pr__nfet_01v8\n+ L=0.15 W=1\n"
    assert dangling(text) == ([], ["vdd"])


@pytest.mark.parametrize("text", ["", "XM1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15\n", "**.subckt x a\nXM1 L=1\n"])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        dangling(text)
