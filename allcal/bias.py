"""Bias cell of dac4."""

import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from allcal import AllcalError, files, fit, netlist, size, spice
from allcal.cells import EDGE, TAP_GAP, TAP_HEIGHT, label_ports, widest_source
from allcal.devices import SD_LENGTH, columns, gate_pin, mos, tap_row, via1
from allcal.geometry import Rect, snap
from allcal.kit import RULES as R
from allcal.kit import device as kit_device
from allcal.kit import snap_length, snap_width

PORTS = ("VDD", "VSS", "VBP", "VBC")


@dataclass(frozen=True)
class Part:
    """One device of the bias: width of each finger, length and finger count."""
    w: float
    l: float
    fingers: int


# Ratios to the unit devices
# The copy of Iref is a quarter of the source at the source's length, one sub-device at n_sub = 4,
# and the nfet mirror gains 4, so the replica branch carries about Iref.
COPY_SHARE = 4

# The replica is 1.4 times the source's width at its length, so at the current of the mirror
# (1.05 to 1.16 Iref) it runs at 0.75 to 0.83 of the source's current density and stays in triode.
REPLICA_WIDTH = 1.4

# The diode is a quarter of the cascode's width at twice its length. Its higher current density adds
# to the replica's Vsd, and the longer gate adds a threshold step that grows less with temperature
# than a density step would.
DIODE_SHARE = 4
DIODE_LENGTH = 2

# nfet mirror in weak inversion, W/L 40 at the output, so that it saturates near 0.1 V of Vds
# The output is drawn at 2.5 um against 2 um at the input. The kit's nfet_01v8 has a lower threshold
# at the longer gate, so the gain falls from about 1.15 at -40 C to 1.05 at 125 C, which takes out
# most of the diode's rise with temperature. Keep the two lengths together when you resize.
MIRROR_INPUT = Part(10.0, 2.0, 2)
MIRROR_OUTPUT = Part(10.0, 2.5, 10)

# Space between the diffusions of two devices in a row
DEVICE_GAP = 0.5

# Channel between the nfet gate bars and the pfet gate bars, over two gate heads and the npc space
CHANNEL = 1.6


def parts(params):
    """Size the bias devices from the unit's source and cascode."""
    source, cascode = params.src, params.cas
    copy = Part(snap_width(source.w / COPY_SHARE, 1), source.l, 1)

    # Split the replica into fingers that stay within the latch-up distance of the well tie
    width = source.w * REPLICA_WIDTH
    fingers = math.ceil(width / (widest_source() - 0.01))
    replica = Part(round(snap_width(width, fingers) / fingers, 3), source.l, fingers)

    # Keep W/L when the quarter cascode falls under the kit's least width
    width, length = cascode.w / DIODE_SHARE, cascode.l * DIODE_LENGTH
    least = kit_device("pfet_01v8")["w_min"]
    if width < least:
        length *= least / width
        width = least
    diode = Part(snap_width(width, 1), snap_length(length), 1)
    return {"copy": copy, "replica": replica, "diode": diode, "mirror": MIRROR_INPUT, "sink": MIRROR_OUTPUT}


def diffusion_length(part):
    return snap(part.fingers * part.l + (part.fingers + 1) * SD_LENGTH)


def bridge(canvas, cell, column, bar):
    """Join a source or drain column to a gate bar on met1, straight or with one bend."""
    if bar.y0 > column.y1:
        canvas.box(cell, "met1", Rect(column.x0, column.y1 - 0.01, column.x1, bar.y1))
    else:
        canvas.box(cell, "met1", Rect(column.x0, bar.y0, column.x1, column.y0 + 0.01))
    if column.x0 > bar.x1:
        canvas.box(cell, "met1", Rect(bar.x1 - 0.01, bar.y0, column.x1, bar.y1))
    elif column.x1 < bar.x0:
        canvas.box(cell, "met1", Rect(column.x0, bar.y0, bar.x0 + 0.01, bar.y1))


def join_bars(canvas, cell, left, right):
    """Join two gate bars that stand level, on met1."""
    canvas.box(cell, "met1", Rect(left.x1 - 0.01, max(left.y0, right.y0), right.x0 + 0.01, min(left.y1, right.y1)))


def bias_cell(canvas, name, params):
    """Draw the wide-swing bias: an Iref copy into an nfet mirror, which sinks a replica of source and cascode.

    The nfets stand in a row over their p-tap, the pfets in a row under their n-tap in the VDD well,
    and the two rows face each other with their gate bars across a channel.
    """
    sizes = parts(params)
    cell = canvas.cell(name, ports=PORTS)
    half = (R["via_size"] + 2 * R["m2_via_enclosure"]) / 2

    # nfet row, diffusion tops level so that the gate bars line up
    mirror_part, sink_part = sizes["mirror"], sizes["sink"]
    top = max(mirror_part.w, sink_part.w)
    placed = {}
    x = 0.0
    for key, part, kind, nets, label in (
            ("mirror", mirror_part, "nfet_01v8", {"d": "MIRROR", "g": "MIRROR", "s": "VSS", "b": "VSS"}, "XMIRROR"),
            ("sink", sink_part, "nfet_01v8", {"d": "VBC", "g": "MIRROR", "s": "VSS", "b": "VSS"}, "XSINK")):
        drawn = mos(canvas, f"{name}_{key}", kind, part.w, part.l, part.fingers, gate="top")
        placed[key] = canvas.place(cell, drawn, x, snap(top - part.w), nets=nets, name=label)
        x = snap(x + diffusion_length(part) + DEVICE_GAP)
    mirror, sink = placed["mirror"], placed["sink"]
    nfet_diff = Rect(0, min(top - mirror_part.w, top - sink_part.w), snap(x - DEVICE_GAP), top)
    canvas.box(cell, "nsdm", nfet_diff.grown(R["implant_enclosure"]))

    # pfet row above the channel, diffusion bottoms level so that the gate bars line up
    bottom = snap(top + CHANNEL)
    x = 0.0
    for key, kind, nets, label in (
            ("copy", "pfet_01v8", {"d": "MIRROR", "g": "VBP", "s": "VDD", "b": "VDD"}, "XCOPY"),
            ("replica", "pfet_01v8", {"d": "REPLICA", "g": "VBP", "s": "VDD", "b": "VDD"}, "XREPLICA"),
            ("diode", "pfet_01v8", {"d": "VBC", "g": "VBC", "s": "REPLICA", "b": "VDD"}, "XDIODE")):
        part = sizes[key]
        drawn = mos(canvas, f"{name}_{key}", kind, part.w, part.l, part.fingers, gate="bottom")
        placed[key] = canvas.place(cell, drawn, x, bottom, nets=nets, name=label)
        x = snap(x + diffusion_length(part) + DEVICE_GAP)
    copy, replica, diode = placed["copy"], placed["replica"], placed["diode"]
    tallest = max(sizes[key].w for key in ("copy", "replica", "diode"))
    pfet_diff = Rect(0, bottom, snap(x - DEVICE_GAP), snap(bottom + tallest))
    canvas.box(cell, "psdm", pfet_diff.grown(R["implant_enclosure"]))

    # Substrate tie under the nfets, sources down to its strap
    tap_y = snap(nfet_diff.y0 - R["poly_past_diff"] - TAP_GAP - TAP_HEIGHT / 2)
    ground = tap_row(canvas, cell, "p", nfet_diff.x0, nfet_diff.x1, tap_y)
    for device in (mirror, sink):
        for column in (pin.rect for pin in columns(device)[0::2]):
            canvas.box(cell, "met1", Rect(column.x0, ground.cy, column.x1, column.y1))

    # Well tie over the pfets, sources of the copy and the replica up to its strap
    tap_y = snap(pfet_diff.y1 + R["poly_past_diff"] + TAP_GAP + TAP_HEIGHT / 2)
    supply = tap_row(canvas, cell, "n", pfet_diff.x0, pfet_diff.x1, tap_y, well=False)
    for device in (copy, replica):
        for column in (pin.rect for pin in columns(device)[0::2]):
            canvas.box(cell, "met1", Rect(column.x0, column.y0, column.x1, supply.cy))

    # Mirror node: the input diode, both nfet gates, and the copy's drain by a met2 drop
    mirror_bar, sink_bar = gate_pin(mirror).rect, gate_pin(sink).rect
    join_bars(canvas, cell, mirror_bar, sink_bar)
    for pin in columns(mirror)[1::2]:
        bridge(canvas, cell, pin.rect, mirror_bar)
    drain = columns(copy)[1].rect
    x_mirror = snap(drain.cx)
    if x_mirror < mirror_bar.x0:
        canvas.box(cell, "met1", Rect(x_mirror, mirror_bar.y0, mirror_bar.x0 + 0.01, mirror_bar.y1))
    if x_mirror > sink_bar.x1:
        canvas.box(cell, "met1", Rect(sink_bar.x1 - 0.01, sink_bar.y0, x_mirror, sink_bar.y1))
    high = via1(canvas, cell, x_mirror, snap(drain.cy), along="y")
    low = via1(canvas, cell, x_mirror, snap(mirror_bar.cy), along="y")
    canvas.box(cell, "met2", Rect(x_mirror - half, low.y0, x_mirror + half, high.y1))

    # Gate line VBP across the copy and the replica
    copy_bar, replica_bar = gate_pin(copy).rect, gate_pin(replica).rect
    join_bars(canvas, cell, copy_bar, replica_bar)
    gate_line = Rect(copy_bar.x0, max(copy_bar.y0, replica_bar.y0), replica_bar.x1, min(copy_bar.y1, replica_bar.y1))

    # Replica drains to the diode's source on met2
    diode_source, diode_drain = (pin.rect for pin in columns(diode))
    y_replica = snap(bottom + sizes["diode"].w / 2)
    drains = [pin.rect for pin in columns(replica)[1::2]]
    for column in drains + [diode_source]:
        via1(canvas, cell, snap(column.cx), y_replica, along="x")
    canvas.box(cell, "met2", Rect(snap(drains[0].cx), y_replica - half, snap(diode_source.cx), y_replica + half))

    # Diode drain to its gate, and down to the sink's drains on met2
    diode_bar = gate_pin(diode).rect
    bridge(canvas, cell, diode_drain, diode_bar)
    x_bias = snap(diode_drain.cx)
    y_sink = snap(top - sink_part.w / 2)
    sink_drains = [pin.rect for pin in columns(sink)[1::2]]
    for column in sink_drains:
        via1(canvas, cell, snap(column.cx), y_sink, along="x")
    via1(canvas, cell, x_bias, y_replica, along="y")
    canvas.box(cell, "met2", Rect(min(snap(sink_drains[0].cx), x_bias - half), y_sink - half,
                                  max(snap(sink_drains[-1].cx), x_bias + half), y_sink + half))
    canvas.box(cell, "met2", Rect(x_bias - half, y_sink - half, x_bias + half, y_replica + half))

    # Well over the pfets and their tie, straps out to the side edges
    outline = canvas.fit_outline(cell, EDGE)
    well = Rect(outline.x0 - R["nwell_pdiff_enclosure"], snap(bottom - R["nwell_pdiff_enclosure"]),
                outline.x1 + R["nwell_pdiff_enclosure"], snap(supply.cy + TAP_HEIGHT / 2 + R["nwell_ntap_enclosure"]))
    canvas.box(cell, "nwell", well)
    outline = outline.union(well)
    cell.add_pin("VDD", "met1", canvas.box(cell, "met1", Rect(outline.x0, supply.y0, outline.x1, supply.y1)))
    cell.add_pin("VSS", "met1", canvas.box(cell, "met1", Rect(outline.x0, ground.y0, outline.x1, ground.y1)))
    cell.add_pin("VBP", "met1", gate_line)
    cell.add_pin("VBC", "met1", diode_bar)
    label_ports(canvas, cell)
    return cell.finish(outline)


# Design check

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

