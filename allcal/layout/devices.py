"""Device generators."""

from allcal import AllcalError
from allcal.kit import CAPACITORS, GRID, check_kit
from allcal.kit import RULES as R
from allcal.kit import device as device_kind
from allcal.layout.geometry import Device, Rect, cuts, snap, with_area

# Contacted source and drain length, from licon.11 on both sides of a cut
SD_LENGTH = 0.30

# Gate contact row above the diffusion, from licon.9 with room for the poly overlap
PCON_OFFSET = 0.27


def _check_size(kind, w, l, fingers, kit="sky130"):
    spec = device_kind(kind, kit)
    for name, value in (("w", w), ("l", l)):
        low, high = spec[f"{name}_min"], spec[f"{name}_max"]
        if not low <= value <= high:
            raise AllcalError(f"{kind}: {name}={value} um is outside {low} to {high} um")
    if fingers < 1:
        raise AllcalError(f"{kind}: fingers must be at least 1, not {fingers}")
    for name, value in (("w", w), ("l", l)):
        if abs(round(value / 0.005) * 0.005 - value) > 1e-9:
            raise AllcalError(f"{kind}: {name}={value} um is off the 5 nm grid")
    return spec


def licon_column(canvas, cell, x, y0, y1, implant_layer=None):
    """Draw a diffusion contact column from licon to met1 and return the met1 rectangle."""
    half = R["licon_size"] / 2
    centres = cuts(y0, y1, R["licon_size"], R["licon_space"])
    if not centres:
        raise AllcalError(f"{cell.name}: no room for a contact between y={y0} and {y1}")
    for y in centres:
        canvas.box(cell, "licon", Rect(x - half, y - half, x + half, y + half))
    li = Rect(x - half, centres[0] - half - R["li_licon_enclosure_one"],
              x + half, centres[-1] + half + R["li_licon_enclosure_one"])
    canvas.box(cell, "li", with_area(li, R["li_area"] * 1.05))
    return li_to_met1(canvas, cell, Rect(x - half, centres[0] - half, x + half, centres[-1] + half), vertical=True)


def li_to_met1(canvas, cell, span, vertical):
    """Draw mcon cuts along a li span and the met1 over them; return the met1 rectangle."""
    half = R["mcon_size"] / 2
    side = R["m1_mcon_enclosure"]
    end = R["m1_mcon_enclosure_one"]
    if vertical:
        centres = cuts(span.y0, span.y1, R["mcon_size"], R["mcon_space"])
        for y in centres:
            canvas.box(cell, "mcon", Rect(span.cx - half, y - half, span.cx + half, y + half))
        metal = Rect(span.cx - half - side, centres[0] - half - end, span.cx + half + side, centres[-1] + half + end)
    else:
        centres = cuts(span.x0, span.x1, R["mcon_size"], R["mcon_space"])
        for x in centres:
            canvas.box(cell, "mcon", Rect(x - half, span.cy - half, x + half, span.cy + half))
        metal = Rect(centres[0] - half - end, span.cy - half - side, centres[-1] + half + end, span.cy + half + side)
    return canvas.box(cell, "met1", with_area(metal, R["m1_area"] * 1.05, vertical))


def poly_contact_row(canvas, cell, x0, x1, y):
    """Draw poly contacts with licon bottoms at y between x0 and x1; return (poly head, met1)."""
    size = R["licon_size"]
    inner = R["licon_poly_enclosure"]
    centres = cuts(x0 + inner, x1 - inner, size, R["licon_space"])
    if not centres:
        raise AllcalError(f"{cell.name}: no room for a gate contact between x={x0} and {x1}")
    for x in centres:
        canvas.box(cell, "licon", Rect(x - size / 2, y, x + size / 2, y + size))
    row = Rect(centres[0] - size / 2, y, centres[-1] + size / 2, y + size)
    head = Rect(x0, y - R["licon_poly_enclosure_one"], x1, y + size + R["licon_poly_enclosure_one"])
    canvas.box(cell, "poly", head)
    canvas.box(cell, "npc", row.grown(R["npc_licon_enclosure"]))
    li = Rect(row.x0 - R["li_licon_enclosure_one"], row.y0, row.x1 + R["li_licon_enclosure_one"], row.y1)
    canvas.box(cell, "li", with_area(li, R["li_area"] * 1.05, vertical=False))
    return head, li_to_met1(canvas, cell, row, vertical=False)


def mos(canvas, name, kind, w, l, fingers=1, gate="top", kit="sky130"):
    """Draw a MOSFET with vertical gate fingers joined by one contacted poly bar.

    The diffusion runs from (0, 0) to the right. The pins come in column order, left to
    right (nets s, d, s, ...), and the gate pin (net g) comes last. The device record has
    the nets d, g, s and b, which the placing cell maps onto its own.
    """
    spec = _check_size(kind, w, l, fingers, kit)
    drawn = canvas.cell(name)

    # Diffusion and implant
    length = snap(fingers * l + (fingers + 1) * SD_LENGTH)
    diff = canvas.box(drawn, "diff", Rect(0, 0, length, w))
    outline = canvas.box(drawn, spec["implant"], diff.grown(R["implant_enclosure"]))
    if spec["well"]:
        outline = canvas.box(drawn, "nwell", diff.grown(R["nwell_pdiff_enclosure"]))

    # Source and drain columns
    for k in range(fingers + 1):
        x = snap(k * (l + SD_LENGTH) + SD_LENGTH / 2)
        metal = licon_column(canvas, drawn, x, R["licon_diff_enclosure_one"], w - R["licon_diff_enclosure_one"])
        drawn.add_pin("s" if k % 2 == 0 else "d", "met1", metal)

    # Gate fingers and contact bar
    gates = [snap(SD_LENGTH + k * (l + SD_LENGTH)) for k in range(fingers)]
    widen = max(0.0, snap((R["licon_size"] + 2 * R["licon_poly_enclosure"] - l) / 2 + 0.005))
    if gate == "top":
        y_contact = snap(w + PCON_OFFSET)
        head, metal = poly_contact_row(canvas, drawn, gates[0] - widen, gates[-1] + l + widen, y_contact)
        for x in gates:
            canvas.box(drawn, "poly", Rect(x, -R["poly_past_diff"], x + l, head.y0 + 0.01))
    elif gate == "bottom":
        y_contact = snap(-PCON_OFFSET - R["licon_size"])
        head, metal = poly_contact_row(canvas, drawn, gates[0] - widen, gates[-1] + l + widen, y_contact)
        for x in gates:
            canvas.box(drawn, "poly", Rect(x, head.y1 - 0.01, x + l, w + R["poly_past_diff"]))
    else:
        raise AllcalError(f"{name}: gate contact must be top or bottom, not {gate!r}")
    drawn.add_pin("g", "met1", metal)
    drawn.devices.append(Device("M", spec["model"], w, l, fingers, (("d", "d"), ("g", "g"), ("s", "s"), ("b", "b"))))
    return drawn.finish(outline.union(head))


def columns(placed):
    """Return the source and drain column pins of a placed MOSFET, left to right."""
    return placed.pins[:-1]


def gate_pin(placed):
    return placed.pins[-1]


def tap_row(canvas, cell, kind, x0, x1, y_centre, well=True):
    """Draw an n-tap or p-tap row from x0 to x1 and return its met1 strip."""
    if kind not in ("n", "p"):
        raise AllcalError(f"tap kind must be n or p, not {kind!r}")
    height = R["licon_size"] + 2 * R["licon_tap_enclosure_one"]
    tap = canvas.box(cell, "tap", Rect(x0, snap(y_centre - height / 2), x1, snap(y_centre + height / 2)))
    canvas.box(cell, "nsdm" if kind == "n" else "psdm", tap.grown(R["implant_enclosure"]))
    if kind == "n" and well:
        canvas.box(cell, "nwell", tap.grown(R["nwell_ntap_enclosure"]))
    return tap_contacts(canvas, cell, tap, vertical=False)


def tap_contacts(canvas, cell, tap, vertical):
    """Contact a tap strip along its length from licon to met1."""
    size = R["licon_size"]
    keep = R["licon_tap_enclosure_one"]
    if vertical:
        centres = cuts(tap.y0 + keep, tap.y1 - keep, size, R["licon_space"])
        for y in centres:
            canvas.box(cell, "licon", Rect(tap.cx - size / 2, y - size / 2, tap.cx + size / 2, y + size / 2))
        span = Rect(tap.cx - size / 2, centres[0] - size / 2, tap.cx + size / 2, centres[-1] + size / 2)
        li = span.grown(0, R["li_licon_enclosure_one"])
    else:
        centres = cuts(tap.x0 + keep, tap.x1 - keep, size, R["licon_space"])
        for x in centres:
            canvas.box(cell, "licon", Rect(x - size / 2, tap.cy - size / 2, x + size / 2, tap.cy + size / 2))
        span = Rect(centres[0] - size / 2, tap.cy - size / 2, centres[-1] + size / 2, tap.cy + size / 2)
        li = span.grown(R["li_licon_enclosure_one"], 0)
    canvas.box(cell, "li", li)
    return li_to_met1(canvas, cell, span, vertical)


def guard_ring(canvas, name, inner, kind="n"):
    """Draw a closed tap ring around the inner rectangle as a cell of its own.

    The ring's met1 is one continuous loop over the whole tap, and its pin has the net
    ring, which the placing cell maps (VDD for an n-tap ring).
    """
    drawn = canvas.cell(name)
    width = R["licon_size"] + 2 * R["licon_tap_enclosure_one"]
    outer = inner.grown(width)
    sides = [
        Rect(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
    implant = "nsdm" if kind == "n" else "psdm"
    for number, side in enumerate(sides):
        canvas.box(drawn, "tap", side)
        canvas.box(drawn, implant, side.grown(R["implant_enclosure"]))
        if number < 2:
            tap_contacts(canvas, drawn, side, vertical=False)
        else:
            tap_contacts(canvas, drawn, side.grown(0, -width), vertical=True)

    # Metal loop over the whole tap, so the ring is one net without help from the well
    for side in sides:
        canvas.box(drawn, "met1", side)
    outline = outer
    if kind == "n":
        outline = canvas.box(drawn, "nwell", outer.grown(R["nwell_ntap_enclosure"]))
    drawn.add_pin("ring", "met1", sides[0])
    return drawn.finish(outline)


def via_pads(x, y, size, side, end, along):
    """Return a via's landing pad: end enclosure along the wire, side enclosure across it."""
    half = size / 2
    if along == "x":
        return Rect(x - half - end, y - half - side, x + half + end, y + half + side)
    if along == "y":
        return Rect(x - half - side, y - half - end, x + half + side, y + half + end)
    return Rect(x - half - end, y - half - end, x + half + end, y + half + end)


def via1(canvas, cell, x, y, along=None):
    """Draw a via between met1 and met2 centred at (x, y); return the met2 pad.

    along names the direction of the met2 wire that the via sits on ("x" or "y"), so the
    pad can be narrow across it; without it the pads are square.
    """
    half = R["via_size"] / 2
    canvas.box(cell, "via", Rect(x - half, y - half, x + half, y + half))
    canvas.box(cell, "met1", via_pads(x, y, R["via_size"], R["m1_via_enclosure"], R["m1_via_enclosure_one"], along))
    return canvas.box(cell, "met2", via_pads(x, y, R["via_size"], R["m2_via_enclosure"],
                                             R["m2_via_enclosure_one"], along))


def via2(canvas, cell, x, y, on_wire=False):
    """Draw a via between met2 and met3 centred at (x, y); return the met3 pad.

    A via on a met3 wire needs no pad of the full met3 area.
    """
    half = R["via2_size"] / 2
    canvas.box(cell, "via2", Rect(x - half, y - half, x + half, y + half))
    pad2 = half + R["m2_via_enclosure_one"]
    canvas.box(cell, "met2", Rect(x - pad2, y - pad2, x + pad2, y + pad2))
    pad3 = half + R["m3_via2_enclosure_one"]
    if not on_wire:
        pad3 = snap(max(pad3, (R["m3_area"] ** 0.5) / 2 + 0.005))
    return canvas.box(cell, "met3", Rect(x - pad3, y - pad3, x + pad3, y + pad3))


def via3(canvas, cell, x, y):
    """Draw a via between met3 and met4 centred at (x, y), with square pads; return the met4 pad.

    The met4 pad alone is below the layer's least area, so it must sit on a wider met4 shape.
    """
    half = R["via3_size"] / 2
    canvas.box(cell, "via3", Rect(x - half, y - half, x + half, y + half))
    pad3 = half + R["m3_via3_enclosure_one"]
    canvas.box(cell, "met3", Rect(x - pad3, y - pad3, x + pad3, y + pad3))
    pad4 = half + R["m4_via3_enclosure"]
    return canvas.box(cell, "met4", Rect(x - pad4, y - pad4, x + pad4, y + pad4))


def inverter(canvas, name, wp, wn, l, kit="sky130"):
    """Draw a static inverter: nfet at the bottom, pfet above, one poly gate, input on the left.

    The nfet diffusion starts at (0, 0). Pins: A (input met1), Y (output met1),
    VPWR (n-tap strip) and VGND (p-tap strip).
    """
    _check_size("nfet_01v8", wn, l, 1, kit)
    _check_size("pfet_01v8", wp, l, 1, kit)
    cell = canvas.cell(name)
    nfet = device_kind("nfet_01v8", kit)
    pfet = device_kind("pfet_01v8", kit)
    length = snap(l + 2 * SD_LENGTH)
    inset = R["licon_diff_enclosure_one"]

    # Gate contact between the diffusions
    pcon_y0 = snap(wn + R["pcon_diff_space"] + 0.15)
    pdiff_y0 = snap(pcon_y0 + R["licon_size"] + R["pcon_pdiff_space"] + 0.135)
    ndiff = canvas.box(cell, "diff", Rect(0, 0, length, wn))
    pdiff = canvas.box(cell, "diff", Rect(0, pdiff_y0, length, snap(pdiff_y0 + wp)))
    canvas.box(cell, "nsdm", ndiff.grown(R["implant_enclosure"]))
    canvas.box(cell, "psdm", pdiff.grown(R["implant_enclosure"]))

    # Poly gate and its contact
    gate_x = SD_LENGTH
    canvas.box(cell, "poly", Rect(gate_x, -R["poly_past_diff"], gate_x + l, pdiff.y1 + R["poly_past_diff"]))
    widen = max(0.0, snap((R["licon_size"] + 2 * R["licon_poly_enclosure"] - l) / 2 + 0.005))
    centre = snap(gate_x + l / 2)
    size = R["licon_size"]
    licon = canvas.box(cell, "licon", Rect(snap(centre - size / 2), pcon_y0, snap(centre + size / 2), pcon_y0 + size))
    canvas.box(cell, "poly", Rect(gate_x - widen, licon.y0 - R["licon_poly_enclosure_one"],
                                  gate_x + l + widen, licon.y1 + R["licon_poly_enclosure_one"]))
    canvas.box(cell, "npc", licon.grown(R["npc_licon_enclosure"]))

    # Input strap on li out to the left, landing on met1
    pad_x = -0.30
    mcon = size / 2
    canvas.box(cell, "li", Rect(snap(pad_x - mcon - R["li_licon_enclosure_one"]), licon.y0,
                                licon.x1 + R["li_licon_enclosure_one"], licon.y1))
    span = Rect(snap(pad_x - mcon), licon.y0, snap(pad_x + mcon), licon.y1)
    pad = li_to_met1(canvas, cell, span, vertical=False)

    # Source and drain columns
    columns = {}
    for key, diff in (("n", ndiff), ("p", pdiff)):
        for k, x in enumerate((SD_LENGTH / 2, snap(length - SD_LENGTH / 2))):
            columns[key, k] = licon_column(canvas, cell, x, diff.y0 + inset, diff.y1 - inset)

    # Output joins both drains
    out_n, out_p = columns["n", 1], columns["p", 1]
    output = canvas.box(cell, "met1", Rect(out_n.x0, out_n.y0, out_n.x1, out_p.y1))

    # Rails
    tap_height = R["licon_size"] + 2 * R["licon_tap_enclosure_one"]
    gap = R["poly_past_diff"] + 0.20 + tap_height / 2
    rail_x0, rail_x1 = snap(pad_x - 0.30), snap(length + 0.30)
    ground = tap_row(canvas, cell, "p", rail_x0, rail_x1, snap(-gap))
    supply = tap_row(canvas, cell, "n", rail_x0, rail_x1, snap(pdiff.y1 + gap), well=False)
    canvas.box(cell, "met1", Rect(columns["n", 0].x0, ground.cy, columns["n", 0].x1, columns["n", 0].y1))
    canvas.box(cell, "met1", Rect(columns["p", 0].x0, columns["p", 0].y0, columns["p", 0].x1, supply.cy))

    # N-well over the pfet and the n-tap
    well = Rect(rail_x0 - R["nwell_ntap_enclosure"], snap(pdiff.y0 - R["nwell_pdiff_enclosure"]),
                rail_x1 + R["nwell_ntap_enclosure"], snap(supply.cy + tap_height / 2 + R["nwell_ntap_enclosure"]))
    canvas.box(cell, "nwell", well)
    outline = Rect(well.x0, snap(ground.cy - tap_height / 2 - R["implant_enclosure"]), well.x1, well.y1)
    for net, rect in (("A", pad), ("Y", output), ("VPWR", supply), ("VGND", ground)):
        cell.add_pin(net, "met1", rect)
    cell.devices.append(Device("N", nfet["model"], wn, l, 1, (("d", "Y"), ("g", "A"), ("s", "VGND"), ("b", "VGND"))))
    cell.devices.append(Device("P", pfet["model"], wp, l, 1, (("d", "Y"), ("g", "A"), ("s", "VPWR"), ("b", "VPWR"))))
    return cell.finish(outline)


def cap_mim(canvas, name, w, l, kit="sky130"):
    """Draw one cap_mim_m3_1 with its capm from (0, 0) to (w, l), W along x.

    The met3 bottom plate is the outline. Its pins (net bottom) are the four strips of its rim
    outside capm, left, bottom, right and top, each touching its own edge. The met4 top plate
    over the via3 array (net top) stays inside. The device record names the top plate first,
    as Magic extracts the device.
    """
    check_kit(kit)
    spec = CAPACITORS["cap_mim_m3_1"]
    for key, value in (("w", w), ("l", l)):
        low, high = spec[f"{key}_min"], spec[f"{key}_max"]
        if not low <= value <= high:
            raise AllcalError(f"cap_mim_m3_1: {key}={value} um is outside the kit's {low:g} to {high:g} um")
        if abs(round(value / GRID) * GRID - value) > 1e-9:
            raise AllcalError(f"cap_mim_m3_1: {key}={value} um is off the {GRID * 1000:.0f} nm grid")
    drawn = canvas.cell(name)

    # Draw capm over the bottom plate
    capm = canvas.box(drawn, "capm", Rect(0, 0, w, l))
    bottom = canvas.box(drawn, "met3", capm.grown(R["m3_capm_enclosure"]))

    # Fill capm with via3 cuts
    size, keep = R["via3_size"], R["capm_via3_enclosure"]
    columns = cuts(keep, w - keep, size, R["via3_space"])
    rows = cuts(keep, l - keep, size, R["via3_space"])
    for x in columns:
        for y in rows:
            canvas.box(drawn, "via3", Rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2))

    # Cover the cuts with the top plate
    reach = size / 2 + R["m4_via3_enclosure"]
    top = canvas.box(drawn, "met4", Rect(snap(columns[0] - reach), snap(rows[0] - reach),
                                         snap(columns[-1] + reach), snap(rows[-1] + reach)))

    # Pin the top plate, and the bottom plate's rim outside capm on each side
    drawn.add_pin("top", "met4", top)
    for rim in (Rect(bottom.x0, 0, 0, l), Rect(0, bottom.y0, w, 0), Rect(w, 0, bottom.x1, l), Rect(0, l, w, bottom.y1)):
        drawn.add_pin("bottom", "met3", rim)
    drawn.devices.append(Device("C", spec["model"], w, l, 1, (("c0", "top"), ("c1", "bottom"))))
    return drawn.finish(bottom)
