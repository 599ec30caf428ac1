"""Source devices read back from a drawn array."""

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from allcal import AllcalError
from allcal.kit import LABELS, LAYERS

# Conductors from diffusion up to met3, in the order that their cuts join them
STACK = [("sd", "licon"), ("poly", "licon"), ("ntap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
         ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"), ("ntap", "nwell")]


@dataclass(frozen=True)
class Found:
    """One pfet as the layout shows it: centre in um from the cell origin, size and nets."""
    x: float
    y: float
    w: float
    l: float
    drain: str
    gate: str
    source: str


GDS_HEADER = b"\x00\x06\x00\x02"

DRAWN = ("nwell", "diff", "tap", "poly", "licon", "psdm", "nsdm", "li", "mcon", "met1", "via", "met2", "via2", "met3")


def pfets_and_stack(extraction, drawn, more=()):
    """Extract the pfets from the drawn layers and connect the stack; return the conductors by name.

    drawn holds the layers of DRAWN, already known to the extraction, and any upper layers that
    more joins onto the stack as (lower, upper) pairs.
    """
    # P-type gates and their source and drain areas inside the well
    pdiff = drawn["diff"] & drawn["psdm"] & drawn["nwell"]
    gate = pdiff & drawn["poly"]
    layers = {name: layer for name, layer in drawn.items() if name not in ("diff", "tap", "psdm", "nsdm")}
    layers["sd"] = pdiff - drawn["poly"]
    layers["ntap"] = drawn["tap"] & drawn["nsdm"]
    for name in ("sd", "ntap"):
        extraction.register(layers[name], name)
    extraction.register(gate, "gate")
    extraction.extract_devices(kdb.DeviceExtractorMOS4Transistor("pfet"),
                               {"SD": layers["sd"], "G": gate, "P": drawn["poly"], "W": drawn["nwell"]})

    # Connect the stack
    for layer in layers.values():
        extraction.connect(layer)
    for lower, upper in STACK + list(more):
        extraction.connect(layers[lower], layers[upper])
    return layers


def source_devices(gds, cell):
    """Extract every pfet of a cell with klayout.db and name its nets from the port labels.

    The extractor does not tell source from drain, so the terminal on VDD is taken as the
    source. A device with both on VDD (a dummy) reports VDD for both.
    """
    return extract(gds, cell)[0]


def read_gds(path, hint="", header=False):
    """Read a layout file, or stop with one line that names it; header also refuses a file that is not GDS."""
    path = Path(path)
    if not path.is_file():
        raise AllcalError(f"{path}: no such layout{hint}")
    if header:
        with path.open("rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise AllcalError(f"{path}: not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AllcalError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    return layout


def extract(gds, cell, measured=("met2", "met3"), clip=None):
    """Return the pfets of a cell and the metal area in um2 of each labelled net on the measured layers.

    clip, a (x0, y0, x1, y1) box in um, limits the areas to the metal inside it.
    """
    path = Path(gds)
    layout = read_gds(path)
    if not layout.has_cell(cell):
        raise AllcalError(f"{path}: no cell {cell}")
    top = layout.cell(cell)
    extraction = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def drawn(name):
        return extraction.make_layer(layout.layer(*LAYERS[name]), name)

    layers = pfets_and_stack(extraction, {name: drawn(name) for name in DRAWN})
    labels = {name: extraction.make_text_layer(layout.layer(*LABELS[name]), f"{name}_label")
              for name in ("met1", "met2", "met3")}

    # Connect the labels
    for name, text in labels.items():
        extraction.connect(layers[name], text)
    extraction.extract_netlist()
    netlist = extraction.netlist()
    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        raise AllcalError(f"{path}: the extraction of {cell} holds no circuit")

    # Metal of each labelled net, through every level of the hierarchy
    areas = {}
    scale = layout.dbu ** 2
    window = kdb.Region(kdb.DBox(*clip).to_itype(layout.dbu)) if clip else None
    for net in circuit.each_net():
        if net.name:
            areas[net.name] = {}
            for name in measured:
                shapes = extraction.shapes_of_net(net, layers[name], True)
                areas[net.name][name] = (shapes & window if window else shapes).area() * scale
    netlist.flatten()

    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        raise AllcalError(f"{path}: the extraction of {cell} holds no circuit")
    found = []
    for device in circuit.each_device():
        nets = [device.net_for_terminal(terminal) for terminal in ("S", "G", "D")]
        names = [net.name or net.expanded_name() if net else "" for net in nets]
        first, gate_net, second = names
        source, drain = (first, second) if first == "VDD" or second != "VDD" else (second, first)
        place = device.trans.disp
        found.append(Found(place.x, place.y, device.parameter("W"), device.parameter("L"), drain, gate_net, source))
    if not found:
        raise AllcalError(f"{path}: no pfet found in {cell}")
    return found, areas


def tile_of(found, pitch_x, pitch_y):
    """Return the (row, col) of the tile that holds a device centre, with the array origin at (0, 0)."""
    return math.floor(found.y / pitch_y), math.floor(found.x / pitch_x)
