#!/usr/bin/env python3
# Open drain, a deliberate test bug
# It opens one cell's drain in the built dac4 GDS, and LVS and the full-scale row of the sign-off must fail on it.

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

# Put this tree's allcal ahead of an installed one, because the sign-off runs the script in a copy of the project
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from allcal.checks.readback import DRAWN, GDS_HEADER, pfets_and_stack
from allcal.kit import LABELS, LAYERS
from allcal.layout.placement import CELLS

TOP = "dac4"
ARRAY = "dac4_array"
SWITCH = "dac4_sw"

ROUTED = ("met1", "via", "met2", "via2", "met3")


class Refused(Exception):
    pass


def say(line):
    print(f"open_drain: {line}", flush=True)


def read(path):
    if not path.exists():
        raise Refused(f"{path}: no such file")
    if not path.is_file():
        raise Refused(f"{path}: not a file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise Refused(f"{path}: not a GDS file")
    layout = kdb.Layout(True)
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Refused(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    for name in (TOP, ARRAY, SWITCH):
        if not layout.has_cell(name):
            raise Refused(f"{path}: no cell {name}")
    return layout


def labels(layout, cell, layer):
    """Return (text, point) for every label of a cell on one metal, in the cell's own um."""
    index = layout.find_layer(*LABELS[layer])
    if index is None:
        return []
    found = []
    for shape in layout.cell(cell).shapes(index).each():
        if shape.is_text():
            text = shape.dtext
            found.append((text.string, kdb.DPoint(text.x, text.y)))
    return found


def instances(layout, cell):
    return [inst for inst in layout.cell(TOP).each_inst() if inst.cell.name == cell]


class Trace:
    """Nets of dac4 extracted flat, with each cell's sub-devices and its cascode found on them."""

    def __init__(self, layout, path):
        self.layout, self.path = layout, path
        self.extract()
        self.find_cells()

    def extract(self):
        layout = self.layout
        top = layout.cell(TOP)

        def flat(name):
            index = layout.find_layer(*LAYERS[name])
            return kdb.Region(top.begin_shapes_rec(index)) if index is not None else kdb.Region()

        drawn = {name: flat(name) for name in DRAWN + ("via3", "met4")}

        # Extract flat, from diffusion up to met4
        l2n = kdb.LayoutToNetlist(TOP, layout.dbu)
        for name, region in drawn.items():
            l2n.register(region, name)
        self.layers = pfets_and_stack(l2n, drawn, more=[("met3", "via3"), ("via3", "met4")])
        l2n.extract_netlist()
        self.l2n = l2n
        self.circuit = l2n.netlist().circuit_by_name(TOP)
        if self.circuit is None:
            raise Refused(f"{self.path}: the extraction of {TOP} holds no circuit")

    def probe(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        return net.cluster_id if net is not None else None

    def find_cells(self):
        layout, path = self.layout, self.path
        arrays, tiles = instances(layout, ARRAY), instances(layout, SWITCH)
        if len(arrays) != 1:
            raise Refused(f"{path}: {TOP} holds {len(arrays)} instances of {ARRAY}, not one")
        if len(tiles) != len(CELLS):
            raise Refused(f"{path}: {TOP} holds {len(tiles)} switch tiles, not {len(CELLS)}")
        array = arrays[0]
        place = array.dcplx_trans

        # Find each cell's drain exit and the gate line from the array's labels
        exits, gate_net = {}, None
        for text, point in labels(layout, ARRAY, "met2"):
            if text.startswith("D_") and text[2:] in CELLS:
                exits.setdefault(text[2:], []).append(place * point)
            elif text == "VBP":
                gate_net = self.probe("met2", place * point)
        for cell in CELLS:
            if len(exits.get(cell, [])) != 1:
                raise Refused(f"{path}: {ARRAY} labels D_{cell} {len(exits.get(cell, []))} times, not once")
        if gate_net is None:
            raise Refused(f"{path}: the VBP label of {ARRAY} sits on no met2")
        self.exit_point = {cell: points[0] for cell, points in exits.items()}
        self.exit_net = {cell: self.probe("met2", point) for cell, point in self.exit_point.items()}

        # Pair the switch tiles with the cells in the order of the drain exits, ref last, as allcal.layout.top places them
        order = sorted(CELLS, key=lambda cell: self.exit_point[cell].x)
        if order[-1] != "ref":
            raise Refused(f"{path}: the drain of ref does not leave {ARRAY} at its right end")
        tiles = sorted(tiles, key=lambda inst: inst.dcplx_trans.disp.x)
        self.tile = dict(zip(order, tiles))

        # Sort the source sub-devices by the drain exit that they sit on
        cell_of = {}
        for cell, net in self.exit_net.items():
            if net is None:
                raise Refused(f"{path}: the D_{cell} label of {ARRAY} sits on no met2")
            if net in cell_of:
                raise Refused(f"{path}: D_{cell_of[net]} and D_{cell} are one net")
            cell_of[net] = cell
        inside = array.dbbox()
        self.subs = {cell: [] for cell in CELLS}
        for device in self.circuit.each_device():
            at = device.trans.disp
            if not inside.contains(kdb.DPoint(at.x, at.y)) or self.terminal(device, "G") != gate_net:
                continue
            owners = {cell_of[net] for net in self.channels(device) if net in cell_of}
            if len(owners) == 1:
                self.subs[owners.pop()].append(device)
        counts = {len(devices) for devices in self.subs.values()}
        if len(counts) != 1 or 0 in counts:
            listed = ", ".join(f"{cell} {len(devices)}" for cell, devices in self.subs.items())
            raise Refused(f"{path}: the cells do not hold equal numbers of sub-devices ({listed})")
        self.n_sub = counts.pop()

        # Find the cascode of each tile, the pfet with its gate on VBC, and the net of the tile's D pin
        self.cascode_net, self.cascodes = {}, {}
        d_points = [point for text, point in labels(layout, SWITCH, "met2") if text == "D"]
        vbc_points = [point for text, point in labels(layout, SWITCH, "met1") if text == "VBC"]
        if len(d_points) != 1 or len(vbc_points) != 1:
            raise Refused(f"{path}: {SWITCH} must label D and VBC once each")
        for cell, tile in self.tile.items():
            place, box = tile.dcplx_trans, tile.dbbox()
            d_net = self.probe("met2", place * d_points[0])
            vbc_net = self.probe("met1", place * vbc_points[0])
            found = [device for device in self.circuit.each_device()
                     if box.contains(kdb.DPoint(device.trans.disp.x, device.trans.disp.y))
                     and self.terminal(device, "G") == vbc_net]
            if not found:
                raise Refused(f"{path}: no cascode found in the switch tile of {cell} at x={place.disp.x:.3f} um")
            if any(d_net not in self.channels(device) for device in found):
                raise Refused(f"{path}: the cascode of {cell} at x={place.disp.x:.3f} um is not on its tile's D pin")
            self.cascode_net[cell], self.cascodes[cell] = d_net, found

    @staticmethod
    def terminal(device, name):
        net = device.net_for_terminal(name)
        return net.cluster_id if net is not None else None

    def channels(self, device):
        return {self.terminal(device, "S"), self.terminal(device, "D")}

    def reaching(self, cell):
        """Count the sub-devices of a cell that share a net with its cascode's source."""
        return sum(1 for device in self.subs[cell] if self.cascode_net[cell] in self.channels(device))


def cut(layout, trace, cell):
    """Remove every shape of the top cell that lies on the cell's drain net; return what was removed."""
    top = layout.cell(TOP)
    net = trace.circuit.net_by_cluster_id(trace.exit_net[cell])
    removed = []
    for name in ROUTED:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        own = trace.l2n.shapes_of_net(net, trace.layers[name], True)
        doomed = [shape for shape in top.shapes(index).each()
                  if not shape.is_text() and (kdb.Region(shape.polygon) - own).is_empty()]
        for shape in doomed:
            removed.append((name, shape.dbbox()))
            top.shapes(index).erase(shape)
    return removed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Open one cell's drain in a built dac4 GDS (deliberate test bug).")
    parser.add_argument("gds", help="the built dac4 GDS, written back in place")
    parser.add_argument("--cell", default="u5", help="the cell whose drain is opened (default u5)")
    args = parser.parse_args(argv)
    path, cell = Path(args.gds), args.cell

    try:
        if cell not in CELLS:
            raise Refused(f"--cell {cell}: no such cell of {TOP} (one of {' '.join(CELLS)})")

        # Trace the cells before the cut
        layout = read(path)
        say(f"read {path}: {layout.cells()} cells, top cell {TOP}")
        before = Trace(layout, path)
        say(f"traced {len(CELLS)} cells of {before.n_sub} source sub-devices each, "
            f"{sum(len(devices) for devices in before.cascodes.values())} cascode devices in {len(CELLS)} switch tiles")
        for each in CELLS:
            reached = before.reaching(each)
            if reached != before.n_sub:
                raise Refused(f"before the cut, {reached} of {before.n_sub} sub-devices of {each} reach its cascode, "
                              f"so there is no drain connection to open")
        say(f"before the cut, every cell's {before.n_sub} sub-devices reach its cascode")

        # Remove the drain connection from the top cell
        removed = cut(layout, before, cell)
        if not removed:
            raise Refused(f"nothing of D_{cell} is drawn in {TOP}, so there is nothing to cut")
        for layer, box in removed:
            say(f"removed {layer} ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um "
                f"from {TOP}, net D_{cell}")
        layout.write(str(path))
        say(f"wrote {path} with {len(removed)} shapes fewer")

        # Trace the written file again
        after = Trace(read(path), path)
        for each in CELLS:
            reached = after.reaching(each)
            x = after.tile[each].dcplx_trans.disp.x
            if each == cell:
                say(f"  {each:<5}  {reached} of {after.n_sub} sub-devices reach the cascode at x={x:.3f} um "
                    f"({'cut' if reached == 0 else 'NOT CUT'})")
                if reached:
                    raise Refused(f"after the cut, {reached} of {after.n_sub} sub-devices of {cell} still reach its cascode")
            else:
                say(f"  {each:<5}  {reached} of {after.n_sub} sub-devices reach the cascode at x={x:.3f} um")
                if reached != after.n_sub:
                    raise Refused(f"the cut opened {each} as well: {reached} of {after.n_sub} sub-devices reach its cascode")
    except Refused as error:
        print(f"open_drain: error: {error}", file=sys.stderr)
        return 1
    say(f"{cell} is cut off from its cascode, and the {len(CELLS) - 1} other cells still reach theirs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
