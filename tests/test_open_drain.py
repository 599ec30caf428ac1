"""Open-drain fault tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from allcal import params

ROOT = Path(__file__).parent.parent
UNIT = Path(__file__).parent / "cases" / "dac4_unit.json"
SCRIPT = Path(__file__).parent / "faults" / "open_drain.py"
GDS = Path("build") / "dac4" / "dac4.gds"


def plant(folder, *words):
    """Run the fault script from a project-like folder, on a relative path as the sign-off does."""
    run = subprocess.run([sys.executable, str(SCRIPT), *words], capture_output=True, text=True, cwd=folder)
    print(f"      open_drain.py {' '.join(words)} -> exit {run.returncode}")
    for line in (run.stdout + run.stderr).splitlines():
        print(f"        {line}")
    return run


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Build dac4 from the committed unit and the shipped parameter file."""
    folder = tmp_path_factory.mktemp("dac4")
    env = dict(os.environ, PYTHONPATH=os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]))
    run = subprocess.run([sys.executable, "-m", "allcal", "build", "dac4", "--unit", str(UNIT), "--params",
                          str(params.DEFAULT), "--scheme", "common-centroid", "--out", str(folder)],
                         capture_output=True, text=True, cwd=ROOT, env=env)
    assert run.returncode == 0, run.stderr
    return folder / "dac4.gds"


@pytest.fixture(scope="module")
def planted(built, tmp_path_factory):
    """Copy the built GDS into a fresh project folder and open the drain of u5 there once."""
    folder = tmp_path_factory.mktemp("planted")
    (folder / GDS).parent.mkdir(parents=True)
    shutil.copyfile(built, folder / GDS)
    print("\n      first run on a clean copy")
    return folder, plant(folder, str(GDS))


def test_fault_cuts_one_cell(planted, built):
    print("\ncheck: the fault opens u5 alone, and the GDS is written back in place")
    folder, run = planted
    assert run.returncode == 0, run.stderr
    assert "u5 is cut off from its cascode" in run.stdout
    assert "removed " in run.stdout
    assert (folder / GDS).read_bytes() != built.read_bytes()


def test_second_run_finds_nothing_to_cut(planted):
    print("\ncheck: run again on the cut copy, the fault refuses because u5 no longer reaches its cascode")
    folder, first = planted
    assert first.returncode == 0, first.stderr
    before = (folder / GDS).read_bytes()
    run = plant(folder, str(GDS))
    assert run.returncode != 0
    assert "0 of 4 sub-devices of u5 reach its cascode" in run.stderr
    assert (folder / GDS).read_bytes() == before


@pytest.mark.parametrize("case, words, message", [
    ("a missing file", ["build/dac4/none.gds"], "no such file"),
    ("a text file named .gds", ["text.gds"], "not a GDS file"),
    ("an unknown cell", [str(GDS), "--cell", "nosuch"], "--cell nosuch"),
])
def test_bad_input_refused(built, tmp_path, case, words, message):
    print(f"\ncheck: {case} is refused with one line")
    (tmp_path / GDS).parent.mkdir(parents=True)
    shutil.copyfile(built, tmp_path / GDS)
    (tmp_path / "text.gds").write_text("dac4 is not drawn here\n")
    run = plant(tmp_path, *words)
    assert run.returncode != 0
    assert message in run.stderr
    assert len(run.stderr.strip().splitlines()) == 1
    assert (tmp_path / GDS).read_bytes() == built.read_bytes()
