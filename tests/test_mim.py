"""MIM capacitor tests."""

import math
import re

import klayout.db as kdb
import pytest

from allcal import AllcalError, spice
from allcal.kit import CAPACITORS, LAYERS, RULES, pdk_root
from allcal.layout import netlist
from allcal.layout.devices import cap_mim
from allcal.layout.geometry import Canvas
from allcal.sizing import fit

# Kit model of cap_mim_m3_1 in the combined library, which Allcal and signoff simulate with
#   libs.tech/combined/continuous/models_capacitors.spice: carea = sw_cap_mim_ca * (w + dw) * (l + dw)
#   with dw = sw_cap_mim_dw
#   libs.tech/combined/continuous/parameters_cap_nom.spice: sw_cap_mim_ca = 2e-15 F/um2, sw_cap_mim_dw = 1.5e-07 m
# Multiplied out this is C = Ca * area + Cp * perimeter + C0, with Cp = Ca * dw / 2 and C0 = Ca * dw^2
CA_FF_UM2 = 2.0
DW_UM = 0.15
CP_FF_UM = CA_FF_UM2 * DW_UM / 2
C0_FF = CA_FF_UM2 * DW_UM ** 2

# Worked by hand, C = 2.0 A + 0.15 P + 0.045 fF, and the via3 cuts on each axis, floor((side - 0.48) / 0.4) + 1
#   2 x 2          2.0 * 4         + 0.15 * 8     + 0.045 = 9.245      4 x 4 cuts
#   30 x 30        2.0 * 900       + 0.15 * 120   + 0.045 = 1818.045   74 x 74
#   10 x 25        2.0 * 250       + 0.15 * 70    + 0.045 = 510.545    24 x 62
#   25 x 10        the same                               = 510.545    62 x 24
#   7.335 x 2.005  2.0 * 14.706675 + 0.15 * 18.68 + 0.045 = 32.26035   18 x 4
HAND = [
    (2.0, 2.0, 9.245, 4, 4),
    (30.0, 30.0, 1818.045, 74, 74),
    (10.0, 25.0, 510.545, 24, 62),
    (25.0, 10.0, 510.545, 62, 24),
    (7.335, 2.005, 32.26035, 18, 4),
]


def draw(tmp_path, w, l, name="probe"):
    canvas = Canvas()
    drawn = cap_mim(canvas, name, w, l)
    path = tmp_path / f"{name}.gds"
    canvas.write(drawn, path)
    return drawn, path


def read_layers(path):
    """Return the database unit and the region of each MIM layer of a GDS, flattened."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    regions = {}
    for name in ("met3", "capm", "via3", "met4"):
        index = layout.find_layer(*LAYERS[name])
        region = kdb.Region()
        if index is not None:
            # Copy the shapes, because a region built on the layout is emptied when the layout goes
            region.insert(kdb.Region(top.begin_shapes_rec(index)))
        regions[name] = region
    return layout.dbu, regions


def capacitance_ff(area, perimeter):
    return CA_FF_UM2 * area + CP_FF_UM * perimeter + C0_FF


def read_back(path):
    """Return the capm width along x, height, area, perimeter and capacitance read from a GDS."""
    unit, regions = read_layers(path)
    capm = regions["capm"].merged()
    if capm.count() != 1 or not capm.is_box():
        raise AssertionError(f"{path}: capm is {capm.count()} shapes, not one rectangle")
    box = capm.bbox()
    area = capm.area() * unit * unit
    perimeter = capm.perimeter() * unit
    return box.width() * unit, box.height() * unit, area, perimeter, capacitance_ff(area, perimeter)


def mismatches(path, w, l, hand):
    """Compare a drawn cap with the asked W (along x), L and the hand figure; return what differs."""
    width, height, _, _, found = read_back(path)
    problems = []
    if abs(width - w) > 1e-6 or abs(height - l) > 1e-6:
        problems.append(f"capm is {width:g} x {height:g} um, asked W={w:g} along x and L={l:g}")
    if abs(found - hand) > 1e-4 * hand:
        problems.append(f"capm gives {found:.4f} fF, {hand:.4f} fF by hand")
    return problems


def test_model_constants_are_the_kit_ones():
    print("\ncheck: the kit's tt capacitor parameters are the constants of the hand calculation")
    text = (pdk_root() / "libs.tech/combined/continuous/parameters_cap_nom.spice").read_text()
    found = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([0-9.eE+-]+)\s*\+\s*corner_factor", text, re.M)
        assert match, f"{name} not found"
        found[name] = float(match.group(1))
    print(f"      sw_cap_mim_ca {found['sw_cap_mim_ca']:g} F/um2, sw_cap_mim_dw {found['sw_cap_mim_dw']:g} m")
    assert found["sw_cap_mim_ca"] * 1e15 == pytest.approx(CA_FF_UM2, rel=1e-9)
    assert found["sw_cap_mim_dw"] * 1e6 == pytest.approx(DW_UM, rel=1e-9)

    # Check the constants that the top cell sizes its VBC capacitor with
    kit = CAPACITORS["cap_mim_m3_1"]
    assert (kit["ca_ff_um2"], kit["dw_um"]) == (CA_FF_UM2, DW_UM)


@pytest.mark.parametrize("w, l, hand, columns, rows", HAND)
def test_capacitance_reads_back(tmp_path, w, l, hand, columns, rows):
    print(f"\ncheck: cap_mim_m3_1 W={w} L={l} reads back from the GDS at {hand} fF by hand")
    drawn, path = draw(tmp_path, w, l)
    width, height, area, perimeter, found = read_back(path)
    print(f"      capm {width:g} x {height:g} um, area {area:.6f} um2, perimeter {perimeter:.4f} um, {found:.4f} fF")
    assert mismatches(path, w, l, hand) == []

    # Record as the netlist states it
    device, = drawn.devices
    assert (device.model, device.w, device.l, device.fingers) == ("sky130_fd_pr__cap_mim_m3_1", w, l, 1)
    assert device.nets == (("c0", "top"), ("c1", "bottom"))

    # Cut array and plates against the deck's rules
    unit, regions = read_layers(path)
    via3 = regions["via3"]
    cuts = [polygon.bbox() for polygon in via3.each()]
    xs = {box.center().x for box in cuts}
    ys = {box.center().y for box in cuts}
    print(f"      {len(xs)} x {len(ys)} via3 cuts, {columns} x {rows} by hand")
    assert (len(xs), len(ys), via3.count()) == (columns, rows, columns * rows)
    to_db = lambda value: round(value / unit)
    assert all(round(box.width() * unit, 6) == RULES["via3_size"] == round(box.height() * unit, 6) for box in cuts)
    assert via3.space_check(to_db(RULES["via3_space"])).count() == 0
    assert regions["capm"].enclosing_check(via3, to_db(RULES["capm_via3_enclosure"])).count() == 0
    assert regions["met4"].enclosing_check(via3, to_db(RULES["m4_via3_enclosure"])).count() == 0
    assert regions["met3"].enclosing_check(regions["capm"], to_db(RULES["m3_capm_enclosure"])).count() == 0
    assert (via3 - regions["capm"]).is_empty() and (via3 - regions["met4"]).is_empty()


@pytest.mark.parametrize("asked, drawn_as, words", [
    ((10.0, 25.0, 510.545), (25.0, 10.0), "asked W=10 along x"),
    ((10.0, 10.0, 206.045), (10.0, 20.0), "by hand"),
    ((20.0, 20.0, 806.045), (20.0, 10.0), "by hand"),
])
def test_comparison_catches_wrong_drawing(tmp_path, asked, drawn_as, words):
    print(f"\ncheck: a cap drawn as {drawn_as[0]:g} x {drawn_as[1]:g} fails against the asked "
          f"{asked[0]:g} x {asked[1]:g} ({words})")
    _, path = draw(tmp_path, *drawn_as)
    problems = mismatches(path, *asked)
    print(f"      {problems}")
    assert any(words in problem for problem in problems)


def test_pins_and_outline(tmp_path):
    print("\ncheck: the top pin is the met4 plate inside the outline, the bottom pins the met3 rim on each side")
    drawn, path = draw(tmp_path, 10.0, 25.0)
    unit, regions = read_layers(path)
    plate = regions["met4"].bbox()
    top = drawn.pin("top")
    assert top.layer == "met4" and top.side == ()
    assert [round(value / unit) for value in (top.rect.x0, top.rect.y0, top.rect.x1, top.rect.y1)] == \
        [plate.left, plate.bottom, plate.right, plate.top]

    enclosure = RULES["m3_capm_enclosure"]
    assert drawn.outline.x0 == drawn.outline.y0 == -enclosure
    assert (drawn.outline.x1, drawn.outline.y1) == (10.0 + enclosure, 25.0 + enclosure)
    bottom = drawn.pins_of("bottom")
    print(f"      bottom pins touch {[pin.side for pin in bottom]}")
    assert [pin.side for pin in bottom] == [("left",), ("bottom",), ("right",), ("top",)]
    capm = regions["capm"]
    for pin in bottom:
        assert pin.layer == "met3"
        rim = kdb.Region(kdb.DBox(pin.rect.x0, pin.rect.y0, pin.rect.x1, pin.rect.y1).to_itype(unit))
        assert (rim - regions["met3"]).is_empty()
        assert (rim & capm).is_empty()


@pytest.mark.parametrize("w, l, words", [
    (1.995, 10.0, "w=1.995 um is outside the kit's 2 to 30 um"),
    (10.0, 30.005, "l=30.005 um is outside the kit's 2 to 30 um"),
    (10.003, 10.0, "w=10.003 um is off the 5 nm grid"),
    (10.0, 2.0001, "l=2.0001 um is off the 5 nm grid"),
    (math.nan, 10.0, "w=nan um is outside"),
])
def test_size_refused(w, l, words):
    print(f"\ncheck: cap_mim_m3_1 W={w} L={l} is refused ({words})")
    with pytest.raises(AllcalError, match=re.escape(words)):
        cap_mim(Canvas(), "probe", w, l)


def test_unknown_kit_refused():
    print("\ncheck: a cap on the kit nokit is refused")
    with pytest.raises(AllcalError, match="unknown kit 'nokit'"):
        cap_mim(Canvas(), "probe", 10.0, 10.0, kit="nokit")


CAP_BENCH = """cap_mim_m3_1 against the hand figures
.lib "{lib}" tt
{lines}
.control
ac lin 1 1meg 1meg
echo "phase 0"
{prints}
echo "done"
.endc
.end
"""


def test_ngspice_agrees(tmp_path):
    print("\ncheck: the kit model in ngspice gives the hand figure of every size, from a 1 V, 1 MHz source")
    lines, prints = [], []
    for number, (w, l, *_) in enumerate(HAND):
        lines += [f"v{number} n{number} 0 dc 0 ac 1", f"x{number} n{number} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"]
        prints += [f"let c{number}_ff = mag(i(v{number})) / (2 * pi * 1e6) * 1e15", f"print c{number}_ff"]
    deck = CAP_BENCH.format(lib=fit.library().as_posix(), lines="\n".join(lines), prints="\n".join(prints))
    found = spice.values(spice.run(deck, tmp_path / "cap_bench"))[0]
    for number, (w, l, hand, *_) in enumerate(HAND):
        simulated = found[f"c{number}_ff"]
        print(f"      W={w:g} L={l:g}: ngspice {simulated:.4f} fF, hand {hand:.4f} fF")
        assert simulated == pytest.approx(hand, rel=1e-4)


def test_template_writes_the_cap_line():
    print("\ncheck: a cell that places the cap is written with the top plate first")
    canvas = Canvas()
    cell = canvas.cell("probe_cap", ports=("top", "bottom"))
    canvas.place(cell, cap_mim(canvas, "probe_cap_mim", 30.0, 30.0), 0, 0, nets={"top": "top", "bottom": "bottom"},
                 name="XC1")
    text = netlist.render_cells([cell], "probe")
    assert "XC1 top bottom sky130_fd_pr__cap_mim_m3_1 W=30 L=30" in text.splitlines()
