"""verify dac4 tests: stand-in sign-off and stand-in own checks."""

import json
import os
import signal
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import pytest

from allcal.checks import verify

ROOT = Path(__file__).parent.parent
NAMES = [name for name, _ in verify.CHECKS]

PASS_LINE = "SIGNOFF PASS dac4: 9 passed; not applicable: lef, rebuilt, goals"
OPEN_LINE = "SIGNOFF OPEN dac4 (not signed off): 5 passed; open: spec, faults; not applicable: lef, rebuilt, goals"
FAIL_LINE = "SIGNOFF FAIL dac4 (not signed off): 5 passed; failed: lvs; open: spec; not applicable: lef, rebuilt, goals"
PROGRESS = ["signoff 1.6c: dac4 (analog, sky130); logs in build/signoff/dac4",
            "PASS  lvs          27 of 27 items passed, 15 s",
            "PASS  drc          27 of 27 items passed, 34 s"]


def result(status, items):
    return {"status": status, "seconds": 1.0, "items": items, "figures": {}, "notes": []}


# Stand-in report in signoff's layout: three items failed on the pending list, the others passed or are N/A
OPEN_REPORT = {
    "version": "1.6c", "name": "dac4", "top": None, "verdict": "OPEN", "release": False, "not_run": [],
    "figures": {"dac4.area_um2": 14653.0}, "inputs": {},
    "checks": {
        "drc": result("pass", [{"name": "dac4", "status": "pass", "text": "clean"}]),
        "spec": result("open", [
            {"name": "unit_sigma", "status": "pass", "text": "0.00471 (at most 0.005) at tt_m40"},
            {"name": "supply_constant", "status": "fail", "text": "there is no [[bench]] named supply yet",
             "pending": "not met yet: the supply bench is not built"},
            {"name": "substrate", "status": "fail", "text": "there is no [[bench]] named substrate yet",
             "pending": "not met yet: the substrate bench is not built"}]),
        "faults": result("open", [
            {"name": "swapped_cells", "status": "pass", "text": "caught"},
            {"name": "cascode_bypass", "status": "fail", "text": "not caught", "pending": "planted but not caught"}]),
        "rebuilt": result("n/a", []),
    },
}
OPEN_KEYS = ("spec:supply_constant", "spec:substrate", "faults:cascode_bypass")


# Stand-ins

def standin_signoff(project, lines, code, report=None):
    """Put a signoff first on PATH that prints lines, writes report (JSON text) when given, and exits with code."""
    folder = project / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "signoff"
    script.write_text(f"#!{sys.executable}\n" + textwrap.dedent(f"""\
        import json, sys
        from pathlib import Path
        Path("signoff_argv.json").write_text(json.dumps(sys.argv[1:]))
        report = {report!r}
        if report is not None:
            out = Path("build/signoff/dac4")
            out.mkdir(parents=True, exist_ok=True)
            (out / "report.json").write_text(report)
        for line in {lines!r}:
            print(line, flush=True)
        sys.exit({code})
        """))
    script.chmod(0o755)
    return folder


def standin_checks(project, behaviour=None):
    """Write a stand-in for python -m allcal whose own checks pass, unless behaviour names another outcome.

    An outcome is fail (a FAIL line, exit 1), crash (a traceback, exit 1) or refuse (argparse's error, exit 2).
    """
    script = project / "standin_allcal.py"
    script.write_text(textwrap.dedent(f"""\
        import json, sys
        from pathlib import Path
        words = sys.argv[1:]
        name = words[1]
        with open("checks_argv.jsonl", "a") as log:
            log.write(json.dumps(words) + "\\n")
        outcome = {behaviour or {}!r}.get(name, "pass")
        print(f"check {{name}}: reading the build", flush=True)
        if outcome == "pass":
            print(f"check {{name}}: PASS", flush=True)
            sys.exit(0)
        if outcome == "fail":
            print(f"check {{name}}: FAIL: a limit of the stand-in is not met", flush=True)
            sys.exit(1)
        if outcome == "crash":
            raise RuntimeError("stand-in check crashed")
        print("usage: allcal check [-h] {{sigma,bias,placement}} ...", file=sys.stderr)
        print(f"allcal check: error: argument check: invalid choice: '{{name}}'", file=sys.stderr)
        sys.exit(2)
        """))
    return script


def make_project(folder):
    for path in ("build/dac4", "build/cells", "build/unit", "signoff"):
        (folder / path).mkdir(parents=True, exist_ok=True)
    (folder / "build/unit/unit.json").write_text("{}\n")
    (folder / "signoff/dac4.toml").write_text('include = "signoff/dac4.limits.toml"\n')
    return folder


@pytest.fixture
def project(tmp_path, monkeypatch):
    make_project(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def run_verify(project, lines, code, report=None, checks=None):
    """Run verify in this process on the stand-ins; return its exit code and printed lines."""
    standin_signoff(project, lines, code, report)
    script = standin_checks(project, checks)
    printed = []

    def echo(line):
        printed.append(line)
        print(f"      | {line}")

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(verify, "PROGRAM", (sys.executable, str(script)))
        exit_code = verify.verify("signoff/dac4.toml", "build/dac4", "build/unit/unit.json", "build/cells", echo=echo)
    print(f"      verify -> exit {exit_code}")
    return exit_code, printed


def rows(printed):
    """Read the table into a map from step to (result, exit, last line)."""
    start = printed.index("verify dac4: results on build/dac4") + 1
    found = {}
    for line in printed[start:start + 6]:
        words = line.split(None, 4)
        if words[0] in ["signoff", *NAMES]:
            found[words[0]] = (words[1] if words[1] != "NO" else " ".join(line.split()[1:3]), line)
    return found


def checks_run(project):
    log = project / "checks_argv.jsonl"
    return [json.loads(line)[1] for line in log.read_text().splitlines()] if log.exists() else []


# PASS

@pytest.mark.parametrize("last", [PASS_LINE, "SIGNOFF PASS"], ids=["with summary", "bare"])
def test_pass_when_signoff_and_every_check_pass(project, last):
    print(f"\ncheck: '{last}' with every own check passing gives verify dac4: PASS and exit 0")
    code, printed = run_verify(project, PROGRESS + [last], 0)
    assert code == 0
    assert printed[-1] == "verify dac4: PASS"
    table = rows(printed)
    assert [table[name][0] for name in ["signoff", *NAMES]] == ["PASS"] * 5
    assert table["signoff"][1].endswith(last)

    # Every step ran once, in order, with the options' paths
    assert json.loads((project / "signoff_argv.json").read_text()) == ["run", "signoff/dac4.toml"]
    words = [json.loads(line) for line in (project / "checks_argv.jsonl").read_text().splitlines()]
    for entry in words:
        print(f"      ran check {' '.join(entry[1:])}")
    assert words == [
        ["check", "placement", "--build", "build/dac4", "--unit", "build/unit/unit.json"],
        ["check", "guard-ring", "--build", "build/dac4"],
        ["check", "sigma", "--unit", "build/unit/unit.json", "--work", "build/sigma"],
        ["check", "bias", "--cells", "build/cells", "--work", "build/check_bias"],
    ]

    # Output streamed ahead of the table
    assert printed.index(PROGRESS[1]) < printed.index("verify dac4: results on build/dac4")


# Own checks that fail under a passing sign-off

@pytest.mark.parametrize("name", NAMES)
def test_failing_check_under_signoff_pass_fails(project, name):
    print(f"\ncheck: SIGNOFF PASS with check {name} failing gives verify dac4: FAIL and exit 1")
    code, printed = run_verify(project, PROGRESS + [PASS_LINE], 0, checks={name: "fail"})
    assert code == 1
    assert printed[-1] == "verify dac4: FAIL"
    assert not printed[-1].endswith("PASS")
    table = rows(printed)
    assert table[name][0] == "FAIL"
    assert table["signoff"][0] == "PASS"
    assert f"verify dac4: check {name} failed" in printed
    assert checks_run(project) == NAMES


@pytest.mark.parametrize("name, outcome, result, shown", [
    ("sigma", "crash", "NO VERDICT", "RuntimeError: stand-in check crashed"),
    ("placement", "crash", "NO VERDICT", "RuntimeError: stand-in check crashed"),
    ("guard-ring", "refuse", "NO RUN", "allcal check: error: argument check: invalid choice: 'guard-ring'"),
    ("bias", "refuse", "NO RUN", "allcal check: error: argument check: invalid choice: 'bias'"),
], ids=["sigma crashes", "placement crashes", "guard-ring exits 2", "bias exits 2"])
def test_check_that_cannot_run_fails(project, name, outcome, result, shown):
    print(f"\ncheck: check {name} that ends in '{outcome}' fails verify under SIGNOFF PASS")
    code, printed = run_verify(project, PROGRESS + [PASS_LINE], 0, checks={name: outcome})
    assert code == 1 and printed[-1] == "verify dac4: FAIL"
    row = rows(printed)[name]
    assert row[0] == result
    assert row[1].endswith(shown)
    assert checks_run(project) == NAMES


def test_guard_ring_check_on_an_empty_build_is_no_pass(project, monkeypatch):
    print("\ncheck: the real check guard-ring on an empty build folder is no pass, whether built or not")
    monkeypatch.setenv("PYTHONPATH", os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]))
    monkeypatch.setattr(verify, "CHECKS", tuple(entry for entry in verify.CHECKS if entry[0] == "guard-ring"))
    standin_signoff(project, PROGRESS + [PASS_LINE], 0)
    printed = []
    code = verify.verify("signoff/dac4.toml", "build/dac4", "build/unit/unit.json", "build/cells",
                         echo=lambda line: (printed.append(line), print(f"      | {line}")))
    assert code == 1 and printed[-1] == "verify dac4: FAIL"
    assert rows(printed)["guard-ring"][0] != "PASS"


def test_check_that_does_not_start_fails(project, monkeypatch):
    print("\ncheck: own checks whose program cannot be started fail verify under SIGNOFF PASS")
    standin_signoff(project, PROGRESS + [PASS_LINE], 0)
    monkeypatch.setattr(verify, "PROGRAM", (str(project / "no_such_python"), "-m", "allcal"))
    printed = []
    code = verify.verify("signoff/dac4.toml", "build/dac4", "build/unit/unit.json", "build/cells",
                         echo=lambda line: (printed.append(line), print(f"      | {line}")))
    assert code == 1 and printed[-1] == "verify dac4: FAIL"
    table = rows(printed)
    assert [table[name][0] for name in NAMES] == ["NO RUN"] * 4
    assert "No such file or directory" in table["sigma"][1]


# OPEN

def test_open_names_the_open_items(project):
    print("\ncheck: SIGNOFF OPEN with every own check passing gives verify dac4: OPEN, exit 0, and names the open items")
    code, printed = run_verify(project, PROGRESS + [OPEN_LINE], 0, report=json.dumps(OPEN_REPORT))
    assert code == 0
    assert printed[-1] == "verify dac4: OPEN"
    assert not any(line.startswith("verify dac4: PASS") for line in printed)
    named = [line for line in printed if line.startswith("  ") and "[pending:" in line]
    for key in OPEN_KEYS:
        assert sum(line.split()[0] == key for line in named) == 1, key
    assert len(named) == len(OPEN_KEYS)
    assert "[pending: not met yet: the supply bench is not built]" in " ".join(named)
    assert rows(printed)["signoff"][0] == "OPEN"


def test_open_with_a_failing_check_fails(project):
    print("\ncheck: SIGNOFF OPEN with check placement failing gives verify dac4: FAIL")
    code, printed = run_verify(project, PROGRESS + [OPEN_LINE], 0, report=json.dumps(OPEN_REPORT),
                               checks={"placement": "fail"})
    assert code == 1 and printed[-1] == "verify dac4: FAIL"


def stale_report(project):
    path = project / "build/signoff/dac4/report.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(OPEN_REPORT))
    old = time.time() - 3600
    os.utime(path, (old, old))


@pytest.mark.parametrize("case, report, message", [
    ("missing", None, "report.json is missing"),
    ("garbled", '{"verdict": "OPEN", "checks": ', "report.json is not JSON"),
    ("without checks", json.dumps({"verdict": "OPEN"}), "has no checks section"),
    ("other verdict", json.dumps(dict(OPEN_REPORT, verdict="PASS")), "holds the verdict 'PASS', not OPEN"),
    ("nothing open", json.dumps(dict(OPEN_REPORT, checks={"drc": OPEN_REPORT["checks"]["drc"]})),
     "names no failed item on the pending list"),
    ("stale", None, "was written before this sign-off run started"),
])
def test_open_without_a_readable_report_fails(project, case, report, message):
    print(f"\ncheck: SIGNOFF OPEN with a report that is {case} gives verify dac4: FAIL")
    if case == "stale":
        stale_report(project)
    code, printed = run_verify(project, PROGRESS + [OPEN_LINE], 0, report=report)
    assert code == 1 and printed[-1] == "verify dac4: FAIL"
    reasons = [line for line in printed if "open items cannot be named" in line]
    assert len(reasons) == 1 and message in reasons[0]


# Sign-offs that are no pass

@pytest.mark.parametrize("lines, code", [
    (PROGRESS, 0),
    (PROGRESS + [FAIL_LINE], 1),
    (PROGRESS + [PASS_LINE], 1),
    (PROGRESS + [FAIL_LINE], 0),
    (PROGRESS + [OPEN_LINE], 1),
    (PROGRESS + ["SIGNOFF PARTIAL dac4 (not signed off): 3 passed; not run: spec"], 0),
    (["SIGNOFF ERROR: signoff/dac4.toml: unknown key 'cellz'"], 2),
    (PROGRESS + ["SIGNOFF PASSED"], 0),
    (PROGRESS + [f"note: {PASS_LINE}"], 0),
    ([], 0),
], ids=["progress line last", "FAIL exit 1", "PASS exit 1", "FAIL exit 0", "OPEN exit 1", "PARTIAL", "ERROR",
        "PASSED", "PASS inside a line", "no output"])
def test_signoff_without_a_pass_fails(project, lines, code):
    print(f"\ncheck: a sign-off whose last line is '{lines[-1] if lines else ''}' and exit {code} fails verify")
    exit_code, printed = run_verify(project, lines, code, report=json.dumps(OPEN_REPORT))
    assert exit_code == 1
    assert printed[-1] == "verify dac4: FAIL"
    assert rows(printed)["signoff"][0] not in ("PASS", "OPEN")
    assert checks_run(project) == NAMES


# Refusals and signals, through the command line

def allcal(project, *words, path=None):
    env = dict(os.environ, PYTHONPATH=os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
               PATH=path or f"{project / 'bin'}{os.pathsep}{os.environ['PATH']}")
    run = subprocess.run([sys.executable, "-m", "allcal", *words], cwd=project, env=env, capture_output=True,
                         text=True, timeout=120)
    print(f"      allcal {' '.join(words)} -> exit {run.returncode}")
    print(f"      {run.stderr.strip()}")
    return run


def test_signoff_not_on_path_is_refused(tmp_path):
    print("\ncheck: verify without signoff on PATH stops with one line and exit 2 before any run")
    project = make_project(tmp_path)
    empty = tmp_path / "empty"
    empty.mkdir()
    run = allcal(project, "verify", "dac4", path=str(empty))
    assert run.returncode == 2
    assert run.stderr.strip() == "allcal: error: signoff is not on PATH; the sign-off cannot run without it"
    assert run.stdout == ""


@pytest.mark.parametrize("case, words", [
    ("a missing unit file", ["--unit", "build/unit/none.json"]),
    ("a missing build folder", ["--build", "build/none"]),
    ("a missing cells folder", ["--cells", "build/none"]),
    ("a missing configuration", ["--config", "signoff/none.toml"]),
    ("a configuration that is not TOML", []),
], ids=["unit file", "build folder", "cells folder", "configuration", "not TOML"])
def test_missing_input_is_refused(tmp_path, case, words):
    print(f"\ncheck: verify with {case} stops with one line and exit 2 before any run")
    project = make_project(tmp_path)
    standin_signoff(project, PROGRESS + [PASS_LINE], 0)
    if not words:
        (project / "signoff/dac4.toml").write_text("[library\n")
    run = allcal(project, "verify", "dac4", *words)
    assert run.returncode == 2
    assert len(run.stderr.strip().splitlines()) == 1 and run.stderr.startswith("allcal: error: ")
    assert run.stdout == ""
    assert not (project / "signoff_argv.json").exists()


def alive(pid):
    """Tell whether a process still runs; a zombie counts as ended."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return text[text.rindex(")") + 2:].split()[0] != "Z"


def stop_during_signoff(project, body, number):
    """Signal verify once a stand-in signoff of the given shell body has started; return its exit, output and
    the stand-in's process ids, and the seconds from the signal to the exit."""
    folder = project / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    env = dict(os.environ, PYTHONPATH=os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
               PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")
    process = subprocess.Popen([sys.executable, "-m", "allcal", "verify", "dac4"], cwd=project, env=env,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    pids, seconds = [], None
    try:
        for _ in range(300):
            if (project / "started").exists() and len((project / "started").read_text().split()) == 2:
                pids = [int(word) for word in (project / "started").read_text().split()]
                break
            time.sleep(0.1)
        print(f"      signoff {pids[:1]}, its sleep {pids[1:]}")
        assert pids, "the stand-in signoff did not start within 30 s"
        start = time.monotonic()
        process.send_signal(number)
        stdout, stderr = process.communicate(timeout=60)
        seconds = time.monotonic() - start
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    print(f"      exit {process.returncode} after {seconds:.1f} s: {stderr.strip()}")
    deadline = time.monotonic() + 5
    while any(alive(pid) for pid in pids) and time.monotonic() < deadline:
        time.sleep(0.1)
    return process.returncode, stderr, stdout, pids, seconds


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT], ids=["SIGTERM", "SIGINT"])
def test_signal_ends_the_running_signoff(tmp_path, number):
    name = signal.Signals(number).name
    print(f"\ncheck: {name} to verify during the sign-off ends signoff and its child, prints one line, exits "
          f"{128 + number}")
    project = make_project(tmp_path)
    code, stderr, stdout, pids, _ = stop_during_signoff(
        project, "echo 'signoff 1.6c: dac4'\nsleep 300 &\necho $$ $! > started\nwait\n", number)
    assert code == 128 + number
    assert stderr.strip() == f"allcal: stopped by {name}; ended signoff"
    assert "verify dac4: PASS" not in stdout and "verify dac4: FAIL" not in stdout
    assert not [pid for pid in pids if alive(pid)]


def test_signoff_that_ignores_sigterm_is_killed(tmp_path):
    print(f"\ncheck: a sign-off that ignores SIGTERM is killed with its child after {verify.GRACE:g} s")
    project = make_project(tmp_path)
    code, stderr, _, pids, seconds = stop_during_signoff(
        project, "trap '' TERM\nsleep 300 &\necho $$ $! > started\nwhile :; do wait; done\n", signal.SIGTERM)
    assert code == 143
    assert stderr.strip() == "allcal: stopped by SIGTERM; ended signoff"
    assert verify.GRACE - 1 <= seconds <= verify.GRACE + 10
    assert not [pid for pid in pids if alive(pid)]
