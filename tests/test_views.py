"""Views tests."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from allcal import AllcalError
from allcal.kit import LABELS, LAYERS
from allcal.views import dac4, lef, ports
from test_array import allcal, built  # noqa: F401

CASES = Path(__file__).parent / "cases"
TESTBENCH = CASES / "dac4_views_tb.v"
PORTS = ["VDD", "VDDD", "VSS", "IREF", "IOUTP", "IOUTN"] + [f"T{k}" for k in range(15)] + ["TSP"]
SIDES = {"VDD": "top", "VDDD": "top", "VSS": "bottom", "IOUTP": "right", "IOUTN": "right"}


def show(run):
    for line in (run.stdout + run.stderr).splitlines():
        print(f"        {line}")
    return run


@pytest.fixture(scope="module")
def written(built, tmp_path_factory):
    """Write the views of the built dac4 once for the module."""
    out = tmp_path_factory.mktemp("views")
    run = show(allcal("views", "dac4", "--build", str(built), "--out", str(out)))
    assert run.returncode == 0, run.stderr
    return out


def pins_of(symbol):
    """Return every pin of an xschem symbol as (name, direction, x, y), in file order."""
    pins = []
    for line in symbol.splitlines():
        found = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}", line)
        if found:
            x0, y0, x1, y1 = (float(value) for value in found.groups()[:4])
            pins.append((found.group(5), found.group(6), (x0 + x1) / 2, (y0 + y1) / 2))
    return pins


# Symbol

def test_symbol_pins_follow_the_subcircuit(written, built):
    print("\ncheck: the symbol's pins in the subcircuit's order, each on its side")
    names = ports.subcircuit_ports(built / "dac4.spice")
    assert names == PORTS
    pins = pins_of((written / "dac4.sym").read_text())
    assert [pin[0] for pin in pins] == names
    for name, direction, x, y in pins:
        side = SIDES.get(name, "left")
        print(f"      {name:<6} {direction:<6} at ({x:g}, {y:g}), {side}")
        assert {"left": x < 0 and abs(x) > abs(y) / 2, "right": x > 0, "top": y < 0 and abs(y) > abs(x),
                "bottom": y > 0 and abs(y) > abs(x)}[side]
        assert direction == {"left": "in", "right": "out"}.get(side, "inout")


def test_xschem_writes_the_x_line_in_port_order(written, tmp_path):
    print("\ncheck: xschem netlists a schematic that places the symbol, in batch mode")
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    folder = tmp_path / "sch"
    folder.mkdir()
    shutil.copy(written / "dac4.sym", folder / "dac4.sym")

    # Schematic: the symbol with a label of its own on every pin
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {dac4.sym} 0 0 0 0 {name=x1}"]
    pins = pins_of((folder / "dac4.sym").read_text())
    for index, (name, _, x, y) in enumerate(pins):
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{index} lab=n_{name.lower()}}}")
    (folder / "top.sch").write_text("\n".join(lines) + "\n")
    (folder / "xschemrc").write_text(
        f'set XSCHEM_LIBRARY_PATH "{folder}:$XSCHEM_SHAREDIR/xschem_library/devices"\n')

    # Netlist in batch mode; xschem needs a home folder that exists
    home = tmp_path / "home"
    home.mkdir()
    out = tmp_path / "netlist"
    out.mkdir()
    run = subprocess.run([xschem, "--rcfile", str(folder / "xschemrc"), "-x", "-q", "-n", "-s", "-o", str(out),
                          "--netlist_filename", "top.spice", str(folder / "top.sch")],
                         capture_output=True, text=True, timeout=120, env=dict(os.environ, HOME=str(home)))
    print(f"      xschem -> exit {run.returncode}")
    netlist = out / "top.spice"
    assert netlist.is_file(), f"xschem wrote no netlist: {run.stdout}{run.stderr}"
    text = netlist.read_text()

    # Join SPICE continuation lines, which xschem starts on long calls
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    calls = [line for line in joined if line.lower().startswith("x1 ")]
    print(f"      {calls}")
    assert calls == ["x1 " + " ".join(f"n_{name.lower()}" for name in PORTS) + " dac4"]
    assert ".subckt dac4" not in text.lower()


# LEF

def read_lef(text):
    """Return the size, origin, pins {name: [(layer, box)]} and obstructions [(layer, box)] of a one-macro LEF."""
    size = origin = None
    pins, obstructions = {}, []
    pin = layer = None
    in_obs = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "ORIGIN":
            origin = (float(words[1]), float(words[2]))
        elif words[0] == "PIN":
            pin = words[1]
            pins[pin] = []
        elif words[0] == "OBS":
            in_obs = True
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            box = kdb.DBox(*(float(value) for value in words[1:5]))
            (obstructions if in_obs else pins[pin]).append((layer, box))
        elif words[0] == "END" and len(words) == 2 and words[1] == pin:
            pin = None
        elif words[0] == "END" and len(words) == 1 and in_obs and layer is not None and pin is None:
            in_obs = False
    return size, origin, pins, obstructions


def test_lef_outline_and_pins_against_the_layout(written, built):
    print("\ncheck: the LEF's outline and every pin against the GDS read back here")
    size, origin, pins, obstructions = read_lef((written / "dac4.lef").read_text())
    layout = kdb.Layout()
    layout.read(str(built / "dac4.gds"))
    top = layout.cell("dac4")
    outline = top.dbbox()
    print(f"      outline {outline}, LEF size {size}, origin {origin}")
    assert size == pytest.approx((outline.width(), outline.height()), abs=1e-4)
    assert origin == pytest.approx((-outline.left, -outline.bottom), abs=1e-4)
    assert list(pins) == PORTS
    assert obstructions

    # Each pin: its rectangles lie on its layer's metal and hold its label
    names = {"li1": "li", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
    for name, shapes in pins.items():
        layers = {layer for layer, _ in shapes}
        assert len(layers) == 1, f"{name} spans {layers}"
        layer = names[layers.pop()]
        metal = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
        drawn = kdb.Region([box.to_itype(layout.dbu) for _, box in shapes]).merged()
        assert (drawn - metal).is_empty(), f"{name} reaches off its {layer}"
        labels = [shape.text for shape in top.shapes(layout.layer(*LABELS[layer])).each()
                  if shape.is_text() and shape.text.string == name]
        assert len(labels) == 1
        point = labels[0].trans.disp
        assert drawn.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count() == 1
        print(f"      {name:<6} {layer}, {len(shapes)} rectangles, label at {point.to_dtype(layout.dbu)}")


def test_lef_pin_directions(written):
    print("\ncheck: pin directions and uses")
    text = (written / "dac4.lef").read_text()
    found = dict(re.findall(r"PIN (\S+)\n\s+DIRECTION \S+ ;\n\s+USE (\S+) ;", text))
    print(f"      {found}")
    assert found["VDD"] == found["VDDD"] == "POWER" and found["VSS"] == "GROUND"
    assert found["IOUTP"] == found["IOUTN"] == found["IREF"] == "ANALOG"
    assert all(found[f"T{k}"] == "SIGNAL" for k in range(15)) and found["TSP"] == "SIGNAL"


def test_non_manhattan_metal_is_refused():
    print("\ncheck: a slanted piece of metal cannot go into the LEF")
    triangle = kdb.Region(kdb.Polygon([kdb.Point(0, 0), kdb.Point(1000, 0), kdb.Point(0, 1000)]))
    with pytest.raises(AllcalError, match="not a rectangle"):
        lef.rectangles_um(triangle, 0.001)
    assert lef.rectangles_um(kdb.Region(kdb.Box(-1500, 0, 250, 1000)), 0.001) == [("-1.5", "0", "0.25", "1")]


# Verilog

def test_verilog_counts_every_code(written, tmp_path):
    print("\ncheck: iverilog runs the model through every code, the spare, a pattern that is no code and a lost supply")
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    binary = tmp_path / "tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2005", "-o", str(binary), str(written / "dac4.v"), str(TESTBENCH)],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    lines = [line for line in run.stdout.splitlines() if line.startswith("tb:")]
    for line in lines:
        print(f"      {line}")
    assert run.returncode == 0
    assert "tb: full scale 75.000 uA" in lines
    assert lines[-1] == "tb: 35 checks, 0 mismatches"


def test_verilog_ports_follow_the_subcircuit(written):
    print("\ncheck: the module's ports in the subcircuit's order")
    text = (written / "dac4.v").read_text()
    header = text[text.index(") (") + 3:text.index(");")]
    names = [line.split()[-1].rstrip(",") for line in header.splitlines() if line.strip()]
    print(f"      {' '.join(names)}")
    assert names == PORTS


# Repeatable output

def test_views_rebuild_byte_for_byte(built, written, tmp_path):
    print("\ncheck: a second run into another folder writes the same bytes")
    other = tmp_path / "somewhere" / "else"
    assert show(allcal("views", "dac4", "--build", str(built), "--out", str(other))).returncode == 0
    for view in dac4.VIEWS:
        assert (other / view).read_bytes() == (written / view).read_bytes(), view
        assert str(tmp_path) not in (other / view).read_text()


# Bad inputs

def netlist_with(built, tmp_path, old, new):
    folder = tmp_path / "build"
    folder.mkdir()
    shutil.copy(built / "dac4.gds", folder / "dac4.gds")
    text = (built / "dac4.spice").read_text()
    assert old in text
    (folder / "dac4.spice").write_text(text.replace(old, new))
    return folder


def layout_without(built, tmp_path, label):
    folder = tmp_path / "build"
    folder.mkdir()
    shutil.copy(built / "dac4.spice", folder / "dac4.spice")
    layout = kdb.Layout()
    layout.read(str(built / "dac4.gds"))
    top = layout.cell("dac4")
    for layer in LABELS.values():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string == label:
                top.shapes(index).erase(shape)
    layout.write(str(folder / "dac4.gds"))
    return folder


def garbled(built, tmp_path):
    folder = tmp_path / "build"
    folder.mkdir()
    shutil.copy(built / "dac4.spice", folder / "dac4.spice")
    (folder / "dac4.gds").write_text("not a layout\n")
    return folder


CASES_BAD = {
    "no build folder": (lambda built, tmp: tmp / "nothing", "no such netlist"),
    "no subcircuit": (lambda built, tmp: netlist_with(built, tmp, ".subckt dac4 ", ".subckt dac5 "), "no .subckt dac4"),
    "port not in the table": (lambda built, tmp: netlist_with(built, tmp, " TSP\n", " TSP TEST\n"),
                              "TEST of dac4 is not in the port table"),
    "port missing": (lambda built, tmp: netlist_with(built, tmp, " T14 TSP\n", " T14\n"), "dac4 has no port TSP"),
    "label missing": (lambda built, tmp: layout_without(built, tmp, "IOUTN"), "0 labels IOUTN"),
    "not a GDS": (lambda built, tmp: garbled(built, tmp), "not a GDS file"),
}


@pytest.mark.parametrize("case", list(CASES_BAD))
def test_bad_input_stops_and_writes_nothing(built, tmp_path, case):
    print(f"\ncheck: {case} stops allcal views with one line and writes nothing")
    make, words = CASES_BAD[case]
    folder = make(built, tmp_path)
    out = tmp_path / "out"
    out.mkdir()
    (out / "dac4.sym").write_text("old symbol\n")
    run = show(allcal("views", "dac4", "--build", str(folder), "--out", str(out)))
    assert run.returncode == 2
    errors = run.stderr.strip().splitlines()
    assert len(errors) == 1 and errors[0].startswith("allcal: error: ") and words in errors[0]
    assert sorted(path.name for path in out.iterdir()) == ["dac4.sym"]
    assert (out / "dac4.sym").read_text() == "old symbol\n"
