"""SKY130 layers and rules."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

from allcal import AllcalError

KIT = "sky130"
PDK_VARIANT = "sky130A"

# GDS layer and datatype of each drawn layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}

# Text layers for port labels
LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

# Rule values in um, areas in um2
RULES = {
    # Diffusion and poly
    "diff_width": 0.15,
    "diff_space": 0.27,
    "poly_width": 0.15,
    "poly_space": 0.21,
    "poly_diff_space": 0.075,
    "diff_past_gate": 0.25,
    "poly_past_diff": 0.13,

    # Local interconnect contact
    "licon_size": 0.17,
    "licon_space": 0.17,
    "licon_diff_enclosure": 0.04,
    "licon_diff_enclosure_one": 0.06,
    "licon_tap_enclosure_one": 0.12,
    "licon_gate_space": 0.055,
    "licon_poly_enclosure": 0.05,
    "licon_poly_enclosure_one": 0.08,
    "pcon_diff_space": 0.19,
    "pcon_pdiff_space": 0.235,
    "npc_licon_enclosure": 0.10,
    "npc_width": 0.27,
    "npc_space": 0.27,

    # Local interconnect
    "li_width": 0.17,
    "li_space": 0.17,
    "li_licon_enclosure_one": 0.08,
    "li_area": 0.0561,

    # Met1 and mcon
    "mcon_size": 0.17,
    "mcon_space": 0.19,
    "m1_mcon_enclosure": 0.03,
    "m1_mcon_enclosure_one": 0.06,
    "m1_width": 0.14,
    "m1_space": 0.14,
    "m1_area": 0.083,

    # Via and met2
    "via_size": 0.15,
    "via_space": 0.17,
    "m1_via_enclosure": 0.055,
    "m1_via_enclosure_one": 0.085,
    "m2_via_enclosure": 0.055,
    "m2_via_enclosure_one": 0.085,
    "m2_width": 0.14,
    "m2_space": 0.14,
    "m2_area": 0.0676,

    # Via2 and met3
    "via2_size": 0.2,
    "via2_space": 0.2,
    "m2_via2_enclosure": 0.04,
    "m2_via2_enclosure_one": 0.085,
    "m3_via2_enclosure": 0.065,
    "m3_width": 0.3,
    "m3_space": 0.3,
    "m3_area": 0.24,

    # Via3 and met4
    "via3_size": 0.2,
    "via3_space": 0.2,
    "m3_via3_enclosure": 0.06,
    "m3_via3_enclosure_one": 0.09,
    "m4_via3_enclosure": 0.065,
    "m4_width": 0.3,
    "m4_space": 0.3,
    "m4_area": 0.24,

    # MIM capacitor between met3 and capm
    "capm_width": 1.0,
    "capm_space": 0.84,
    "m3_capm_enclosure": 0.14,
    "capm_via3_enclosure": 0.14,
    "capm_via3_space": 0.14,
    "capm_via2_contact_space": 0.10,
    "capm_m3_space": 1.34,
    "bottom_plate_space": 1.2,
    "mim_w_min": 2.0,
    "mim_w_max": 30.0,
    "mim_l_min": 2.0,
    "mim_l_max": 30.0,

    # Wells, implants and taps
    "nwell_width": 0.84,
    "nwell_space": 1.27,
    "nwell_pdiff_enclosure": 0.18,
    "nwell_ntap_enclosure": 0.18,
    "ndiff_nwell_space": 0.34,
    "ptap_nwell_space": 0.13,
    "implant_enclosure": 0.125,
    "implant_width": 0.38,
    "implant_space": 0.38,
    "tap_area": 0.07011,
    "latchup_distance": 15.0,
}

# Derive met3 over via2 from m3.4
# Met3 has no two-edge enclosure rule over via2. The KLayout deck's via2.5 names met3 in its
# message but measures met2, so met3 takes the m3.4 enclosure on every edge.
RULES["m3_via2_enclosure_one"] = RULES["m3_via2_enclosure"]

# Derive the via2 cut spacing to capm from capm.8
# Magic measures capm.8 to its via2 contact, which is the cut grown by via2.4 on every side.
# The KLayout deck has no capm.8 check.
RULES["capm_via2_space"] = round(RULES["capm_via2_contact_space"] + RULES["m2_via2_enclosure"], 3)

# Source of every rule value, checked by tests/test_kit.py:
#   ("klayout", NAME, ...)  outputs of the KLayout deck sky130A_mr.drc
#   ("magic", TEXT, ...)    rule texts of Magic's sky130A.tech, the value at {nm}, {nm2} or {um}
#   ("pcell", DEVICE, KEY)  defaults of a device generator in Magic's sky130A.tcl
#   ("derived", KEY, ...)   computed above from the keys named
SOURCES = {
    "diff_width": ("klayout", "difftap.1_a"),
    "diff_space": ("klayout", "difftap.3"),
    "poly_width": ("klayout", "poly.1a"),
    "poly_space": ("klayout", "poly.2"),
    "poly_diff_space": ("magic", '{nm} corner_ok allfets "poly spacing to Diffusion < %d (poly.4)"'),
    "diff_past_gate": (
        "magic",
        'overhang *pdiff,rpdiff pfet,scpfet,ppu {nm} "P-Diffusion overhang of pmos < %d (poly.7)"',
        'overhang *ndiff,rndiff nfet,scnfet,npd,npass,nsonos {nm} "N-Diffusion overhang of nFET < %d (poly.7)"',
    ),
    "poly_past_diff": (
        "magic",
        'overhang *poly allfetsstd,allfetsspecial {nm} "poly overhang of transistor < %d (poly.8)"',
    ),

    "licon_size": ("klayout", "licon.3"),
    "licon_space": ("klayout", "licon.2"),
    "licon_diff_enclosure": (
        "magic",
        'pfetlvt,rpd {nm} absence_illegal "P-diffusion overlap of P-diffusion contact < %d (licon.5a)"',
        'nfetlvt,rnd {nm} absence_illegal "N-diffusion overlap of N-diffusion contact < %d (licon.5a)"',
    ),
    "licon_diff_enclosure_one": (
        "magic",
        'pfetlvt,rpd {nm} directional "P-diffusion overlap of P-diffusion contact < %d in one direction (licon.5c)"',
        'nfetlvt,rnd {nm} directional "N-diffusion overlap of N-diffusion contact < %d in one direction (licon.5c)"',
    ),
    "licon_tap_enclosure_one": (
        "magic",
        'surround nsc/a *nsd,pdiff,corenvar {nm} directional '
        '"N-tap overlap of N-tap contact < %d in one direction (licon.7)"',
        'surround psc/a *psd,ndiff,corepvar {nm} directional '
        '"P-tap overlap of P-tap contact < %d in one direction (licon.7)"',
    ),
    "licon_gate_space": (
        "magic",
        'spacing ndc,pdc nfet,nfetlvt,pfet,pfethvt,pfetlvt,pfetmvt {nm} touching_illegal '
        '"Diffusion contact to gate < %d (licon.11)"',
    ),
    "licon_poly_enclosure": (
        "magic",
        'surround pc/a *poly,mrp1,xhrpoly,uhrpoly {nm} absence_illegal "poly overlap of poly contact < %d (licon.8)"',
    ),
    "licon_poly_enclosure_one": (
        "magic",
        'surround pc/a *poly,mrp1,xhrpoly,uhrpoly {nm} directional '
        '"poly overlap of poly contact < %d in one direction (licon.8a)"',
    ),
    "pcon_diff_space": (
        "magic",
        'spacing pc alldiff {nm} touching_illegal "poly contact spacing to diffusion < %d (licon.14)"',
    ),
    "pcon_pdiff_space": (
        "magic",
        'spacing pc allpdifflv,allpdiffmv {nm} touching_illegal '
        '"poly contact spacing to P-diffusion < %d (licon.9 + psdm.5a)"',
    ),
    # Magic draws NPC itself, growing it around every poly contact (licon.15)
    "npc_licon_enclosure": ("magic", "layer NPC pc squares-grid 0 170 170 grow {nm}"),
    "npc_width": ("klayout", "npc.1"),
    "npc_space": ("klayout", "npc.2"),

    "li_width": ("klayout", "li.1"),
    "li_space": ("klayout", "li.3"),
    "li_licon_enclosure_one": ("klayout", "li.5"),
    "li_area": ("klayout", "li.6"),

    "mcon_size": ("klayout", "ct.1_a", "ct.1_b"),
    "mcon_space": ("klayout", "ct.2"),
    # The deck's output m1.4 only flags an mcon with no met1; the 0.03 um check is 791_m1.4
    "m1_mcon_enclosure": ("klayout", "791_m1.4"),
    "m1_mcon_enclosure_one": ("klayout", "m1.5"),
    "m1_width": ("klayout", "m1.1"),
    "m1_space": ("klayout", "m1.2"),
    "m1_area": ("klayout", "m1.6"),

    "via_size": ("klayout", "via.1a_a", "via.1a_b"),
    "via_space": ("klayout", "via.2"),
    "m1_via_enclosure": ("klayout", "via.4a"),
    "m1_via_enclosure_one": ("klayout", "via.5a"),
    "m2_via_enclosure": ("klayout", "m2.4"),
    "m2_via_enclosure_one": ("klayout", "m2.5"),
    "m2_width": ("klayout", "m2.1"),
    "m2_space": ("klayout", "m2.2"),
    "m2_area": ("klayout", "m2.6"),

    "via2_size": ("klayout", "via2.1a_a", "via2.1a_b"),
    "via2_space": ("klayout", "via2.2"),
    "m2_via2_enclosure": ("klayout", "via2.4"),
    "m2_via2_enclosure_one": ("klayout", "via2.5"),
    "m3_via2_enclosure": ("klayout", "m3.4"),
    "m3_via2_enclosure_one": ("derived", "m3_via2_enclosure"),
    "m3_width": ("klayout", "m3.1"),
    "m3_space": ("klayout", "m3.2"),
    "m3_area": ("klayout", "m3.6"),

    "via3_size": ("klayout", "via3.1_a", "via3.1_b"),
    "m3_via3_enclosure": ("klayout", "via3.4"),
    "m3_via3_enclosure_one": ("klayout", "via3.5"),
    "via3_space": ("klayout", "via3.2"),
    "m4_via3_enclosure": ("klayout", "m4.3"),
    "m4_width": ("klayout", "m4.1"),
    "m4_space": ("klayout", "m4.2"),
    "m4_area": ("klayout", "m4.4a"),

    "capm_width": ("klayout", "capm.1"),
    "capm_space": ("klayout", "capm.2a"),
    "m3_capm_enclosure": ("klayout", "capm.3"),
    "capm_via3_enclosure": ("klayout", "capm.4"),
    "capm_via3_space": ("klayout", "capm.5"),
    "capm_via2_contact_space": (
        "magic",
        'spacing via2 *mimcap {nm} touching_illegal "MiM cap spacing to via2 < %d (capm.8 - via2.4)"',
    ),
    "capm_via2_space": ("derived", "capm_via2_contact_space", "m2_via2_enclosure"),
    # Magic's capm.11 is the bottom plate spacing plus capm.3, stricter than the 0.5 um of the KLayout deck
    "capm_m3_space": (
        "magic",
        'spacing *metal3 *mimcap {nm} surround_ok "MiM cap spacing to unrelated metal3 < %d (capm.11)"',
    ),
    "bottom_plate_space": ("klayout", "capm.2b", "capm.2b_a"),
    "mim_w_min": ("pcell", "sky130_fd_pr__cap_mim_m3_1", "wmin"),
    "mim_w_max": ("pcell", "sky130_fd_pr__cap_mim_m3_1", "wmax"),
    "mim_l_min": ("pcell", "sky130_fd_pr__cap_mim_m3_1", "lmin"),
    "mim_l_max": ("pcell", "sky130_fd_pr__cap_mim_m3_1", "lmax"),

    "nwell_width": ("klayout", "nwell.1"),
    "nwell_space": ("klayout", "nwell.2a"),
    "nwell_pdiff_enclosure": (
        "magic",
        'surround *pdiff,*pdiode,pfet,scpfet,ppu allnwell {nm} absence_illegal '
        '"N-well overlap of P-Diffusion < %d (diff/tap.8)"',
    ),
    "nwell_ntap_enclosure": (
        "magic",
        'surround *nsd allnwell {nm} absence_illegal "N-well overlap of N-tap < %d (diff/tap.10)"',
    ),
    "ndiff_nwell_space": (
        "magic",
        'spacing *ndiff,*ndiode,nfet allnwell {nm} touching_illegal "N-Diffusion spacing to N-well < %d (diff/tap.9)"',
    ),
    "ptap_nwell_space": (
        "magic",
        'spacing *psd allnwell {nm} touching_illegal "P-tap spacing to N-well < %d (diff/tap.11)"',
    ),
    # Magic checks the implant enclosure of diffusion as a spacing across a butted junction
    "implant_enclosure": (
        "magic",
        'edge4way (*pdiff)/a ~(*pdiff,*nsd)/a {nm} ~(*nsd)/a (*nsd)/a {nm} '
        '"P-Diffusion to N-tap spacing < %d across butted junction (nsd.5a)"',
        'edge4way (*ndiff)/a ~(*ndiff,*psd)/a {nm} ~(*psd)/a (*psd)/a {nm} '
        '"N-Diffusion to P-tap spacing < %d across butted junction (psd.5a)"',
    ),
    "implant_width": ("klayout", "nsdm.2", "psdm.2"),
    "implant_space": ("klayout", "nsdm.1", "psdm.1"),
    "tap_area": ("magic", 'area *nsd,*mvnsd {nm2} 150 "N-tap minimum area < 0.07011um^2 (nsd.10b)"'),
    "latchup_distance": (
        "magic",
        '"N-diff distance to P-tap must be < {um}um (LU.2)"',
        '"P-diff distance to N-tap must be < {um}um (LU.3)"',
    ),
}

# Device limits that the generators accept
DEVICES = {
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "well": "nwell", "implant": "psdm",
                  "w_min": 0.42, "w_max": 100.0, "l_min": 0.15, "l_max": 100.0},
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "well": None, "implant": "nsdm",
                  "w_min": 0.42, "w_max": 100.0, "l_min": 0.15, "l_max": 100.0},
}

# Capacitors that the generators accept, with the kit's size range of one device in um
# Nominal area capacitance and edge growth of cap_mim_m3_1, from sw_cap_mim_ca and sw_cap_mim_dw in
# libs.tech/combined/continuous/parameters_cap_nom.spice: C = ca (W + dw)(L + dw)
CAPACITORS = {
    "cap_mim_m3_1": {"model": "sky130_fd_pr__cap_mim_m3_1",
                     "w_min": RULES["mim_w_min"], "w_max": RULES["mim_w_max"],
                     "l_min": RULES["mim_l_min"], "l_max": RULES["mim_l_max"],
                     "ca_ff_um2": 2.0, "dw_um": 0.15},
}

GRID = 0.005
DBU = 0.001


def check_kit(kit):
    """Refuse any process other than the one Allcal draws for."""
    if kit != KIT:
        raise AllcalError(f"unknown kit {kit!r}: Allcal draws only for {KIT} ({PDK_VARIANT} under $PDK_ROOT)")


def device(kind, kit=KIT):
    check_kit(kit)
    try:
        return DEVICES[kind]
    except KeyError:
        raise AllcalError(f"unknown device {kind!r}: Allcal draws {', '.join(sorted(DEVICES))}") from None


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AllcalError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / PDK_VARIANT
    if not path.is_dir():
        raise AllcalError(f"{path}: the kit folder is missing")
    return path


def nm(value_um):
    """Convert um to database units, refusing values off the 5 nm grid."""
    units = round(value_um / DBU)
    if abs(units * DBU - value_um) > 1e-9 or units % round(GRID / DBU):
        raise AllcalError(f"{value_um} um is off the {GRID * 1000:.0f} nm grid")
    return units


def snap_length(l_um):
    """Round a gate length to 10 nm."""
    return round(round(l_um / 0.01) * 0.01, 3)


def snap_width(w_um, parts):
    """Round a total width to a multiple of parts times 10 nm, so each part is on the 10 nm grid."""
    step = parts * 0.01
    snapped = round(w_um / step) * step
    if snapped <= 0:
        raise AllcalError(f"width {w_um} um is too small to split into {parts}")
    return round(snapped, 3)


def grid_up(value_um):
    """Round a distance up to the 5 nm grid."""
    return round(math.ceil(round(value_um / GRID, 6)) * GRID, 3)


@dataclass(frozen=True)
class RoutingLayer:
    name: str
    gds: tuple
    direction: str
    width: float
    space: float
    pad: float
    pitch: float


def via_pad(cut, enclosure):
    """Width of a square via pad with the same enclosure on every side."""
    return round(cut + 2 * enclosure, 3)


def routing_layer(name, direction, width, space, pads):
    # Take the wider of wire and widest via pad, add the space and round up to the grid, so a
    # pad on one track clears a wire or a pad on the next
    widest = max(width, *pads)
    return RoutingLayer(name, LAYERS[name], direction, width, space, widest, grid_up(widest + space))


# Routing layers and their track pitch
# The pads are square with the two-edge enclosure on every side, as devices.via1 and via2 draw
# them. A met3 pad squared up to the m3.6 area (0.5 um) does not fit at the met3 pitch, so a
# pad on a met3 track must be stretched along the track instead.
ROUTING = {
    "met1": routing_layer("met1", "horizontal", RULES["m1_width"], RULES["m1_space"], [
        via_pad(RULES["mcon_size"], RULES["m1_mcon_enclosure_one"]),
        via_pad(RULES["via_size"], RULES["m1_via_enclosure_one"]),
    ]),
    "met2": routing_layer("met2", "vertical", RULES["m2_width"], RULES["m2_space"], [
        via_pad(RULES["via_size"], RULES["m2_via_enclosure_one"]),
        via_pad(RULES["via2_size"], RULES["m2_via2_enclosure_one"]),
    ]),
    "met3": routing_layer("met3", "horizontal", RULES["m3_width"], RULES["m3_space"], [
        via_pad(RULES["via2_size"], RULES["m3_via2_enclosure_one"]),
        via_pad(RULES["via3_size"], RULES["m3_via3_enclosure_one"]),
    ]),
}
