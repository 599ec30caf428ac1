"""Central cells of dac4."""

from pathlib import Path

from allcal import netlist
from allcal.devices import SD_LENGTH, inverter, mos, tap_row, via1
from allcal.geometry import Canvas, Drawn, Pin, Rect, snap
from allcal.kit import RULES as R

# Tap row below a source device, clear of the poly end cap and the implant edge
TAP_GAP = 0.40
TAP_HEIGHT = R["licon_size"] + 2 * R["licon_tap_enclosure_one"]

# Margin from a tile's diffusion to its outline, so abutted tiles keep diff/tap.3
TILE_MARGIN = 0.30

CELLS = ("dac4_src", "dac4_dummy", "dac4_sw", "dac4_unit")


def source_tile(canvas, name, w, l, dummy=False):
    """Draw one source sub-device over its own n-tap row."""
    cell = canvas.cell(name)
    device = canvas.place(cell, mos(canvas, f"{name}_pfet", "pfet_01v8", w, l), 0, 0)
    source = device.pin("sd0")[0].rect
    drain = device.pin("sd1")[0].rect
    gate = device.pin("g")[0].rect
    length = snap(l + 2 * SD_LENGTH)

    # Outline and n-well
    tap_y = snap(-R["poly_past_diff"] - TAP_GAP - TAP_HEIGHT / 2)
    bottom = snap(tap_y - TAP_HEIGHT / 2 - R["nwell_ntap_enclosure"])
    outline = Rect(-TILE_MARGIN, bottom, snap(length + TILE_MARGIN), snap(gate.y1 + R["m1_space"]))
    canvas.box(cell, "nwell", Rect(outline.x0, outline.y0, outline.x1, snap(w + R["nwell_pdiff_enclosure"])))

    # Well tie along the bottom
    inset = R["nwell_ntap_enclosure"]
    strap = tap_row(canvas, cell, "n", outline.x0 + inset, outline.x1 - inset, tap_y, well=False)
    canvas.box(cell, "met1", Rect(outline.x0, strap.y0, outline.x1, strap.y1))

    # Implants out to the outline, so abutted tiles leave no implant gap
    canvas.box(cell, "psdm", Rect(outline.x0, -R["implant_enclosure"], outline.x1, w + R["implant_enclosure"]))
    canvas.box(cell, "nsdm", Rect(outline.x0, outline.y0, outline.x1, snap(tap_y + TAP_HEIGHT / 2 + R["implant_enclosure"])))

    # Source down to the tie
    canvas.box(cell, "met1", Rect(source.x0, strap.cy, source.x1, source.y1))
    pins = {"VDD": [Pin("met1", Rect(outline.x0, strap.y0, outline.x1, strap.y1))]}
    if dummy:
        # Tie drain and gate to VDD as well
        canvas.box(cell, "met1", Rect(drain.x0, strap.cy, drain.x1, drain.y1))
        canvas.box(cell, "met1", Rect(source.x0, source.y0, source.x1, gate.y1))
        canvas.box(cell, "met1", Rect(source.x0, gate.y0, gate.x1, gate.y1))
    else:
        pins["D"] = [Pin("met1", drain)]
        pins["VBP"] = [Pin("met1", gate)]
    return Drawn(cell, outline, pins)


def switch_tile(canvas, name, cas, sw, drv):
    """Draw the cascode, the switch pair and the switch driver of one cell."""
    cell = canvas.cell(name)
    pins = {}

    # Cascode and switches in the VDD well
    cascode = canvas.place(cell, mos(canvas, f"{name}_cas", "pfet_01v8", cas.w_finger, cas.l, cas.fingers), 0, 0)
    x_plus = snap(cascode.outline.x1 + 0.35)
    plus = canvas.place(cell, mos(canvas, f"{name}_swp", "pfet_01v8", sw.w, sw.l), x_plus, 0)
    x_minus = snap(plus.outline.x1 + 0.35)
    minus = canvas.place(cell, mos(canvas, f"{name}_swn", "pfet_01v8", sw.w, sw.l), x_minus, 0)

    # One p implant over the VDD well devices, so no implant gap is left between them
    canvas.box(cell, "psdm", cascode.outline.union(minus.outline).grown(-R["nwell_pdiff_enclosure"] + R["implant_enclosure"]))

    # VDD well tie along the top
    top_device = max(cascode.outline.y1, plus.outline.y1)
    tap_y = snap(top_device + 0.20 + TAP_HEIGHT / 2)
    well_x1 = snap(minus.outline.x1 + R["nwell_pdiff_enclosure"])
    inset = R["nwell_ntap_enclosure"]
    strap = tap_row(canvas, cell, "n", -TILE_MARGIN + inset, well_x1 - inset, tap_y, well=False)
    top = snap(max(tap_y + TAP_HEIGHT / 2 + inset, 0))

    # Driver in its own VDDD well, right of the VDD well
    first = inverter(canvas, f"{name}_inv1", drv.wp, drv.wn, drv.l)
    second = inverter(canvas, f"{name}_inv2", drv.wp, drv.wn, drv.l)
    x_driver = snap(well_x1 + R["nwell_space"] - first.outline.x0 + 0.05)

    # Set the driver height so its outputs reach down to the switch gate contacts
    y_driver = snap(minus.pin("g")[0].rect.cy - first.pin("Y")[0].rect.y0 - 0.30)
    inv1 = canvas.place(cell, first, x_driver, y_driver)
    pitch = snap(first.outline.width - 2 * R["nwell_ntap_enclosure"])
    inv2 = canvas.place(cell, second, snap(x_driver + pitch), y_driver)
    right = snap(inv2.outline.x1)

    # Keep the VDDD well clear of a VDD well placed above the tile
    top = snap(max(top, inv2.outline.y1 + R["nwell_space"] + 0.05))
    canvas.box(cell, "nwell", Rect(-TILE_MARGIN, -TILE_MARGIN, well_x1, top))
    canvas.box(cell, "nsdm", Rect(-TILE_MARGIN, snap(tap_y - TAP_HEIGHT / 2 - R["implant_enclosure"]), well_x1, top))
    canvas.box(cell, "met1", Rect(-TILE_MARGIN, strap.y0, right, strap.y1))
    pins["VDD"] = [Pin("met1", Rect(-TILE_MARGIN, strap.y0, right, strap.y1))]

    # Cell drain bar over the outer cascode columns
    d_y = snap(cascode.pin("sd0")[0].rect.cy + 1.0)
    d_cols = [cascode.pin(f"sd{k}")[0].rect for k in range(0, cas.fingers + 1, 2)]
    for column in d_cols:
        via1(canvas, cell, column.cx, d_y)
    half = 0.16
    pins["D"] = [Pin("met2", canvas.box(cell, "met2", Rect(d_cols[0].cx - half, d_y - half, d_cols[-1].cx + half, d_y + half)))]

    # Cascode drain node X to both switches
    x_y = snap(min(plus.pin("sd0")[0].rect.cy, cascode.pin("sd1")[0].rect.y0 + 1.0))
    x_cols = [cascode.pin(f"sd{k}")[0].rect for k in range(1, cas.fingers + 1, 2)]
    x_cols += [plus.pin("sd0")[0].rect, minus.pin("sd0")[0].rect]
    for column in x_cols:
        via1(canvas, cell, column.cx, x_y)
    canvas.box(cell, "met2", Rect(x_cols[0].cx - half, x_y - half, x_cols[-1].cx + half, x_y + half))

    # Switch gates to the driver outputs on met2
    gate_plus = plus.pin("g")[0].rect
    gate_minus = minus.pin("g")[0].rect
    out1 = inv1.pin("Y")[0].rect
    out2 = inv2.pin("Y")[0].rect
    low_y = snap(gate_minus.cy)
    high_y = snap(out1.y1 - 0.30)
    via1(canvas, cell, gate_minus.cx, low_y)
    via1(canvas, cell, out2.cx, low_y)
    canvas.box(cell, "met2", Rect(gate_minus.cx - half, low_y - half, out2.cx + half, low_y + half))
    via1(canvas, cell, gate_plus.cx, gate_plus.cy)
    via1(canvas, cell, out1.cx, high_y)
    canvas.box(cell, "met2", Rect(gate_plus.cx - half, gate_plus.cy - half, gate_plus.cx + half, high_y + half))
    canvas.box(cell, "met2", Rect(gate_plus.cx - half, high_y - half, out1.cx + half, high_y + half))

    # First output drives the second input
    input2 = inv2.pin("A")[0].rect
    canvas.box(cell, "met1", Rect(out1.x0, input2.y0, input2.x1, input2.y1))

    pins["VBC"] = cascode.pins["g"]
    pins["IOUTP"] = plus.pins["sd1"]
    pins["IOUTN"] = minus.pins["sd1"]
    pins["T"] = inv1.pins["A"]
    for rail, net in (("VPWR", "VDDD"), ("VGND", "VSS")):
        pins[net] = [Pin("met1", canvas.box(cell, "met1", inv1.pin(rail)[0].rect.union(inv2.pin(rail)[0].rect)))]
    outline = Rect(-TILE_MARGIN, min(-TILE_MARGIN, inv1.outline.y0, cascode.outline.y0), right, top)
    return Drawn(cell, outline, pins)


def unit_cell(canvas, name, source, switch, n_sub):
    """Draw one complete unit: n_sub source tiles in a row above the switch tile."""
    cell = canvas.cell(name)
    sw = canvas.place(cell, switch, 0, 0)
    y_row = snap(sw.outline.y1 - source.outline.y0)
    pitch = source.outline.width
    tiles = [canvas.place(cell, source, snap(k * pitch), y_row) for k in range(n_sub)]
    half = 0.16

    # VDD from the switch tile's strap up to the source row's strap
    low, high = sw.pin("VDD")[0].rect, tiles[0].pin("VDD")[0].rect
    vdd = canvas.box(cell, "met1", Rect(low.x0, low.y0, min(low.x1, tiles[-1].outline.x1), high.y1))

    # Gate line over the gate contacts
    gates = [tile.pin("VBP")[0].rect for tile in tiles]
    vbp_y = snap(gates[0].cy)
    for gate in gates:
        via1(canvas, cell, snap(gate.cx), vbp_y)
    vbp = canvas.box(cell, "met2", Rect(snap(gates[0].cx) - half, vbp_y - half, snap(gates[-1].cx) + half, vbp_y + half))

    # Drain line across the row and down to the cascode sources
    drains = [tile.pin("D")[0].rect for tile in tiles]
    d_y = snap(drains[0].cy)
    for drain in drains:
        via1(canvas, cell, snap(drain.cx), d_y)
    canvas.box(cell, "met2", Rect(snap(drains[0].cx) - half, d_y - half, snap(drains[-1].cx) + half, d_y + half))
    bar = sw.pin("D")[0].rect
    drop_x = snap(bar.x0 + 1.0)
    canvas.box(cell, "met2", Rect(drop_x - half, bar.y0, drop_x + half, d_y + half))
    canvas.box(cell, "met2", Rect(drop_x - half, d_y - half, snap(drains[0].cx), d_y + half))

    pins = {"VDD": [Pin("met1", vdd)], "VBP": [Pin("met2", vbp)]}
    for port in ("VDDD", "VSS", "VBC", "T", "IOUTP", "IOUTN"):
        pins[port] = sw.pins[port]
    for port, group in pins.items():
        canvas.label(cell, group[0].layer, port, group[0].rect.cx, group[0].rect.cy)
    outline = sw.outline.union(tiles[-1].outline)
    return Drawn(cell, outline, pins)


def label_ports(canvas, drawn):
    """Put each pin's name as a label on its metal in the cell itself."""
    for port, group in drawn.pins.items():
        canvas.label(drawn.cell, group[0].layer, port, group[0].rect.cx, group[0].rect.cy)


def build(params, folder):
    """Draw and write the central cells with their schematics; return the written paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    canvas = Canvas()
    source = source_tile(canvas, "dac4_src", params.src.w_sub, params.src.l)
    dummy = source_tile(canvas, "dac4_dummy", params.src.w_sub, params.src.l, dummy=True)
    switch = switch_tile(canvas, "dac4_sw", params.cas, params.sw, params.drv)

    # Draw the unit before labelling the tiles, so labels stay in their own cells
    unit = unit_cell(canvas, "dac4_unit", source, switch, params.src.n_sub)
    for drawn in (source, dummy, switch):
        label_ports(canvas, drawn)

    written = {}
    for drawn in (source, dummy, switch, unit):
        path = folder / f"{drawn.cell.name}.gds"
        canvas.write(drawn.cell, path)
        written[drawn.cell.name] = path
    schematics = netlist.write_cells(params, folder)
    return {name: (written[name], schematics[name]) for name in CELLS}
