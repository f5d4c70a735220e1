import sys
from collections import Counter, namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

MOS_AREA = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
)

RES_HIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
# the kit draws res_xhigh_po at the same widths (its res_xhigh_po_0p35 to _5p73 cells)
RES_XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
PNP_SIZES = ("W0p68L0p68", "W3p40L3p40")

# pin offsets from the symbol origin, in the order that a description lists its nets
NMOS_PINS = (("d", 20, -30), ("g", -20, 0), ("s", 20, 30), ("b", 20, 0))
PMOS_PINS = (("d", 20, 30), ("g", -20, 0), ("s", 20, -30), ("b", 20, 0))
CAPACITOR_PINS = (("c0", 0, -30), ("c1", 0, 30))
# xschem netlists res_high_po and res_xhigh_po as M P B, so their two ends read swapped in the .spice
RESISTOR_PINS = (("p", 0, -30), ("m", 0, 30), ("b", -20, 0))
VARACTOR_PINS = (("c0", 0, -30), ("c1", 0, 30), ("b", -40, 20))
WIRE_PINS = (("p", 0, -30), ("m", 0, 30))
PNP_PINS = (("c", 20, 30), ("b", -20, 0), ("e", 20, -30))

MOS_ATTRIBUTES = "name={name} W={W} L={L} nf={nf} mult={mult} model={model} spiceprefix=X\n" + MOS_AREA

SYMBOLS = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", NMOS_PINS, MOS_ATTRIBUTES),
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", NMOS_PINS, MOS_ATTRIBUTES),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", PMOS_PINS, MOS_ATTRIBUTES),
    "pfet_01v8_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", PMOS_PINS, MOS_ATTRIBUTES),
    "cap_mim_m3_1": (
        "sky130_fd_pr/cap_mim_m3_1.sym",
        CAPACITOR_PINS,
        "name={name} model={model} W={W} L={L} MF={MF} spiceprefix=X",
    ),
    "res_high_po": (
        "sky130_fd_pr/res_high_po.sym",
        RESISTOR_PINS,
        "name={name} W={W} L={L} model={model} spiceprefix=X mult={mult}",
    ),
    "res_xhigh_po": (
        "sky130_fd_pr/res_xhigh_po.sym",
        RESISTOR_PINS,
        "name={name} W={W} L={L} model={model} spiceprefix=X mult={mult}",
    ),
    "cap_var_lvt": (
        "sky130_fd_pr/cap_var_lvt.sym",
        VARACTOR_PINS,
        "name={name} model={model} W={W} L={L} VM={VM} spiceprefix=X",
    ),
    "pnp_05v5": (
        "sky130_fd_pr/pnp_05v5.sym",
        PNP_PINS,
        "name={name} model=pnp_05v5_{size} m=1 spiceprefix=X",
    ),
    "capa": ("capa.sym", WIRE_PINS, 'name={name} m=1 value={value} footprint=1206 device="wire load"'),
}

COLUMNS = 8
PITCH_X = 560
PITCH_Y = 260
PORT_X = -400
PORT_PITCH = 40
TITLE_SPACE = 80


Device = namedtuple("Device", "model name nets note sizes")


class SheetError(ValueError):
    pass


def number(value):
    if isinstance(value, str):
        return value
    text = f"{value:g}"
    return text if float(text) == value else repr(value)


class Sheet:
    def __init__(self, cell, ports):
        self.cell = cell
        self.ports = []
        for item in ports.split():
            net, _, direction = item.partition(":")
            if direction not in PORT_SYMBOLS:
                raise SheetError(f"{cell}: port {net} needs a direction of in, out or inout")
            self.ports.append((net, direction))
        self.devices = []
        self.titles = {}

    def title(self, text):
        if not text.strip():
            raise SheetError(f"{self.cell}: a title has no text")
        if "{" in text or "}" in text:
            raise SheetError(f"{self.cell}: the title {text!r} has a brace, which xschem reads as the end of the text")
        if len(self.devices) in self.titles:
            raise SheetError(f"{self.cell}: two titles head the same group")
        self.titles[len(self.devices)] = text

    def add(self, model, name, nets, note, **sizes):
        if model not in SYMBOLS:
            raise SheetError(f"{self.cell}: {name} uses {model}, which the sheet writer has no symbol for")
        if any(device.name == name for device in self.devices):
            raise SheetError(f"{self.cell}: {name} is placed twice")
        pins = SYMBOLS[model][1]
        nets = nets.split()
        if len(nets) != len(pins):
            names = " ".join(pin for pin, _, _ in pins)
            raise SheetError(f"{self.cell}: {name} has {len(nets)} nets for the pins {names}")
        if not note.strip():
            raise SheetError(f"{self.cell}: {name} has no note")
        if "{" in note or "}" in note:
            raise SheetError(f"{self.cell}: the note of {name} has a brace, which xschem reads as the end of the text")
        sizes = {key: number(value) for key, value in sizes.items()}
        self.devices.append(Device(model, name, nets, note, sizes))

    def nfet_01v8(self, name, nets, *, W, L, nf=1, mult=1, note):
        self.add("nfet_01v8", name, nets, note, W=W, L=L, nf=nf, mult=mult)

    def nfet_01v8_lvt(self, name, nets, *, W, L, nf=1, mult=1, note):
        self.add("nfet_01v8_lvt", name, nets, note, W=W, L=L, nf=nf, mult=mult)

    def pfet_01v8(self, name, nets, *, W, L, nf=1, mult=1, note):
        self.add("pfet_01v8", name, nets, note, W=W, L=L, nf=nf, mult=mult)

    def pfet_01v8_lvt(self, name, nets, *, W, L, nf=1, mult=1, note):
        self.add("pfet_01v8_lvt", name, nets, note, W=W, L=L, nf=nf, mult=mult)

    def cap_mim_m3_1(self, name, nets, *, W, L, MF=1, note):
        self.add("cap_mim_m3_1", name, nets, note, W=W, L=L, MF=MF)

    def res_high_po(self, name, nets, *, W, L, mult=1, note):
        if W not in RES_HIGH_PO_WIDTHS:
            raise SheetError(f"{self.cell}: {name} has W={W}, not one of the kit widths {RES_HIGH_PO_WIDTHS}")
        self.add("res_high_po", name, nets, note, W=W, L=L, mult=mult)

    def res_xhigh_po(self, name, nets, *, W, L, mult=1, note):
        if W not in RES_XHIGH_PO_WIDTHS:
            raise SheetError(f"{self.cell}: {name} has W={W}, not one of the kit widths {RES_XHIGH_PO_WIDTHS}")
        self.add("res_xhigh_po", name, nets, note, W=W, L=L, mult=mult)

    def cap_var_lvt(self, name, nets, *, W, L, VM=1, note):
        self.add("cap_var_lvt", name, nets, note, W=W, L=L, VM=VM)

    def pnp_05v5(self, name, nets, *, size, note):
        if size not in PNP_SIZES:
            raise SheetError(f"{self.cell}: {name} has size {size}, not one of the kit sizes {PNP_SIZES}")
        self.add("pnp_05v5", name, nets, note, size=size)

    def wire_load(self, name, nets, value):
        self.add("capa", name, nets, "wire load", value=value)

    def check(self):
        if len(self.devices) in self.titles:
            raise SheetError(f"{self.cell}: the title {self.titles[len(self.devices)]!r} heads no device")
        uses = Counter(net for device in self.devices for net in device.nets)
        for net, _ in self.ports:
            if net not in uses:
                raise SheetError(f"{self.cell}: port {net} reaches no device")
        port_nets = {net for net, _ in self.ports}
        for net, count in uses.items():
            if count == 1 and net not in port_nets:
                raise SheetError(f"{self.cell}: net {net} reaches one pin only")

    def text(self):
        self.check()
        lines = list(HEADER)
        source = f"tools/cells/{self.cell}.py"
        lines.append(
            f"T {{generated by {source} with tools/schematic.py; edit the description, not this file}} "
            f"{PORT_X} -160 0 0 0.3 0.3 {{}}"
        )

        for index, (net, direction) in enumerate(self.ports):
            lines.append(
                f"C {{{PORT_SYMBOLS[direction]}}} {PORT_X} {index * PORT_PITCH} 0 0 {{name=p{index + 1} lab={net}}}"
            )

        label = 0
        slot = 0
        shift = 0
        for index, device in enumerate(self.devices):
            # a title starts a new row and pushes the rows below it down
            if index in self.titles:
                slot += -slot % COLUMNS
                shift += TITLE_SPACE
                top = (slot // COLUMNS) * PITCH_Y + shift - 2 * TITLE_SPACE
                lines.append(f"T {{{self.titles[index]}}} -40 {top} 0 0 0.35 0.35 {{}}")

            symbol, pins, template = SYMBOLS[device.model]
            x = (slot % COLUMNS) * PITCH_X
            y = (slot // COLUMNS) * PITCH_Y + shift
            slot += 1
            lines.append(f"T {{{device.note}}} {x - 40} {y - 80} 0 0 0.2 0.2 {{}}")
            attributes = template.format(name=device.name, model=device.model, **device.sizes)
            lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
            for (_, dx, dy), net in zip(pins, device.nets):
                label += 1
                flip = 1 if dx > 0 else 0
                lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
        return "\n".join(lines) + "\n"

    def write(self, path):
        Path(path).write_text(self.text())

    def main(self, argv=None):
        argv = sys.argv[1:] if argv is None else argv
        path = Path(argv[0]) if argv else ROOT / "xschem" / f"{self.cell}.sch"
        self.write(path)
