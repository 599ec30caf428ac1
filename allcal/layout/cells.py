"""Central cells of dac4."""

from allcal import AllcalError
from allcal.kit import RULES as R
from allcal.kit import grid_up
from allcal.layout.devices import SD_LENGTH, columns, gate_pin, inverter, mos, tap_row, via1, via2
from allcal.layout.geometry import Rect, snap

TAP_HEIGHT = R["licon_size"] + 2 * R["licon_tap_enclosure_one"]

# Tap row clear of the poly end cap or gate contact row next to it
TAP_GAP = 0.40

# Half a spacing of each layer inside the outline, so that tiles abut by translation
EDGE = {
    "psdm": R["implant_space"] / 2,
    "nsdm": R["implant_space"] / 2,
    "diff": R["diff_space"] / 2,
    "tap": R["diff_space"] / 2,
    "poly": R["poly_space"] / 2,
    "npc": R["npc_space"] / 2,
    "li": R["li_space"] / 2,
    "met1": R["m1_space"] / 2,
    "met2": R["m2_space"] / 2,
    "met3": R["m3_space"] / 2,
}

# Room kept under the latch-up distance, so that a size near the bound does not rest on how
# the checker measures the distance
LATCHUP_MARGIN = 0.5

# Plain wires, met2 and met3 as wide as the via pads across them
WIRE1 = 0.23
WIRE2 = R["via_size"] + 2 * R["m2_via_enclosure"]
WIRE3 = R["via2_size"] + 2 * R["m3_via2_enclosure_one"]

# Least distance between the centres of two met3 wires with via pads
WIRE3_PITCH = 0.7

# Supply nets whose straps join along a row when tiles abut; the rows are joined above
JOINED = {
    "src": ("VDD",),
    "dummy": ("VDD",),
    "sw": ("VDD", "VDDD", "VSS"),
}


def widest_source():
    """Return the widest sub-device whose diffusion stays within the latch-up distance of its tie."""
    reach = R["latchup_distance"] - LATCHUP_MARGIN - R["poly_past_diff"] - TAP_GAP
    return round(int(reach / 0.01) * 0.01, 2)


def source_tile(canvas, name, w, l, dummy=False, ports=True):
    """Draw one source sub-device over its own n-tap row, as a tile that abuts on every side.

    Without ports the tile is a primitive, whose device the placing cell takes over.
    """
    if w > widest_source():
        raise AllcalError(f"[source] w_um / n_sub gives sub-devices of W={w:g} um, wider than {widest_source():g} um, "
                          f"so their far end lies beyond {R['latchup_distance']:g} um of the well tie (LU.3); "
                          f"raise n_sub")
    tile = canvas.cell(name, ports=(("VDD",) if dummy else ("D", "VBP", "VDD")) if ports else ())
    nets = {"d": "D", "g": "VBP", "s": "VDD", "b": "VDD"}
    if dummy:
        nets = {"d": "VDD", "g": "VDD", "s": "VDD", "b": "VDD"}
    device = canvas.place(tile, mos(canvas, f"{name}_pfet", "pfet_01v8", w, l), 0, 0, nets=nets, name="XM1")
    source, drain = (pin.rect for pin in columns(device))
    gate = gate_pin(device).rect
    length = snap(l + 2 * SD_LENGTH)

    # Well tie below the device
    tap_y = snap(-R["poly_past_diff"] - TAP_GAP - TAP_HEIGHT / 2)
    strap = tap_row(canvas, tile, "n", 0, length, tap_y, well=False)
    canvas.box(tile, "met1", Rect(source.x0, strap.cy, source.x1, source.y1))

    # Gate pad reaches over the source column, where a gate line can land
    pad = canvas.box(tile, "met1", Rect(source.x0, gate.y0, gate.x1, gate.y1))
    if dummy:
        canvas.box(tile, "met1", Rect(drain.x0, strap.cy, drain.x1, drain.y1))
        canvas.box(tile, "met1", Rect(source.x0, source.y0, source.x1, pad.y1))
    else:
        tile.add_pin("D", "met1", drain)
        tile.add_pin("VBP", "met1", pad)

    # Well over the whole tile, strap to both side edges
    outline = canvas.fit_outline(tile, EDGE)
    canvas.box(tile, "nwell", outline)
    tile.add_pin("VDD", "met1", canvas.box(tile, "met1", Rect(outline.x0, strap.y0, outline.x1, strap.y1)))
    if not ports:
        tile.add_pin("VDD", "met1", source)
    label_ports(canvas, tile)
    return tile.finish(outline)


def switch_tile(canvas, name, cas, sw, drv):
    """Draw the cascode, the switch pair and the switch driver of one cell, stacked.

    From the bottom up: the driver in its own VDDD well, a well gap, then the switch pair,
    the cascode and the VDD tie in the VDD well. Both wells and the VDD, VDDD and VSS
    straps run to both side edges, so that tiles abut in a row.
    """
    tile = canvas.cell(name, ports=("D", "VBC", "T", "IOUTP", "IOUTN", "VDD", "VDDD", "VSS"))

    # Driver, two inverters whose rails abut
    first = inverter(canvas, f"{name}_inv1", drv.wp, drv.wn, drv.l)
    second = inverter(canvas, f"{name}_inv2", drv.wp, drv.wn, drv.l)
    pitch = snap(first.outline.width - 2 * R["nwell_ntap_enclosure"])
    inv1 = canvas.place(tile, first, 0, 0, name="XD1", nets={"A": "T", "Y": "TB", "VPWR": "VDDD", "VGND": "VSS"})
    inv2 = canvas.place(tile, second, pitch, 0, name="XD2", nets={"A": "TB", "Y": "TBB", "VPWR": "VDDD", "VGND": "VSS"})
    out1, out2 = inv1.pin("TB").rect, inv2.pin("TBB").rect
    input2 = inv2.pin("TB").rect
    canvas.box(tile, "met1", Rect(out1.x0, input2.y0, input2.x1, input2.y1))
    driver_well = canvas.extent(first, "nwell")

    # Switch pair in the VDD well, each gate above its driver output
    plus_cell = mos(canvas, f"{name}_swp", "pfet_01v8", sw.w, sw.l, gate="bottom")
    minus_cell = mos(canvas, f"{name}_swn", "pfet_01v8", sw.w, sw.l, gate="bottom")
    well_bottom = grid_up(driver_well.y1 + R["nwell_space"])
    y_switch = grid_up(well_bottom + R["nwell_pdiff_enclosure"])
    x_plus = snap(out1.cx - gate_pin(plus_cell).rect.cx)
    x_minus = max(snap(out2.cx - gate_pin(minus_cell).rect.cx),
                  grid_up(x_plus + plus_cell.outline.x1 - minus_cell.outline.x0 + R["diff_space"]))
    plus = canvas.place(tile, plus_cell, x_plus, y_switch, name="XMP",
                        nets={"s": "X", "d": "IOUTP", "g": "TB", "b": "VDD"})
    minus = canvas.place(tile, minus_cell, x_minus, y_switch, name="XMN",
                         nets={"s": "X", "d": "IOUTN", "g": "TBB", "b": "VDD"})
    switch_top = snap(y_switch + sw.w)

    # Cascode above the switches, with room for the node X bar between them
    cascode_cell = mos(canvas, f"{name}_cas", "pfet_01v8", cas.w_finger, cas.l, cas.fingers)
    lowest_source = min(pin.rect.y0 for pin in columns(cascode_cell)[0::2])
    drain_drop = min(sw.w - pin.rect.y1 for pin in columns(plus_cell)[1::2])
    gap = max(2 * R["poly_past_diff"] + R["poly_space"], R["diff_space"],
              2 * R["m1_space"] + WIRE1 - lowest_source - drain_drop)
    y_cascode = grid_up(switch_top + gap)
    centre = (x_plus + x_minus + minus_cell.outline.x1 + plus_cell.outline.x0) / 2
    x_cascode = snap(centre - (cascode_cell.outline.x0 + cascode_cell.outline.x1) / 2)
    cascode = canvas.place(tile, cascode_cell, x_cascode, y_cascode, name="XMC",
                           nets={"s": "D", "d": "X", "g": "VBC", "b": "VDD"})

    # One p implant over the cascode and the switches, which stand closer than two implant spacings
    devices = cascode.outline.union(plus.outline).union(minus.outline)
    canvas.box(tile, "psdm", devices.grown(R["implant_enclosure"] - R["nwell_pdiff_enclosure"]))

    # Node X bar under the cascode, joining its drains to both switch sources
    node_columns = [pin.rect for pin in columns(cascode)[1::2]]
    switch_sources = [columns(plus)[0].rect, columns(minus)[0].rect]
    bar_top = snap(y_cascode + lowest_source - R["m1_space"])
    bar = canvas.box(tile, "met1", Rect(min(r.x0 for r in node_columns + switch_sources), snap(bar_top - WIRE1),
                                        max(r.x1 for r in node_columns + switch_sources), bar_top))
    for column in node_columns:
        canvas.box(tile, "met1", Rect(column.x0, bar.y0, column.x1, column.y0 + 0.01))
    for column in switch_sources:
        canvas.box(tile, "met1", Rect(column.x0, column.y1 - 0.01, column.x1, bar.y1))

    # Cell drain bar on met2 over the cascode sources, with room on the left for a landing via
    d_y = snap(y_cascode + cas.w_finger / 2)
    d_columns = [pin.rect for pin in columns(cascode)[0::2]]
    for column in d_columns:
        via1(canvas, tile, snap(column.cx), d_y, along="x")
    half = WIRE2 / 2
    d_bar = canvas.box(tile, "met2", Rect(snap(d_columns[0].cx - 0.7), d_y - half, snap(d_columns[-1].cx + 0.2), d_y + half))

    # Switch gates from the driver outputs on met2
    for gate, output in ((gate_pin(plus).rect, out1), (gate_pin(minus).rect, out2)):
        low = via1(canvas, tile, snap(output.cx), snap(output.y1 - 0.2), along="y")
        high = via1(canvas, tile, snap(gate.cx), snap(gate.cy), along="y")
        jog_y = snap(gate.y0 - 0.4)
        canvas.box(tile, "met2", Rect(low.x0, low.y0, low.x1, jog_y + half))
        canvas.box(tile, "met2", Rect(min(low.x0, high.x0), jog_y - half, max(low.x1, high.x1), jog_y + half))
        canvas.box(tile, "met2", Rect(high.x0, jog_y - half, high.x1, high.y1))

    # VDD tie above the cascode gate row, within the latch-up distance of the switches
    tap_y = snap(cascode.outline.y1 + TAP_GAP + TAP_HEIGHT / 2)
    reach = R["latchup_distance"] - LATCHUP_MARGIN
    if tap_y - TAP_HEIGHT / 2 - y_switch > reach:
        raise AllcalError(f"[cascode] w_um / fingers = {cas.w_finger:g} um above [switch] w_um = {sw.w:g} um puts the "
                          f"switches {tap_y - TAP_HEIGHT / 2 - y_switch:.2f} um from the VDD tie, beyond "
                          f"{R['latchup_distance']:g} um (LU.3); raise the cascode's fingers")
    for key, width in (("wp_um", drv.wp), ("wn_um", drv.wn)):
        if width > widest_source():
            raise AllcalError(f"[driver] {key} = {width:g} um is wider than {widest_source():g} um, beyond the "
                              f"latch-up distance of the driver's tie (LU.2, LU.3)")
    diff = canvas.extent(tile, "diff")
    strap = tap_row(canvas, tile, "n", diff.x0, diff.x1, tap_y, well=False)

    # Wells and straps out to the side edges, the VDD well also to the top edge
    outline = canvas.fit_outline(tile, EDGE)
    canvas.box(tile, "nwell", Rect(outline.x0, well_bottom, outline.x1, outline.y1))
    canvas.box(tile, "nwell", Rect(outline.x0, driver_well.y0, outline.x1, driver_well.y1))
    tile.add_pin("VDD", "met1", canvas.box(tile, "met1", Rect(outline.x0, strap.y0, outline.x1, strap.y1)))
    for net in ("VDDD", "VSS"):
        rail = inv1.pin(net).rect
        tile.add_pin(net, "met1", canvas.box(tile, "met1", Rect(outline.x0, rail.y0, outline.x1, rail.y1)))

    tile.add_pin("D", "met2", d_bar)
    tile.add_pin("VBC", "met1", gate_pin(cascode).rect)
    tile.add_pin("T", "met1", inv1.pin("T").rect)
    tile.add_pin("IOUTP", "met1", columns(plus)[1].rect)
    tile.add_pin("IOUTN", "met1", columns(minus)[1].rect)

    # Drain up to the top edge and input down to the bottom edge on met2, where a router can reach them
    half = R["m2_width"]  # stubs twice the least width, 0.28 um
    drain_stub = Rect(snap(d_bar.cx - half), d_bar.y0, snap(d_bar.cx + half), snap(outline.y1 - EDGE["met2"]))
    tile.add_pin("D", "met2", canvas.box(tile, "met2", drain_stub))
    entry = inv1.pin("T").rect
    landing = via1(canvas, tile, snap(entry.cx), snap(entry.cy), along="y")
    input_stub = Rect(snap(entry.cx - half), snap(outline.y0 + EDGE["met2"]), snap(entry.cx + half), landing.y1)
    tile.add_pin("T", "met2", canvas.box(tile, "met2", input_stub))
    label_ports(canvas, tile)
    return tile.finish(outline)



def block_shape(count, source, switch):
    """Choose columns and rows of source tiles that give the smallest unit beside the switch tile."""
    best = None
    for cols in range(1, count + 1):
        if count % cols:
            continue
        rows = count // cols
        width = cols * source.width + R["nwell_space"] + switch.width
        height = max(rows * source.height, switch.height)
        if best is None or width * height < best[0] - 1e-9:
            best = (width * height, cols, rows)
    return best[1], best[2]


def unit_cell(canvas, name, source, switch, n_sub):
    """Draw one complete unit: a block of n_sub source tiles beside its switch tile.

    The block and the switch tile stand one well spacing apart, because the switch tile's
    VDDD well reaches its side edges. Gate and drain lines run on met2 down each column of
    the block and join on met3; a met1 spine in the gap joins the VDD straps.
    """
    unit = canvas.cell(name, ports=("VDD", "VDDD", "VSS", "VBP", "VBC", "T", "IOUTP", "IOUTN"))
    cols, rows = block_shape(n_sub, source.outline, switch.outline)
    pitch_x, pitch_y = source.outline.width, source.outline.height

    # Source block with its lower left corner at the origin
    tiles = {}
    for row in range(rows):
        for col in range(cols):
            x, y = snap(col * pitch_x - source.outline.x0), snap(row * pitch_y - source.outline.y0)
            tiles[row, col] = canvas.place(unit, source, x, y, name=f"XS{row * cols + col}",
                                           nets={"D": "D", "VBP": "VBP", "VDD": "VDD"})
    block = Rect(0, 0, snap(cols * pitch_x), snap(rows * pitch_y))

    # Gate line height, just below the top row's gate pads
    y_gate = snap(tiles[rows - 1, 0].pin("VBP").rect.cy - 0.45)

    # Switch tile to the right, its top level with the block's unless the lines would clash
    x_switch = snap(block.x1 + R["nwell_space"] - switch.outline.x0)
    y_top = snap(block.y1 - switch.outline.y1)
    d_rel = switch.pin("D").rect.cy
    y_switch = y_top if abs(y_top + d_rel - y_gate) >= WIRE3_PITCH else snap(y_gate - WIRE3_PITCH - d_rel)
    sw = canvas.place(unit, switch, x_switch, y_switch, name="XSW",
                      nets={port: port for port in switch.ports})
    d_bar = sw.pin("D").rect
    y_drain = snap(d_bar.cy)

    # Gate lines down each column, joined on met3
    gate_x = []
    half = WIRE2 / 2
    for col in range(cols):
        pads = [tiles[row, col].pin("VBP").rect for row in range(rows)]
        x = snap(pads[0].x0 + half)
        for pad in pads:
            via1(canvas, unit, x, snap(pad.cy), along="y")
        low, high = min(pad.cy for pad in pads + [Rect(0, y_gate, 0, y_gate)]), max(pad.cy for pad in pads)
        canvas.box(unit, "met2", Rect(x - half, snap(low - 0.16), x + half, snap(high + 0.16)))
        via2(canvas, unit, x, y_gate, on_wire=True)
        gate_x.append(x)
    gate_line = canvas.box(unit, "met3", Rect(snap(gate_x[0] - WIRE3 / 2), snap(y_gate - WIRE3 / 2),
                                             snap(gate_x[-1] + WIRE3 / 2), snap(y_gate + WIRE3 / 2)))
    gate_line = with_length(canvas, unit, gate_line)

    # Drain lines down each column, joined on met3 and brought to the cascode's drain bar
    drain_x = []
    for col in range(cols):
        drains = [tiles[row, col].pin("D").rect for row in range(rows)]
        x = snap(drains[0].cx)
        for drain in drains:
            via1(canvas, unit, x, snap(drain.cy), along="y")
        low = min([drain.cy for drain in drains] + [y_drain])
        high = max([drain.cy for drain in drains] + [y_drain])
        canvas.box(unit, "met2", Rect(x - half, snap(low - 0.16), x + half, snap(high + 0.16)))
        via2(canvas, unit, x, y_drain, on_wire=True)
        drain_x.append(x)
    landing = snap(d_bar.x0 + WIRE3 / 2)
    via2(canvas, unit, landing, y_drain, on_wire=True)
    canvas.box(unit, "met3", Rect(snap(drain_x[0] - WIRE3 / 2), snap(y_drain - WIRE3 / 2),
                                  snap(landing + WIRE3 / 2), snap(y_drain + WIRE3 / 2)))

    # VDD spine in the well gap, joining every row's strap and the switch tile's
    straps = [tiles[row, cols - 1].pin("VDD").rect for row in range(rows)] + [sw.pin("VDD").rect]
    spine = Rect(snap(block.x1 + EDGE["met1"]), min(s.y0 for s in straps),
                 snap(block.x1 + EDGE["met1"] + 0.3), max(s.y1 for s in straps))
    canvas.box(unit, "met1", spine)
    for strap in straps[:-1]:
        canvas.box(unit, "met1", Rect(snap(block.x1 - 0.1), strap.y0, spine.x1, strap.y1))
    canvas.box(unit, "met1", Rect(spine.x0, straps[-1].y0, snap(sw.outline.x0 + 0.1), straps[-1].y1))

    unit.add_pin("VDD", "met1", spine)
    unit.add_pin("VBP", "met3", gate_line)
    for port in ("VDDD", "VSS", "VBC", "T", "IOUTP", "IOUTN"):
        unit.pins.append(sw.pin(port))
    label_ports(canvas, unit)
    return unit.finish(block.union(sw.outline))


def with_length(canvas, drawn, wire):
    """Lengthen a lone met3 wire to the layer's least area."""
    if wire.width * wire.height >= R["m3_area"]:
        return wire
    need = snap(R["m3_area"] / wire.height / 2 + 0.005)
    return canvas.box(drawn, "met3", Rect(snap(wire.cx - need), wire.y0, snap(wire.cx + need), wire.y1))


def label_ports(canvas, drawn):
    """Label each port once, on the first pin of its net, in the cell itself."""
    for port in drawn.ports:
        canvas.label(drawn, drawn.pin(port))


def tiled(canvas, name, grid):
    """Place tiles edge to edge in rows (row 0 at the bottom), as a cell that checks abutment.

    Every signal port of every tile gets a net of its own, and each supply that joins along
    a row is labelled once in every row, so that LVS finds any short or open that
    abutment makes.
    """
    first = grid[0][0]
    pitch_x, pitch_y = first.outline.width, first.outline.height
    nets_of = {}
    for row, line in enumerate(grid):
        for col, tile in enumerate(line):
            if abs(tile.outline.width - pitch_x) > 1e-6 or abs(tile.outline.height - pitch_y) > 1e-6:
                raise AllcalError(f"{name}: {tile.name} does not have the pitch of {first.name}")
            joined = JOINED.get(kind_of(tile), ())
            nets_of[row, col] = {port: port if port in joined else f"{port}_R{row}C{col}" for port in tile.ports}
    ports = sorted({net for nets in nets_of.values() for net in nets.values()})
    array = canvas.cell(name, ports=ports)
    for row, line in enumerate(grid):
        placed = [canvas.place(array, tile, snap(col * pitch_x - tile.outline.x0), snap(row * pitch_y - tile.outline.y0),
                               nets=nets_of[row, col], name=f"XT{row}{col}")
                  for col, tile in enumerate(line)]
        pins = [pin for tile in placed for pin in tile.pins]
        array.pins += pins

        # Label each supply in every row, and each signal once
        for net in sorted({pin.net for pin in pins}):
            canvas.label(array, next(pin for pin in pins if pin.net == net))
    return array.finish(Rect(0, 0, snap(len(grid[0]) * pitch_x), snap(len(grid) * pitch_y)))


def kind_of(tile):
    return tile.name.rsplit("_", 1)[-1]
