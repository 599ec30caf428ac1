#!/usr/bin/env python3
# Guard ring deleted, a deliberate test bug
# It removes the n-tap guard ring from the built dac4 GDS, and allcal check guard-ring must fail on it.

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

# Put this tree's allcal ahead of an installed one, because the sign-off runs the script in a copy of the project
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allcal import AllcalError
from allcal.checks.guard_ring import read_layout
from allcal.kit import LAYERS

TOP = "dac4"
ARRAY = "dac4_array"
TAP = LAYERS["tap"]
NSDM = LAYERS["nsdm"]

# Layers that only the ring draws inside its own band
BAND_LAYERS = {name: LAYERS[name] for name in ("tap", "licon", "li", "mcon")}


def say(line):
    print(f"guard_ring: {line}", flush=True)


def read(path):
    return read_layout(path, TOP, ARRAY)


def own_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    return kdb.Region(cell.shapes(index)) if index is not None else kdb.Region()


def ring_cells(layout):
    """Return the cells under the array whose own n-tap closes a loop, the way the ring generator draws it."""
    array = layout.cell(ARRAY)
    found = []
    for index in array.called_cells():
        cell = layout.cell(index)
        ntap = (own_region(layout, cell, TAP) & own_region(layout, cell, NSDM)).merged()
        if any(polygon.holes() for polygon in ntap.each()):
            found.append(cell)
    return found


def flat(layout, cell, spec, only=None):
    """Return a layer of a cell flattened into its coordinates, optionally the shapes of one child cell alone."""
    index = layout.find_layer(*spec)
    region = kdb.Region()
    if index is None:
        return region
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if only is None or shapes.cell().cell_index() == only:
            if shapes.shape().is_box() or shapes.shape().is_polygon() or shapes.shape().is_path():
                region.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    return region


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delete the guard ring from a built dac4 GDS (deliberate test bug).")
    parser.add_argument("gds", help="the built dac4 GDS, written back in place")
    args = parser.parse_args(argv)
    path = Path(args.gds)

    try:
        # Find the ring and its band before the cut
        layout = read(path)
        rings = ring_cells(layout)
        if len(rings) != 1:
            raise AllcalError(f"{path}: {ARRAY} holds {len(rings)} cells with a closed n-tap loop, not one")
        ring = rings[0]
        top = layout.cell(TOP)
        band = flat(layout, top, TAP, only=ring.cell_index()).merged()
        say(f"read {path}: ring cell {ring.name}, its tap covers {band.area() * layout.dbu ** 2:.2f} um2")

        # Delete every placement of the ring and the ring cell itself
        placed = 0
        for parent in list(ring.each_parent_cell()):
            for instance in list(layout.cell(parent).each_inst()):
                if instance.cell_index == ring.cell_index():
                    instance.delete()
                    placed += 1
        name = ring.name
        layout.delete_cell(ring.cell_index())
        layout.write(str(path))
        say(f"removed {placed} placement of {name} and the cell; wrote {path}")

        # Read the written file again and look for anything of the ring
        after = read(path)
        if after.has_cell(name):
            raise AllcalError(f"after the cut, {path} still holds the cell {name}")
        if ring_cells(after):
            raise AllcalError(f"after the cut, {ARRAY} still holds a closed n-tap loop")
        for label, spec in BAND_LAYERS.items():
            left = flat(after, after.cell(TOP), spec) & band
            if not left.is_empty():
                raise AllcalError(f"after the cut, {left.count()} {label} shapes remain on the ring's band")
            say(f"  no {label} left on the ring's band")
    except AllcalError as error:
        print(f"guard_ring: error: {error}", file=sys.stderr)
        return 1
    say("the guard ring is gone")
    return 0


if __name__ == "__main__":
    sys.exit(main())
