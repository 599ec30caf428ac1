"""Sign-off of dac4 with the own checks."""

import contextlib
import json
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from allcal import AllcalError

# Own checks in the order they run, with the options filled in
PROGRAM = (sys.executable, "-m", "allcal")
CHECKS = (
    ("placement", ("check", "placement", "--build", "{build}", "--unit", "{unit}")),
    ("guard-ring", ("check", "guard-ring", "--build", "{build}")),
    ("sigma", ("check", "sigma", "--unit", "{unit}", "--work", "build/sigma")),
    ("bias", ("check", "bias", "--cells", "{cells}", "--work", "build/check_bias")),
)

# Verdict words of signoff's last line and the exit code that goes with each
SIGNOFF_LINE = re.compile(r"SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)(?=$|[\s:])")
SIGNOFF_EXITS = {"PASS": 0, "OPEN": 0, "PARTIAL": 0, "FAIL": 1, "ERROR": 2}

# signoff ends the tools it started when it gets SIGTERM, so it is killed only after this many seconds
GRACE = 10.0

# A report written this long before the run started is still taken as the run's own (coarse file times)
REPORT_SLACK = 1.0

SIGNALS = (signal.SIGTERM, signal.SIGINT)


@dataclass
class Step:
    name: str
    command: list
    code: int | None = None
    last: str = ""
    seconds: float = 0.0
    result: str = ""
    reason: str = ""
    started: bool = False


class Stopped(Exception):
    """SIGTERM or SIGINT ended verify."""

    def __init__(self, number, step):
        self.number = number
        ended = f"; ended {step}" if step else ""
        super().__init__(f"stopped by {signal.Signals(number).name}{ended}")


def end_group(process, number):
    with contextlib.suppress(ProcessLookupError, PermissionError):
        os.killpg(process.pid, number)


class Runner:
    """Run one child at a time in its own process group, and end it on SIGTERM or SIGINT."""

    def __init__(self, echo):
        self.echo = echo
        self.process = None
        self.number = None
        self.timer = None

    @contextlib.contextmanager
    def signals(self):
        # Handlers can only be set from the main thread
        if threading.current_thread() is not threading.main_thread():
            yield
            return
        previous = {number: signal.signal(number, self.stop) for number in SIGNALS}
        try:
            yield
        finally:
            for number, handler in previous.items():
                signal.signal(number, handler)

    def stop(self, number, frame):
        # Ignore a second signal while the child is being ended
        for each in SIGNALS:
            signal.signal(each, signal.SIG_IGN)
        self.number = self.number or number
        self.end()

    def end(self):
        """Send SIGTERM to the running child's group now, and SIGKILL after the grace time."""
        process = self.process
        if process is None or self.timer is not None:
            return
        end_group(process, signal.SIGTERM)
        self.timer = threading.Timer(GRACE, end_group, (process, signal.SIGKILL))
        self.timer.daemon = True
        self.timer.start()

    def run(self, step):
        """Run a step with its output streamed; fill in its exit code, last line and wall time."""
        if self.number:
            raise Stopped(self.number, None)
        start = time.monotonic()
        try:
            process = subprocess.Popen(step.command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, text=True, errors="replace", start_new_session=True)
        except OSError as error:
            step.last = f"cannot start {step.command[0]}: {error.strerror}"
            self.echo(f"verify dac4: {step.last}")
            return
        step.started = True
        self.process = process

        # End the child at once when a signal came while it was being started
        if self.number:
            self.end()

        with process.stdout:
            for line in process.stdout:
                line = line.rstrip()
                self.echo(line)
                if line.strip():
                    step.last = line.strip()
        step.code = process.wait()
        step.seconds = time.monotonic() - start
        self.process = None

        # Sweep what is left of the group before reporting the stop
        if self.number:
            end_group(process, signal.SIGKILL)
            if self.timer:
                self.timer.cancel()
            raise Stopped(self.number, step.name)


def judge_signoff(step):
    """Return the result word of the sign-off step and why it fails, if it does."""
    if not step.started:
        return "NO RUN", f"signoff did not start ({step.last})"
    if not step.last:
        return "NO VERDICT", f"signoff printed nothing and exited {step.code}"
    found = SIGNOFF_LINE.match(step.last)
    if not found:
        return "NO VERDICT", f"signoff exited {step.code} and its last line is not a SIGNOFF verdict line"
    word = found.group(1)
    if SIGNOFF_EXITS[word] != step.code:
        return "NO VERDICT", f"signoff's last line says {word} but it exited {step.code}"
    if word in ("PASS", "OPEN"):
        return word, ""
    if word == "PARTIAL":
        return word, "signoff ended PARTIAL, which leaves checks out and is no sign-off"
    return word, f"signoff ended {word}"


def judge_check(step):
    """Return the result word of an own check and why it fails, if it does."""
    if not step.started:
        return "NO RUN", f"check {step.name} did not start ({step.last})"
    found = re.match(rf"check {re.escape(step.name)}: (PASS|FAIL)\b", step.last)
    word = found.group(1) if found else None
    if step.code == 0 and word == "PASS":
        return "PASS", ""
    if step.code == 1 and word == "FAIL":
        return "FAIL", f"check {step.name} failed"
    if step.code == 2:
        return "NO RUN", f"check {step.name} could not run (exit 2)"
    if word is None:
        return "NO VERDICT", f"check {step.name} exited {step.code} without its verdict line"
    return "NO VERDICT", f"check {step.name}'s last line says {word} but it exited {step.code}"


def open_items(path, since):
    """Return the items of a sign-off report that failed and stand on the pending list."""
    path = Path(path)
    try:
        written = path.stat().st_mtime
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise AllcalError(f"{path} is missing") from None
    except OSError as error:
        raise AllcalError(f"{path} cannot be read ({error.strerror})") from None
    except (UnicodeDecodeError, json.JSONDecodeError):
        raise AllcalError(f"{path} is not JSON") from None
    if written < since - REPORT_SLACK:
        raise AllcalError(f"{path} was written before this sign-off run started")
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise AllcalError(f"{path} has no checks section")
    if report.get("verdict") != "OPEN":
        raise AllcalError(f"{path} holds the verdict {report.get('verdict')!r}, not OPEN")

    items = []
    for check, result in report["checks"].items():
        entries = result.get("items") if isinstance(result, dict) else None
        if not isinstance(entries, list):
            raise AllcalError(f"{path}: check {check} has no list of items")
        for item in entries:
            if not (isinstance(item, dict) and isinstance(item.get("name"), str)
                    and isinstance(item.get("status"), str)):
                raise AllcalError(f"{path}: an item of check {check} has no name or status")
            if item["status"] != "pass" and "pending" in item:
                items.append((f"{check}:{item['name']}", item["status"], str(item.get("text", "")),
                              str(item["pending"])))
    if not items:
        raise AllcalError(f"{path} names no failed item on the pending list")
    return items


def report_path(config, settings):
    """Return where signoff writes the report of a configuration (build/signoff/NAME/report.json)."""
    name = settings.get("name")
    if not isinstance(name, str) or "$" in name:
        name = Path(config).stem
    return Path("build/signoff") / name / "report.json"


def read_inputs(config, build, unit, cells):
    """Refuse a missing input before any run; return the parsed configuration."""
    try:
        settings = tomllib.loads(Path(config).read_text())
    except OSError as error:
        raise AllcalError(f"{config}: cannot read the sign-off configuration ({error.strerror})") from None
    except UnicodeDecodeError:
        raise AllcalError(f"{config}: the sign-off configuration is not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise AllcalError(f"{config}: the sign-off configuration is not TOML ({error})") from None
    if not Path(unit).is_file():
        raise AllcalError(f"{unit}: no unit file; size the unit first (make unit) or give --unit")
    if not Path(build).is_dir():
        raise AllcalError(f"{build}: no build folder; build dac4 first (make array) or give --build")
    if not Path(cells).is_dir():
        raise AllcalError(f"{cells}: no cells folder; build the cells first (make cells) or give --cells")
    if not shutil.which("signoff"):
        raise AllcalError("signoff is not on PATH; the sign-off cannot run without it")
    return settings


def table(steps):
    lines = [f"  {'step':<11} {'result':<10} {'exit':>4} {'wall s':>8}  last line"]
    for step in steps:
        code = "-" if step.code is None else str(step.code)
        lines.append(f"  {step.name:<11} {step.result:<10} {code:>4} {step.seconds:8.1f}  {step.last or '(none)'}")
    return lines


def verify(config, build, unit, cells, echo=print):
    """Run the sign-off once and every own check on the same build; print the table and return the exit code."""
    start, started_at = time.monotonic(), time.time()
    settings = read_inputs(config, build, unit, cells)
    words = {"build": str(build), "unit": str(unit), "cells": str(cells)}
    steps = [Step("signoff", ["signoff", "run", str(config)])]
    steps += [Step(name, [*PROGRAM, *(word.format(**words) for word in template)]) for name, template in CHECKS]

    runner = Runner(echo)
    try:
        with runner.signals():
            verdict = run_steps(runner, steps, config, settings, build, started_at, echo)
            echo(f"verify dac4: {time.monotonic() - start:.1f} s wall")
            if runner.number:
                raise Stopped(runner.number, None)
    except Stopped as stop:
        print(f"allcal: {stop}", file=sys.stderr, flush=True)
        return 128 + stop.number
    echo(f"verify dac4: {verdict}")
    return 0 if verdict in ("PASS", "OPEN") else 1


def run_steps(runner, steps, config, settings, build, started_at, echo):
    """Run every step, print the table and the reasons; return PASS, OPEN or FAIL."""

    # Run the sign-off, then every own check, even when the sign-off failed
    for index, step in enumerate(steps, 1):
        echo(f"verify dac4: [{index}/{len(steps)}] {step.name}: {shlex.join(step.command)}")
        runner.run(step)
        if step.started:
            echo(f"verify dac4: {step.name} ended with exit {step.code} after {step.seconds:.1f} s wall")

    # Judge each step by its last line and exit code
    signoff, checks = steps[0], steps[1:]
    signoff.result, signoff.reason = judge_signoff(signoff)
    for step in checks:
        step.result, step.reason = judge_check(step)
    reasons = [step.reason for step in steps if step.reason]

    # Name the open items of an OPEN sign-off
    items = []
    report = report_path(config, settings)
    if signoff.result == "OPEN":
        try:
            items = open_items(report, started_at)
        except AllcalError as error:
            reasons.append(f"the sign-off ended OPEN, but its open items cannot be named: {error}")

    echo(f"verify dac4: results on {build}")
    for line in table(steps):
        echo(line)
    if items:
        echo(f"verify dac4: open items in {report} (failed, and on the pending list)")
        width = max(len(key) for key, _, _, _ in items)
        for key, status, text, pending in items:
            echo(f"  {key:<{width}}  {status:<5}  {text} [pending: {pending}]")
    for reason in reasons:
        echo(f"verify dac4: {reason}")

    if reasons or signoff.result not in ("PASS", "OPEN") or any(step.result != "PASS" for step in checks):
        return "FAIL"
    return signoff.result
