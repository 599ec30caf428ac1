"""Bias cell of dac4."""

import math
from dataclasses import dataclass

from allcal.kit import RULES as R
from allcal.kit import device as kit_device
from allcal.kit import snap_length, snap_width
from allcal.layout.cells import EDGE, TAP_GAP, TAP_HEIGHT, label_ports, widest_source
from allcal.layout.devices import SD_LENGTH, columns, gate_pin, mos, tap_row, via1
from allcal.layout.geometry import Rect, snap

PORTS = ("VDD", "VSS", "VBP", "VBC")


@dataclass(frozen=True)
class Part:
    """One device of the bias: width of each finger, length and finger count."""
    w: float
    l: float
    fingers: int


# Ratios to the unit devices
# The copy of Iref is a quarter of the source at the source's length, one sub-device at n_sub = 4,
# and the nfet mirror gains 4, so the replica branch carries about Iref.
COPY_SHARE = 4

# The replica is 1.4 times the source's width at its length, so at the current of the mirror
# (1.05 to 1.16 Iref) it runs at 0.75 to 0.83 of the source's current density and stays in triode.
REPLICA_WIDTH = 1.4

# The diode is a quarter of the cascode's width at twice its length. Its higher current density adds
# to the replica's Vsd, and the longer gate adds a threshold step that grows less with temperature
# than a density step would.
DIODE_SHARE = 4
DIODE_LENGTH = 2

# nfet mirror in weak inversion, W/L 40 at the output, so that it saturates near 0.1 V of Vds
# The output is drawn at 2.5 um against 2 um at the input. The kit's nfet_01v8 has a lower threshold
# at the longer gate, so the gain falls from about 1.15 at -40 C to 1.05 at 125 C, which takes out
# most of the diode's rise with temperature. Keep the two lengths together when you resize.
MIRROR_INPUT = Part(10.0, 2.0, 2)
MIRROR_OUTPUT = Part(10.0, 2.5, 10)

# Space between the diffusions of two devices in a row
DEVICE_GAP = 0.5

# Channel between the nfet gate bars and the pfet gate bars, over two gate heads and the npc space
CHANNEL = 1.6


def parts(params):
    """Size the bias devices from the unit's source and cascode."""
    source, cascode = params.src, params.cas
    copy = Part(snap_width(source.w / COPY_SHARE, 1), source.l, 1)

    # Split the replica into fingers that stay within the latch-up distance of the well tie
    width = source.w * REPLICA_WIDTH
    fingers = math.ceil(width / (widest_source() - 0.01))
    replica = Part(round(snap_width(width, fingers) / fingers, 3), source.l, fingers)

    # Keep W/L when the quarter cascode falls under the kit's least width
    width, length = cascode.w / DIODE_SHARE, cascode.l * DIODE_LENGTH
    least = kit_device("pfet_01v8")["w_min"]
    if width < least:
        length *= least / width
        width = least
    diode = Part(snap_width(width, 1), snap_length(length), 1)
    return {"copy": copy, "replica": replica, "diode": diode, "mirror": MIRROR_INPUT, "sink": MIRROR_OUTPUT}


def diffusion_length(part):
    return snap(part.fingers * part.l + (part.fingers + 1) * SD_LENGTH)


def bridge(canvas, cell, column, bar):
    """Join a source or drain column to a gate bar on met1, straight or with one bend."""
    if bar.y0 > column.y1:
        canvas.box(cell, "met1", Rect(column.x0, column.y1 - 0.01, column.x1, bar.y1))
    else:
        canvas.box(cell, "met1", Rect(column.x0, bar.y0, column.x1, column.y0 + 0.01))
    if column.x0 > bar.x1:
        canvas.box(cell, "met1", Rect(bar.x1 - 0.01, bar.y0, column.x1, bar.y1))
    elif column.x1 < bar.x0:
        canvas.box(cell, "met1", Rect(column.x0, bar.y0, bar.x0 + 0.01, bar.y1))


def join_bars(canvas, cell, left, right):
    """Join two gate bars that stand level, on met1."""
    canvas.box(cell, "met1", Rect(left.x1 - 0.01, max(left.y0, right.y0), right.x0 + 0.01, min(left.y1, right.y1)))


def bias_cell(canvas, name, params):
    """Draw the wide-swing bias: an Iref copy into an nfet mirror, which sinks a replica of source and cascode.

    The nfets stand in a row over their p-tap, the pfets in a row under their n-tap in the VDD well,
    and the two rows face each other with their gate bars across a channel.
    """
    sizes = parts(params)
    cell = canvas.cell(name, ports=PORTS)
    half = (R["via_size"] + 2 * R["m2_via_enclosure"]) / 2

    # nfet row, diffusion tops level so that the gate bars line up
    mirror_part, sink_part = sizes["mirror"], sizes["sink"]
    top = max(mirror_part.w, sink_part.w)
    placed = {}
    x = 0.0
    for key, part, kind, nets, label in (
            ("mirror", mirror_part, "nfet_01v8", {"d": "MIRROR", "g": "MIRROR", "s": "VSS", "b": "VSS"}, "XMIRROR"),
            ("sink", sink_part, "nfet_01v8", {"d": "VBC", "g": "MIRROR", "s": "VSS", "b": "VSS"}, "XSINK")):
        drawn = mos(canvas, f"{name}_{key}", kind, part.w, part.l, part.fingers, gate="top")
        placed[key] = canvas.place(cell, drawn, x, snap(top - part.w), nets=nets, name=label)
        x = snap(x + diffusion_length(part) + DEVICE_GAP)
    mirror, sink = placed["mirror"], placed["sink"]
    nfet_diff = Rect(0, min(top - mirror_part.w, top - sink_part.w), snap(x - DEVICE_GAP), top)
    canvas.box(cell, "nsdm", nfet_diff.grown(R["implant_enclosure"]))

    # pfet row above the channel, diffusion bottoms level so that the gate bars line up
    bottom = snap(top + CHANNEL)
    x = 0.0
    for key, kind, nets, label in (
            ("copy", "pfet_01v8", {"d": "MIRROR", "g": "VBP", "s": "VDD", "b": "VDD"}, "XCOPY"),
            ("replica", "pfet_01v8", {"d": "REPLICA", "g": "VBP", "s": "VDD", "b": "VDD"}, "XREPLICA"),
            ("diode", "pfet_01v8", {"d": "VBC", "g": "VBC", "s": "REPLICA", "b": "VDD"}, "XDIODE")):
        part = sizes[key]
        drawn = mos(canvas, f"{name}_{key}", kind, part.w, part.l, part.fingers, gate="bottom")
        placed[key] = canvas.place(cell, drawn, x, bottom, nets=nets, name=label)
        x = snap(x + diffusion_length(part) + DEVICE_GAP)
    copy, replica, diode = placed["copy"], placed["replica"], placed["diode"]
    tallest = max(sizes[key].w for key in ("copy", "replica", "diode"))
    pfet_diff = Rect(0, bottom, snap(x - DEVICE_GAP), snap(bottom + tallest))
    canvas.box(cell, "psdm", pfet_diff.grown(R["implant_enclosure"]))

    # Substrate tie under the nfets, sources down to its strap
    tap_y = snap(nfet_diff.y0 - R["poly_past_diff"] - TAP_GAP - TAP_HEIGHT / 2)
    ground = tap_row(canvas, cell, "p", nfet_diff.x0, nfet_diff.x1, tap_y)
    for device in (mirror, sink):
        for column in (pin.rect for pin in columns(device)[0::2]):
            canvas.box(cell, "met1", Rect(column.x0, ground.cy, column.x1, column.y1))

    # Well tie over the pfets, sources of the copy and the replica up to its strap
    tap_y = snap(pfet_diff.y1 + R["poly_past_diff"] + TAP_GAP + TAP_HEIGHT / 2)
    supply = tap_row(canvas, cell, "n", pfet_diff.x0, pfet_diff.x1, tap_y, well=False)
    for device in (copy, replica):
        for column in (pin.rect for pin in columns(device)[0::2]):
            canvas.box(cell, "met1", Rect(column.x0, column.y0, column.x1, supply.cy))

    # Mirror node: the input diode, both nfet gates, and the copy's drain by a met2 drop
    mirror_bar, sink_bar = gate_pin(mirror).rect, gate_pin(sink).rect
    join_bars(canvas, cell, mirror_bar, sink_bar)
    for pin in columns(mirror)[1::2]:
        bridge(canvas, cell, pin.rect, mirror_bar)
    drain = columns(copy)[1].rect
    x_mirror = snap(drain.cx)
    if x_mirror < mirror_bar.x0:
        canvas.box(cell, "met1", Rect(x_mirror, mirror_bar.y0, mirror_bar.x0 + 0.01, mirror_bar.y1))
    if x_mirror > sink_bar.x1:
        canvas.box(cell, "met1", Rect(sink_bar.x1 - 0.01, sink_bar.y0, x_mirror, sink_bar.y1))
    high = via1(canvas, cell, x_mirror, snap(drain.cy), along="y")
    low = via1(canvas, cell, x_mirror, snap(mirror_bar.cy), along="y")
    canvas.box(cell, "met2", Rect(x_mirror - half, low.y0, x_mirror + half, high.y1))

    # Gate line VBP across the copy and the replica
    copy_bar, replica_bar = gate_pin(copy).rect, gate_pin(replica).rect
    join_bars(canvas, cell, copy_bar, replica_bar)
    gate_line = Rect(copy_bar.x0, max(copy_bar.y0, replica_bar.y0), replica_bar.x1, min(copy_bar.y1, replica_bar.y1))

    # Replica drains to the diode's source on met2
    diode_source, diode_drain = (pin.rect for pin in columns(diode))
    y_replica = snap(bottom + sizes["diode"].w / 2)
    drains = [pin.rect for pin in columns(replica)[1::2]]
    for column in drains + [diode_source]:
        via1(canvas, cell, snap(column.cx), y_replica, along="x")
    canvas.box(cell, "met2", Rect(snap(drains[0].cx), y_replica - half, snap(diode_source.cx), y_replica + half))

    # Diode drain to its gate, and down to the sink's drains on met2
    diode_bar = gate_pin(diode).rect
    bridge(canvas, cell, diode_drain, diode_bar)
    x_bias = snap(diode_drain.cx)
    y_sink = snap(top - sink_part.w / 2)
    sink_drains = [pin.rect for pin in columns(sink)[1::2]]
    for column in sink_drains:
        via1(canvas, cell, snap(column.cx), y_sink, along="x")
    via1(canvas, cell, x_bias, y_replica, along="y")
    canvas.box(cell, "met2", Rect(min(snap(sink_drains[0].cx), x_bias - half), y_sink - half,
                                  max(snap(sink_drains[-1].cx), x_bias + half), y_sink + half))
    canvas.box(cell, "met2", Rect(x_bias - half, y_sink - half, x_bias + half, y_replica + half))

    # Well over the pfets and their tie, straps out to the side edges
    outline = canvas.fit_outline(cell, EDGE)
    well = Rect(outline.x0 - R["nwell_pdiff_enclosure"], snap(bottom - R["nwell_pdiff_enclosure"]),
                outline.x1 + R["nwell_pdiff_enclosure"], snap(supply.cy + TAP_HEIGHT / 2 + R["nwell_ntap_enclosure"]))
    canvas.box(cell, "nwell", well)
    outline = outline.union(well)
    cell.add_pin("VDD", "met1", canvas.box(cell, "met1", Rect(outline.x0, supply.y0, outline.x1, supply.y1)))
    cell.add_pin("VSS", "met1", canvas.box(cell, "met1", Rect(outline.x0, ground.y0, outline.x1, ground.y1)))
    cell.add_pin("VBP", "met1", gate_line)
    cell.add_pin("VBC", "met1", diode_bar)
    label_ports(canvas, cell)
    return cell.finish(outline)
