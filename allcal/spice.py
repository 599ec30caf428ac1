"""ngspice runs in their own folders."""

import os
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

from allcal import AllcalError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")

# ngspice reports these in batch mode yet may still exit 0
FAILURES = re.compile(r"^\s*(Error|ERROR|Fatal|.*simulation\(s\) aborted|.*Timestep too small|.*singular matrix)",
                      re.M)

# ngspice processes now running, shared by the worker threads
_lock = threading.Lock()
_running = set()
_stopped = False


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
    command = [ngspice(), "-b", "run.sp"]
    with log.open("w") as stream:
        # Start and record the child under one lock, so that end_all either sees it or stops it being started
        with _lock:
            if _stopped:
                raise AllcalError(f"{folder}: not started, the ngspice runs are being ended")
            process = subprocess.Popen(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, env=environment)
            _running.add(process)
        try:
            returncode = process.wait()
        finally:
            with _lock:
                _running.discard(process)
    text = log.read_text(errors="replace")
    if returncode != 0:
        raise AllcalError(f"{log}: ngspice exited with {returncode}")
    failure = FAILURES.search(text)
    if failure:
        raise AllcalError(f"{log}: ngspice reported '{failure.group(0).strip()}'")
    return text


def end_all(grace=2.0):
    """End every running ngspice child and refuse new ones; return how many were ended.

    Each child is sent SIGTERM first and SIGKILL after the grace period in seconds.
    """
    global _stopped
    with _lock:
        _stopped = True
        children = [process for process in _running if process.poll() is None]

    # Terminate, then kill what is left
    for process in children:
        process.terminate()
    deadline = time.monotonic() + grace
    for process in children:
        try:
            process.wait(timeout=max(0.0, deadline - time.monotonic()))
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
    return len(children)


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
