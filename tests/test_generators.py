"""Device generator and cell tests."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from allcal import AllcalError, build, params
from allcal.kit import LAYERS, snap_length, snap_width
from allcal.layout.devices import guard_ring, inverter, mos
from allcal.layout.geometry import Canvas, Rect, dbu

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def read_layer(path, layer):
    """Return the merged region of one drawn layer of a GDS, flattened."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    index = layout.find_layer(*LAYERS[layer])
    region = kdb.Region(top.begin_shapes_rec(index)) if index is not None else kdb.Region()
    return layout, region.merged()


def gates(path):
    layout, poly = read_layer(path, "poly")
    _, diff = read_layer(path, "diff")
    return layout.dbu, list((poly & diff).each())


@pytest.mark.parametrize("w, l, fingers", [(6.0, 7.2, 1), (5.0, 1.0, 2), (2.0, 0.15, 1), (0.42, 0.15, 3)])
def test_pfet_gate_reads_back(tmp_path, w, l, fingers):
    print(f"\ncheck: pfet W={w} L={l} x{fingers} reads back from the GDS")
    canvas = Canvas()
    drawn = mos(canvas, "probe", "pfet_01v8", w, l, fingers)
    path = tmp_path / "probe.gds"
    canvas.write(drawn, path)

    unit, found = gates(path)
    assert len(found) == fingers
    for gate in found:
        box = gate.bbox()
        assert gate.is_box()
        assert box.height() * unit == pytest.approx(w, abs=1e-6)
        assert box.width() * unit == pytest.approx(l, abs=1e-6)
    area = sum(gate.area() for gate in found) * unit * unit
    print(f"      gate area {area:.4f} um2 against {w * l * fingers:.4f} um2 asked")
    assert area == pytest.approx(w * l * fingers, rel=1e-9)


def test_inverter_gates_read_back(tmp_path):
    print("\ncheck: inverter draws one nfet and one pfet of the asked sizes")
    canvas = Canvas()
    drawn = inverter(canvas, "probe_inv", 0.84, 0.42, 0.15)
    path = tmp_path / "inv.gds"
    canvas.write(drawn, path)
    unit, found = gates(path)
    heights = sorted(round(gate.bbox().height() * unit, 3) for gate in found)
    assert heights == [0.42, 0.84]
    assert all(round(gate.bbox().width() * unit, 3) == 0.15 for gate in found)


def test_uneven_width_snaps_to_grid(tmp_path):
    print("\ncheck: a source width that does not split into 3 is snapped onto the 10 nm grid")
    sizes = params.load(CASES / "uneven_split_params.toml")
    print(f"      asked W=24.013 L=7.204 in 3, got W={sizes.src.w} L={sizes.src.l}, sub W={sizes.src.w_sub}")
    assert round(sizes.src.w_sub * 100, 6) == int(round(sizes.src.w_sub * 100))
    assert sizes.src.w_sub * 3 == pytest.approx(sizes.src.w)
    assert round(sizes.src.l * 100, 6) == int(round(sizes.src.l * 100))

    build.cell_set(sizes, tmp_path)
    off_grid = []
    for path in tmp_path.glob("*.gds"):
        layout = kdb.Layout()
        layout.read(str(path))
        for cell in layout.each_cell():
            for index in layout.layer_indexes():
                for shape in cell.shapes(index).each():
                    if shape.is_text():
                        continue
                    for point in shape.polygon.each_point_hull():
                        if point.x % 5 or point.y % 5:
                            off_grid.append((path.name, cell.name, point))
    print(f"      {len(off_grid)} vertices off the 5 nm grid")
    assert not off_grid


@pytest.mark.parametrize("asked, parts, expected", [(24.013, 3, 24.0), (24.03, 4, 24.04), (10.0, 2, 10.0), (0.426, 1, 0.43)])
def test_snap_width(asked, parts, expected):
    print(f"\ncheck: W={asked} in {parts} parts snaps to {expected}")
    assert snap_width(asked, parts) == pytest.approx(expected)


def test_snap_length():
    print("\ncheck: gate lengths snap to 10 nm")
    assert snap_length(7.204) == pytest.approx(7.2)
    assert snap_length(0.155) in (pytest.approx(0.15), pytest.approx(0.16))


def test_off_grid_coordinate_refused():
    print("\ncheck: a coordinate off the 5 nm grid is refused")
    with pytest.raises(AllcalError, match="off the 5 nm grid"):
        dbu(0.012)
    canvas = Canvas()
    cell = canvas.cell("probe")
    with pytest.raises(AllcalError):
        canvas.box(cell, "met1", Rect(0, 0, 0.333, 1))


def test_off_grid_width_refused():
    print("\ncheck: a device width off the 5 nm grid is refused by the generator")
    with pytest.raises(AllcalError, match="off the 5 nm grid"):
        mos(Canvas(), "probe", "pfet_01v8", 6.003, 7.2)


def test_unknown_kit_refused():
    print("\ncheck: a device on the kit nokit is refused")
    with pytest.raises(AllcalError, match="unknown kit 'nokit'"):
        mos(Canvas(), "probe", "pfet_01v8", 6.0, 7.2, kit="nokit")
    with pytest.raises(AllcalError, match="unknown kit 'nokit'"):
        inverter(Canvas(), "probe", 0.84, 0.42, 0.15, kit="nokit")


@pytest.mark.parametrize("kind, w, l, words", [
    ("pfet_01v8", 0.41, 1.0, "w=0.41"),
    ("nfet_01v8", 1.0, 0.145, "l=0.145"),
    ("pfet_3v3", 1.0, 1.0, "unknown device"),
])
def test_bad_device_refused(kind, w, l, words):
    print(f"\ncheck: {kind} W={w} L={l} is refused")
    with pytest.raises(AllcalError, match=re.escape(words)):
        mos(Canvas(), "probe", kind, w, l)


def test_guard_ring_is_closed(tmp_path):
    print("\ncheck: the guard ring's tap and its met1 are each one closed ring, with a pin on the ring's net")
    canvas = Canvas()
    ring = guard_ring(canvas, "ring", Rect(0, 0, 10, 6))
    path = tmp_path / "ring.gds"
    canvas.write(ring, path)
    for layer in ("tap", "met1"):
        _, region = read_layer(path, layer)
        polygons = list(region.each())
        print(f"      {layer}: {len(polygons)} polygon with {polygons[0].holes()} hole")
        assert len(polygons) == 1
        assert polygons[0].holes() == 1
    assert [(pin.net, pin.layer) for pin in ring.pins] == [("ring", "met1")]
    assert ring.pins[0].side == ()


@pytest.mark.parametrize("case, words", [
    ("garbled_params.toml", "not valid TOML"),
    ("missing_key_params.toml", "missing l_um in [switch]"),
    ("no_such_params.toml", "parameter file not found"),
])
def test_bad_parameter_file(case, words):
    print(f"\ncheck: parameter file {case} fails with a message naming it")
    path = CASES / case
    with pytest.raises(AllcalError) as error:
        params.load(path)
    assert str(path) in str(error.value)
    assert words in str(error.value)

    run = subprocess.run([sys.executable, "-m", "allcal", "build", "cells", "--params", str(path),
                          "--out", "build/test_bad_params"], capture_output=True, text=True, cwd=ROOT)
    print(f"      exit {run.returncode}: {run.stderr.strip()}")
    assert run.returncode == 2
    assert str(path) in run.stderr


@pytest.mark.parametrize("text, words", [
    ("[source]\nw_um = -1\nl_um = 7.2\nn_sub = 4\n", "w_um must be a positive number"),
    ("[source]\nw_um = 24\nl_um = 7.2\nn_sub = 0\n", "n_sub must be a whole number"),
    ("[source]\nw_um = 24\nl_um = 7.2\nn_sub = 2.5\n", "n_sub must be a whole number"),
])
def test_bad_parameter_value(tmp_path, text, words):
    print(f"\ncheck: a bad value fails ({words})")
    path = tmp_path / "bad.toml"
    base = params.DEFAULT.read_text()
    path.write_text(text + "\n" + base[base.index("[cascode]"):])
    with pytest.raises(AllcalError, match=re.escape(words)):
        params.load(path)


def test_build_cells_writes_every_view(tmp_path):
    print("\ncheck: allcal build cells writes a GDS and a schematic for each cell, ports labelled in the unit")
    run = subprocess.run([sys.executable, "-m", "allcal", "build", "cells", "--out", str(tmp_path)],
                         capture_output=True, text=True, cwd=ROOT)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    for kind in build.KINDS:
        assert (tmp_path / f"dac4_{kind}.gds").is_file()
        assert f".subckt dac4_{kind} " in (tmp_path / f"dac4_{kind}.spice").read_text()

    layout = kdb.Layout()
    layout.read(str(tmp_path / "dac4_unit.gds"))
    top = layout.top_cell()
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text.string)
    assert labels == {"VDD", "VDDD", "VSS", "VBP", "VBC", "T", "IOUTP", "IOUTN"}
