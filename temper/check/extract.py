"""Devices and nets of a drawn array, from klayout.db's netlist extraction"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import layers

GDS_HEADER = b"\x00\x06\x00\x02"
POLYGON_LAYERS = ["NWell.drawing", "Activ.drawing", "pSD.drawing", "GatPoly.drawing", "Cont.drawing",
                  "Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Via2.drawing", "Metal3.drawing"]
TEXT_LAYERS = ["Metal1.text", "Metal2.text", "Metal3.text"]


class CheckError(Exception):
    """The input cannot be checked: missing, not GDS, truncated, no such cell, no devices or labels."""


@dataclass(frozen=True)
class Device:
    """One extracted PMOS; position is its gate centre, um."""

    x: float
    y: float
    w: float
    l: float
    source: str
    gate: str
    drain: str
    bulk: str

    @property
    def area(self):
        """Gate area, um2."""
        return self.w * self.l

    @property
    def place(self):
        return f"({self.x:.3f}, {self.y:.3f}) um"


def load(path, cell_name):
    """Layout and top cell of a GDS file; anything unreadable is a CheckError."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: file is missing")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path}: no cell {cell_name}")
    return layout, cell


def region(layout, cell, numbers):
    """Flat merged region of one layer."""
    return db.Region(db.RecursiveShapeIterator(layout, cell, layout.layer(*numbers))).merged()


@dataclass
class Extraction:
    """Extracted devices and the nets under chosen points of the tap layers."""

    devices: list
    extractor: object
    taps: dict

    def tap_net(self, name, x_um, y_um):
        """Name of the net of tap layer name ('ntap' or 'ptap') at a point, or None."""
        net = self.extractor.probe_net(self.taps[name], db.DPoint(x_um, y_um))
        return net.expanded_name() if net else None


def extraction(layout, cell, table):
    """PMOS devices of the cell with the labelled names of their terminal nets, and a probe of its tap nets."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    drawn = {name: extractor.make_polygon_layer(layout.layer(*table[name]), name) for name in POLYGON_LAYERS}
    texts = {name: extractor.make_text_layer(layout.layer(*table[name]), name) for name in TEXT_LAYERS}
    nwell, activ, psd, poly = (drawn[name] for name in POLYGON_LAYERS[:4])

    # Derive device and tap layers
    pactive = activ & psd & nwell
    gate, diffusion = pactive & poly, pactive - poly
    ntap, ptap = (activ - psd) & nwell, (activ & psd) - nwell
    for name, shapes in (("gate", gate), ("diffusion", diffusion), ("ntap", ntap), ("ptap", ptap)):
        extractor.register(shapes, name)
    extractor.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {"SD": diffusion, "G": gate, "P": poly, "W": nwell})

    # Connect contacts, vias and labels
    stack = [drawn[name] for name in POLYGON_LAYERS[4:]]
    for shapes in (diffusion, poly, ntap, ptap, nwell, *stack):
        extractor.connect(shapes)
    for lower in (diffusion, poly, ntap, ptap):
        extractor.connect(lower, drawn["Cont.drawing"])
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower, upper)
    extractor.connect(nwell, ntap)
    for metal, text in zip(("Metal1.drawing", "Metal2.drawing", "Metal3.drawing"), TEXT_LAYERS):
        extractor.connect(drawn[metal], texts[text])
    extractor.extract_netlist()

    # List devices with their net names
    netlist = extractor.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(cell.name)
    found = []
    for device in circuit.each_device() if circuit else ():
        # Read terminals S, G, D and B in the MOS4 extractor's order
        nets = [device.net_for_terminal(terminal).expanded_name() for terminal in range(4)]
        position = device.trans.disp
        found.append(Device(position.x, position.y, device.parameter("W"), device.parameter("L"), *nets))
    return Extraction(found, extractor, {"ntap": ntap, "ptap": ptap})


def labels(layout, cell, table):
    """Text strings on the metal label layers of the top cell."""
    found = set()
    for name in TEXT_LAYERS:
        for shape in cell.shapes(layout.layer(*table[name])).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


def kit_layers(kit_name):
    return layers.layers(POLYGON_LAYERS + TEXT_LAYERS, kit_name)
