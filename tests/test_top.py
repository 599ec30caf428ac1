"""Top cell tests: the drain channel's single connections, the ports and the switch row."""

import json
from pathlib import Path

import klayout.db as kdb
import pytest

from allcal import array, params, placement, router, top
from allcal.geometry import Canvas, Pin
from allcal.kit import LABELS
from allcal.placement import CELLS

ROOT = Path(__file__).parent.parent
UNIT = Path(__file__).parent / "cases" / "dac4_unit.json"


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """Draw dac4 from the committed unit and write its GDS."""
    from allcal import size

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


def test_block_capacitor_against_hand_calculation(block):
    print("\ncheck: the MIM capacitor of dac4 read back from its GDS against a hand calculation")
    _, _, path = block
    layout = kdb.Layout()
    layout.read(str(path))
    capm = kdb.Region(layout.cell("dac4").begin_shapes_rec(layout.find_layer(89, 44))).merged()
    assert capm.count() == 1 and capm.is_box()
    box = capm.bbox().to_dtype(layout.dbu)
    area, perimeter = box.width() * box.height(), 2 * (box.width() + box.height())

    # The kit's model gives 2.0 fF/um2 over (W + 0.15 um)(L + 0.15 um), so at 30 x 24.64 um
    # C = 2.0 * 30.15 * 24.79 = 1494.84 fF, which is also 2.0 A + 0.15 P + 0.045 fF
    measured = 2.0 * area + 0.15 * perimeter + 0.045
    print(f"      capm {box.width():.3f} x {box.height():.3f} um, {measured:.2f} fF; hand 1494.84 fF")
    assert (round(box.width(), 3), round(box.height(), 3)) == (30.0, 24.64)
    assert measured == pytest.approx(1494.837, abs=0.01)
