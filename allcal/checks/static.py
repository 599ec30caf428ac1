"""Static figures of dac4 from its per-code currents."""

import math
import os
import re
from pathlib import Path

from allcal import AllcalError

CODES = 16

CODE_LINE = re.compile(r"^\s*ioutp_ua_code(\d+)\s*=\s*(\S+)\s*$")
IREF_LINE = re.compile(r"^\s*iref_ua\s*=\s*(\S+)\s*$")


def number(text, name, log):
    try:
        value = float(text)
    except ValueError:
        raise AllcalError(f"{log}: {name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise AllcalError(f"{log}: {name} = {text} is not a finite number")
    return value


def read_log(text, log="run.log"):
    """Return the IOUTP current of every code in uA and Iref in uA from the static bench's log.

    Every code from 0 to 15 and Iref must be printed exactly once.
    """
    currents, iref = {}, None
    for line in text.splitlines():
        found = CODE_LINE.match(line)
        if found:
            code = int(found.group(1))
            if code >= CODES:
                raise AllcalError(f"{log}: code {code} is outside 0 to {CODES - 1}")
            if code in currents:
                raise AllcalError(f"{log}: code {code} is printed twice")
            currents[code] = number(found.group(2), f"ioutp_ua_code{code}", log)
            continue
        found = IREF_LINE.match(line)
        if found:
            if iref is not None:
                raise AllcalError(f"{log}: iref_ua is printed twice")
            iref = number(found.group(1), "iref_ua", log)
    missing = [str(code) for code in range(CODES) if code not in currents]
    if missing:
        raise AllcalError(f"{log}: no current for code {', '.join(missing)}")
    if iref is None:
        raise AllcalError(f"{log}: no iref_ua")
    if iref <= 0:
        raise AllcalError(f"{log}: iref_ua = {iref:g} must be above zero")
    return [currents[code] for code in range(CODES)], iref


def endpoint_inl(currents):
    """Return the INL of every code in LSB and the LSB, against the line through the first and last code.

    LSB = (I(n) - I(0)) / n
    INL(k) = (I(k) - I(0)) / LSB - k
    """
    last = len(currents) - 1
    if last < 1:
        raise AllcalError(f"an end-point line needs the currents of two codes or more, not {len(currents)}")
    lsb = (currents[-1] - currents[0]) / last
    if lsb <= 0:
        raise AllcalError(f"I({last}) = {currents[-1]:g} uA is not above I(0) = {currents[0]:g} uA, so there is no LSB")
    return [(current - currents[0]) / lsb - code for code, current in enumerate(currents)], lsb


def full_scale_error(full_scale, iref):
    """Return the error of the full-scale current against 15 Iref, in percent."""
    ideal = (CODES - 1) * iref
    return (full_scale - ideal) / ideal * 100


def figures(currents, iref):
    """Return INL and DNL against the end-point line, the full-scale error and the LSB.

    INL and LSB are those of endpoint_inl over codes 0 to 15
    DNL(k) = (I(k) - I(k-1)) / LSB - 1, for k from 1 to 15
    full-scale error = (I(15) - 15 Iref) / (15 Iref), in percent
    """
    if len(currents) != CODES:
        raise AllcalError(f"{len(currents)} currents given, where the codes 0 to {CODES - 1} need {CODES}")
    inl, lsb = endpoint_inl(currents)
    dnl = [(currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, CODES)]
    inl_code = max(range(CODES), key=lambda code: abs(inl[code]))
    dnl_code = max(range(1, CODES), key=lambda code: abs(dnl[code - 1]))
    return {
        "inl_max_lsb": abs(inl[inl_code]),
        "dnl_max_lsb": abs(dnl[dnl_code - 1]),
        "fs_err_pct": full_scale_error(currents[-1], iref),
        "lsb_ua": lsb,
        "inl": inl,
        "dnl": dnl,
        "inl_code": inl_code,
        "dnl_code": dnl_code,
    }


def run_log(log=None):
    """Return the path and text of a bench run's log, run.log in $SIGNOFF_DIR unless one is named."""
    if log is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise AllcalError("no log named and SIGNOFF_DIR is not set; give --log")
        log = Path(folder) / "run.log"
    path = Path(log)
    if path.is_dir():
        raise AllcalError(f"{path}: a folder, not a log")
    if not path.is_file():
        raise AllcalError(f"{path}: no such log")
    return path, path.read_text(errors="replace")


def post(log=None, echo=print):
    """Print the static figures of one bench run, read from its log."""
    path, text = run_log(log)
    currents, iref = read_log(text, str(path))
    result = figures(currents, iref)
    echo(f"* end-point line over codes 0 to 15, largest |INL| at code {result['inl_code']}, "
         f"largest |DNL| at code {result['dnl_code']}")
    for name in ("inl_max_lsb", "dnl_max_lsb", "fs_err_pct", "lsb_ua"):
        echo(f"{name} = {result[name]:.6e}")
    return result
