"""Guard ring check tests."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from allcal import AllcalError
from allcal.checks import guard_ring
from allcal.kit import LABELS, LAYERS
from test_array import allcal, built  # noqa: F401

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FAULT = Path(__file__).parent / "faults" / "guard_ring.py"

ARRAY, RING, TILE = "dac4_array", "dac4_array_ring", "dac4_array_tile"
RING_LAYERS = {name: LAYERS[name] for name in ("tap", "nsdm", "licon", "li", "mcon", "met1")}
MET1, VIA = LAYERS["met1"], LAYERS["via"]


def check(layout, work, *words):
    run = allcal("check", "guard-ring", "--layout", str(layout), "--work", str(work), *words)
    for line in (run.stdout + run.stderr).splitlines():
        print(f"        {line}")
    return run


def counts(run):
    """Read the rule table that the command printed."""
    found = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] in guard_ring.RULES and words[1].isdigit():
            found[words[0]] = int(words[1])
    return found


def changed(built, tmp_path, change):
    """Copy the built dac4 GDS, apply a change to its layout and write it next to the test."""
    layout = kdb.Layout()
    layout.read(str(built / "dac4.gds"))
    change(layout)
    path = tmp_path / "dac4.gds"
    layout.write(str(path))
    return path


def ring_placement(layout):
    array = layout.cell(ARRAY)
    placed = [instance for instance in array.each_inst() if instance.cell.name == RING]
    assert len(placed) == 1
    return placed[0]


def ring_sides(layout):
    """Return the outer and inner boxes of the ring's tap in the array's coordinates, in um."""
    ring = layout.cell(RING)
    tap = kdb.Region(ring.shapes(layout.find_layer(*RING_LAYERS["tap"]))).merged()
    outer = tap.bbox().to_dtype(layout.dbu)
    loop = list(tap.each())[0]
    assert loop.holes() == 1, "the ring's tap is not one loop"
    hole = kdb.Polygon(list(loop.each_point_hole(0))).bbox().to_dtype(layout.dbu)
    move = ring_placement(layout).dcplx_trans
    return move * outer, move * hole


def cut_ring(layout, names, gap=0.5):
    """Cut a gap across the ring's left side on the named layers, in the ring cell itself."""
    ring = layout.cell(RING)
    outer, inner = ring_sides(layout)
    middle = (inner.bottom + inner.top) / 2
    move = ring_placement(layout).dcplx_trans.inverted()
    cut = kdb.Region((move * kdb.DBox(outer.left - 1, middle - gap / 2, inner.left, middle + gap / 2)).to_itype(layout.dbu))
    for name in names:
        index = layout.find_layer(*RING_LAYERS[name])
        kept = kdb.Region(ring.shapes(index)) - cut
        ring.shapes(index).clear()
        ring.shapes(index).insert(kept)


# Each change to a copy of the built layout

def delete_ring(layout):
    ring_placement(layout).delete()


def gap_in_ring(layout):
    cut_ring(layout, ("tap", "nsdm", "licon", "li", "mcon", "met1"))


def gap_in_met1(layout):
    cut_ring(layout, ("met1",))


def ring_met1_apart(layout):
    """Remove the array's own met1 and via1 that touch the ring's met1, so the ring sits on a net of its own."""
    array = layout.cell(ARRAY)
    placed = ring_placement(layout)
    ring_met1 = kdb.Region(layout.cell(RING).shapes(layout.find_layer(*MET1))).transformed(placed.cplx_trans)
    for spec in (MET1, VIA):
        shapes = array.shapes(layout.find_layer(*spec))
        doomed = [shape for shape in shapes.each() if not shape.is_text()
                  and not (kdb.Region(shape.polygon) & ring_met1.sized(1)).is_empty()]
        print(f"      removed {len(doomed)} shapes of layer {spec[0]}/{spec[1]} from {ARRAY}")
        for shape in doomed:
            shapes.erase(shape)


def drop_cuts(layout, name, count):
    """Remove count neighbouring cuts of one layer from the middle of the ring's top side."""
    ring = layout.cell(RING)
    shapes = ring.shapes(layout.find_layer(*RING_LAYERS[name]))
    top = max(shape.bbox().center().y for shape in shapes.each())
    row = sorted((shape for shape in shapes.each() if shape.bbox().center().y == top), key=lambda shape: shape.bbox().left)
    first = len(row) // 2 - count // 2
    doomed = row[first:first + count]
    gap = (row[first + count].bbox().left - row[first - 1].bbox().right) * layout.dbu
    print(f"      removed {count} {name} cuts from the ring's top side, a gap of {gap:.3f} um between cut edges")
    for shape in doomed:
        shapes.erase(shape)


def licon_gap_inside(layout):
    drop_cuts(layout, "licon", 5)


def licon_gap_past(layout):
    drop_cuts(layout, "licon", 6)


def mcon_gap_past(layout):
    drop_cuts(layout, "mcon", 6)


def move_source_out(layout):
    """Move one source tile of the array from its grid to 20 um left of the ring."""
    array = layout.cell(ARRAY)
    outer, _ = ring_sides(layout)
    tile = sorted((instance for instance in array.each_inst() if instance.cell.name == TILE),
                  key=lambda instance: (instance.dcplx_trans.disp.y, instance.dcplx_trans.disp.x))[0]
    place = tile.dcplx_trans
    print(f"      moved the source tile at ({place.disp.x:.3f}, {place.disp.y:.3f}) um to x={outer.left - 20:.3f} um")
    tile.dcplx_trans = kdb.DCplxTrans(1, 0, False, outer.left - 20 - tile.cell.dbbox().right, place.disp.y)


# The built layout and its changed copies

def test_built_layout_passes(built, tmp_path):
    print("\ncheck: the built dac4 passes every rule, and the deck finds one gate on every tile of the table")
    run = check(built / "dac4.gds", tmp_path / "work")
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip().splitlines()[-1] == "check guard-ring: PASS"
    assert counts(run) == {name: 0 for name in guard_ring.RULES}

    # Hand count: one pfet gate on each tile of the placement table, dummies included
    tiles = [line for line in (built / "placement.csv").read_text().splitlines()
             if line and not line.startswith(("#", "row"))]
    print(f"      {len(tiles)} tiles in placement.csv")
    assert f"{len(tiles)} source and dummy gates in {ARRAY}, 1 closed n-tap loops, 1 around the array" in run.stdout
    assert (tmp_path / "work" / guard_ring.REPORT).is_file()


@pytest.mark.parametrize("case, change, expected", [
    ("the ring deleted", delete_ring, {"ring_closed": 1, "device_outside_ring": 112, "met1_not_closed": 1}),
    ("a 0.5 um gap cut through the ring", gap_in_ring,
     {"ring_closed": 1, "device_outside_ring": 112, "met1_not_closed": 1}),
    ("a 0.5 um gap cut in the ring's met1 alone", gap_in_met1, {"met1_not_closed": 1}),
    ("the ring's met1 on a net of its own", ring_met1_apart, {"tap_not_on_vdd": 1, "met1_not_on_vdd": 1}),
    ("one source tile moved outside the ring", move_source_out, {"device_outside_ring": 1}),
    ("six licon cuts of the ring left out, 2.21 um between cuts", licon_gap_past, {"licon_gap": 1}),
    ("six mcon cuts of the ring left out", mcon_gap_past, {"mcon_gap": 1}),
])
def test_changed_layout_fails(built, tmp_path, case, change, expected):
    print(f"\ncheck: {case} fails the deck with exit 1")
    run = check(changed(built, tmp_path, change), tmp_path / "work")
    assert run.returncode == 1, run.stderr
    assert run.stdout.strip().splitlines()[-1].startswith("check guard-ring: FAIL")
    assert "PASS" not in run.stdout
    found = counts(run)
    assert found == {name: expected.get(name, 0) for name in guard_ring.RULES}


def test_contact_gap_just_inside_passes(built, tmp_path):
    print("\ncheck: five licon cuts of the ring left out, 1.87 um between cuts, still pass the 1 um rule")
    run = check(changed(built, tmp_path, licon_gap_inside), tmp_path / "work")
    assert run.returncode == 0, run.stderr
    assert counts(run) == {name: 0 for name in guard_ring.RULES}


def test_fault_script_removes_the_ring(built, tmp_path):
    print("\ncheck: the guard-ring fault script removes every ring shape, the check fails, and a second run refuses")
    path = tmp_path / "build" / "dac4" / "dac4.gds"
    path.parent.mkdir(parents=True)
    shutil.copyfile(built / "dac4.gds", path)
    for attempt, code in (("first", 0), ("second", 1)):
        run = subprocess.run([sys.executable, str(FAULT), "build/dac4/dac4.gds"], capture_output=True, text=True,
                             cwd=tmp_path)
        print(f"      {attempt} run -> exit {run.returncode}")
        for line in (run.stdout + run.stderr).splitlines():
            print(f"        {line}")
        assert run.returncode == code
    assert "the guard ring is gone" in run.stdout or "0 cells with a closed n-tap loop" in run.stderr
    failed = check(path, tmp_path / "work")
    assert failed.returncode == 1
    assert "check guard-ring: FAIL" in failed.stdout


# Inputs that stop the check

@pytest.mark.parametrize("case, layout, words, message", [
    ("a missing layout", "none.gds", [], "no such layout"),
    ("a text file named .gds", "text.gds", [], "not a GDS file"),
    ("a GDS without the array", "other.gds", [], "no cell dac4_array"),
    ("a missing deck", "dac4.gds", ["--deck", "none.drc"], "no such rule deck"),
    ("a deck that stops with an error", "dac4.gds", ["--deck", str(CASES / "broken_guard_ring.drc")],
     "KLayout ended with exit"),
    ("a cell name that is not one", "dac4.gds", ["--top", "dac4;x"], "is not a cell name"),
])
def test_bad_input_stops_the_check(built, tmp_path, case, layout, words, message):
    print(f"\ncheck: {case} stops the check with one line and exit 2")
    shutil.copyfile(built / "dac4.gds", tmp_path / "dac4.gds")
    (tmp_path / "text.gds").write_text("no layout here\n")
    other = kdb.Layout()
    other.create_cell("dac4")
    other.write(str(tmp_path / "other.gds"))
    run = check(tmp_path / layout, tmp_path / "work", *words)
    assert run.returncode == 2
    assert message in run.stderr
    assert len(run.stderr.strip().splitlines()) == 1
    assert "PASS" not in run.stdout


def test_missing_klayout_stops_the_check(built, tmp_path):
    print("\ncheck: without klayout on PATH the check stops with exit 2")
    tools = tmp_path / "tools"
    tools.mkdir()
    os.symlink(sys.executable, tools / "python3")
    env = dict(os.environ, PATH=str(tools), PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "allcal", "check", "guard-ring", "--layout", str(built / "dac4.gds"),
                          "--work", str(tmp_path / "work")], capture_output=True, text=True, env=env, cwd=ROOT)
    print(f"      {run.stderr.strip()}")
    assert run.returncode == 2
    assert "klayout is not on PATH" in run.stderr


@pytest.mark.parametrize("case, deck, reason", [
    ("a deck that reports nothing", "silent_guard_ring.drc", "the deck reported no rule"),
    ("a deck that leaves out one rule", "partial_guard_ring.drc", "met1_not_on_vdd not reported"),
])
def test_quiet_deck_fails(built, tmp_path, case, deck, reason):
    print(f"\ncheck: {case} is a failure, never a pass")
    run = check(built / "dac4.gds", tmp_path / "work", "--deck", str(CASES / deck))
    assert run.returncode == 1
    assert reason in run.stdout
    assert run.stdout.strip().splitlines()[-1].startswith("check guard-ring: FAIL")


def test_deck_layers_match_the_kit():
    print("\ncheck: every layer that the deck reads has the kit module's GDS layer and datatype")
    text = guard_ring.DECK.read_text()
    read = re.findall(r"^(\w+) = input\((\d+), (\d+)\)$", text, re.M)
    print(f"      {len(read)} drawn layers: {' '.join(name for name, _, _ in read)}")
    assert len(read) >= 14
    for name, layer, datatype in read:
        assert LAYERS[name] == (int(layer), int(datatype)), name
    gates = re.search(r"array_only\.input\((\d+), (\d+)\) & array_only\.input\((\d+), (\d+)\)", text)
    assert gates and [int(value) for value in gates.groups()] == [*LAYERS["poly"], *LAYERS["diff"]]
    labels = re.search(r"top_only\.labels\((\d+), (\d+)\)", text)
    assert labels and (int(labels.group(1)), int(labels.group(2))) == LABELS["met3"]


# Verdict arithmetic

@pytest.mark.parametrize("found, reasons", [
    ({name: 0 for name in guard_ring.RULES}, []),
    (dict({name: 0 for name in guard_ring.RULES}, ring_closed=1), ["ring_closed 1"]),
    (dict({name: 0 for name in guard_ring.RULES}, met1_not_on_vdd=1, tap_not_on_vdd=2),
     ["tap_not_on_vdd 2", "met1_not_on_vdd 1"]),
    (dict({name: 0 for name in guard_ring.RULES}, extra_rule=1), ["extra_rule 1"]),
    ({name: 0 for name in list(guard_ring.RULES)[1:]}, ["no_array_devices not reported"]),
    ({}, ["the deck reported no rule"]),
])
def test_judge(found, reasons):
    print(f"\ncheck: counts {found} give {reasons or 'a pass'}")
    assert guard_ring.judge(found) == reasons


def test_report_that_is_not_one(tmp_path):
    print("\ncheck: a missing or garbled report stops the check")
    with pytest.raises(AllcalError, match="wrote no report"):
        guard_ring.read_report(tmp_path / "none.lyrdb")
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><categories><category>")
    with pytest.raises(AllcalError, match="not a readable report"):
        guard_ring.read_report(garbled)
