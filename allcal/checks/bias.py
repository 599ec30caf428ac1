"""Operating point check of dac4's bias cell."""

import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from allcal import AllcalError, files, spice
from allcal.kit import device as kit_device
from allcal.layout import netlist
from allcal.sizing import fit, size

VDD = fit.VDD
CURRENTS = ("2.5u", "5u", "7.5u")

# IOUTP over the output range of the port table in 0.1 V steps, and the level of IOUTN and of the starts
OUTPUTS = tuple(round(0.3 + 0.1 * step, 1) for step in range(9))
HOLD = 0.7
CORNERS = tuple((size.corner_name(process, temp), process, temp) for process, temp in size.CORNERS)
SOURCE_MARGIN = size.SOURCE_MARGIN
START_TOLERANCE = 1e-3
MAX_JOBS = 4

# Transient of the two starts; the late sample shows that both have settled
STEP, STOP, LATE = "0.2u", "400u", "300u"
SETTLED = 0.1e-3

# Devices probed, by their instance names in dac4_unit and dac4_bias
SOURCE = ("xdut", "xs0", "xm1")
CASCODE = ("xdut", "xsw", "xmc")
SINK = ("xbias", "xsink")

POINT_KEYS = ("source_vsd", "source_vdsat", "cascode_vsd", "cascode_vdsat", "sink_vds", "sink_vdsat", "vbc", "vbp")
START_KEYS = ("vbc_op", "vbp_op", "vbc_high", "vbc_low", "vbp_high", "vbp_low", "vbc_high_start", "vbc_low_start",
              "vbc_high_late", "vbc_low_late")
VALUE_LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*(.*?)\s*$")


def probe(path, kind):
    return f"@m.{'.'.join(path)}.m{kit_device(kind)['model']}"


def phase_labels():
    labels = []
    for current in CURRENTS:
        labels += [f"{current} {output}" for output in OUTPUTS]
        labels.append(f"{current} starts")
    return labels


def ports_of(path, name):
    """Read the port list of a subcircuit from a written cell file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AllcalError(f"{path}: cannot read the cell netlist ({error.strerror})") from None
    try:
        _, blocks = netlist.split_subckts(text)
    except AllcalError as error:
        raise AllcalError(f"{path}: {error}") from None
    if name not in blocks:
        raise AllcalError(f"{path}: no subcircuit {name}")
    return blocks[name].splitlines()[0].split()[2:]


def connect(ports, nets, path):
    """Return the nets in port order, refusing a port that the deck does not know."""
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise AllcalError(f"{path}: port {unknown[0]} is not one that the bias check can connect")
    return " ".join(nets[port] for port in ports)


def deck(corner, process, temp, cells, prefix):
    """Write the deck of one corner."""
    unit_file, bias_file = Path(cells) / f"{prefix}_unit.spice", Path(cells) / f"{prefix}_bias.spice"
    unit_ports = ports_of(unit_file, f"{prefix}_unit")
    bias_ports = ports_of(bias_file, f"{prefix}_bias")

    def unit_nets(copy, plus, minus):
        nets = {"VDD": "vdd", "VDDD": "vddd", "VSS": "0", "VBP": f"vbp{copy}", "VBC": f"vbc{copy}", "T": "vddd",
                "IOUTP": plus, "IOUTN": minus}
        return connect(unit_ports, nets, unit_file)

    def bias_nets(copy):
        return connect(bias_ports, {"VDD": "vdd", "VSS": "0", "VBP": f"vbp{copy}", "VBC": f"vbc{copy}"}, bias_file)

    return netlist.render(
        "check_bias.sp.j2", title=f"allcal check bias {prefix} {corner}", lib=fit.library().as_posix(),
        process=process, temp=temp, vdd=VDD, unit_file=unit_file.resolve().as_posix(),
        bias_file=bias_file.resolve().as_posix(), unit=f"{prefix}_unit", bias=f"{prefix}_bias",
        currents=CURRENTS, outputs=OUTPUTS, hold=HOLD, copies=("", "h", "l"), unit_nets=unit_nets,
        bias_nets=bias_nets, source=probe(SOURCE, "pfet_01v8"), cascode=probe(CASCODE, "pfet_01v8"),
        sink=probe(SINK, "nfet_01v8"), step=STEP, stop=STOP, late=LATE)


def read_corner(text, log):
    """Read the operating points and the two starts of one corner's run."""
    keys = set(POINT_KEYS) | set(START_KEYS)

    # Refuse a value line that does not read as a finite number
    for line in text.splitlines():
        if line.strip() == "done":
            break
        found = VALUE_LINE.match(line)
        if not found or found.group(1) not in keys:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise AllcalError(f"{log}: cannot read '{line.strip()}'")

    # Check the phases against the deck's order
    labels = [line.strip()[len("phase "):] for line in text.splitlines() if line.strip().startswith("phase ")]
    phases = spice.values(text, log)
    if labels != phase_labels():
        raise AllcalError(f"{log}: expected the phases {', '.join(phase_labels())}, found {', '.join(labels) or 'none'}")

    points, starts = [], []
    for label, phase in zip(labels, phases):
        current, step = label.split()
        wanted = START_KEYS if step == "starts" else POINT_KEYS
        missing = [key for key in wanted if key not in phase]
        if missing:
            raise AllcalError(f"{log}: no value of {missing[0]} at Iref {current}" +
                              ("" if step == "starts" else f" and IOUTP {step} V"))
        row = {"iref": current, **{key: phase[key] for key in wanted}}
        if step == "starts":
            starts.append(row)
        else:
            points.append({**row, "vout": float(step)})
    return {"points": points, "starts": starts}


@dataclass
class Verdict:
    rows: list
    corners: list
    least_source: tuple
    least_sink: tuple
    least_cascode: tuple
    widest_start: tuple
    failures: list

    @property
    def passed(self):
        return not self.failures


def judge(results):
    """Judge every corner's points and starts against the limits."""
    failures, rows, corners = [], [], []
    for corner, _, _ in CORNERS:
        if corner not in results:
            failures.append(f"{corner}: no result")
            continue
        points, starts = results[corner]["points"], results[corner]["starts"]
        if len(points) != len(CURRENTS) * len(OUTPUTS) or len(starts) != len(CURRENTS):
            failures.append(f"{corner}: {len(points)} operating points and {len(starts)} start pairs, "
                            f"not {len(CURRENTS) * len(OUTPUTS)} and {len(CURRENTS)}")
            continue
        for point in points:
            rows.append({"corner": corner, "iref": point["iref"], "vout": point["vout"],
                         "vsd": point["source_vsd"], "vdsat": point["source_vdsat"],
                         "margin": point["source_vsd"] - point["source_vdsat"],
                         "sink": point["sink_vds"] - point["sink_vdsat"],
                         "cascode": point["cascode_vsd"] - point["cascode_vdsat"],
                         "vbc": point["vbc"], "vbp": point["vbp"]})
        widest = (0.0, "")
        for start in starts:
            where = f"{corner} {start['iref']}"
            if start["vbc_high_start"] < VDD - START_TOLERANCE or start["vbc_low_start"] > START_TOLERANCE:
                failures.append(f"{where}: the starts did not hold VBC at VDD and VSS "
                                f"({start['vbc_high_start']:.4f} and {start['vbc_low_start']:.4f} V)")
            for high, low in (("vbc_high", "vbc_high_late"), ("vbc_low", "vbc_low_late")):
                if abs(start[high] - start[low]) > SETTLED:
                    failures.append(f"{where}: {high} still moves by {abs(start[high] - start[low]) * 1e3:.3f} mV "
                                    f"after {LATE}s")
            for node in ("vbc", "vbp"):
                found = [start[f"{node}_op"], start[f"{node}_high"], start[f"{node}_low"]]
                spread = max(found) - min(found)
                if spread > widest[0]:
                    widest = (spread, f"{node.upper()} at {start['iref']}A")
                if spread > START_TOLERANCE:
                    failures.append(f"{where}: {node.upper()} from VDD, from VSS and the operating point differ by "
                                    f"{spread * 1e3:.3f} mV")
        own = [row for row in rows if row["corner"] == corner]
        corners.append({"corner": corner,
                        "margin": min(own, key=lambda row: row["margin"]),
                        "most": max(row["margin"] for row in own),
                        "sink": min(own, key=lambda row: row["sink"]),
                        "cascode": min(own, key=lambda row: row["cascode"]),
                        "vbc": (min(row["vbc"] for row in own), max(row["vbc"] for row in own)),
                        "vbp": (min(row["vbp"] for row in own), max(row["vbp"] for row in own)),
                        "start": widest})

    least = {}
    for key in ("margin", "sink", "cascode"):
        least[key] = min(rows, key=lambda row: row[key]) if rows else None
    for row in rows:
        where = f"{row['corner']} {row['iref']}A IOUTP {row['vout']:g} V"
        if row["margin"] < SOURCE_MARGIN:
            failures.append(f"{where}: source Vsd - vdsat = {row['margin'] * 1e3:.1f} mV, under "
                            f"{SOURCE_MARGIN * 1e3:.0f} mV")
        if row["sink"] <= 0:
            failures.append(f"{where}: the mirror nfet is not saturated (Vds - vdsat = {row['sink'] * 1e3:.1f} mV)")
        if row["cascode"] <= 0:
            failures.append(f"{where}: the cascode is not saturated (Vsd - vdsat = {row['cascode'] * 1e3:.1f} mV)")
    widest = max((entry["start"] for entry in corners), default=(0.0, ""))
    start_corner = next((entry["corner"] for entry in corners if entry["start"] == widest), "")
    return Verdict(rows, corners, least["margin"], least["sink"], least["cascode"], (widest[0], start_corner, widest[1]),
                   failures)


def where(row):
    return f"{row['corner']}, Iref {row['iref']}A, IOUTP {row['vout']:g} V"


def report(verdict):
    """Return the printed lines of a verdict: the table, the least margins and the verdict line."""
    lines = [f"{'corner':<8} {'Iref':>5} {'IOUTP':>5} {'Vsd':>7} {'vdsat':>7} {'margin':>7} {'nfet':>7} "
             f"{'cascode':>7} {'VBC':>7} {'VBP':>7}"]
    for row in verdict.rows:
        lines.append(f"{row['corner']:<8} {row['iref']:>5} {row['vout']:>5g} {row['vsd']:7.4f} {row['vdsat']:7.4f} "
                     f"{row['margin']:7.4f} {row['sink']:7.4f} {row['cascode']:7.4f} {row['vbc']:7.4f} "
                     f"{row['vbp']:7.4f}")
    lines.append("")
    lines.append(f"{'corner':<8} {'margin from':>11} {'at':>13} {'to':>7} {'nfet':>7} {'cascode':>8} {'VBC from':>9} "
                 f"{'to':>6} {'VBP from':>9} {'to':>6} {'starts mV':>10}")
    for entry in verdict.corners:
        margin = entry["margin"]
        lines.append(f"{entry['corner']:<8} {margin['margin']:11.4f} {margin['iref']:>7} {margin['vout']:>4g} V "
                     f"{entry['most']:7.4f} {entry['sink']['sink']:7.4f} {entry['cascode']['cascode']:8.4f} {entry['vbc'][0]:9.4f} "
                     f"{entry['vbc'][1]:6.4f} {entry['vbp'][0]:9.4f} {entry['vbp'][1]:6.4f} "
                     f"{entry['start'][0] * 1e3:10.4f}")
    lines.append("")
    if verdict.least_source:
        lines.append(f"least source Vsd - vdsat: {verdict.least_source['margin'] * 1e3:.1f} mV at "
                     f"{where(verdict.least_source)} (limit {SOURCE_MARGIN * 1e3:.0f} mV)")
        lines.append(f"least mirror nfet Vds - vdsat: {verdict.least_sink['sink'] * 1e3:.1f} mV at "
                     f"{where(verdict.least_sink)}")
        lines.append(f"least cascode Vsd - vdsat: {verdict.least_cascode['cascode'] * 1e3:.1f} mV at "
                     f"{where(verdict.least_cascode)}")
        lines.append(f"VBC {min(row['vbc'] for row in verdict.rows):.4f} to {max(row['vbc'] for row in verdict.rows):.4f} V, "
                     f"VBP (IREF pin) {min(row['vbp'] for row in verdict.rows):.4f} to "
                     f"{max(row['vbp'] for row in verdict.rows):.4f} V")
    spread, corner, node = verdict.widest_start
    lines.append(f"starts from VBC at VDD and at VSS: widest spread {spread * 1e3:.4f} mV"
                 + (f" ({node}, {corner})" if corner else "") + f" (limit {START_TOLERANCE * 1e3:.0f} mV)")
    for failure in verdict.failures:
        lines.append(f"FAIL {failure}")
    lines.append("check bias: PASS" if verdict.passed else f"check bias: FAIL ({len(verdict.failures)} failures)")
    return lines


def check(cells, prefix, work, jobs, echo=print):
    """Run the bias check at every corner and print its verdict; return the exit code."""
    start = time.monotonic()
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9]*", prefix):
        raise AllcalError(f"--prefix '{prefix}' must be a letter followed by letters and digits")
    if not 1 <= jobs <= MAX_JOBS:
        raise AllcalError(f"--jobs must be 1 to {MAX_JOBS}, not {jobs}")
    for kind in ("unit", "bias"):
        path = Path(cells) / f"{prefix}_{kind}.spice"
        if not path.is_file():
            raise AllcalError(f"{path}: cell netlist not found; build the cells first (allcal build cells)")
    work = Path(work)
    files.writable_folder(work, f"--work {work}")
    tasks = [(corner, deck(corner, process, temp, cells, prefix), work / corner) for corner, process, temp in CORNERS]
    spice.ngspice()

    with fit.work_lock(work, "check bias", "check.lock"):
        echo(f"check bias: {prefix}_bias from {cells}, {len(tasks)} corners on {jobs} workers in {work}")
        done = []

        def progress(name):
            done.append(name)
            echo(f"check bias: [{len(done)}/{len(tasks)}] {name} done after {time.monotonic() - start:.1f} s")

        texts = fit.run_all(jobs, tasks, progress)
        results = {corner: read_corner(text, log) for corner, (text, log) in texts.items()}

    # Print the wall time ahead of the report, so that the verdict line is the last line
    verdict = judge(results)
    echo(f"check bias: {time.monotonic() - start:.1f} s wall")
    for line in report(verdict):
        echo(line)
    return 0 if verdict.passed else 1

