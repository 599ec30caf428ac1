"""Supply figures of dac4 from its VDD current at every code."""

import re

from allcal import AllcalError
from allcal.checks.static import CODES, number, run_log

# Output settings of the supply bench, by the voltage on IOUTP
SIDES = {
    "low": "IOUTP at 0.3 V and IOUTN at 1.1 V",
    "high": "IOUTP at 1.1 V and IOUTN at 0.3 V",
}
KINDS = ("idd", "iddd", "ioutp", "ioutn")

POINT_LINE = re.compile(r"^\s*(idd|iddd|ioutp|ioutn)_ua_(\w+?)_code(\d+)\s*=\s*(\S+)\s*$")


def read_log(text, log="run.log"):
    """Return {(kind, side, code): current in uA} from the supply bench's log.

    Every kind must be printed exactly once for each side and each code from 0 to 15.
    """
    points = {}
    for line in text.splitlines():
        found = POINT_LINE.match(line)
        if not found:
            continue
        kind, side, code = found.group(1), found.group(2), int(found.group(3))
        name = f"{kind}_ua_{side}_code{code}"
        if side not in SIDES:
            raise AllcalError(f"{log}: {name} names no output setting of the bench ({', '.join(SIDES)})")
        if code >= CODES:
            raise AllcalError(f"{log}: {name}: code {code} is outside 0 to {CODES - 1}")
        if (kind, side, code) in points:
            raise AllcalError(f"{log}: {name} is printed twice")
        points[kind, side, code] = number(found.group(4), name, log)

    # Name the first few gaps, so that a cut log reads as one line
    missing = [f"{kind}_ua_{side}_code{code}" for side in SIDES for code in range(CODES) for kind in KINDS
               if (kind, side, code) not in points]
    if missing:
        more = f" and {len(missing) - 4} more" if len(missing) > 4 else ""
        raise AllcalError(f"{log}: no {', '.join(missing[:4])}{more}")
    return points


def figures(points):
    """Return the spread of the VDD current over both settings and every code, in uA and in LSB.

    LSB = mean over both settings of (I(IOUTP, code 15) - I(IOUTP, code 0)) / 15
    idd_spread_lsb = (greatest - least VDD current over the 32 points) / LSB
    """
    keys = [(side, code) for side in SIDES for code in range(CODES)]
    idd = {key: points["idd", *key] for key in keys}
    iddd = [points["iddd", *key] for key in keys]
    steps = [(points["ioutp", side, CODES - 1] - points["ioutp", side, 0]) / (CODES - 1) for side in SIDES]
    for side, step in zip(SIDES, steps):
        if step <= 0:
            raise AllcalError(f"with {SIDES[side]}, I(IOUTP) at code {CODES - 1} is not above code 0, so there is no LSB")
    lsb = sum(steps) / len(steps)
    least = min(keys, key=lambda key: idd[key])
    greatest = max(keys, key=lambda key: idd[key])
    spread = idd[greatest] - idd[least]
    return {
        "idd_min_ua": idd[least],
        "idd_max_ua": idd[greatest],
        "idd_spread_ua": spread,
        "lsb_ua": lsb,
        "idd_spread_lsb": spread / lsb,
        "iddd_spread_ua": max(iddd) - min(iddd),
        "least": least,
        "greatest": greatest,
    }


def post(log=None, echo=print):
    """Print the supply figures of one bench run, read from its log."""
    path, text = run_log(log)
    result = figures(read_log(text, str(path)))
    for word, (side, code) in (("least", result["least"]), ("greatest", result["greatest"])):
        echo(f"* VDD current {word} at code {code} with {SIDES[side]}")
    for name in ("idd_min_ua", "idd_max_ua", "lsb_ua", "idd_spread_lsb", "iddd_spread_ua"):
        echo(f"{name} = {result[name]:.9e}")
    return result
