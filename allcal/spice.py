"""ngspice runs in their own folders."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from allcal import AllcalError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")

# ngspice reports these in batch mode yet may still exit 0
FAILURES = re.compile(r"^\s*(Error|ERROR|Fatal|.*simulation\(s\) aborted|.*Timestep too small|.*singular matrix)",
                      re.M)


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise AllcalError("ngspice is not on PATH; install ngspice 45 or put it on PATH")
    return path


def run(deck, folder):
    """Run one deck in batch mode with one thread and return the log text."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    log = folder / "run.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with log.open("w") as stream:
        done = subprocess.run([ngspice(), "-b", "run.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise AllcalError(f"{log}: ngspice exited with {done.returncode}")
    failure = FAILURES.search(text)
    if failure:
        raise AllcalError(f"{log}: ngspice reported '{failure.group(0).strip()}'")
    return text


def values(text, log="ngspice output"):
    """Read the name = number lines that follow each 'phase N' marker, up to 'done'."""
    phases, current = [], None
    finished = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("phase "):
            current = {}
            phases.append(current)
            continue
        if stripped == "done":
            finished = True
            break
        if current is None:
            continue
        found = PRINTED.match(line)
        if found:
            current[found.group(1).lower()] = float(found.group(2))
    if not finished:
        raise AllcalError(f"{log}: the run did not reach its end marker")
    return phases
