import argparse
import re
import sys
from pathlib import Path

from rimtank.measure import MeasurementError

CELLS = ("vco", "c2c", "div8", "refbuf", "pfd", "cp_prop", "cp_int", "lpf", "bias")
NETLISTS = Path("build/xschem")
CORE = Path("spice/pll_core.spice")

MOSFETS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
           "sky130_fd_pr__pfet_01v8_lvt"}
CAPACITORS = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"}
RESISTORS = {"sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po"}
VARACTORS = {"sky130_fd_pr__cap_var_lvt", "sky130_fd_pr__cap_var_hvt"}
PNP = re.compile(r"sky130_fd_pr__pnp_05v5_W(\d+)p(\d+)L(\d+)p(\d+)")

PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)")


def statements(netlist_text):
    """Element lines with their continuations joined, comments and dot lines left out."""
    joined = []
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasurementError(f"continuation with no line before it: {line}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [line for line in joined if not line.startswith(".")]


def number(parameters, name, line, default=None):
    text = parameters.get(name.lower())
    if text is None:
        if default is None:
            raise MeasurementError(f"no {name} on: {line}")
        return default
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{name}={text} is not a number on: {line}") from None
    if not value > 0:
        raise MeasurementError(f"{name}={text} is not positive on: {line}")
    return value


def device_area(line):
    """Area of one element line in um2, None for a wire load.

    m on the line is the instance count that ngspice builds. The kit's subcircuits read mult and the
    capacitor's MF for mismatch alone, and W is the total width over the nf fingers. The varactor's
    VM multiplies its own charge, so a line with VM and m builds VM times m units.
    """
    name = line.split()[0].lower()
    if name.startswith("c"):
        return None
    if not name.startswith("x"):
        raise MeasurementError(f"not a kit device: {line}")
    parameters = {key.lower(): value for key, value in PARAMETER.findall(line)}
    words = PARAMETER.sub("", line).split()
    if len(words) < 3:
        raise MeasurementError(f"unreadable device line: {line}")
    model = words[-1]
    count = number(parameters, "m", line, 1.0)

    if model in MOSFETS or model in CAPACITORS or model in RESISTORS:
        return number(parameters, "W", line) * number(parameters, "L", line) * count
    if model in VARACTORS:
        return number(parameters, "W", line) * number(parameters, "L", line) * number(parameters, "VM", line) * count
    match = PNP.fullmatch(model)
    if match:
        width, length = (float(f"{whole}.{fraction}") for whole, fraction in (match.group(1, 2), match.group(3, 4)))
        return width * length * count
    raise MeasurementError(f"unknown device {model}: {line}")


def cell_area(netlist_text):
    """Summed device area of a netlist in um2; wire loads count nothing."""
    areas = [device_area(line) for line in statements(netlist_text)]
    devices = [area for area in areas if area is not None]
    if not devices:
        raise MeasurementError("the netlist holds no device")
    return sum(devices)


def placements(core_text):
    """How many times the core places each cell."""
    counts = {}
    for line in statements(core_text):
        words = line.split()
        if words[0].lower().startswith("x"):
            counts[words[-1].lower()] = counts.get(words[-1].lower(), 0) + 1
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="summed device area of the cells that have no layout")
    parser.add_argument("--netlists", type=Path, default=NETLISTS, help="folder of the leaf netlists")
    parser.add_argument("--core", type=Path, default=CORE, help="the top level that places the cells")
    args = parser.parse_args(argv)

    try:
        placed = placements(args.core.read_text())
    except (OSError, MeasurementError) as error:
        print(f"area: {args.core}: {error}", file=sys.stderr)
        return 1
    unplaced = [cell for cell in CELLS if not placed.get(cell)]
    if unplaced:
        print(f"area: {args.core} places no " + ", ".join(unplaced), file=sys.stderr)
        return 1

    areas = {}
    for cell in CELLS:
        path = args.netlists / f"{cell}.spice"
        try:
            areas[cell] = cell_area(path.read_text())
        except (OSError, MeasurementError) as error:
            print(f"area: {path}: {error}", file=sys.stderr)
            return 1

    for cell, area in areas.items():
        times = f", placed {placed[cell]} times" if placed[cell] > 1 else ""
        print(f"{cell} = {area:.1f} um2{times}")
    print(f"total = {sum(area * placed[cell] for cell, area in areas.items()):.1f} um2, every placement")
    print("the coil is a model outside every cell and counts no area")
    return 0


if __name__ == "__main__":
    sys.exit(main())
