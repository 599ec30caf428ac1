"""Full-scale tracking of dac4 over the reference current."""

import re

from allcal import AllcalError
from allcal.checks.static import CODES, full_scale_error, number, run_log

# Reference currents of the tracking bench, in the order that it steps them, in uA
CURRENTS = (2.5, 5.0, 7.5)
NAMES = ("iref_ua", "ioutp_ua_code0", "ioutp_ua_code15")

STEP_LINE = re.compile(r"^\s*(iref_ua|ioutp_ua_code0|ioutp_ua_code15)_step(\d+)\s*=\s*(\S+)\s*$")

# Largest difference between a printed Iref and the current that the bench should have set, in uA
IREF_TOLERANCE = 1e-6


def read_log(text, log="run.log"):
    """Return Iref, I(IOUTP) at code 0 and at code 15, in uA, for each step of the tracking bench's log.

    Every name must be printed exactly once for each step, and step k must set the k-th current of CURRENTS.
    """
    values = {}
    for line in text.splitlines():
        found = STEP_LINE.match(line)
        if not found:
            continue
        name, step = found.group(1), int(found.group(2))
        printed = f"{name}_step{step}"
        if not 1 <= step <= len(CURRENTS):
            raise AllcalError(f"{log}: {printed}: step {step} is outside 1 to {len(CURRENTS)}")
        if (name, step) in values:
            raise AllcalError(f"{log}: {printed} is printed twice")
        values[name, step] = number(found.group(3), printed, log)

    missing = [f"{name}_step{step}" for step in range(1, len(CURRENTS) + 1) for name in NAMES
               if (name, step) not in values]
    if missing:
        raise AllcalError(f"{log}: no {', '.join(missing)}")
    steps = []
    for step, current in enumerate(CURRENTS, start=1):
        iref = values["iref_ua", step]
        if abs(iref - current) > IREF_TOLERANCE:
            raise AllcalError(f"{log}: iref_ua_step{step} = {iref:g} uA, where step {step} sets {current:g} uA")
        steps.append((iref, values["ioutp_ua_code0", step], values["ioutp_ua_code15", step]))
    return steps


def figures(iref, zero, full):
    """Return the full-scale error and the LSB at one reference current.

    full-scale error = (I(15) - 15 Iref) / (15 Iref), in percent, as the static bench's
    LSB = (I(15) - I(0)) / 15
    """
    if iref <= 0:
        raise AllcalError(f"Iref = {iref:g} uA must be above zero")
    return {"fs_err_pct": full_scale_error(full, iref), "lsb_ua": (full - zero) / (CODES - 1)}


def post(log=None, echo=print):
    """Print the full-scale error and LSB at each reference current of one bench run."""
    path, text = run_log(log)
    results = []
    for iref, zero, full in read_log(text, str(path)):
        result = figures(iref, zero, full)
        results.append((iref, result))
        echo(f"* Iref {iref:g} uA: I(0) {zero:.6g} uA, I(15) {full:.8g} uA")
        for name in ("fs_err_pct", "lsb_ua"):
            echo(f"{name} = {result[name]:.9e}")
    return results
