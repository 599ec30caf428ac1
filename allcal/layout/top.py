"""Top cell of dac4."""

import math

from allcal import AllcalError
from allcal.kit import CAPACITORS, GRID
from allcal.kit import RULES as R
from allcal.layout import router
from allcal.layout.array import draw_array, draw_tiles, pin_name
from allcal.layout.bias import bias_cell
from allcal.layout.cells import EDGE, label_ports, switch_tile
from allcal.layout.devices import cap_mim, via1, via2, via3
from allcal.layout.geometry import Pin, Rect, snap
from allcal.layout.placement import CELLS

PORTS = ("VDD", "VDDD", "VSS", "IREF", "IOUTP", "IOUTN") + tuple(f"T{k}" for k in range(15)) + ("TSP",)
INPUTS = {**{f"u{k}": f"T{k}" for k in range(15)}, "spare": "TSP"}

# Side wires on met2 under the array's VDD feeds, and lines on met3 along the switch row
SIDE = 0.6
LINE = 0.36

# Heights in the switch tile of the lines that join the row, from the tile origin
IOUTP_Y = 4.95
IOUTN_Y = 6.05
REF_Y = 8.0

# Room kept between blocks, and between the gate bus and the feed bar under it, which the MIM's
# bottom plate rule (1.2 um to other met3) sets once the bus is part of that plate
GAP = 1.0
BUS_GAP = 0.6


class Spot:
    """A placed switch tile, whose pins are looked up by the tile's own port names."""

    def __init__(self, tile, x, y):
        self.tile, self.x, self.y = tile, x, y

    def pins_of(self, net):
        return [Pin(pin.net, pin.layer, pin.rect.moved(self.x, self.y)) for pin in self.tile.pins_of(net)]

    def pin(self, net):
        return self.pins_of(net)[0]


def stack(canvas, cell, x, y, along="y"):
    """Drop a via1 and a via2 at one point, from met1 up to met3; return the met3 pad."""
    via1(canvas, cell, x, y, along=along)
    return via2(canvas, cell, x, y, on_wire=True)


def vertical(canvas, cell, layer, x, y0, y1, width):
    low, high = min(y0, y1), max(y0, y1)
    return canvas.box(cell, layer, Rect(snap(x - width / 2), snap(low), snap(x + width / 2), snap(high)))


def horizontal(canvas, cell, layer, y, x0, x1, width):
    low, high = min(x0, x1), max(x0, x1)
    return canvas.box(cell, layer, Rect(snap(low), snap(y - width / 2), snap(high), snap(y + width / 2)))


def mim_ff(w, l):
    """Nominal capacitance in fF of one cap_mim_m3_1 of capm W by L, by the kit's model."""
    spec = CAPACITORS["cap_mim_m3_1"]
    return spec["ca_ff_um2"] * (w + spec["dw_um"]) * (l + spec["dw_um"])


def mim_shapes(c_pf, height):
    """Split c_pf over the fewest equal cap_mim_m3_1 of capm height at most height; return W, L and count."""
    spec = CAPACITORS["cap_mim_m3_1"]
    length = math.floor(min(height, spec["l_max"]) / GRID) * GRID
    if length < spec["l_min"]:
        raise AllcalError(f"the VBC capacitor has {height:.3f} um of height over the bias, below the kit's "
                          f"{spec['l_min']:g} um")
    count = math.ceil(c_pf * 1000 / mim_ff(spec["w_max"], length) - 1e-9)

    # Solve C = ca (W + dw)(L + dw) for W, as the capacitance is linear in W
    per_um = mim_ff(1.0, length) - mim_ff(0.0, length)
    width = snap(c_pf * 1000 / count / per_um - spec["dw_um"])
    if width < spec["w_min"]:
        raise AllcalError(f"[vbc_capacitor] c_pf = {c_pf:g} is below the {mim_ff(spec['w_min'], length) / 1000:.3f} "
                          f"pF of the smallest capacitor drawn over the bias")
    return width, round(length, 3), count


def draw_top(canvas, placement, sizes, name="dac4", report=print):
    """Draw dac4: the source array over its switch row, the channel between them, the bias and its two MIM capacitors."""
    top = canvas.cell(name, ports=PORTS)

    # Blocks
    report("allcal: drawing the source array")
    tiles = draw_tiles(canvas, f"{name}_array", sizes.src)
    array = draw_array(canvas, f"{name}_array", placement, tiles)
    report("allcal: drawing the switch tile and the bias")
    switch = switch_tile(canvas, f"{name}_sw", sizes.cas, sizes.sw, sizes.drv)
    bias = bias_cell(canvas, f"{name}_bias", sizes)

    # Switch row in the order of the array's drain exits, ref at the right end
    exits = {cell: array.pins_of(pin_name(cell))[0].rect.cx for cell in CELLS}
    order = sorted(CELLS, key=lambda cell: exits[cell])
    if order[-1] != "ref":
        raise AllcalError("the reference branch's drain does not leave the array at its right end")
    pitch = switch.outline.width
    row_y = snap(-switch.outline.y0)
    tiles_at = {}
    for index, cell in enumerate(order):
        x = snap(index * pitch - switch.outline.x0)
        nets = {"D": pin_name(cell), "VBC": "VBC", "T": INPUTS.get(cell, "VDDD"), "IOUTP": "IOUTP",
                "IOUTN": "IOUTN", "VDD": "VDD", "VDDD": "VDDD", "VSS": "VSS"}
        if cell == "ref":
            nets.update(IOUTP="IREF", IOUTN="IREF")
        canvas.place(top, switch, x, row_y, nets=nets, name=f"XSW_{cell}")
        tiles_at[cell] = Spot(switch, x, row_y)
    row = Rect(0, 0, snap(len(order) * pitch), switch.outline.height)

    # Channel between the row and the array, as low as the router allows
    bottom_pins = [Pin(pin_name(cell), "met2", tiles_at[cell].pins_of("D")[1].rect) for cell in CELLS]
    channel_y0 = min(pin.rect.y1 for pin in bottom_pins)
    array_pin_y0 = min(array.pins_of(pin_name(cell))[0].rect.y0 for cell in CELLS)
    grid_x1 = snap(placement.cols * placement.pitch_x)
    routed, refusal = None, None
    for step in range(40):
        height = snap(2.0 + 0.5 * step)
        array_y = snap(channel_y0 + height - array_pin_y0)
        top_pins = [Pin(pin.net, pin.layer, pin.rect.moved(0, array_y))
                    for pin in array.pins if pin.net.startswith("D_")]
        channel = Rect(0, channel_y0, grid_x1, snap(channel_y0 + height))
        try:
            routed = router.route(channel, top_pins + bottom_pins, name=f"{name} drain channel")
            break
        except AllcalError as error:
            refusal = error
    if routed is None:
        raise AllcalError(f"{refusal} (tried channels up to {height:g} um high)")
    report(f"allcal: drain channel {height:g} um high, {routed.tracks_used} tracks")
    placed_array = canvas.place(top, array, 0, array_y, name="XARRAY",
                                nets={"VDD": "VDD", "VBP": "IREF", **{pin_name(cell): pin_name(cell) for cell in CELLS}})
    router.draw(canvas, top, routed)

    # Row lines: outputs and cascode gates across the unit tiles, the reference node on the ref tile
    units = [tiles_at[cell] for cell in order[:-1]]
    ref = tiles_at["ref"]
    left_x = placed_array.outline.x0
    for net, y_local in (("IOUTP", IOUTP_Y), ("IOUTN", IOUTN_Y)):
        y = snap(row_y + y_local)
        for tile in units:
            stack(canvas, top, snap(tile.pin(net).rect.cx), y)
        line = horizontal(canvas, top, "met3", y, left_x, snap(units[-1].pin(net).rect.cx + 0.3), LINE)
        top.add_pin(net, "met3", Rect(left_x, line.y0, snap(left_x + 1.0), line.y1))
    vbc_y = snap(row_y + switch.pin("VBC").rect.cy)
    for tile in units + [ref]:
        stack(canvas, top, snap(tile.pin("VBC").rect.x1 - 0.3), vbc_y, along="x")
    horizontal(canvas, top, "met3", vbc_y, left_x, snap(ref.pin("VBC").rect.x1), LINE)

    # Reference node: both outputs of the ref tile, out to IREF on its own line and to the gate line on another
    ref_node = []
    for net, y_local in (("IOUTP", IOUTP_Y), ("IOUTN", IOUTN_Y)):
        ref_node.append(stack(canvas, top, snap(ref.pins_of(net)[0].rect.cx), snap(row_y + y_local)))
    node = canvas.box(top, "met3", Rect(ref_node[0].x0, ref_node[0].y0, ref_node[1].x1, ref_node[1].y1))
    right_x = placed_array.outline.x1
    iref_y = snap(row_y + IOUTP_Y)
    iref = horizontal(canvas, top, "met3", iref_y, node.x0, right_x, LINE)
    top.add_pin("IREF", "met3", Rect(snap(right_x - 1.0), iref.y0, right_x, iref.y1))
    gate_y = snap(row_y + REF_Y)
    vertical(canvas, top, "met3", node.cx, node.y1 - 0.1, gate_y + LINE / 2, 0.5)

    # Reference input tied high
    ref_input = ref.pins_of("T")[1].rect
    vddd_y = snap(ref.pin("VDDD").rect.cy)
    vertical(canvas, top, "met2", ref_input.cx, ref_input.y1 - 0.1, vddd_y + 0.16, ref_input.width)
    via1(canvas, top, snap(ref_input.cx), vddd_y, along="y")

    # Inputs, labelled at the bottom edge
    for cell in order[:-1]:
        top.add_pin(INPUTS[cell], "met2", tiles_at[cell].pins_of("T")[1].rect)

    # Side wires under the array's VDD feeds: VSS and VBC on the left, the gate line on the right
    feed_left = placed_array.outline.x0 + EDGE["met3"]
    feed_right = placed_array.outline.x1 - EDGE["met3"]
    vss_x, vbc_x = snap(feed_left + 0.6), snap(feed_left + 1.8)
    gate_x, vdd_x = snap(feed_right - 2.2), snap(feed_right - 0.8)

    # Supplies of the row: VDDD and VSS out to the left edge, VDD up the right side into the array's feed
    for net in ("VDDD", "VSS"):
        strap = units[0].pin(net).rect
        top.add_pin(net, "met1", canvas.box(top, "met1", Rect(left_x, strap.y0, snap(strap.x0 + 0.1), strap.y1)))
    vss_strap = units[0].pin("VSS").rect
    via1(canvas, top, vss_x, snap(vss_strap.cy), along="y")
    vdd_strap = ref.pin("VDD").rect
    canvas.box(top, "met1", Rect(snap(vdd_strap.x1 - 0.1), vdd_strap.y0, snap(vdd_x + 0.6), vdd_strap.y1))
    stack(canvas, top, vdd_x, snap(vdd_strap.cy), along="x")
    feed_bottom = snap(array_y + EDGE["met3"] + 1.0)
    drop = vertical(canvas, top, "met3", vdd_x, vdd_strap.cy - 0.2, feed_bottom, 1.0)
    top.add_pin("VDD", "met3", drop)

    # Gate line from the reference node across to the right side wire
    horizontal(canvas, top, "met3", gate_y, node.cx - 0.25, gate_x + 0.2, LINE)
    via2(canvas, top, gate_x, gate_y, on_wire=True)
    via2(canvas, top, vbc_x, vbc_y, on_wire=True)

    # Top strip: the gate bus over the array, the bias on the left, the MIM capacitor on the right
    array_top = placed_array.outline.y1
    bus_y = snap(array_top + BUS_GAP + LINE / 2)
    gate_pin = placed_array.pins_of("IREF")[0].rect
    vertical(canvas, top, "met2", gate_pin.cx, gate_pin.y0, bus_y + 0.185, gate_pin.width)
    via2(canvas, top, snap(gate_pin.cx), bus_y, on_wire=True)
    vertical(canvas, top, "met2", gate_x, gate_y, bus_y + 0.185, SIDE)
    via2(canvas, top, gate_x, bus_y, on_wire=True)

    tie_x = snap(vbc_x + SIDE / 2 + 1.0)
    bias_x = snap(tie_x + 1.0 - bias.outline.x0)
    bias_y = snap(bus_y + LINE / 2 + GAP - bias.outline.y0)
    placed_bias = canvas.place(top, bias, bias_x, bias_y, name="XBIAS",
                               nets={"VDD": "VDD", "VSS": "VSS", "VBP": "IREF", "VBC": "VBC"})
    bias_gate = placed_bias.pin("IREF").rect
    drop_x = snap(bias_gate.x0 + 3.5)
    via1(canvas, top, drop_x, snap(bias_gate.cy), along="y")
    vertical(canvas, top, "met2", drop_x, bias_gate.cy + 0.16, bus_y - 0.185, 0.28)
    via2(canvas, top, drop_x, bus_y, on_wire=True)
    horizontal(canvas, top, "met3", bus_y, drop_x - 0.2, gate_x + 0.2, LINE)

    # Bias VSS along its bottom strap to the left side wire
    bias_vss = placed_bias.pin("VSS").rect
    canvas.box(top, "met1", Rect(snap(vss_x - 0.3), bias_vss.y0, snap(bias_vss.x0 + 0.1), bias_vss.y1))
    via1(canvas, top, vss_x, snap(bias_vss.cy), along="y")
    vertical(canvas, top, "met2", vss_x, vss_strap.cy - 0.16, bias_vss.cy + 0.16, SIDE)

    # Cascode gate line from the bias over its top and down the left side wire
    bias_vbc = placed_bias.pin("VBC").rect
    riser_x = snap(bias_vbc.cx)
    line_y = snap(placed_bias.outline.y1 + 0.5 + LINE / 2)
    via1(canvas, top, riser_x, snap(bias_vbc.cy), along="y")
    vertical(canvas, top, "met2", riser_x, bias_vbc.cy, line_y + 0.185, 0.28)
    via2(canvas, top, riser_x, line_y, on_wire=True)
    via2(canvas, top, vbc_x, line_y, on_wire=True)
    vertical(canvas, top, "met2", vbc_x, vbc_y - 0.185, line_y + 0.185, SIDE)

    # Bias VDD from the left end of its top strap down to the feed bar over the array
    bias_vdd = placed_bias.pin("VDD").rect
    canvas.box(top, "met1", Rect(snap(tie_x - 0.3), bias_vdd.y0, snap(bias_vdd.x0 + 0.1), bias_vdd.y1))
    stack(canvas, top, tie_x, snap(bias_vdd.cy), along="x")
    bar = placed_array.pin("VDD").rect
    vertical(canvas, top, "met3", tie_x, bias_vdd.cy + 0.3, bar.y0 + 1.0, 0.5)

    # VBC capacitors over the bias, the first plate joined to the bias VDD tie, the top plates up to the VBC line
    if sizes.vbc_pf is None:
        raise AllcalError("[vbc_capacitor] with c_pf, the VBC capacitance of dac4, is missing from the cell "
                          "parameter file")
    vbc_y0 = snap(bus_y + LINE / 2 + R["capm_m3_space"])
    pad = R["via3_size"] / 2 + R["m3_via3_enclosure_one"]
    vbc_y1 = snap(line_y - pad - R["capm_m3_space"] - 0.05)
    vbc_w, vbc_l, count = mim_shapes(sizes.vbc_pf, vbc_y1 - vbc_y0)
    vbc_cap = cap_mim(canvas, f"{name}_mim_vbc", vbc_w, vbc_l)
    plate_gap = snap(R["bottom_plate_space"] + 2 * R["m3_capm_enclosure"])
    x = snap(placed_bias.outline.x0)
    plates = []
    for index in range(count):
        canvas.place(top, vbc_cap, x, vbc_y0, nets={"top": "VBC", "bottom": "VDD"}, name=f"XMIM_VBC{index}")
        plates.append(vbc_cap.outline.moved(x, vbc_y0))
        plate = vbc_cap.pin("top").rect.moved(x, vbc_y0)
        strap_x = snap(plate.cx)
        canvas.box(top, "met4", Rect(snap(strap_x - 0.5), snap(plate.y1 - 0.5), snap(strap_x + 0.5),
                                     snap(line_y + 0.25)))
        for step in (-0.25, 0.25):
            via3(canvas, top, snap(strap_x + step), line_y)
        canvas.box(top, "met3", Rect(snap(strap_x - 0.25 - pad), snap(line_y - pad), snap(strap_x + 0.25 + pad),
                                     snap(line_y + pad)))
        x = snap(x + vbc_w + plate_gap)
    vbc_x1 = plates[-1].x1 - R["m3_capm_enclosure"]

    # Draw the VBC line over the bias, out to the last strap
    horizontal(canvas, top, "met3", line_y, vbc_x - 0.2, max(riser_x, strap_x + 0.5) + 0.2, LINE)
    canvas.box(top, "met3", Rect(snap(tie_x - 0.25), plates[0].y0, plates[0].x0 + 0.1, plates[0].y1))
    for left, right in zip(plates, plates[1:]):
        canvas.box(top, "met3", Rect(left.x1 - 0.1, left.y0, right.x0 + 0.1, left.y1))
    vbc_total = count * mim_ff(vbc_w, vbc_l) / 1000
    where = "over the bias" if vbc_x1 <= placed_bias.outline.x1 else "over the bias and beside it"
    report(f"allcal: VBC capacitor {count} x {vbc_w:g} x {vbc_l:g} um {where}, {vbc_total:.3f} pF nominal")

    # MIM capacitor from the gate bus to VDD, beside the bias, its bottom plate joined to the bus
    capm_x0 = snap(max(gate_pin.cx + 0.4, placed_bias.outline.x1 + R["capm_m3_space"],
                       vbc_x1 + R["m3_capm_enclosure"] + plate_gap))
    capm_y0 = snap(bus_y - LINE / 2 + R["m3_capm_enclosure"])
    width = snap(min(R["mim_w_max"], gate_x - 0.5 - R["m3_capm_enclosure"] - capm_x0))
    length = snap(min(R["mim_l_max"], line_y - LINE / 2 - R["capm_m3_space"] - capm_y0))
    if width < R["mim_w_min"]:
        raise AllcalError(f"[vbc_capacitor] c_pf = {sizes.vbc_pf:g} leaves {max(width, 0):g} um of the strip for the VBP "
                          f"capacitor, below the kit's {R['mim_w_min']:g} um; give a smaller VBC capacitance")
    mim = cap_mim(canvas, f"{name}_mim", width, length)
    canvas.place(top, mim, capm_x0, capm_y0, nets={"top": "VDD", "bottom": "IREF"}, name="XMIM")
    report(f"allcal: MIM capacitor {width:g} x {length:g} um between the gate line and VDD")

    # Top plate down on met4 over the bus to the feed bar
    plate = mim.pin("top").rect.moved(capm_x0, capm_y0)
    strap_x = snap(plate.x0 + 2.0)
    canvas.box(top, "met4", Rect(snap(strap_x - 1.0), snap(bar.cy - 0.5), snap(strap_x + 1.0), snap(plate.y0 + 0.5)))
    via3(canvas, top, strap_x, snap(bar.cy))

    label_ports(canvas, top)
    outline = canvas.fit_outline(top, {**EDGE, "met4": 0.15})
    top.finish(outline)
    return top, dict(array=placed_array, row=row, tiles=tiles_at, bias=placed_bias, routed=routed, order=order,
                     bus_y=bus_y, tie_x=tie_x)

