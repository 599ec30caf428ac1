"""Parameter file tests."""

import subprocess
import sys
from pathlib import Path

import pytest

from allcal import AllcalError, params

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# Sizes of the shipped dac4_cells.toml, written as typed
BASE = {
    "source": {"w_um": "24.0", "l_um": "7.2", "n_sub": "4"},
    "cascode": {"w_um": "10.0", "l_um": "1.0", "fingers": "2"},
    "switch": {"w_um": "2.0", "l_um": "0.15"},
    "driver": {"wp_um": "0.84", "wn_um": "0.42", "l_um": "0.15"},
}


def write_params(folder, changes):
    """Write a parameter file from BASE with some values replaced, named after them; return its path."""
    lines = []
    for table, keys in BASE.items():
        lines.append(f"[{table}]")
        for key, value in keys.items():
            lines.append(f"{key} = {changes.get((table, key), value)}")
        lines.append("")
    name = "_".join(f"{table}_{key}_{value}" for (table, key), value in changes.items()) or "base"
    path = folder / f"{name}.toml"
    path.write_text("\n".join(lines))
    return path


def refused(path, words):
    """Load a parameter file that must fail, check its message and return it."""
    with pytest.raises(AllcalError) as error:
        params.load(path)
    message = str(error.value)
    print(f"      {message}")
    assert message.startswith(f"{path}: ")
    for word in words:
        assert word in message
    return message


def check_edges(tmp_path, table, key, inside, outside, words, extra=None):
    """Load a size at each limit and refuse one just past it; return the messages."""
    extra = extra or {}
    for value in inside:
        print(f"      [{table}] {key} = {value} loads")
        params.load(write_params(tmp_path, {**extra, (table, key): value}))
    messages = []
    for value, said in zip(outside, words):
        path = write_params(tmp_path, {**extra, (table, key): value})
        messages.append((path, refused(path, [f"[{table}] {key} = {value} ", *said])))
    return messages


def run_build(tmp_path, path, message):
    """Run allcal build cells on a bad file; it must exit 2 with the message and draw nothing."""
    out = tmp_path / "cells"
    run = subprocess.run([sys.executable, "-m", "allcal", "build", "cells", "--params", str(path), "--out", str(out)],
                         capture_output=True, text=True, cwd=ROOT)
    print(f"      command line: exit {run.returncode}, {run.stderr.strip()}")
    assert run.returncode == 2
    assert "Traceback" not in run.stderr
    assert message in run.stderr
    assert not out.exists()


def test_source_width_per_sub_device(tmp_path):
    print("\ncheck: the source width is held to 0.42 to 100 um for each of 4 sub-devices")
    found = check_edges(tmp_path, "source", "w_um", ["1.68", "400.0"], ["1.67", "400.04", "1000000.0"], [
        ["0.4175 um for each of 4 sub-devices", "outside 0.42 to 100 um of pfet_01v8"],
        ["100.01 um for each of 4 sub-devices", "outside 0.42 to 100 um of pfet_01v8"],
        ["250000.0 um for each of 4 sub-devices", "outside 0.42 to 100 um of pfet_01v8"],
    ])
    run_build(tmp_path, *found[-1])


def test_source_width_with_one_sub_device(tmp_path):
    print("\ncheck: a source of one sub-device is held to 0.42 to 100 um")
    found = check_edges(tmp_path, "source", "w_um", ["0.42", "100.0"], ["0.41", "100.01"], [
        ["is outside 0.42 to 100 um of pfet_01v8"],
        ["is outside 0.42 to 100 um of pfet_01v8"],
    ], extra={("source", "n_sub"): "1"})
    run_build(tmp_path, *found[0])


def test_cascode_width_per_finger(tmp_path):
    print("\ncheck: the cascode width is held to 0.42 to 100 um for each of 2 fingers")
    found = check_edges(tmp_path, "cascode", "w_um", ["0.84", "200.0"], ["0.83", "200.02"], [
        ["0.415 um for each of 2 fingers", "outside 0.42 to 100 um of pfet_01v8"],
        ["100.01 um for each of 2 fingers", "outside 0.42 to 100 um of pfet_01v8"],
    ])
    run_build(tmp_path, *found[0])


@pytest.mark.parametrize("table, key, kind", [
    ("switch", "w_um", "pfet_01v8"),
    ("driver", "wp_um", "pfet_01v8"),
    ("driver", "wn_um", "nfet_01v8"),
])
def test_single_device_width(tmp_path, table, key, kind):
    print(f"\ncheck: [{table}] {key} is held to 0.42 to 100 um of {kind}")
    found = check_edges(tmp_path, table, key, ["0.42", "100.0"], ["0.41", "100.01"], [
        [f"is outside 0.42 to 100 um of {kind}"],
        [f"is outside 0.42 to 100 um of {kind}"],
    ])
    run_build(tmp_path, *found[1])


@pytest.mark.parametrize("table", ["source", "cascode", "switch", "driver"])
def test_length(tmp_path, table):
    print(f"\ncheck: [{table}] l_um is held to 0.15 to 100 um")
    found = check_edges(tmp_path, table, "l_um", ["0.15", "100.0"], ["0.149", "100.01"], [
        ["is outside 0.15 to 100 um of pfet_01v8"],
        ["is outside 0.15 to 100 um of pfet_01v8"],
    ])
    run_build(tmp_path, *found[0])


@pytest.mark.parametrize("table, key, width", [("source", "n_sub", "w_um"), ("cascode", "fingers", "w_um")])
def test_count_bound(tmp_path, table, key, width):
    print(f"\ncheck: [{table}] {key} is held to 1 to 64")
    wide = {(table, width): "64.0"}
    for count in ("1", "64"):
        print(f"      [{table}] {key} = {count} loads")
        params.load(write_params(tmp_path, {**wide, (table, key): count}))
    found = []
    for count in ("0", "65", "1000"):
        path = write_params(tmp_path, {**wide, (table, key): count})
        found.append((path, refused(path, [f"[{table}] {key} must be a whole number from 1 to 64, not {count}"])))
    run_build(tmp_path, *found[1])


def test_file_not_utf8(tmp_path):
    print("\ncheck: a parameter file saved in Latin-1 fails with one message naming it")
    path = CASES / "latin1_params.toml"
    assert path.is_file(), f"{path} is missing"
    message = refused(path, ["not UTF-8 text", "byte 0xb5"])
    run_build(tmp_path, path, message)



def test_shipped_file_found_from_the_package():
    print(f"\ncheck: the shipped parameter file lies in the package and reads, {params.DEFAULT}")
    assert params.DEFAULT.is_file()
    assert params.DEFAULT.parent.parent == Path(params.__file__).parent
    assert params.load(params.DEFAULT).src.n_sub == int(BASE["source"]["n_sub"])


def test_recorded_name_of_a_parameter_file(tmp_path):
    print("\ncheck: the shipped file is recorded by its place in the package, any other file as given")
    assert params.recorded(params.DEFAULT) == "allcal/data/dac4_cells.toml"
    assert params.recorded(str(params.DEFAULT)) == "allcal/data/dac4_cells.toml"
    other = write_params(tmp_path, {})
    assert params.recorded(other) == other.as_posix()
    assert params.recorded("tests/cases/sized_params.toml") == "tests/cases/sized_params.toml"


def write_block_params(folder, name, table):
    """Write BASE with a [vbc_capacitor] table of the given lines; return its path."""
    path = write_params(folder, {})
    target = folder / f"vbc_{name}.toml"
    target.write_text(path.read_text() + "\n[vbc_capacitor]\n" + table + "\n")
    return target


def test_vbc_capacitance_read_at_its_limits(tmp_path):
    print("\ncheck: [vbc_capacitor] c_pf loads up to 20 pF, and a file without the table loads with none")
    assert params.load(write_params(tmp_path, {})).vbc_pf is None
    for value in ("0.001", "1.1", "20", "20.0"):
        print(f"      c_pf = {value} loads")
        assert params.load(write_block_params(tmp_path, value, f"c_pf = {value}")).vbc_pf == float(value)
    assert params.load(params.DEFAULT).vbc_pf == 1.1


@pytest.mark.parametrize("name, table, words", [
    ("past", "c_pf = 20.001", ["c_pf must be", "20.001"]),
    ("zero", "c_pf = 0", ["c_pf must be", "not 0"]),
    ("negative", "c_pf = -1.1", ["c_pf must be", "-1.1"]),
    ("text", "c_pf = \"1p\"", ["c_pf must be", "'1p'"]),
    ("nan", "c_pf = nan", ["c_pf must be", "nan"]),
    ("bool", "c_pf = true", ["c_pf must be", "True"]),
    ("missing", "w_um = 10.0", ["unknown key w_um in [vbc_capacitor]"]),
    ("empty", "", ["missing c_pf in [vbc_capacitor]"]),
])
def test_vbc_capacitance_refused(tmp_path, name, table, words):
    print(f"\ncheck: [vbc_capacitor] {table or '(empty)'} is refused")
    refused(write_block_params(tmp_path, name, table), words)


def test_build_dac4_needs_the_vbc_capacitance(tmp_path):
    print("\ncheck: build dac4 with a cell file that has no [vbc_capacitor] stops and names the table")
    path = write_params(tmp_path, {})
    out = tmp_path / "dac4"
    run = subprocess.run([sys.executable, "-m", "allcal", "build", "dac4", "--unit", str(CASES / "dac4_unit.json"),
                          "--params", str(path), "--out", str(out)], capture_output=True, text=True, cwd=ROOT)
    print(f"      command line: exit {run.returncode}, {run.stderr.strip()}")
    assert run.returncode == 2 and "Traceback" not in run.stderr
    assert "[vbc_capacitor]" in run.stderr and str(path) in run.stderr
    assert not out.exists()


@pytest.mark.parametrize("value, words", [
    ("0.001", "below the 0.100 pF of the smallest capacitor drawn over the bias"),
    ("5", "for the VBP capacitor, below the kit's 2 um"),
])
def test_build_dac4_refuses_a_vbc_capacitance_it_cannot_draw(tmp_path, value, words):
    print(f"\ncheck: build dac4 with [vbc_capacitor] c_pf = {value} stops with one line and writes nothing")
    path = write_block_params(tmp_path, value, f"c_pf = {value}")
    out = tmp_path / "dac4"
    run = subprocess.run([sys.executable, "-m", "allcal", "build", "dac4", "--unit", str(CASES / "dac4_unit.json"),
                          "--params", str(path), "--out", str(out)], capture_output=True, text=True, cwd=ROOT)
    print(f"      command line: exit {run.returncode}, {run.stderr.strip()}")
    assert run.returncode == 2 and "Traceback" not in run.stderr
    assert f"{path}: [vbc_capacitor] c_pf = {value}" in run.stderr and words in run.stderr
    assert not out.exists()
