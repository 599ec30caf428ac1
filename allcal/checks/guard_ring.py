"""Guard ring check."""

import re
import shutil
import subprocess
import time
from pathlib import Path

import klayout.rdb as krdb

from allcal import AllcalError
from allcal.checks import readback

DECK = Path(__file__).resolve().parents[2] / "rules" / "guard_ring.drc"
REPORT = "guard_ring.lyrdb"
LOG = "klayout.log"

# Categories that the deck must write, each empty on a good layout
RULES = {
    "no_array_devices": "source and dummy gates found in the array",
    "ring_closed": "closed n-tap ring (tap under nsdm inside nwell) around the array",
    "device_outside_ring": "every source and dummy gate inside the ring",
    "tap_not_on_vdd": "ring tap joined to the top cell's VDD through licon, li, mcon and met1",
    "licon_gap": "a licon within 1 um of every point of the ring's tap",
    "mcon_gap": "an mcon on li within 1 um of every point of the ring's tap",
    "met1_not_closed": "met1 over the ring as one closed loop",
    "met1_not_on_vdd": "met1 over the ring on the top cell's VDD",
}


def klayout():
    path = shutil.which("klayout")
    if not path:
        raise AllcalError("klayout is not on PATH; install KLayout or put it on PATH")
    return path


def read_layout(gds, top, array):
    """Refuse a layout that is missing, not GDS, or lacks the top cell or the array under it."""
    path = Path(gds)
    layout = readback.read_gds(path, "; build dac4 first (make array) or give --layout", header=True)
    if not layout.has_cell(top):
        raise AllcalError(f"{path}: no cell {top}")
    if not layout.has_cell(array):
        raise AllcalError(f"{path}: no cell {array}")
    if array != top and layout.cell(array).cell_index() not in layout.cell(top).called_cells():
        raise AllcalError(f"{path}: {top} does not place {array}")
    return layout


def read_report(path):
    """Return the item count of every category in the deck's report, in its order."""
    path = Path(path)
    if not path.is_file():
        raise AllcalError(f"{path}: the deck wrote no report")
    database = krdb.ReportDatabase("guard ring")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise AllcalError(f"{path}: not a readable report ({str(error).splitlines()[0]})") from None
    return {category.name(): category.num_items() for category in database.each_category()}


def judge(counts, rules=RULES):
    """Return the reasons for a failure: a rule with markers, a rule the deck did not report, or no rule at all."""
    if not counts:
        return ["the deck reported no rule"]
    reasons = [f"{name} {count}" for name, count in counts.items() if count]
    reasons += [f"{name} not reported" for name in rules if name not in counts]
    return reasons


def check(gds, top, array, deck, work, echo=print):
    """Run the guard ring deck on a layout and print every rule and the verdict; return True on a pass."""
    start = time.monotonic()
    deck = Path(deck)
    if not deck.is_file():
        raise AllcalError(f"{deck}: no such rule deck")
    program = klayout()
    for name in (top, array):
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise AllcalError(f"'{name}' is not a cell name")
    echo(f"check guard-ring: reading {top} from {gds}")
    read_layout(gds, top, array)

    # Run the deck in its own folder, with no report left from an earlier run
    work = Path(work)
    try:
        work.mkdir(parents=True, exist_ok=True)
        (work / REPORT).unlink(missing_ok=True)
    except OSError as error:
        raise AllcalError(f"--work: cannot use {work} ({error.strerror})") from None
    report, log = work / REPORT, work / LOG
    echo(f"check guard-ring: running {deck} in KLayout batch mode, report in {report}")
    command = [program, "-b", "-r", str(deck.resolve()), "-rd", f"input={Path(gds).resolve()}",
               "-rd", f"report={report.resolve()}", "-rd", f"top={top}", "-rd", f"array={array}"]
    run = subprocess.run(command, capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        lines = (run.stderr or run.stdout).strip().splitlines()
        raise AllcalError(f"{deck}: KLayout ended with exit {run.returncode} "
                          f"({lines[-1] if lines else 'no message'}); see {log}")
    for line in run.stdout.splitlines():
        if line.startswith("guard ring:"):
            echo(f"check guard-ring: {line[len('guard ring:'):].strip()}")
    counts = read_report(report)

    # Rule table
    echo(f"  {'rule':<20} {'count':>5}  must hold")
    for name, count in counts.items():
        echo(f"  {name:<20} {count:>5}  {RULES.get(name, 'a rule of the deck')}")
    for name in RULES:
        if name not in counts:
            echo(f"  {name:<20} {'-':>5}  {RULES[name]} (not reported)")

    # Verdict
    reasons = judge(counts)
    echo(f"check guard-ring: {time.monotonic() - start:.1f} s wall")
    if reasons:
        echo(f"check guard-ring: FAIL: {'; '.join(reasons)}")
        return False
    echo("check guard-ring: PASS")
    return True
