"""Commands from a folder outside the project."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def stranger(tmp_path_factory):
    """Copy the package alone beside an empty work folder, as a user who installed it would have it."""
    top = tmp_path_factory.mktemp("stranger")
    shutil.copytree(ROOT / "allcal", top / "site" / "allcal", ignore=shutil.ignore_patterns("__pycache__"))
    work = top / "work"
    work.mkdir()
    env = dict(os.environ, PYTHONPATH=str(top / "site"))
    return work, env


def run_in(stranger, *words):
    work, env = stranger
    run = subprocess.run([sys.executable, "-s", "-m", "allcal", *words], capture_output=True, text=True, cwd=work,
                         env=env)
    print(f"      allcal {' '.join(words)} in {work} -> exit {run.returncode}")
    if run.returncode:
        print(run.stdout[-2000:], run.stderr[-2000:])
    return run


def test_package_comes_from_the_copy(stranger):
    print("\ncheck: the package imported in the work folder is the copy, not the project")
    work, env = stranger
    found = subprocess.run([sys.executable, "-s", "-c", "import allcal; print(allcal.__file__)"],
                           capture_output=True, text=True, cwd=work, env=env)
    print(f"      allcal from {found.stdout.strip()}")
    assert found.returncode == 0, found.stderr
    assert Path(found.stdout.strip()).parent == work.parent / "site" / "allcal"


def test_fit_mismatch_outside_project(stranger):
    print("\ncheck: a small fit-mismatch with the default cell file writes fit.json in the work folder")
    work, _ = stranger
    run = run_in(stranger, "fit-mismatch", "--device", "pfet_01v8", "--w", "2", "--l", "1", "--runs", "4",
                 "--seed", "7", "--jobs", "2")
    assert run.returncode == 0, run.stderr
    assert (work / "fit.json").is_file()
    assert (work / "build" / "fit_runs").is_dir()


def test_build_dac4_outside_project(stranger):
    print("\ncheck: build dac4 with the default cell file writes the block into the work folder")
    work, _ = stranger
    shutil.copy(CASES / "dac4_unit.json", work / "unit.json")
    run = run_in(stranger, "build", "dac4", "--unit", "unit.json", "--scheme", "common-centroid")
    assert run.returncode == 0, run.stderr
    for name in ("placement.csv", "dac4.gds", "dac4.spice", "dac4_array.gds", "dac4_array.spice"):
        assert (work / "build" / "dac4" / name).is_file(), name
