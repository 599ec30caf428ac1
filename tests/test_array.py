"""Source array tests: layout read back against the table, supply drop, bad unit files."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from allcal import AllcalError, build
from allcal.checks import mesh, readback
from allcal.layout import array, placement
from allcal.layout.placement import CELLS, DUMMY

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
UNIT = CASES / "dac4_unit.json"
LIMITS = ROOT / "signoff" / "dac4.limits.toml"

# Sheet resistances of the kit's Magic extraction deck, in Ohm per square
MET1, MET2, MET3 = 0.125, 0.125, 0.047

# Height of the source tile's met1 VDD strap, in um
MET1_STRAP = 0.23


def allcal(*words, cwd=ROOT):
    # Find the package from any folder, as an installed allcal would be found
    env = dict(os.environ, PYTHONPATH=os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]))
    run = subprocess.run([sys.executable, "-m", "allcal", *words], capture_output=True, text=True, cwd=cwd, env=env)
    print(f"      allcal {' '.join(words)} -> exit {run.returncode}")
    return run


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Build both schemes from the committed unit, as make array does."""
    folder = tmp_path_factory.mktemp("dac4")
    for scheme in placement.SCHEMES:
        run = allcal("build", "dac4", "--unit", str(UNIT), "--scheme", scheme, "--out", str(folder))
        assert run.returncode == 0, run.stderr
    return folder


def unit_source():
    data = json.loads(UNIT.read_text())["source"]
    return data["w_sub_um"], data["l_um"], data["n_sub"]


# Layout read back against the table

@pytest.mark.parametrize("scheme", placement.SCHEMES)
def test_layout_agrees_with_table(built, scheme):
    print(f"\ncheck: every source device of the {scheme} array read back from its GDS against the table")
    name, table = build.ARRAY_NAMES[scheme], build.TABLE_NAMES[scheme]
    w_sub, l, n_sub = unit_source()
    pitch_x, pitch_y = array.tile_pitch(array_source())
    plan = placement.read_csv(built / table, pitch_x, pitch_y)
    found, areas = readback.extract(built / f"{name}.gds", name,
                                    clip=(0, 0, plan.cols * pitch_x, plan.rows * pitch_y))
    print(f"      {len(found)} pfets in a {plan.rows} x {plan.cols} grid")
    assert len(found) == plan.rows * plan.cols

    # Each device in its own tile, its cell named by the drain bus it sits on
    seen = set()
    for device in found:
        row, col = readback.tile_of(device, pitch_x, pitch_y)
        tile = plan.tile(row, col)
        assert (row, col) not in seen
        seen.add((row, col))
        assert device.w == pytest.approx(w_sub) and device.l == pytest.approx(l)
        if tile.cell == DUMMY:
            assert (device.drain, device.gate, device.source) == ("VDD", "VDD", "VDD"), (row, col)
        else:
            assert (device.drain, device.gate, device.source) == (f"D_{tile.cell}", "VBP", "VDD"), (row, col)
    for cell in CELLS:
        assert sum(1 for device in found if device.drain == f"D_{cell}") == n_sub

    # Every drain bus has the same metal over the tiles
    drains = {cell: areas[f"D_{cell}"] for cell in CELLS}
    first = drains[CELLS[0]]
    print(f"      drain bus over the tiles: met2 {first['met2']:.3f} um2, met3 {first['met3']:.3f} um2 for every cell")
    for cell, metal in drains.items():
        assert metal["met2"] == pytest.approx(first["met2"], abs=1e-6), cell
        assert metal["met3"] == pytest.approx(first["met3"], abs=1e-6), cell


def array_source():
    from allcal.params import SourceSize

    w_sub, l, n_sub = unit_source()
    return SourceSize(round(w_sub * n_sub, 3), l, n_sub)


def test_readback_refuses_bad_layout(tmp_path):
    print("\ncheck: a missing layout, a garbled layout and a missing cell are refused")
    with pytest.raises(AllcalError, match="no such layout"):
        readback.source_devices(tmp_path / "none.gds", "dac4_array")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    with pytest.raises(AllcalError, match="not a readable GDS"):
        readback.source_devices(garbled, "dac4_array")
    with pytest.raises(AllcalError, match="no cell"):
        readback.source_devices(built_gds(tmp_path), "dac4_nothing")


def built_gds(tmp_path):
    canvas, drawn = array.draw(placement.plan(2, "row", *array.tile_pitch(small_source())), small_source(), "small")
    path = tmp_path / "small.gds"
    canvas.write(drawn, path)
    return path


def small_source():
    from allcal.params import SourceSize

    return SourceSize(10.88, 8.38, 2)


# Bad unit files

def unit_copy(tmp_path, change):
    data = json.loads(UNIT.read_text())
    change(data)
    path = tmp_path / "unit.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("case, message", [
    ("missing", "no such file|missing|not found|does not exist"),
    ("garbled", "not a JSON file"),
    ("odd", "must be even"),
    ("narrow", "cannot carry 17 drain tracks"),
])
def test_bad_unit_refused_and_build_left_alone(tmp_path, case, message):
    print(f"\ncheck: build dac4 with a {case} unit file stops and leaves the build folder as it was")
    out = tmp_path / "dac4"
    out.mkdir()
    old = {"placement.csv": "old table\n", "dac4_array.gds": "old layout\n", "dac4_array.spice": "old netlist\n"}
    for name, text in old.items():
        (out / name).write_text(text)
    if case == "missing":
        unit = tmp_path / "none.json"
    elif case == "garbled":
        unit = tmp_path / "unit.json"
        unit.write_text('{"generator": "allcal size unit", "source": ')
    elif case == "odd":
        unit = unit_copy(tmp_path, lambda data: data["source"].update(n_sub=3, w_um=21.75))
    else:
        unit = unit_copy(tmp_path, lambda data: data["source"].update(l_um=1.0))
    run = allcal("build", "dac4", "--unit", str(unit), "--scheme", "common-centroid", "--out", str(out))
    print(f"      {run.stderr.strip().splitlines()[-1] if run.stderr.strip() else '(no message)'}")
    assert run.returncode != 0
    assert "Traceback" not in run.stderr
    assert re.search(message, run.stderr, re.I)
    assert {path.name: path.read_text() for path in out.iterdir()} == old


def test_build_prints_grid_pitch_area_and_centroids(tmp_path):
    print("\ncheck: build dac4 prints the grid, the tile pitch, the areas and every centroid, and writes six files")
    run = allcal("build", "dac4", "--unit", str(UNIT), "--scheme", "common-centroid", "--out", str(tmp_path))
    assert run.returncode == 0, run.stderr
    text = run.stdout
    assert "grid 14 rows x 8 columns" in text and "tile pitch 9.61 x 7.37 um" in text and "um2" in text
    for cell in CELLS:
        assert f"allcal:   {cell:<6} x   +0.000  y   +0.000" in text, cell
    assert "allcal: dac4 is" in text
    assert sorted(path.name for path in tmp_path.iterdir()) == ["dac4.gds", "dac4.spice", "dac4_array.gds",
                                                                "dac4_array.spice", "placement.csv",
                                                                "unit_source.spice"]

    # Check the substrate bench's size file against the unit: 21.76 um in 4 sub-devices of 5.44 um, L 8.38 um
    lines = (tmp_path / "unit_source.spice").read_text().splitlines()
    print(f"      {lines[1]}")
    assert lines[0].startswith("* ") and "allcal build dac4" in lines[0]
    assert lines[1] == ".param unit_w_sub=5.44 unit_l=8.38 unit_n_sub=4"
    assert "VBC capacitor 1 x 23.595 x 23.015 um over the bias, 1.100 pF nominal" in text


# Supply drop

def test_supply_drop_against_hand_calculation(tmp_path):
    print("\ncheck: the supply-drop measurement on a small netlist against a hand calculation")
    total, drops = mesh.supply_drop(CASES / "mesh_case.spice", "meshcase", tmp_path / "run", vbp=0.54)

    # Scaled to 85 uA, the common 1 Ohm drops 85 uV at every source, and u5's own 10 Ohm adds 10 Ohm x 5 uA
    figures = mesh.summary(drops)
    print(f"      {total:.2f} uA drawn; least {figures['least_uv']:.3f} uV, worst {figures['worst_uv']:.3f} uV "
          f"on {figures['worst_cell']}; hand 85.005 and 135.0 uV")
    assert len(drops) == len(CELLS)
    assert figures["least_uv"] == pytest.approx(85.005, rel=0.002)
    assert figures["worst_uv"] == pytest.approx(135.0, rel=0.005)
    assert figures["worst_cell"] == "u5"


def test_summary_picks_the_worst_in_both_orders():
    print("\ncheck: the summary picks the least and the worst drop whatever the order")
    forward = {"X1": ("u0", 10.0), "X2": ("u1", 30.0)}
    backward = {"X2": ("u1", 30.0), "X1": ("u0", 10.0)}
    for drops in (forward, backward):
        figures = mesh.summary(drops)
        assert (figures["least_uv"], figures["worst_uv"], figures["worst_cell"]) == (10.0, 30.0, "u1")
        assert figures["mesh_uv"] == 20.0
    with pytest.raises(AllcalError):
        mesh.summary({})


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt meshcase", ".subckt other"), "does not define meshcase"),
    (lambda text: text.replace("X3 D_u3", "X3 D_u99"), "not on a cell's drain"),
    (lambda text: text.replace("X3 D_u3", "X3 D_u4"), "unequal tiles"),
    (lambda text: text.replace("X3 D_u3 VBP VDD__s3 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38", "X3 D_u3 pfet_01v8"),
     "not a device line"),
])
def test_bad_extracted_netlist_refused(tmp_path, change, message):
    print(f"\ncheck: a bad extracted netlist is refused ({message})")
    path = tmp_path / "bad.spice"
    path.write_text(change((CASES / "mesh_case.spice").read_text()))
    with pytest.raises(AllcalError, match=message):
        mesh.supply_drop(path, "meshcase", tmp_path / "run", vbp=0.54)
    with pytest.raises(AllcalError, match="no extracted netlist"):
        mesh.supply_drop(tmp_path / "none.spice", "meshcase", tmp_path / "run", vbp=0.54)


def hand_mesh_drop(plan, pitch_x, pitch_y, total_ua=85.0):
    """Estimate the worst drop across the VDD mesh, counted from the tile nearest the feed, in uV.

    The feed bar reaches both side feeds at the top. Each row draws an equal share, which flows
    down the two side feeds in parallel with the met2 VDD track of every column. Along a row,
    the met3 strap and the met1 strap carry the row's current in from both ends. The worst tile
    is at the middle of the bottom row and the least at the end of the top row; the vias and the
    source column of every tile are alike and drop out.
    """
    rows, cols = plan.rows - 2, plan.cols - 2
    per_row = total_ua / rows
    per_tile = total_ua / (len(CELLS) * plan.n_sub)

    # Down the side feeds and the met2 tracks
    feed = MET3 * pitch_y / array.SPINE
    track = MET2 * pitch_y / array.VDD_TRACK
    vertical = 1 / (2 / feed + plan.cols / track)
    down = vertical * per_row * sum(range(1, rows))

    # Along a row, from the side feed through the dummy tile to the middle
    strap = 1 / (1 / (MET3 * pitch_x / array.STRAP_HEIGHT) + 1 / (MET1 * pitch_x / MET1_STRAP))
    side = per_row / 2
    along = strap * side
    current = side
    for _ in range(cols // 2 - 1):
        current -= per_tile
        along += strap * current
    end = strap * side
    return down + along - end


def test_mesh_drop_of_the_extracted_array(built, tmp_path):
    print("\ncheck: the worst drop across the VDD mesh of the extracted dac4_array against a hand estimate")
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH, so the array cannot be extracted")

    # Extract in a project of its own, with the locked specification beside it
    project = tmp_path / "project"
    (project / "signoff").mkdir(parents=True)
    (project / "build" / "dac4").mkdir(parents=True)
    shutil.copy(LIMITS, project / "signoff" / "dac4.limits.toml")
    for suffix in ("gds", "spice"):
        shutil.copy(built / f"dac4_array.{suffix}", project / "build" / "dac4")
    (project / "signoff" / "mesh.toml").write_text(
        'include = "signoff/dac4.limits.toml"\n[library]\ncells = ["dac4_array"]\n'
        'layout = "build/dac4/{cell}.gds"\nschematic = "build/dac4/{cell}.spice"\nparasitics = "rc"\n')
    run = subprocess.run(["signoff", "extract", "signoff/mesh.toml", "dac4_array"], cwd=project,
                         capture_output=True, text=True, timeout=600)
    print(f"      signoff extract -> exit {run.returncode}")
    assert run.returncode == 0, run.stdout + run.stderr

    # Every cell on with its unit's gate voltage, scaled to full scale
    vsg = json.loads(UNIT.read_text())["source"]["vsg_v_tt_27"]
    total, drops = mesh.supply_drop(project / "build" / "extracted" / "dac4_array.spice", "dac4_array",
                                    tmp_path / "run", vbp=round(1.8 - vsg, 4))
    figures = mesh.summary(drops)
    plan = placement.read_csv(built / "placement.csv", 9.61, 7.37)
    hand = hand_mesh_drop(plan, plan.pitch_x, plan.pitch_y)
    ratio = figures["mesh_uv"] / hand
    print(f"      {total:.2f} uA drawn, scaled to 85 uA; drop to the sources {figures['least_uv']:.2f} to "
          f"{figures['worst_uv']:.2f} uV")
    print(f"      worst drop across the mesh {figures['mesh_uv']:.2f} uV (on {figures['worst_cell']}), "
          f"hand estimate {hand:.2f} uV, ratio {ratio:.3f}")
    assert 0.5 < ratio < 2.0
