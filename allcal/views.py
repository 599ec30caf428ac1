"""Views of dac4 for its users."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from allcal import AllcalError, files, readback
from allcal.kit import LABELS, LAYERS


@dataclass(frozen=True)
class Port:
    """One port of dac4 as the port table gives it."""
    name: str
    direction: str
    symbol_side: str
    layer: str
    function: str


INPUT_FUNCTION = "input of a switch tile: high steers its cell to IOUTP, low to IOUTN"

PORT_TABLE = (
    Port("VDD", "supply", "top", "met3", "supply of the sources, cascodes and bias, 1.8 V"),
    Port("VDDD", "supply", "top", "met1", "supply of the switch drivers, 1.8 V"),
    Port("VSS", "ground", "bottom", "met1", "the only ground"),
    Port("IREF", "reference", "left", "met3",
         "reference current, 2.5 to 7.5 uA (5 uA nominal), drawn out of the pin, which sits at 0.39 to 0.75 V"),
    Port("IOUTP", "output", "right", "met3", "sum of the cells steered high, held by the load between 0.3 and 1.1 V"),
    Port("IOUTN", "output", "right", "met3", "sum of the cells steered low, held by the load between 0.3 and 1.1 V"),
) + tuple(Port(f"T{k}", "input", "left", "met2", INPUT_FUNCTION) for k in range(15)) + (
    Port("TSP", "input", "left", "met2", "input of the spare cell's switch tile"),
)

XSCHEM_HEADER = "v {xschem version=3.4.7 file_version=1.2\n* dac4 symbol, written by allcal views dac4 from the build\n}"

# Symbol grid in xschem units: pin pitch, stub length and body edges
PITCH = 20
STUB = 20
HALF_WIDTH = 120

# LEF layers that take a pin or an obstruction, with their drawing and label layers
LEF_LAYERS = (("li1", "li"), ("met1", "met1"), ("met2", "met2"), ("met3", "met3"), ("met4", "met4"))

LEF_USE = {"supply": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND"), "reference": ("INPUT", "ANALOG"),
           "output": ("OUTPUT", "ANALOG"), "input": ("INPUT", "SIGNAL")}

VIEWS = ("dac4.sym", "dac4.lef", "dac4.v")


def subcircuit_ports(netlist, name="dac4"):
    """Return the ports of a subcircuit, in order, from a SPICE netlist with its continuation lines."""
    path = Path(netlist)
    if not path.is_file():
        raise AllcalError(f"{path}: no such netlist; run allcal build dac4 first")
    lines = path.read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            ports = [port for port in ports if "=" not in port]
            if not ports:
                raise AllcalError(f"{path}: .subckt {name} has no ports")
            return ports
    raise AllcalError(f"{path}: no .subckt {name}")


def table_for(ports, source):
    """Return the port table's entry of every port, in the subcircuit's order."""
    known = {port.name: port for port in PORT_TABLE}
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise AllcalError(f"{source}: port {', '.join(unknown)} of dac4 is not in the port table of the views")
    missing = [name for name in known if name not in ports]
    if missing:
        raise AllcalError(f"{source}: dac4 has no port {', '.join(missing)}, which the port table holds")
    return [known[port] for port in ports]


def symbol(ports, name="dac4"):
    """Return an xschem symbol whose pins follow the subcircuit's order."""
    sides = {side: [port for port in ports if port.symbol_side == side] for side in ("left", "right", "top", "bottom")}
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    half_height = (rows + 1) * PITCH // 2
    lines = [
        XSCHEM_HEADER,
        "G {}",
        "K {type=primitive",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # Body
    left, right, top, bottom = -HALF_WIDTH, HALF_WIDTH, -half_height, half_height
    lines += [f"L 4 {left} {top} {right} {top} {{}}", f"L 4 {left} {bottom} {right} {bottom} {{}}",
              f"L 4 {left} {top} {left} {bottom} {{}}", f"L 4 {right} {top} {right} {bottom} {{}}"]

    # Pin places, spread along each side about its centre
    places = {}
    for side, members in sides.items():
        for index, port in enumerate(members):
            offset = (index - (len(members) - 1) / 2) * (PITCH if side in ("left", "right") else 4 * PITCH)
            offset = int(offset)
            places[port.name] = {
                "left": (left - STUB, offset, left, offset),
                "right": (right + STUB, offset, right, offset),
                "top": (offset, top - STUB, offset, top),
                "bottom": (offset, bottom + STUB, offset, bottom),
            }[side]

    # Pins in the subcircuit's order, which xschem keeps for @pinlist
    direction = {"input": "in", "reference": "in", "output": "out", "supply": "inout", "ground": "inout"}
    for port in ports:
        x, y, inner_x, inner_y = places[port.name]
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                     f"{{name={port.name} dir={direction[port.direction]}}}")
        lines.append(f"L 4 {x} {y} {inner_x} {inner_y} {{}}")

    # Pin names inside the body
    for port in ports:
        x, y, inner_x, inner_y = places[port.name]
        if port.symbol_side == "left":
            lines.append(f"T {{{port.name}}} {inner_x + 5} {inner_y - 6} 0 0 0.2 0.2 {{}}")
        elif port.symbol_side == "right":
            lines.append(f"T {{{port.name}}} {inner_x - 5} {inner_y - 6} 0 1 0.2 0.2 {{}}")
        elif port.symbol_side == "top":
            lines.append(f"T {{{port.name}}} {inner_x - 10} {inner_y + 5} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{port.name}}} {inner_x - 10} {inner_y - 17} 0 0 0.2 0.2 {{}}")

    # Cell and instance names
    lines.append("T {@symname} -30 -20 0 0 0.3 0.3 {}")
    lines.append(f"T {{@name}} {right - 30} {top - 25} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n"


def microns(value):
    """Return a coordinate in um with no trailing zeros, for a file that must rebuild byte for byte."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def rectangles_um(region, unit):
    """Return the rectangles that make up a Manhattan region, in um and sorted."""
    boxes = []
    for piece in region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
        if not piece.is_box():
            raise AllcalError(f"a piece at {piece.bbox()} is not a rectangle; only Manhattan metal can go into the LEF")
        box = piece.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return [tuple(microns(coordinate * unit) for coordinate in box) for box in sorted(boxes)]


def lef(gds, ports, name="dac4"):
    """Return a LEF macro of CLASS BLOCK from the layout: outline, pins on their labelled metal, the rest as OBS."""
    layout = readback.read_gds(gds, "; run allcal build dac4 first", header=True)
    if not layout.has_cell(name):
        raise AllcalError(f"{gds}: no cell {name}")
    top = layout.cell(name)
    unit = layout.dbu
    outline = top.bbox()
    if outline.empty():
        raise AllcalError(f"{gds}: {name} is empty")

    # Metal of each layer, merged, and the labels in the top cell alone
    metal, labels = {}, {}
    for lef_name, kit_name in LEF_LAYERS:
        index = layout.find_layer(*LAYERS[kit_name])
        metal[lef_name] = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()
        label_index = layout.find_layer(*LABELS[kit_name])
        if label_index is None:
            continue
        for shape in top.shapes(label_index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append((lef_name, shape.text.trans.disp))

    # Pin of every port: the metal piece under its label
    pins = {lef_name: kdb.Region() for lef_name in metal}
    pin_shapes = {}
    for port in ports:
        found = labels.get(port.name, [])
        if len(found) != 1:
            raise AllcalError(f"{gds}: {name} holds {len(found)} labels {port.name} where one is needed")
        lef_name, point = found[0]
        probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        piece = metal[lef_name].interacting(probe)
        if piece.count() != 1:
            raise AllcalError(f"{gds}: label {port.name} is not on one piece of {lef_name}")
        pin_shapes[port.name] = (lef_name, piece)
        pins[lef_name] += piece

    # Header, with the geometry in the layout's own coordinates and ORIGIN at the outline's lower left corner
    lines = [
        f"# {name} abstract, written by allcal views {name} from the layout",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        f"  DATABASE MICRONS {round(1 / unit)} ;",
        "END UNITS",
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {name} ;",
        f"  ORIGIN {microns(-outline.left * unit)} {microns(-outline.bottom * unit)} ;",
        f"  SIZE {microns(outline.width() * unit)} BY {microns(outline.height() * unit)} ;",
    ]

    # Pins in the subcircuit's order
    for port in ports:
        lef_name, piece = pin_shapes[port.name]
        direction, use = LEF_USE[port.direction]
        lines += [f"  PIN {port.name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {lef_name} ;"]
        lines += [f"        RECT {' '.join(box)} ;" for box in rectangles_um(piece, unit)]
        lines += ["    END", f"  END {port.name}"]

    # Everything else under OBS
    lines.append("  OBS")
    for lef_name, region in metal.items():
        rest = region - pins[lef_name]
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {lef_name} ;")
        lines += [f"      RECT {' '.join(box)} ;" for box in rectangles_um(rest, unit)]
    lines += ["  END", f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def verilog(ports, name="dac4"):
    """Return a behavioural Verilog model: each output carries the number of cells steered to it."""
    inputs = [port.name for port in ports if port.direction == "input"]
    declarations = []
    for port in ports:
        if port.direction in ("supply", "ground"):
            declarations.append(f"inout  wire       {port.name}")
        elif port.direction == "output":
            declarations.append(f"output wire [4:0] {port.name}")
        else:
            declarations.append(f"input  wire       {port.name}")
    body = ",\n".join(f"    {line}" for line in declarations)
    terms = [f"{{4'd0, {signal}}}" for signal in inputs]
    total = "\n        + ".join(" + ".join(terms[start:start + 4]) for start in range(0, len(terms), 4))
    lines = [
        f"// {name} behavioural model, written by allcal views {name}",
        "`timescale 1ns / 1ps",
        "",
        f"module {name} #(",
        "    // Unit current in A; the block copies the current drawn out of IREF into each cell",
        "    parameter real UNIT_CURRENT = 5.0e-6",
        ") (",
        body,
        ");",
        "",
        "    // Count the cells steered to IOUTP, one for each high input, thermometer code or not",
        f"    wire [4:0] high =\n          {total};",
        "",
        "    // Drive unknown counts while a supply is off",
        "    wire powered = (VDD === 1'b1) && (VDDD === 1'b1) && (VSS === 1'b0);",
        "",
        "    assign IOUTP = powered ? high : 5'bx;",
        f"    assign IOUTN = powered ? 5'd{len(inputs)} - high : 5'bx;",
        "",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def write(build, out, name="dac4", echo=print):
    """Write the symbol, LEF and Verilog of dac4 from its build folder; return their paths."""
    build = Path(build)
    netlist, gds = build / f"{name}.spice", build / f"{name}.gds"
    echo(f"allcal: reading the ports of {name} from {netlist}")
    ports = table_for(subcircuit_ports(netlist, name), netlist)
    files.check_folder(out, VIEWS)
    echo(f"allcal: {len(ports)} ports: {' '.join(port.name for port in ports)}")
    views = {f"{name}.sym": symbol(ports, name)}
    echo(f"allcal: reading the layout {gds} for the LEF")
    views[f"{name}.lef"] = lef(gds, ports, name)
    views[f"{name}.v"] = verilog(ports, name)
    files.write_set(out, views)
    written = [Path(out) / view for view in views]
    for path in written:
        echo(f"allcal: wrote {path} ({path.stat().st_size} bytes)")
    return written
