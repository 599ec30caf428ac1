"""LEF abstract of dac4."""

import klayout.db as kdb

from allcal import AllcalError
from allcal.checks import readback
from allcal.kit import LABELS, LAYERS

# LEF layers that take a pin or an obstruction, with their drawing and label layers
LEF_LAYERS = (("li1", "li"), ("met1", "met1"), ("met2", "met2"), ("met3", "met3"), ("met4", "met4"))

LEF_USE = {"supply": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND"), "reference": ("INPUT", "ANALOG"),
           "output": ("OUTPUT", "ANALOG"), "input": ("INPUT", "SIGNAL")}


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
