"""Top cell tests: the drain channel's single connections, the ports and the switch row."""

import json
from pathlib import Path

import klayout.db as kdb
import pytest

from allcal import AllcalError, params
from allcal.kit import LABELS
from allcal.layout import array, placement, router, top
from allcal.layout.geometry import Canvas, Pin
from allcal.layout.placement import CELLS

ROOT = Path(__file__).parent.parent
UNIT = Path(__file__).parent / "cases" / "dac4_unit.json"


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """Draw dac4 from the committed unit and write its GDS."""
    from allcal.sizing import size

    sizes = params.with_unit(params.load(params.DEFAULT), size.load_unit(UNIT))
    pitch = array.tile_pitch(sizes.src)
    plan = placement.plan(sizes.src.n_sub, "common-centroid", *pitch)
    canvas = Canvas()
    drawn, info = top.draw_top(canvas, plan, sizes, report=lambda line: None)
    path = tmp_path_factory.mktemp("top") / "dac4.gds"
    canvas.write(drawn, path)
    return drawn, info, path


def test_each_drain_bus_joins_its_cascode_once(block):
    print("\ncheck: in the router's result for dac4, each cell's drain bus has one edge into its cascode pin")
    _, info, _ = block
    routed = info["routed"]
    for cell in CELLS:
        net = array.pin_name(cell)
        cascode = Pin(net, "met2", info["tiles"][cell].pins_of("D")[1].rect)
        edges = router.connections(routed, net, cascode)
        assert edges == 1, f"{net}: {edges} connections into the cascode"
        assert router.is_tree(routed, net), f"{net} is not one tree"
    print(f"      17 nets, {routed.tracks_used} tracks, one connection into every cascode")


def test_switch_row_ends_with_the_reference(block):
    print("\ncheck: the switch row follows the array's drain exits, with the reference branch last")
    _, info, _ = block
    order = info["order"]
    print(f"      {' '.join(order)}")
    assert sorted(order) == sorted(CELLS) and order[-1] == "ref"
    exits = [info["array"].pins_of(array.pin_name(cell))[0].rect.cx for cell in order]
    assert exits == sorted(exits)


def test_every_port_is_labelled_once_in_the_top_cell(block):
    print("\ncheck: every port of dac4 is one label on metal in the top cell")
    _, _, path = block
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell("dac4")
    found = []
    for pair in LABELS.values():
        index = layout.find_layer(*pair)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append(shape.text.string)
    print(f"      {len(found)} labels: {' '.join(sorted(found))}")
    assert sorted(found) == sorted(top.PORTS)


def test_block_fits_the_area_row(block):
    print("\ncheck: the drawn outline of dac4 is under the 20000 um2 of the area row")
    drawn, _, _ = block
    area = drawn.outline.width * drawn.outline.height
    print(f"      {drawn.outline.width:.2f} x {drawn.outline.height:.2f} um = {area:.1f} um2")
    assert area < 20000


def test_block_capacitors_against_hand_calculation(block):
    print("\ncheck: the two MIM capacitors of dac4 read back from its GDS against a hand calculation")
    _, info, path = block
    layout = kdb.Layout()
    layout.read(str(path))
    capm = kdb.Region(layout.cell("dac4").begin_shapes_rec(layout.find_layer(89, 44))).merged()
    boxes = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in capm.each()), key=lambda box: box.left)
    assert capm.count() == 2 and all(polygon.is_box() for polygon in capm.each())

    # The kit's model gives 2.0 fF/um2 over (W + 0.15 um)(L + 0.15 um). The gate line's capacitor is
    # 30 x 24.64 um, so C = 2.0 * 30.15 * 24.79 = 1494.84 fF. The VBC capacitor over the bias is sized
    # for 1.1 pF at the 23.015 um of capm height that the bias leaves: W = 1100 / (2.0 * 23.165) - 0.15
    # = 23.593 um, drawn at 23.595 um, so C = 2.0 * 23.745 * 23.165 = 1100.106 fF
    vbc, gate = boxes
    for label, box, hand in (("VBC", vbc, 1100.106), ("gate line", gate, 1494.837)):
        measured = 2.0 * (box.width() + 0.15) * (box.height() + 0.15)
        print(f"      {label}: capm {box.width():.3f} x {box.height():.3f} um, {measured:.2f} fF; hand {hand} fF")
        assert measured == pytest.approx(hand, abs=0.01)
    assert (round(gate.width(), 3), round(gate.height(), 3)) == (30.0, 24.64)
    assert (round(vbc.width(), 3), round(vbc.height(), 3)) == (23.595, 23.015)
    bias = info["bias"].outline
    assert bias.x0 <= vbc.left and vbc.right <= bias.x1 and bias.y0 <= vbc.bottom and vbc.top <= bias.y1


@pytest.mark.parametrize("c_pf, height, shape", [
    # 1100 / (2.0 * 24.01) - 0.15 = 22.757, snapped to 22.755
    (1.1, 23.86, (22.755, 23.86, 1)),
    # 2000 fF is more than the 2.0 * 30.15 * 24.01 = 1447.8 fF of one capacitor: two of 1000 / 48.02 - 0.15
    (2.0, 23.86, (20.675, 23.86, 2)),
    # Height above the kit's 30 um is cut to 30: 1000 / (2.0 * 30.15) - 0.15 = 16.434
    (1.0, 35.0, (16.435, 30.0, 1)),
])
def test_vbc_capacitor_shapes_by_hand(c_pf, height, shape):
    print(f"\ncheck: {c_pf} pF over {height} um of height is drawn as {shape[2]} of {shape[0]} x {shape[1]} um")
    assert top.mim_shapes(c_pf, height) == shape


@pytest.mark.parametrize("c_pf, height, words", [
    (0.005, 23.86, "below the"),
    (1.0, 1.9, "below the kit's 2 um"),
])
def test_vbc_capacitor_that_cannot_be_drawn_is_refused(c_pf, height, words):
    print(f"\ncheck: {c_pf} pF over {height} um is refused")
    with pytest.raises(AllcalError, match=words):
        top.mim_shapes(c_pf, height)
