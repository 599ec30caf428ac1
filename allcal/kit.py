"""SKY130 layers and rules."""

import math
import os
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

# Rule values in um, from the kit's rule decks (the KLayout deck sky130A_mr.drc
# and Magic's sky130A.tech); the rule name is the deck's
RULES = {
    "diff_width": 0.15,            # difftap.1
    "diff_space": 0.27,            # difftap.3
    "poly_width": 0.15,            # poly.1a
    "poly_space": 0.21,            # poly.2
    "poly_diff_space": 0.075,      # poly.4
    "diff_past_gate": 0.25,        # poly.7
    "poly_past_diff": 0.13,        # poly.8
    "licon_size": 0.17,            # licon.3
    "licon_space": 0.17,           # licon.2
    "licon_diff_enclosure": 0.04,  # licon.5a
    "licon_diff_enclosure_one": 0.06,  # licon.5c
    "licon_tap_enclosure_one": 0.12,   # licon.7
    "licon_gate_space": 0.055,     # licon.11
    "licon_poly_enclosure": 0.05,  # licon.8
    "licon_poly_enclosure_one": 0.08,  # licon.8a
    "pcon_diff_space": 0.19,       # licon.14
    "pcon_pdiff_space": 0.235,     # licon.9 with psdm.5a
    "npc_licon_enclosure": 0.10,   # Magic's own npc around poly contacts
    "npc_width": 0.27,             # npc.1
    "npc_space": 0.27,             # npc.2
    "li_width": 0.17,              # li.1
    "li_space": 0.17,              # li.3
    "li_licon_enclosure_one": 0.08,  # li.5
    "li_area": 0.0561,             # li.6
    "mcon_size": 0.17,             # ct.1
    "mcon_space": 0.19,            # ct.2
    "m1_mcon_enclosure": 0.03,     # m1.4
    "m1_mcon_enclosure_one": 0.06,  # m1.5
    "m1_width": 0.14,              # m1.1
    "m1_space": 0.14,              # m1.2
    "m1_area": 0.083,              # m1.6
    "via_size": 0.15,              # via.1a
    "via_space": 0.17,             # via.2
    "m1_via_enclosure": 0.055,     # via.4a
    "m1_via_enclosure_one": 0.085,  # via.5a
    "m2_via_enclosure": 0.055,     # m2.4
    "m2_via_enclosure_one": 0.085,  # m2.5
    "m2_width": 0.14,              # m2.1
    "m2_space": 0.14,              # m2.2
    "m2_area": 0.0676,             # m2.6
    "via2_size": 0.2,              # via2.1a
    "via2_space": 0.2,             # via2.2
    "m2_via2_enclosure": 0.04,     # via2.4
    "m3_via2_enclosure": 0.065,    # m3.4
    "m3_via2_enclosure_one": 0.085,  # via2.5
    "m3_width": 0.3,               # m3.1
    "m3_space": 0.3,               # m3.2
    "m3_area": 0.24,               # m3.6
    "nwell_width": 0.84,           # nwell.1
    "nwell_space": 1.27,           # nwell.2a
    "nwell_pdiff_enclosure": 0.18,  # diff/tap.8
    "nwell_ntap_enclosure": 0.18,  # diff/tap.10
    "ndiff_nwell_space": 0.34,     # diff/tap.9
    "ptap_nwell_space": 0.13,      # diff/tap.11
    "implant_enclosure": 0.125,    # nsd.5a and psd.5a
    "implant_width": 0.38,         # nsdm.2 and psdm.2
    "implant_space": 0.38,         # nsdm.1 and psdm.1
    "tap_area": 0.07011,           # nsd.10b
    "latchup_distance": 15.0,      # LU.2 and LU.3
}

# Device limits that the generators accept
DEVICES = {
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "well": "nwell", "implant": "psdm",
                  "w_min": 0.42, "w_max": 100.0, "l_min": 0.15, "l_max": 100.0},
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "well": None, "implant": "nsdm",
                  "w_min": 0.42, "w_max": 100.0, "l_min": 0.15, "l_max": 100.0},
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
