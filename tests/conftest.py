"""Shared fixtures of the bench tests."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from allcal.sizing import fit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def allcal():
    """Return a runner of the allcal command from the project's root."""
    def run(*words, env=None):
        return subprocess.run([sys.executable, "-m", "allcal", *words], capture_output=True, text=True, cwd=ROOT,
                              env=env)
    return run


@pytest.fixture(scope="session")
def built_dac4(tmp_path_factory, allcal):
    """Build dac4 once from the test unit file; the tests only read the folder."""
    folder = tmp_path_factory.mktemp("dac4")
    run = allcal("build", "dac4", "--unit", str(CASES / "dac4_unit.json"), "--out", str(folder))
    print(f"\n      built dac4 into {folder}: exit {run.returncode}")
    assert run.returncode == 0, run.stderr
    return folder


@pytest.fixture
def refused_post(tmp_path, allcal):
    """Return a check that a bench post command refuses its input with one line and exit 2."""
    def check(bench, words, text, message, figure):
        print(f"\ncheck: allcal bench {bench} {' '.join(words)} exits 2 with one line")
        if text is not None:
            (tmp_path / "run.log").write_text(text)
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        run = allcal("bench", bench, *[word.format(folder=tmp_path) for word in words], env=env)
        print(f"      {run.stderr.strip()}")
        assert run.returncode == 2
        assert message in run.stderr and len(run.stderr.strip().splitlines()) == 1
        assert figure not in run.stdout
    return check


@pytest.fixture(scope="session")
def standin_currents():
    """Return the cell currents of the stand-in dac4 in uA, u0 to u14, and the spare's, read from its netlist."""
    text = (CASES / "dac4_standin.spice").read_text()
    found = dict(re.findall(r"^BP(\w+) VDD IOUTP I=([\d.]+)u\*", text, re.M))
    assert sorted(found) == sorted([str(k) for k in range(15)] + ["S"]), sorted(found)
    return [float(found[str(k)]) for k in range(15)], float(found["S"])


@pytest.fixture(scope="session")
def under_title():
    """Return a function that puts the supply, the dac4 netlist and, for a corner, the kit under a deck's title line."""
    def put(lines, netlist, corner=None, temp=None, extra=()):
        lines = list(lines)
        header = [f".lib \"{fit.library().as_posix()}\" {corner}", f".temp {temp}"] if corner else []
        header += [".param vdd=1.8", f".include \"{Path(netlist).as_posix()}\"", *extra]
        return "\n".join(lines[:1] + header + lines[1:]) + "\n"
    return put
