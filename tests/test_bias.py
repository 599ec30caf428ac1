"""Bias cell and bias check tests."""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from allcal import AllcalError, build, params, spice
from allcal.checks import bias as bias_check
from allcal.kit import LABELS, LAYERS
from allcal.layout import bias, cells
from allcal.layout.geometry import Canvas
from allcal.sizing import fit
from test_cells import drawn_gates, recorded_gates
from test_fit import fake_tools

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SIZE_SETS = {"sized": CASES / "sized_params.toml", "dac4": params.DEFAULT,
             "sweep1": CASES / "sweep1_params.toml"}


def allcal(*words, env=None):
    run = subprocess.run([sys.executable, "-m", "allcal", *words], capture_output=True, text=True, cwd=ROOT, env=env)
    print(f"      allcal {' '.join(words)} -> exit {run.returncode}")
    return run


def draw_bias(name, folder):
    canvas = Canvas()
    drawn = bias.bias_cell(canvas, f"{name}_bias", params.load(SIZE_SETS[name]))
    path = folder / f"{drawn.name}.gds"
    canvas.write(drawn, path)
    return drawn, path


def read_region(layout, layer):
    index = layout.find_layer(*layer)
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)) if index is not None else kdb.Region()


# Drawing

@pytest.mark.parametrize("size_set", sorted(SIZE_SETS))
def test_records_are_the_drawing(tmp_path, size_set):
    print(f"\ncheck: every gate of {size_set}_bias reads back from the GDS as its device records say")
    drawn, path = draw_bias(size_set, tmp_path)
    found, promised = drawn_gates(path), recorded_gates(drawn)
    for key in sorted(promised):
        print(f"      {key[0]} W={key[1]} L={key[2]}: {found[key]} drawn, {promised[key]} recorded")
    assert found == promised
    assert len(drawn.devices) == 5


def test_sizes_follow_the_unit():
    print("\ncheck: the copy, replica and diode follow the unit's source and cascode by their fixed ratios")
    for name in ("sized", "dac4"):
        sizes = params.load(SIZE_SETS[name])
        devices = {device.name: device for device in bias.bias_cell(Canvas(), "probe", sizes).devices}
        copy, replica, diode = devices["XCOPY"], devices["XREPLICA"], devices["XDIODE"]
        print(f"      {name}: copy W={copy.w} L={copy.l}, replica {replica.fingers} x W={replica.w} L={replica.l}, "
              f"diode W={diode.w} L={diode.l}")
        assert copy.w == pytest.approx(sizes.src.w / bias.COPY_SHARE, abs=0.01)
        assert copy.l == replica.l == sizes.src.l
        assert replica.w * replica.fingers == pytest.approx(sizes.src.w * bias.REPLICA_WIDTH, abs=0.01 * replica.fingers)
        assert replica.w <= cells.widest_source()
        assert diode.w == pytest.approx(sizes.cas.w / bias.DIODE_SHARE, abs=0.01)
        assert diode.l == pytest.approx(sizes.cas.l * bias.DIODE_LENGTH)
    sized = bias.parts(params.load(SIZE_SETS["sized"]))
    assert (sized["copy"].w, sized["replica"].w, sized["replica"].fingers, sized["diode"].w) == (5.43, 10.14, 3, 2.5)


def test_nets_of_the_records():
    print("\ncheck: the records wire the copy into the mirror, and the sink and the replica onto VBC")
    drawn = bias.bias_cell(Canvas(), "probe", params.load(SIZE_SETS["sized"]))
    nets = {device.name: dict(device.nets) for device in drawn.devices}
    for name, terminals in sorted(nets.items()):
        print(f"      {name}: {terminals}")
    assert nets["XCOPY"] == {"d": "MIRROR", "g": "VBP", "s": "VDD", "b": "VDD"}
    assert nets["XMIRROR"] == {"d": "MIRROR", "g": "MIRROR", "s": "VSS", "b": "VSS"}
    assert nets["XSINK"] == {"d": "VBC", "g": "MIRROR", "s": "VSS", "b": "VSS"}
    assert nets["XREPLICA"] == {"d": "REPLICA", "g": "VBP", "s": "VDD", "b": "VDD"}
    assert nets["XDIODE"] == {"d": "VBC", "g": "VBC", "s": "REPLICA", "b": "VDD"}


def test_ports_are_labelled_on_metal(tmp_path):
    print("\ncheck: each port of the bias cell has a pin and a label that sits on its own metal")
    drawn, path = draw_bias("sized", tmp_path)
    assert drawn.ports == bias.PORTS
    assert {pin.net for pin in drawn.pins} == set(bias.PORTS)
    layout = kdb.Layout()
    layout.read(str(path))
    found = {}
    for layer, pair in LABELS.items():
        index = layout.find_layer(*pair)
        if index is None:
            continue
        metal = read_region(layout, LAYERS[layer])
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                covered = metal.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
                found[shape.text.string] = (layer, not covered.is_empty())
    for port in bias.PORTS:
        print(f"      {port}: {found.get(port)}")
        assert port in found and found[port][1]
    for net in ("VDD", "VSS"):
        assert {"left", "right"} <= set(drawn.pin(net).side)


def test_bias_in_every_size_set(tmp_path):
    print("\ncheck: build cells writes the bias cell of every size set with a netlist of five devices")
    for name in ("dac4", "sweep1"):
        written = build.cell_set(params.load(SIZE_SETS[name]), tmp_path, name)
        text = written[f"{name}_bias"][1].read_text()
        devices = [line for line in text.splitlines() if line.startswith("X")]
        print(f"      {name}_bias: {len(devices)} devices")
        assert len(devices) == 5
        assert f".subckt {name}_bias VDD VSS VBP VBC" in text


# Reading and judging a run

def stub(margin=0.12, sink=0.08, cascode=0.05, spread=0.0, values=None, drop=(), garble=None, done=True):
    """Write the output of one corner's run as ngspice prints it, with chosen figures."""
    values = values or {}
    lines = ["Circuit: allcal check bias stub", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for label in bias_check.phase_labels():
        lines.append(f"phase {label}")
        if label.endswith("starts"):
            found = {"vbc_op": 0.3, "vbp_op": 0.5, "vbc_high": 0.3 + spread, "vbc_low": 0.3, "vbp_high": 0.5,
                     "vbp_low": 0.5, "vbc_high_start": 1.8, "vbc_low_start": 0.0, "vbc_high_late": 0.3 + spread,
                     "vbc_low_late": 0.3}
        else:
            found = {"source_vsd": 0.2 + margin, "source_vdsat": 0.2, "cascode_vsd": 0.15 + cascode,
                     "cascode_vdsat": 0.15, "sink_vds": 0.05 + sink, "sink_vdsat": 0.05, "vbc": 0.3, "vbp": 0.5}
        found.update(values.get(label, {}))
        for key, value in found.items():
            if (label, key) in drop:
                continue
            if garble and garble[0] == (label, key):
                lines.append(f"{key} = {garble[1]}")
                continue
            lines.append(f"{key} = {value:.6e}")
    if done:
        lines.append("done")
    return "\n".join(lines) + "\n"


def every_corner(**figures):
    return {corner: bias_check.read_corner(stub(**figures), f"{corner}/run.log") for corner, _, _ in bias_check.CORNERS}


def test_clean_run_passes():
    print(f"\ncheck: a run with every figure inside its limit passes, with "
          f"{len(bias_check.CORNERS) * len(bias_check.CURRENTS) * len(bias_check.OUTPUTS)} rows")
    verdict = bias_check.judge(every_corner())
    for line in bias_check.report(verdict)[-6:]:
        print(f"      {line}")
    assert verdict.passed
    assert len(verdict.rows) == len(bias_check.CORNERS) * len(bias_check.CURRENTS) * len(bias_check.OUTPUTS)


@pytest.mark.parametrize("figures, passes, words", [
    ({"margin": 0.0995}, False, "under 100 mV"),
    ({"margin": 0.1005}, True, ""),
    ({"sink": -0.0005}, False, "mirror nfet is not saturated"),
    ({"sink": 0.0005}, True, ""),
    ({"cascode": -0.0005}, False, "cascode is not saturated"),
    ({"cascode": 0.0005}, True, ""),
    ({"spread": 1.001e-3}, False, "differ by 1.001 mV"),
    ({"spread": 0.999e-3}, True, ""),
])
def test_limits_just_past_and_just_inside(figures, passes, words):
    print(f"\ncheck: {figures} {'passes' if passes else 'fails'}")
    figures = dict(figures)
    spread = figures.pop("spread", 0.0)
    results = every_corner(**figures)
    if spread:
        text = stub(values={"5u starts": {"vbc_high": 0.3 + spread, "vbc_high_late": 0.3 + spread}})
        results["ss_125"] = bias_check.read_corner(text, "ss_125/run.log")
    verdict = bias_check.judge(results)
    print(f"      {bias_check.report(verdict)[-1]}")
    assert verdict.passed == passes
    if words:
        assert any(words in failure for failure in verdict.failures), verdict.failures


@pytest.mark.parametrize("order", ["low first", "low last"])
def test_least_margins_in_either_order(order):
    print(f"\ncheck: the least margins and their places are found with the lower values {order}")
    low = stub(values={"7.5u 1.1": {"source_vsd": 0.311, "sink_vds": 0.091}})
    high = stub(values={"2.5u 0.7": {"source_vsd": 0.312, "sink_vds": 0.093}})
    corners = [corner for corner, _, _ in bias_check.CORNERS]
    texts = {corner: high for corner in corners}
    chosen = corners[0] if order == "low first" else corners[-1]
    texts[chosen] = low
    verdict = bias_check.judge({corner: bias_check.read_corner(text, corner) for corner, text in texts.items()})
    for line in bias_check.report(verdict)[-6:-1]:
        print(f"      {line}")
    assert verdict.least_source["margin"] == pytest.approx(0.111)
    assert (verdict.least_source["corner"], verdict.least_source["iref"], verdict.least_source["vout"]) == \
        (chosen, "7.5u", 1.1)
    assert verdict.least_sink["sink"] == pytest.approx(0.041)
    assert verdict.least_sink["corner"] == chosen
    assert verdict.passed


def test_outputs_span_the_port_range():
    print(f"\ncheck: IOUTP is stepped over the output range of the port table, {bias_check.OUTPUTS}")
    assert bias_check.OUTPUTS[0] == 0.3 and bias_check.OUTPUTS[-1] == 1.1
    assert all(round(high - low, 6) == 0.1 for low, high in zip(bias_check.OUTPUTS, bias_check.OUTPUTS[1:]))
    assert bias_check.HOLD in bias_check.OUTPUTS


@pytest.mark.parametrize("label, key, value, passes, words", [
    ("7.5u 0.4", "cascode_vsd", 0.1495, False, "7.5uA IOUTP 0.4 V: the cascode is not saturated"),
    ("7.5u 0.4", "cascode_vsd", 0.1505, True, ""),
    ("2.5u 0.3", "source_vsd", 0.2995, False, "2.5uA IOUTP 0.3 V: source Vsd - vdsat = 99.5 mV"),
    ("2.5u 0.3", "source_vsd", 0.3005, True, ""),
])
def test_limit_inside_the_output_range(label, key, value, passes, words):
    print(f"\ncheck: {key} = {value} at {label} alone {'passes' if passes else 'fails'}")
    results = every_corner()
    results["tt_m40"] = bias_check.read_corner(stub(values={label: {key: value}}), "tt_m40/run.log")
    verdict = bias_check.judge(results)
    print(f"      {bias_check.report(verdict)[-1]}")
    assert verdict.passed == passes
    if words:
        assert any(failure.startswith("tt_m40 ") and words in failure for failure in verdict.failures), \
            verdict.failures


@pytest.mark.parametrize("order", ["low first", "low last"])
def test_least_cascode_margin_in_either_order(order):
    print(f"\ncheck: the least cascode margin and its place are found with the lower value {order}")
    low = stub(values={"5u 0.4": {"cascode_vsd": 0.181}})
    high = stub(values={"2.5u 1.1": {"cascode_vsd": 0.182}})
    corners = [corner for corner, _, _ in bias_check.CORNERS]
    texts = {corner: high for corner in corners}
    chosen = corners[0] if order == "low first" else corners[-1]
    texts[chosen] = low
    verdict = bias_check.judge({corner: bias_check.read_corner(text, corner) for corner, text in texts.items()})
    print(f"      {[line for line in bias_check.report(verdict) if line.startswith('least cascode')][0]}")
    assert verdict.least_cascode["cascode"] == pytest.approx(0.031)
    assert (verdict.least_cascode["corner"], verdict.least_cascode["iref"], verdict.least_cascode["vout"]) == \
        (chosen, "5u", 0.4)


@pytest.mark.parametrize("case, text, words", [
    ("missing value", stub(drop={("5u 0.7", "sink_vdsat")}), "no value of sink_vdsat at Iref 5u and IOUTP 0.7 V"),
    ("missing start", stub(drop={("7.5u starts", "vbc_low")}), "no value of vbc_low at Iref 7.5u"),
    ("garbled value", stub(garble=(("2.5u 1.1", "source_vdsat"), "1.2e-0x1")), "cannot read 'source_vdsat = 1.2e-0x1'"),
    ("value not a number", stub(garble=(("5u starts", "vbc_high"), "nan")), "cannot read 'vbc_high = nan'"),
    ("no end marker", stub(done=False), "end marker"),
    ("phase missing", stub().replace("phase 7.5u starts\n", ""), "expected the phases"),
])
def test_unreadable_run_fails(case, text, words):
    print(f"\ncheck: a run with a {case} is refused")
    with pytest.raises(AllcalError, match=re.escape(words)):
        bias_check.read_corner(text, "tt_27/run.log")


def test_missing_corner_fails():
    print("\ncheck: a corner without results fails the verdict")
    results = every_corner()
    del results["ff_m40"]
    verdict = bias_check.judge(results)
    print(f"      {verdict.failures}")
    assert not verdict.passed and "ff_m40: no result" in verdict.failures


def test_start_that_did_not_hold_fails():
    print("\ncheck: a start whose VBC was not held at VDD fails, and so does one that had not settled")
    results = every_corner()
    results["tt_m40"] = bias_check.read_corner(stub(values={"2.5u starts": {"vbc_high_start": 0.9}}), "tt_m40")
    results["tt_125"] = bias_check.read_corner(stub(values={"5u starts": {"vbc_low_late": 0.3002}}), "tt_125")
    verdict = bias_check.judge(results)
    for failure in verdict.failures:
        print(f"      {failure}")
    assert any("did not hold VBC" in failure for failure in verdict.failures)
    assert any("still moves" in failure for failure in verdict.failures)


# Command line

def test_missing_cells_fail(tmp_path):
    print("\ncheck: the check without built cells fails with one line naming the file")
    run = allcal("check", "bias", "--cells", str(tmp_path / "none"), "--work", str(tmp_path / "work"))
    print(f"      {run.stderr.strip()}")
    assert run.returncode == 2
    assert "dac4_unit.spice: cell netlist not found" in run.stderr and "Traceback" not in run.stderr


@pytest.mark.parametrize("words, message", [
    (["--jobs", "5"], "--jobs must be 1 to 4"),
    (["--jobs", "0"], "--jobs must be 1 to 4"),
    (["--prefix", "4dac"], "--prefix '4dac'"),
])
def test_bad_option_fails(tmp_path, words, message):
    print(f"\ncheck: {' '.join(words)} is refused")
    run = allcal("check", "bias", "--cells", str(tmp_path), "--work", str(tmp_path / "work"), *words)
    print(f"      {run.stderr.strip()}")
    assert run.returncode == 2 and message in run.stderr


@pytest.fixture(scope="module")
def sized_cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sized_cells")
    print(f"\n      building the cells of {SIZE_SETS['sized'].name} into {folder}")
    build.cell_set(params.load(SIZE_SETS["sized"]), folder)
    return folder


def test_failing_ngspice_fails_the_check(tmp_path, sized_cells):
    print("\ncheck: an ngspice that fails makes the check fail, never pass")
    tools = fake_tools(tmp_path / "tools", "echo 'Error: no such model'\nexit 1\n")
    run = allcal("check", "bias", "--cells", str(sized_cells), "--work", str(tmp_path / "work"),
                 env=dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}"))
    print(f"      {run.stderr.strip()}")
    assert run.returncode == 2 and "ngspice exited with 1" in run.stderr
    assert "PASS" not in run.stdout


def test_ngspice_without_results_fails_the_check(tmp_path, sized_cells):
    print("\ncheck: an ngspice that exits 0 and prints nothing makes the check fail")
    tools = fake_tools(tmp_path / "tools", "echo done\nexit 0\n")
    run = allcal("check", "bias", "--cells", str(sized_cells), "--work", str(tmp_path / "work"),
                 env=dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}"))
    print(f"      {run.stderr.strip()}")
    assert run.returncode == 2 and "expected the phases" in run.stderr
    assert "PASS" not in run.stdout


@pytest.fixture(scope="module")
def sized_check(tmp_path_factory, sized_cells):
    work = tmp_path_factory.mktemp("sized_check") / "work"
    return allcal("check", "bias", "--cells", str(sized_cells), "--work", str(work)), work


def test_check_on_the_sized_cells(sized_check):
    print("\ncheck: allcal check bias passes on the cells of the sized unit, at nine corners")
    run, work = sized_check
    for line in run.stdout.splitlines():
        if not re.match(r"(tt|ss|ff)_\w+\s+[\d.]+u\s", line):
            print(f"      {line}")
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip().splitlines()[-1] == "check bias: PASS"
    least = re.search(r"least source Vsd - vdsat: ([\d.]+) mV", run.stdout)
    spread = re.search(r"widest spread ([\d.]+) mV", run.stdout)
    assert least and float(least.group(1)) >= 100
    assert spread and float(spread.group(1)) <= 1
    assert sorted(path.name for path in work.iterdir() if path.is_dir()) == sorted(corner for corner, _, _ in bias_check.CORNERS)


def test_voltages_against_second_simulation(tmp_path, sized_cells, sized_check):
    print("\ncheck: source and cascode Vsd, VBC and VBP of the check at tt 27 C against a deck of its own")
    _, work = sized_check
    points = bias_check.read_corner((work / "tt_27" / "run.log").read_text(), "tt_27/run.log")["points"]
    deck = f"""second simulation of the bias point, one reference branch, the bias cell and one unit
.lib "{fit.library().as_posix()}" tt
.temp 27
.include "{(sized_cells / 'dac4_unit.spice').as_posix()}"
.include "{(sized_cells / 'dac4_bias.spice').as_posix()}"
.param iref=5u
vdd vdd 0 1.8
vddd vddd 0 1.8
xref vdd vddd 0 vbp vbc vddd vbp vbp dac4_unit
iref vbp 0 {{iref}}
xbias vdd 0 vbp vbc dac4_bias
xdut vdd vddd 0 vbp vbc vddd outp outn dac4_unit
voutp outp 0 0.3
voutn outn 0 0.7
.control
"""
    for current in bias_check.CURRENTS:
        deck += f"alterparam iref={current}\nreset\n"
        for output in (0.3, 1.1):
            deck += (f"alter voutp dc={output}\nop\necho \"phase {current} {output}\"\n"
                     "print v(xdut.d) v(xdut.xsw.x) v(vbc) v(vbp)\ndestroy $curplot\n")
    deck += "echo \"done\"\n.endc\n.end\n"
    found = iter(spice.values(spice.run(deck, tmp_path / "second")))
    for current in bias_check.CURRENTS:
        for output in (0.3, 1.1):
            second = next(found)
            point = next(row for row in points if row["iref"] == current and row["vout"] == output)
            source = 1.8 - second["v(xdut.d)"]
            cascode = second["v(xdut.d)"] - second["v(xdut.xsw.x)"]
            print(f"      {current} IOUTP {output} V: source Vsd {point['source_vsd']:.4f} against {source:.4f}, "
                  f"cascode Vsd {point['cascode_vsd']:.4f} against {cascode:.4f}, VBC {point['vbc']:.4f} "
                  f"against {second['v(vbc)']:.4f} V")
            assert point["source_vsd"] == pytest.approx(source, abs=1e-3)
            assert point["cascode_vsd"] == pytest.approx(cascode, abs=1e-3)
            assert point["vbc"] == pytest.approx(second["v(vbc)"], abs=1e-3)
            assert point["vbp"] == pytest.approx(second["v(vbp)"], abs=1e-3)
