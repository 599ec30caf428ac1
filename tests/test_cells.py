"""Cell, netlist and output-set tests."""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from allcal import AllcalError, build, files, params, spice
from allcal.kit import LAYERS
from allcal.layout import cells, netlist
from allcal.layout.geometry import Canvas

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
SIZE_SETS = {"dac4": params.DEFAULT,
             **{f"sweep{n}": CASES / f"sweep{n}_params.toml" for n in (1, 2, 3)}}


def allcal(*words, cwd=ROOT):
    run = subprocess.run([sys.executable, "-m", "allcal", *words], capture_output=True, text=True, cwd=cwd)
    print(f"      allcal {' '.join(words)} -> exit {run.returncode}")
    return run


def drawn_gates(path):
    """Count the gates in a GDS by kind, W and L, from poly over diffusion."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(layer):
        index = layout.find_layer(*LAYERS[layer])
        return kdb.Region(top.begin_shapes_rec(index)) if index is not None else kdb.Region()

    psdm = region("psdm")
    found = Counter()
    for gate in (region("poly") & region("diff")).each():
        box = gate.bbox()
        kind = "pfet" if not (kdb.Region(gate) & psdm).is_empty() else "nfet"
        found[kind, round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3)] += 1
    return found


def recorded_gates(drawn):
    """Count the gates that a cell's device records promise."""
    found = Counter()
    for device in drawn.flat_devices():
        kind = "pfet" if "pfet" in device.model else "nfet"
        found[kind, round(device.w, 3), round(device.l, 3)] += device.fingers
    return found


def draw_set(name, folder):
    canvas = Canvas()
    drawn = build.draw_cell_set(canvas, params.load(SIZE_SETS[name]), name)
    for cell in drawn.values():
        canvas.write(cell, folder / f"{cell.name}.gds")
    return drawn


# Records and drawing

@pytest.mark.parametrize("size_set", sorted(SIZE_SETS))
def test_records_are_the_drawing(tmp_path, size_set):
    print(f"\ncheck: every gate of every {size_set} cell reads back from the GDS as its device record says")
    drawn = draw_set(size_set, tmp_path)
    for cell in drawn.values():
        found, promised = drawn_gates(tmp_path / f"{cell.name}.gds"), recorded_gates(cell)
        print(f"      {cell.name:<16} {sum(found.values()):3} gates drawn, {sum(promised.values()):3} recorded")
        assert found == promised, f"{cell.name}: drawn {dict(found)}, recorded {dict(promised)}"


@pytest.mark.parametrize("patch", ["drop_unit_tile.patch", "drop_gate_finger.patch"])
def test_records_test_catches_a_dropped_device(tmp_path, patch):
    print(f"\ncheck: with {patch} applied to a copy, the records test fails")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "allcal", copy / "allcal", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests", copy / "tests", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch} does not apply: {applied.stderr}"

    environment = dict(os.environ, PYTHONPATH=str(copy))
    where = subprocess.run([sys.executable, "-c", "import allcal; print(allcal.__file__)"], cwd=copy,
                           capture_output=True, text=True, env=environment)
    assert where.stdout.strip().startswith(str(copy)), f"the copy's allcal was not imported: {where.stdout}"
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_cells.py",
                          "-k", "test_records_are_the_drawing and dac4"], cwd=copy, capture_output=True, text=True,
                         env=environment)
    print("      " + run.stdout.strip().splitlines()[-1])
    assert run.returncode == 1
    assert "drawn" in run.stdout and "recorded" in run.stdout


# Pins, tiles and the size sweep

def test_tile_pins_carry_nets_and_sides(tmp_path):
    print("\ncheck: tile pins carry their nets, and the supply straps reach both side edges")
    drawn = draw_set("dac4", tmp_path)
    for kind, straps in (("src", ["VDD"]), ("dummy", ["VDD"]), ("sw", ["VDD", "VDDD", "VSS"])):
        tile = drawn[kind]
        assert {pin.net for pin in tile.pins} == set(tile.ports), tile.name
        for net in straps:
            sides = set(tile.pin(net).side)
            print(f"      {tile.name} {net} on {tile.pin(net).layer}, touches {sorted(sides)}")
            assert {"left", "right"} <= sides
    assert drawn["src"].pin("D").side == ()
    assert drawn["src"].pin("VBP").side == ()


def test_arrays_keep_the_tile_pitch(tmp_path):
    print("\ncheck: each 2x2 array is exactly twice its tile in both directions")
    drawn = draw_set("dac4", tmp_path)
    for array, tile in (("src_2x2", "src"), ("dummy_2x2", "dummy"), ("mix_2x2", "src"), ("sw_2x2", "sw")):
        outline, unit = drawn[array].outline, drawn[tile].outline
        print(f"      {drawn[array].name}: {outline.width:.3f} x {outline.height:.3f} um")
        assert outline.width == pytest.approx(2 * unit.width)
        assert outline.height == pytest.approx(2 * unit.height)


def test_signoff_lists_every_sweep_cell():
    print("\ncheck: signoff/dac4.toml judges the unit and the 2x2 arrays of every size set, and make cells builds them")
    config = tomllib.loads((ROOT / "signoff" / "dac4.toml").read_text())
    listed = set(config["library"]["cells"])
    for size_set in SIZE_SETS:
        for kind in ("unit", "src_2x2", "mix_2x2", "sw_2x2"):
            assert f"{size_set}_{kind}" in listed
    for kind in build.KINDS:
        assert f"dac4_{kind}" in listed
    joined = {entry["name"]: entry["joined"] for entry in config.get("cell", []) if "joined" in entry}
    for name in listed:
        if name.endswith("_2x2"):
            assert name in joined, f"{name} needs its joined supplies"
    makefile = (ROOT / "Makefile").read_text()
    assert "SWEEPS = 1 2 3" in makefile


@pytest.mark.parametrize("size_set", ["sweep1", "sweep2", "sweep3"])
def test_sweep_sizes_draw(tmp_path, size_set):
    print(f"\ncheck: {size_set} ({SIZE_SETS[size_set].name}) draws every cell")
    sizes = params.load(SIZE_SETS[size_set])
    written = build.cell_set(sizes, tmp_path, size_set)
    print(f"      source L={sizes.src.l} in {sizes.src.n_sub}, cascode W={sizes.cas.w} in {sizes.cas.fingers}: "
          f"{len(written)} cells")
    assert len(written) == len(build.KINDS)


def test_too_wide_sub_device_is_refused(tmp_path):
    print("\ncheck: a 24 um source in one sub-device is refused before anything is written, naming the file and key")
    case = CASES / "wide_sub_params.toml"
    run = allcal("build", "cells", "--params", str(case), "--out", str(tmp_path / "out"))
    print(f"      {run.stderr.strip()}")
    assert run.returncode == 2
    assert str(case) in run.stderr and "[source] w_um / n_sub" in run.stderr and "LU.3" in run.stderr
    assert "Traceback" not in run.stderr
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())


def test_widest_source_against_hand_figure():
    print("\ncheck: the widest sub-device is 15 um less the tap gap, poly end and margin")
    hand = 15.0 - 0.5 - 0.13 - 0.40
    print(f"      {cells.widest_source()} um against {hand:.2f} um")
    assert cells.widest_source() == pytest.approx(hand, abs=0.01)


# Netlists

@pytest.mark.parametrize("text, words", [
    ("* deck\n.param w=1\n.subckt a x\nXM1 x x x x sky130_fd_pr__pfet_01v8 W=1 L=1\n.ends a\n", "'.param w=1' stands outside"),
    ("* deck\n.subckt a x\nXM1 x x x x sky130_fd_pr__pfet_01v8 W=1 L=1\n.ends a\n.include \"m.spice\"\n",
     "stands outside"),
    ("* deck\n.subckt a x\n.ends a\nXM9 x x x x sky130_fd_pr__pfet_01v8 W=1 L=1\n", "stands outside"),
    ("* deck\n.subckt a x\n.subckt b y\n.ends b\n.ends a\n", "starts inside a"),
    ("* deck\n.subckt a x\nXM1 x x x x sky130_fd_pr__pfet_01v8 W=1 L=1\n", "has no .ends"),
    ("* deck\n.subckt a x\n.ends a\n.subckt a x\n.ends a\n", "defined twice"),
])
def test_split_subckts_refuses(text, words):
    print(f"\ncheck: a deck with a stray line is refused ({words})")
    with pytest.raises(AllcalError, match=re.escape(words)):
        netlist.split_subckts(text)


def test_cell_file_refuses_unknown_subcircuit():
    print("\ncheck: a block that places a subcircuit that is neither in the deck nor the kit's is refused")
    with pytest.raises(AllcalError, match="neither in the deck nor a kit device"):
        netlist.cell_files("* deck\n.subckt a x\nX1 x missing\n.ends a\n")


def test_files_hold_what_they_use(tmp_path):
    print("\ncheck: every written .spice file defines every subcircuit that it places")
    build.cell_set(params.load(SIZE_SETS["dac4"]), tmp_path)
    for path in sorted(tmp_path.glob("*.spice")):
        _, blocks = netlist.split_subckts(path.read_text())
        for block in blocks.values():
            for used in netlist.uses(block, blocks):
                assert used in blocks
        print(f"      {path.name}: {', '.join(blocks)}")
    unit = netlist.split_subckts((tmp_path / "dac4_unit.spice").read_text())[1]
    assert set(unit) == {"dac4_src", "dac4_sw", "dac4_unit"}


def test_files_simulate_alone(tmp_path):
    print("\ncheck: each written .spice file simulates alone in ngspice with the kit's models")
    from allcal.sizing import fit

    build.cell_set(params.load(SIZE_SETS["dac4"]), tmp_path / "cells")
    library = fit.library().as_posix()
    jobs = []
    for path in sorted((tmp_path / "cells").glob("*.spice")):
        name = path.stem
        _, blocks = netlist.split_subckts(path.read_text())
        ports = blocks[name].splitlines()[0].split()[2:]
        sources = "\n".join(f"v{k} {port} 0 {1.8 if 'VDD' in port else 0 if port == 'VSS' else 0.9}"
                            for k, port in enumerate(ports))
        deck = (f"{name} alone\n.lib \"{library}\" tt\n.include \"{path.as_posix()}\"\n{sources}\n"
                f"xdut {' '.join(ports)} {name}\n.control\nop\necho \"phase 0\"\nprint v({ports[0]})\necho \"done\"\n"
                f".endc\n.end\n")
        jobs.append((name, deck, tmp_path / "runs" / name))
    with ThreadPoolExecutor(max_workers=max(1, min(4, os.cpu_count() or 1))) as pool:
        results = dict(zip([job[0] for job in jobs], pool.map(lambda job: spice.run(job[1], job[2]), jobs)))
    for name, text in results.items():
        print(f"      {name}: ran, {len(spice.values(text)[0])} value printed")
        assert len(spice.values(text)[0]) == 1


# Output folders (review rows P1 and P2)

def test_out_naming_a_file_fails_at_once(tmp_path):
    print("\ncheck: build cells --out naming a file fails with one line and draws nothing")
    target = tmp_path / "afile"
    target.write_text("keep\n")
    for out in (target, target / "below"):
        run = allcal("build", "cells", "--out", str(out))
        print(f"      {run.stderr.strip()}")
        assert run.returncode == 2
        assert len(run.stderr.strip().splitlines()) == 1 and "Traceback" not in run.stderr
        assert str(target) in run.stderr
    assert target.read_text() == "keep\n"


def test_folder_where_a_file_goes_fails_at_once(tmp_path):
    print("\ncheck: a folder in place of one output file is refused before drawing")
    (tmp_path / "dac4_sw.spice").mkdir()
    with pytest.raises(AllcalError, match="a folder stands where the output file must go"):
        build.cell_set(params.load(SIZE_SETS["dac4"]), tmp_path)
    assert not list(tmp_path.glob("*.gds"))


def old_set(folder):
    build.cell_set(params.load(SIZE_SETS["dac4"]), folder)
    return {path.name: path.read_bytes() for path in folder.iterdir()}


def test_failure_while_writing_keeps_old_set(tmp_path, monkeypatch):
    print("\ncheck: a write that fails half way through leaves the old set whole and no staging folder")
    before = old_set(tmp_path)
    write_text = Path.write_text

    def failing(self, *words, **options):
        if self.suffix == ".spice":
            raise OSError(28, "No space left on device")
        return write_text(self, *words, **options)

    monkeypatch.setattr(Path, "write_text", failing)
    with pytest.raises(AllcalError, match="old files are as they were"):
        build.cell_set(params.load(SIZE_SETS["sweep2"]), tmp_path)
    after = {path.name: path.read_bytes() for path in tmp_path.iterdir()}
    print(f"      {len(after)} files, {sum(after[name] == before[name] for name in before)} unchanged")
    assert after == before


def test_failed_move_puts_old_set_back(tmp_path, monkeypatch):
    print("\ncheck: a move that fails after some files are in place puts every old file back")
    before = old_set(tmp_path)
    replace = os.replace
    calls = []

    def failing(source, target):
        calls.append(target)
        if len(calls) == 9:
            raise OSError(5, "Input/output error")
        return replace(source, target)

    monkeypatch.setattr(files.os, "replace", failing)
    with pytest.raises(AllcalError, match="old files are as they were"):
        build.cell_set(params.load(SIZE_SETS["sweep2"]), tmp_path, "dac4")
    after = {path.name: path.read_bytes() for path in tmp_path.iterdir()}
    assert after == before


def test_read_only_old_file_gives_whole_new_set(tmp_path):
    print("\ncheck: with one old schematic read-only, a new size set still replaces the whole set")
    old_set(tmp_path)
    (tmp_path / "dac4_sw.spice").chmod(0o444)
    run = allcal("build", "cells", "--params", str(SIZE_SETS["sweep2"]), "--out", str(tmp_path))
    assert run.returncode == 0, run.stderr
    sizes = params.load(SIZE_SETS["sweep2"])
    for path in tmp_path.glob("*.spice"):
        assert f"L={sizes.src.l:g}" in path.read_text() or "_sw" in path.name, path.name
    assert f"W={sizes.cas.w_finger:g} L=1" in (tmp_path / "dac4_sw.spice").read_text()
