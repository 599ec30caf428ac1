"""Datasheet of dac4."""

import csv
import dataclasses
import datetime
import json
import math
import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.image import imread
from matplotlib.patches import Rectangle

from allcal import AllcalError, files
from allcal.checks import readback, static, supply, tracking
from allcal.kit import LABELS, LAYERS
from allcal.views.ports import PORT_TABLE

TOP = "dac4"
REPORT_KEYS = ("version", "name", "top", "verdict", "release", "not_run", "figures", "checks")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

ROUT_POINT = re.compile(r"^\s*rout point:\s*(\S+)\s+V\s+(\S+)\s+MOhm\s*$")
IOUT_LINE = re.compile(r"^\s*iout_ua\s*=\s*(\S+)\s*$")

# Parts of the block named in the layout picture, with their colours
PARTS = (
    ("dac4_array", "source array", "#d62728"),
    ("dac4_sw", "switch row", "#1f77b4"),
    ("dac4_bias", "bias", "#2ca02c"),
    ("dac4_mim", "MIM capacitor", "#9467bd"),
)
SWITCH_TILES = 17

# Plain words for the check part of a pending key
CHECK_WORDS = {
    "spec": "specification row",
    "faults": "planted fault",
    "fault": "fault",
    "bench": "bench",
    "command": "command",
    "rule": "rule",
    "cell": "cell",
    "lvs": "LVS of",
    "drc": "DRC of",
    "pex": "extraction of",
    "lock": "locked file",
}

PICTURES = {
    "inl": "dac4_inl_dnl.png",
    "rout": "dac4_rout.png",
    "unit": "dac4_unit_current.png",
    "tracking": "dac4_fs_tracking.png",
    "layout": "dac4_layout.png",
}
SHEET = "dac4_datasheet.md"

# Relative tolerance when a report figure is matched to a line of values.csv
MATCH = 1e-9

# Relative tolerance when a figure worked out from a bench log is matched to values.csv. The post commands print
# ten significant digits, so a rounding of up to 5e-10 must pass
LOGGED = 1e-8

# Line styles of the corner plots
PROCESS_COLOURS = {"tt": "#1f77b4", "ss": "#d62728", "ff": "#2ca02c"}
DASHES = ("-", "--", ":")

# Limit lines are drawn only when they lie within this many times the largest figure
LIMIT_VIEW = 10


@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    line: int


@dataclasses.dataclass(frozen=True)
class SpecRow:
    name: str
    about: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    samples: int | None
    statistic: str | None
    stretch: bool


@dataclasses.dataclass
class Report:
    path: Path
    data: dict
    items: dict
    notes: list
    date: datetime.datetime


@dataclasses.dataclass
class Line:
    """One row of the specification table."""
    row: SpecRow
    figure: float | None = None
    where: str = ""
    margin: float | None = None
    limit: float | None = None
    status: str = ""


@dataclasses.dataclass
class Layout:
    path: Path
    box: tuple
    parts: dict
    edges: dict = dataclasses.field(default_factory=dict)


# Reading

def text_of(path, what):
    try:
        return files.read_input(path, what).decode()
    except UnicodeDecodeError:
        raise AllcalError(f"{path}: not text") from None


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise AllcalError(f"{path}: no such report; run allcal verify dac4 (or signoff run signoff/dac4.toml) first")
    try:
        data = json.loads(path.read_bytes())
    except (UnicodeDecodeError, json.JSONDecodeError):
        raise AllcalError(f"{path}: not JSON") from None
    except OSError as error:
        raise AllcalError(f"{path}: cannot be read ({error.strerror})") from None

    # Check the shape that signoff writes
    if not isinstance(data, dict):
        raise AllcalError(f"{path}: not a sign-off report (not a JSON object)")
    missing = [key for key in REPORT_KEYS if key not in data]
    if missing:
        raise AllcalError(f"{path}: not a sign-off report (no {', '.join(missing)})")
    if not isinstance(data["figures"], dict) or not isinstance(data["checks"], dict):
        raise AllcalError(f"{path}: not a sign-off report (figures and checks must be objects)")
    if "spec" not in data["checks"]:
        raise AllcalError(f"{path}: no spec check")
    spec = data["checks"]["spec"]
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise AllcalError(f"{path}: the spec check has no list of items")

    # Index the items by row
    items = {}
    for number, item in enumerate(spec["items"], start=1):
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
            raise AllcalError(f"{path}: spec item {number} lacks a name, status or text")
        if not isinstance(item.get("pending", ""), str):
            raise AllcalError(f"{path}: spec item {item['name']} has a pending reason that is not text")
        items[item["name"]] = item
    notes = spec.get("notes", [])
    if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
        raise AllcalError(f"{path}: the spec check's notes are not a list of lines")

    date = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return Report(path, data, items, notes, date)


def report_figure(report, name):
    """Return the report's spec.NAME figure, or None when it has none."""
    key = f"spec.{name}"
    if key not in report.data["figures"]:
        return None
    value = report.data["figures"][key]
    if not finite(value):
        raise AllcalError(f"{report.path}: {key} = {json.dumps(value)} is not a finite number")
    return float(value)


def read_values(path):
    path = Path(path)
    text = text_of(path, "values file")
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUE_COLUMNS:
        raise AllcalError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    values = []
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            raise AllcalError(f"{path}: line {number} has {len(fields)} fields, not {len(VALUE_COLUMNS)}")
        row, where, text_value, unit, _ = fields
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise AllcalError(f"{path}: line {number}: value {text_value!r} of row {row} is not a finite number")
        values.append(Value(row, where, value, unit, number))
    return values


def limit_of(row, key, path):
    if key not in row:
        return None
    if not finite(row[key]):
        raise AllcalError(f"{path}: row {row['name']}: {key} = {row[key]!r} is not a finite number")
    return float(row[key])


def read_limits(path):
    """Return the [[spec]] rows and the corner names of a specification."""
    path = Path(path)
    try:
        data = tomllib.loads(text_of(path, "specification"))
    except tomllib.TOMLDecodeError as error:
        raise AllcalError(f"{path}: not TOML ({error})") from None
    spec, corners = data.get("spec"), data.get("corner")
    if not isinstance(spec, list) or not spec:
        raise AllcalError(f"{path}: no [[spec]] rows")
    if not isinstance(corners, list) or not corners:
        raise AllcalError(f"{path}: no [[corner]] list")

    rows = []
    for row in spec:
        if not isinstance(row, dict) or not isinstance(row.get("name"), str) or not isinstance(row.get("figure"), str):
            raise AllcalError(f"{path}: a [[spec]] row lacks its name or figure")
        samples = row.get("samples")
        if samples is not None and (not isinstance(samples, int) or isinstance(samples, bool) or samples < 1):
            raise AllcalError(f"{path}: row {row['name']}: samples = {samples!r} is not a count")
        rows.append(SpecRow(name=row["name"], about=str(row.get("about", row["figure"])), figure=row["figure"],
                            unit=str(row.get("unit", "")), low=limit_of(row, "min", path),
                            high=limit_of(row, "max", path), samples=samples, statistic=row.get("statistic"),
                            stretch=bool(row.get("stretch", False))))
    names = []
    for corner in corners:
        if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
            raise AllcalError(f"{path}: a [[corner]] has no name")
        names.append(corner["name"])
    return rows, names


def read_pending(path):
    """Return the (key, reason) rows of a pending list in file order."""
    path = Path(path)
    rows = []
    for number, line in enumerate(text_of(path, "pending list").splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2:
            raise AllcalError(f"{path}: line {number}: {parts[0]} has no reason")
        rows.append((parts[0], parts[1]))
    return rows


def plain_key(key):
    """Say a pending key in words: dac4:spec:fs_tracking* is specification row fs_tracking."""
    parts = key.split(":")
    if len(parts) < 2:
        return key
    check = parts[1]
    if len(parts) == 2:
        return f"check {check}"
    words = CHECK_WORDS.get(check, f"check {check}")
    item = ":".join(parts[2:]).rstrip("*")
    if not item:
        return f"every {words}"
    return f"{words} {item}"


def read_rout_log(path):
    """Return the (Vout in V, Rout in MOhm) points of a rout bench log and its Iout in uA."""
    text = text_of(path, "log")
    points, iout = [], None
    for line in text.splitlines():
        if line.lstrip().startswith("rout point"):
            found = ROUT_POINT.match(line)
            if not found:
                raise AllcalError(f"{path}: unreadable line '{line.strip()}'")
            volts = static.number(found.group(1), "rout point voltage", path)
            mohm = static.number(found.group(2), "rout point", path)
            if mohm <= 0:
                raise AllcalError(f"{path}: Rout of {mohm:g} MOhm at {volts:g} V is not above zero")
            points.append((volts, mohm))
            continue
        found = IOUT_LINE.match(line)
        if found:
            if iout is not None:
                raise AllcalError(f"{path}: iout_ua is printed twice")
            iout = static.number(found.group(1), "iout_ua", path)
    if len(points) < 2:
        raise AllcalError(f"{path}: {len(points)} rout point lines, where the Rout plot needs two or more")
    if iout is None:
        raise AllcalError(f"{path}: no iout_ua")
    return points, iout


def read_static_log(path):
    currents, iref = static.read_log(text_of(path, "log"), str(path))
    try:
        result = static.figures(currents, iref)
    except AllcalError as error:
        raise AllcalError(f"{path}: {error}") from None
    result["iref_ua"] = iref
    return result


def read_tracking_log(path):
    """Return Iref, the full-scale error in % and the LSB in uA at each step of a tracking bench log."""
    # The reader holds every Iref to its step, so the figures cannot refuse them
    return [{"iref_ua": iref, **tracking.figures(iref, zero, full)}
            for iref, zero, full in tracking.read_log(text_of(path, "log"), str(path))]


def read_supply_log(path):
    points = supply.read_log(text_of(path, "log"), str(path))
    try:
        return supply.figures(points)
    except AllcalError as error:
        raise AllcalError(f"{path}: {error}") from None


def check_logged(values, name, corner, logged, log, values_path):
    """Stop unless the lines of a row at one corner hold the figures of its log, in the same order."""
    lines = [value for value in values if value.row == name and value.where == corner]
    if len(lines) != len(logged):
        raise AllcalError(f"{values_path}: {len(lines)} lines of row {name} at {corner}, "
                          f"where {log} gives {len(logged)}")
    for line, figure in zip(lines, logged):
        if not math.isclose(line.value, figure, rel_tol=LOGGED):
            raise AllcalError(f"{values_path}: line {line.line}: row {name} at {corner} holds {line.value:.10g}, "
                              f"where {log} gives {figure:.10g}")


def read_layout(path):
    """Return the outline, the boxes of the named parts and the edge of every port label of dac4, in um."""
    path = Path(path)
    layout = readback.read_gds(path, header=True)
    if not layout.has_cell(TOP):
        raise AllcalError(f"{path}: no cell {TOP}")
    top = layout.cell(TOP)

    # Gather the instance boxes of each part
    boxes = {cell: [] for cell, _, _ in PARTS}
    for instance in top.each_inst():
        name = instance.cell.name
        if name in boxes:
            boxes[name].extend([instance.dbbox()] * instance.cell_inst.size())
    for cell, _, _ in PARTS:
        if not boxes[cell]:
            raise AllcalError(f"{path}: no instance of {cell} in {TOP}")
    if len(boxes["dac4_sw"]) != SWITCH_TILES:
        raise AllcalError(f"{path}: {len(boxes['dac4_sw'])} instances of dac4_sw in {TOP}, "
                          f"where the switch row holds {SWITCH_TILES}")
    parts = {}
    for cell, found in boxes.items():
        union = found[0]
        for box in found[1:]:
            union = union + box
        parts[cell] = (union.left, union.bottom, union.right, union.top)
    outline = top.dbbox()
    result = Layout(path, (outline.left, outline.bottom, outline.right, outline.top), parts)

    # Put every label of the top cell on the outline edge nearest to the metal under it
    for name, (number, datatype) in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        drawn = layout.find_layer(*LAYERS[name])
        metal = kdb.Region() if drawn is None else kdb.Region(top.begin_shapes_rec(drawn))

        # Keep the drawn shapes apart, because a merged net such as VDD spans the block
        metal.merged_semantics = False
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            spot = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            under = metal.interacting(spot)
            pin = (spot if under.is_empty() else under).bbox().to_dtype(layout.dbu)
            sides = {"left": pin.left - outline.left, "right": outline.right - pin.right,
                     "bottom": pin.bottom - outline.bottom, "top": outline.top - pin.top}
            edge = min(sides, key=sides.get)
            found = result.edges.setdefault(text.string, [])
            if edge not in found:
                found.append(edge)
    for port in PORT_TABLE:
        if port.name not in result.edges:
            raise AllcalError(f"{path}: no label {port.name} in {TOP}")
    return result


# Specification table

def margin(value, low, high):
    """Return the distance of value inside its nearer limit (negative outside) and that limit."""
    sides = []
    if low is not None:
        sides.append((value - low, low))
    if high is not None:
        sides.append((high - value, high))
    if not sides:
        return None, None
    return min(sides, key=lambda side: side[0])


def stretch_note(report, name):
    """Return the state of a stretch row from the spec check's notes (not measured, met or missed) and the note's
    text after it, or None when no note names the row."""
    for note in report.notes:
        found = re.match(rf"stretch row {re.escape(name)}, (not measured|met|missed)(?::\s*(.*))?$", note)
        if found:
            return found.group(1), found.group(2) or ""
    return None


def spec_lines(rows, report, values, values_path):
    lines = []
    for row in rows:
        line = Line(row)
        lines.append(line)
        item = report.items.get(row.name)

        # Stretch rows gate nothing and stand in the notes alone, measured or not
        if item is None:
            state = stretch_note(report, row.name) if row.stretch else None
            if state is None:
                raise AllcalError(f"{report.path}: no spec row {row.name}")
            kind, text = state
            if kind == "not measured":
                line.status = f"not measured: {text}" if text else "not measured"
                continue
            line.status = f"{kind} (stretch row, gates nothing)"
        elif item["status"] == "pass":
            line.status = "met"
        elif item.get("pending"):
            line.status = f"open: {item['pending']}"
        elif item["status"] == "fail":
            line.status = f"failed: {item['text']}"
        else:
            line.status = f"{item['status']}: {item['text']}"

        line.figure = report_figure(report, row.name)
        if line.figure is None:
            # A met row, or a measured stretch row, must have its figure
            if item is None or item["status"] == "pass":
                raise AllcalError(f"{report.path}: row {row.name} is {line.status.split(' ')[0]} but there is no "
                                  f"figure spec.{row.name}")
            continue

        # Find the report's figure among the row's lines, and hold it to be the worst of them
        own = [value for value in values if value.row == row.name]
        matched = [value for value in own
                   if math.isclose(value.value, line.figure, rel_tol=MATCH)]
        if not matched:
            raise AllcalError(f"{values_path}: no line of row {row.name} holds the report's figure {line.figure:.10g}")
        line.margin, line.limit = margin(line.figure, row.low, row.high)
        if line.margin is not None:
            worst = min(own, key=lambda value: margin(value.value, row.low, row.high)[0])
            distance = margin(worst.value, row.low, row.high)[0]
            if distance < line.margin and not math.isclose(distance, line.margin, rel_tol=MATCH):
                raise AllcalError(f"{values_path}: the report's figure {line.figure:.10g} of row {row.name} is not "
                                  f"its worst line, which is {worst.value:.10g} at {worst.where} (line {worst.line})")
        line.where = " and ".join(dict.fromkeys(value.where for value in matched))
        if not row.unit and matched[0].unit:
            line.row = dataclasses.replace(row, unit=matched[0].unit)
    return lines


def worst_corner(line, corners, values_path):
    """Return the corner named first in the where of a row's worst line."""
    if line.figure is None:
        raise AllcalError(f"{values_path}: row {line.row.name} has no figure, so it has no worst corner")
    corner = line.where.split(",")[0].split(" and ")[0].strip()
    if corner not in corners:
        raise AllcalError(f"{values_path}: the worst line of row {line.row.name} names '{line.where}', "
                          f"which is no corner")
    return corner


def spec_row(rows, name, limits_path):
    row = next((row for row in rows if row.name == name), None)
    if row is None:
        raise AllcalError(f"{limits_path}: no [[spec]] row {name}")
    return row


def limits_in_view(row, figures):
    """Say whether the limits of a row fit a plot scaled to its figures."""
    limits = [abs(limit) for limit in (row.low, row.high) if limit is not None]
    if not limits:
        return False
    return max(limits) <= LIMIT_VIEW * max(abs(figure) for figure in figures)


def largest(results, key):
    """Return the index of the first result with the greatest value under key."""
    best = 0
    for index, result in enumerate(results):
        if result[key] > results[best][key]:
            best = index
    return best


# Words and numbers

def number(value, digits=6):
    if value is None:
        return ""
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def percent(value):
    if value is None:
        return ""
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_words(row):
    if row.low is not None and row.high is not None:
        return with_unit(f"{number(row.low)} to {number(row.high)}", row.unit)
    if row.low is not None:
        return with_unit(f"at least {number(row.low)}", row.unit)
    if row.high is not None:
        return with_unit(f"at most {number(row.high)}", row.unit)
    return "none"


def margin_words(line):
    if line.margin is None:
        return ""
    text = with_unit(number(line.margin), line.row.unit)
    if line.limit:
        text += f" ({percent(line.margin / abs(line.limit) * 100)} % of the limit)"
    return text


def monte_carlo_words(row):
    if not row.samples:
        return ""
    if row.statistic:
        return f"{row.statistic} of {row.samples} samples"
    return f"every one of {row.samples} samples"


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(text) for text in row) + " |" for row in rows]
    return "\n".join(lines)


def revision(folder="."):
    """Name the commit of the work tree, or say why there is none."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)

    try:
        inside = git("rev-parse", "--is-inside-work-tree")
    except OSError:
        return "no commit named, because git cannot be run here"
    if inside.returncode != 0 or inside.stdout.strip() != "true":
        return "made outside a git work tree, so no commit is named"
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "in a git work tree that has no commit yet"
    text = f"tree of commit {head.stdout.strip()}"
    if git("status", "--porcelain").stdout.strip():
        text += " with uncommitted changes"
    return text


# Pictures

def canvas(width, height):
    figure = Figure(figsize=(width, height), dpi=120, layout="constrained")
    FigureCanvasAgg(figure)
    return figure


def save(figure, path):
    figure.savefig(path, format="png", metadata={"Software": None})


def draw_inl(results, marked, corner, path):
    figure = canvas(7.5, 6)
    inl_axes, dnl_axes = figure.subplots(2, 1, sharex=True)
    codes = list(range(static.CODES))
    for index, result in enumerate(results):
        if index != marked:
            inl_axes.plot(codes, result["inl"], color="0.7", linewidth=0.7)
            dnl_axes.plot(codes[1:], result["dnl"], color="0.7", linewidth=0.7)
    label = f"sample {marked + 1}, largest |INL|" if len(results) > 1 else corner
    inl_axes.plot(codes, results[marked]["inl"], color="#d62728", marker="o", markersize=3, label=label)
    dnl_axes.plot(codes[1:], results[marked]["dnl"], color="#d62728", marker="o", markersize=3, label=label)
    for axes, name in ((inl_axes, "INL (LSB)"), (dnl_axes, "DNL (LSB)")):
        axes.axhline(0, color="black", linewidth=0.5)
        axes.set_ylabel(name)
        axes.grid(True, linewidth=0.3)
        axes.legend(loc="upper right", fontsize=8)
    dnl_axes.set_xlabel("code")
    dnl_axes.set_xticks(codes)
    samples = f"{len(results)} Monte Carlo samples" if len(results) > 1 else "nominal run"
    inl_axes.set_title(f"dac4 INL and DNL at {corner}, {samples}, end-point line")
    save(figure, path)


def draw_rout(routs, rows, path):
    figure = canvas(7.5, 5)
    axes = figure.subplots()
    for index, (corner, (points, _)) in enumerate(routs.items()):
        colour = PROCESS_COLOURS.get(corner.split("_")[0], None)
        axes.plot([volts for volts, _ in points], [mohm for _, mohm in points], DASHES[index % 3],
                  color=colour, marker=".", markersize=4, label=corner)
    for row in rows:
        axes.axhline(row.low, color="black", linewidth=0.8, linestyle="-.")
        axes.annotate(f"{row.name}: at least {number(row.low)} MOhm", (0.01, row.low),
                      xycoords=("axes fraction", "data"), textcoords="offset points", xytext=(0, 3), fontsize=8)
    axes.set_yscale("log")
    axes.set_xlabel("IOUTP (V)")
    axes.set_ylabel("Rout (MOhm)")
    axes.set_title("dac4 unit output resistance, u0 on IOUTP")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, ncols=3)
    save(figure, path)


def draw_unit(statics, path):
    figure = canvas(7.5, 4)
    axes = figure.subplots()
    corners = list(statics)
    axes.plot(corners, [statics[corner]["lsb_ua"] for corner in corners], "o", color="#1f77b4", label="LSB")
    axes.plot(corners, [statics[corner]["iref_ua"] for corner in corners], "_", color="black", markersize=14,
              label="Iref")
    axes.set_ylabel("current (uA)")
    axes.set_title("dac4 unit current (LSB of the static bench) at each corner")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    axes.ticklabel_format(axis="y", useOffset=False)
    save(figure, path)


def draw_tracking(trackings, row, path):
    figure = canvas(7.5, 5)
    axes = figure.subplots()
    for index, (corner, steps) in enumerate(trackings.items()):
        colour = PROCESS_COLOURS.get(corner.split("_")[0], None)
        axes.plot([step["iref_ua"] for step in steps], [step["fs_err_pct"] for step in steps], DASHES[index % 3],
                  color=colour, marker="o", markersize=4, label=corner)
    axes.axhline(0, color="black", linewidth=0.5)

    # Draw the limits, or name them when they would flatten the curves
    errors = [step["fs_err_pct"] for steps in trackings.values() for step in steps]
    if limits_in_view(row, errors):
        for limit in (row.low, row.high):
            if limit is not None:
                axes.axhline(limit, color="black", linewidth=0.8, linestyle="-.")
                axes.annotate(f"{row.name}: {number(limit)} %", (0.01, limit), xycoords=("axes fraction", "data"),
                              textcoords="offset points", xytext=(0, 3), fontsize=8)
    else:
        axes.text(0.01, 0.02, f"{row.name} limit {limit_words(row)}, off this scale", transform=axes.transAxes,
                  fontsize=8)
    axes.set_xticks([step["iref_ua"] for step in next(iter(trackings.values()))])
    axes.set_xlabel("Iref (uA)")
    axes.set_ylabel("full-scale error (%)")
    axes.ticklabel_format(axis="y", style="plain", useOffset=False)
    axes.set_title("dac4 full-scale error against 15 x Iref, at each Iref of the tracking bench")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, ncols=3)
    save(figure, path)


def draw_layout(layout, path, work):
    # Render the block with KLayout, with a margin around the outline
    left, bottom, right, top = layout.box
    pad = 0.03 * max(right - left, top - bottom)
    left, bottom, right, top = left - pad, bottom - pad, right + pad, top + pad
    width = 900
    height = round(width * (top - bottom) / (right - left))
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(str(layout.path), True)
    view.max_hier()
    raw = Path(work) / "layout_raw.png"
    view.save_image_with_options(str(raw), width, height, 0, 2, 0, kdb.DBox(left, bottom, right, top), False)

    # Name the parts over the picture
    figure = canvas(6, 6 * height / width + 0.6)
    axes = figure.subplots()
    axes.imshow(imread(str(raw)), extent=(left, right, bottom, top))
    for cell_name, part, colour in PARTS:
        x0, y0, x1, y1 = layout.parts[cell_name]
        axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, edgecolor=colour, linewidth=2))
        axes.text((x0 + x1) / 2, (y0 + y1) / 2, part, color=colour, fontsize=11, fontweight="bold", ha="center",
                  va="center", bbox={"facecolor": "white", "edgecolor": colour, "alpha": 0.85})
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("dac4 layout")
    save(figure, path)


# Datasheet

def make(report_path, limits_path, pending_path, layout_path, out, echo=print):
    out = Path(out)
    if out.exists() and not out.is_dir():
        raise AllcalError(f"{out}: not a folder")

    # Read every input before anything is drawn
    echo(f"datasheet dac4: reading {report_path}")
    report = read_report(report_path)
    folder = report.path.parent / "spec"
    values_path = folder / "values.csv"
    echo(f"datasheet dac4: reading {values_path}")
    values = read_values(values_path)
    echo(f"datasheet dac4: reading {limits_path}")
    rows, corners = read_limits(limits_path)
    echo(f"datasheet dac4: reading {pending_path}")
    pending = read_pending(pending_path)
    lines = spec_lines(rows, report, values, values_path)

    # Static bench at the nine corners, and the samples at the inl row's worst corner
    echo(f"datasheet dac4: reading the static logs of {len(corners)} corners in {folder / 'static'}")
    statics = {corner: read_static_log(folder / "static" / corner / "run.log") for corner in corners}
    inl = next((line for line in lines if line.row.name == "inl"), None)
    if inl is None:
        raise AllcalError(f"{limits_path}: no [[spec]] row inl")
    corner = worst_corner(inl, corners, values_path)
    if inl.row.samples:
        echo(f"datasheet dac4: reading the static logs of {inl.row.samples} samples at {corner}")
        samples = [read_static_log(folder / "static" / f"{corner}_sample_{index}" / "run.log")
                   for index in range(1, inl.row.samples + 1)]
    else:
        samples = [statics[corner]]
    marked = largest(samples, "inl_max_lsb")

    echo(f"datasheet dac4: reading the rout logs of {len(corners)} corners in {folder / 'rout'}")
    routs = {corner: read_rout_log(folder / "rout" / corner / "run.log") for corner in corners}

    # Tracking and supply benches, each log held to its row's lines in values.csv
    tracking_row = spec_row(rows, "fs_tracking", limits_path)
    supply_row = spec_row(rows, "supply_constant", limits_path)
    echo(f"datasheet dac4: reading the fstrack logs of {len(corners)} corners in {folder / 'fstrack'}")
    trackings = {}
    for corner_name in corners:
        log = folder / "fstrack" / corner_name / "run.log"
        trackings[corner_name] = read_tracking_log(log)
        check_logged(values, tracking_row.name, corner_name,
                     [step["fs_err_pct"] for step in trackings[corner_name]], log, values_path)
    echo(f"datasheet dac4: reading the supply logs of {len(corners)} corners in {folder / 'supply'}")
    supplies = {}
    for corner_name in corners:
        log = folder / "supply" / corner_name / "run.log"
        supplies[corner_name] = read_supply_log(log)
        check_logged(values, supply_row.name, corner_name, [supplies[corner_name]["idd_spread_lsb"]], log,
                     values_path)
    echo(f"datasheet dac4: reading {layout_path}")
    layout = read_layout(layout_path)

    run = f"*Run: sign-off report of {report.date:%Y-%m-%d %H:%M:%S} UTC, {revision()}.*"
    rout_rows = [row for row in rows if row.figure.startswith("rout.") and row.low is not None]

    # Draw into a scratch folder, then move every file into place
    with tempfile.TemporaryDirectory(prefix="allcal-datasheet-") as work:
        work = Path(work)
        echo(f"datasheet dac4: drawing INL and DNL at {corner}")
        draw_inl(samples, marked, corner, work / PICTURES["inl"])
        echo("datasheet dac4: drawing Rout against output voltage")
        draw_rout(routs, rout_rows, work / PICTURES["rout"])
        echo("datasheet dac4: drawing the unit current at each corner")
        draw_unit(statics, work / PICTURES["unit"])
        echo("datasheet dac4: drawing the full-scale error against Iref")
        draw_tracking(trackings, tracking_row, work / PICTURES["tracking"])
        echo("datasheet dac4: drawing the layout")
        draw_layout(layout, work / PICTURES["layout"], work)

        # Install the page and its pictures as one set
        benches = {"tracking": (trackings, tracking_row), "supply": (supplies, supply_row)}
        writers = {SHEET: sheet(report, lines, pending, statics, samples, marked, corner, routs, benches, layout, run)}
        for name in PICTURES.values():
            writers[name] = lambda path, name=name: shutil.copyfile(work / name, path)
        files.write_set(out, writers)
        for name in writers:
            echo(f"datasheet dac4: wrote {out / name}")
    return out / SHEET


def sheet(report, lines, pending, statics, samples, marked, corner, routs, benches, layout, run):
    data = report.data
    parts = []
    add = parts.append

    add("# dac4 datasheet\n")
    add("dac4 is a 4-bit unary PMOS current-steering DAC core on SKY130 with 15 unit cells and a spare, "
        "run from 1.8 V with 5 uA drawn out of IREF. "
        f"Its figures come from signoff {data['version']}, whose verdict on {data['name']} was {data['verdict']}.\n")
    add(run + "\n")

    add("## Ports\n")
    add("The symbol side is where the port sits on the xschem symbol. The layout edge is the edge of the layout "
        "outline nearest to the metal under the port's label.\n")
    add(table(["Port", "Direction", "Symbol side", "Layer", "Layout edge", "Function"],
              [[port.name, port.direction, port.symbol_side, port.layer, ", ".join(layout.edges[port.name]),
                port.function]
               for port in PORT_TABLE]))
    add("\n" + run + "\n")

    add("## Specification\n")
    add("Every row must hold at each corner on the extracted block. The figure is the worst value over the corners, "
        "and the margin is its distance inside the nearer limit.\n")
    add(table(["Row", "Description", "Limit", "Figure", "Where", "Margin", "Monte Carlo", "Status"],
              [[line.row.name, line.row.about, limit_words(line.row),
                with_unit(number(line.figure), line.row.unit) if line.figure is not None else "not measured",
                line.where, margin_words(line), monte_carlo_words(line.row), line.status] for line in lines]))
    add("\n" + run + "\n")

    add("## Static characteristics\n")
    result = samples[marked]
    inl_code = result["inl_code"]
    if len(samples) > 1:
        add(f"INL and DNL of the {len(samples)} Monte Carlo samples at {corner}, the worst corner of the inl row, "
            f"against the end-point line. Sample {marked + 1} has the largest |INL|, "
            f"{number(result['inl_max_lsb'], 4)} LSB at code {inl_code}, and is drawn in red.\n")
    else:
        add(f"INL and DNL at {corner}, the worst corner of the inl row, against the end-point line. "
            f"The largest |INL| is {number(result['inl_max_lsb'], 4)} LSB at code {inl_code}.\n")
    add(f"![INL and DNL against code at {corner}]({PICTURES['inl']})\n")
    add(run + "\n")

    add("The unit current is the LSB of the static bench, (I(15) - I(0)) / 15, at each corner.\n")
    add(f"![Unit current at each corner]({PICTURES['unit']})\n")
    add(table(["Corner", "LSB (uA)", "Iref (uA)", "Full-scale error (%)", "Largest \\|INL\\| (LSB)",
               "Largest \\|DNL\\| (LSB)"],
              [[name, number(value["lsb_ua"]), number(value["iref_ua"]), number(value["fs_err_pct"], 4),
                number(value["inl_max_lsb"], 4), number(value["dnl_max_lsb"], 4)] for name, value in statics.items()]))
    add("\n" + run + "\n")

    add(tracking_section(*benches["tracking"], run))
    add(supply_section(*benches["supply"], run))

    add("## Output resistance\n")
    add("Rout of unit u0 on IOUTP, from a 1 Hz small-signal run at each output voltage, with every other cell "
        "on IOUTN at 0.7 V.\n")
    add(f"![Rout against output voltage at each corner]({PICTURES['rout']})\n")
    least = {name: min(points, key=lambda point: point[1]) for name, (points, _) in routs.items()}
    add(table(["Corner", "Iout (uA)", "Least Rout (MOhm)", "At IOUTP (V)"],
              [[name, number(iout), number(least[name][1]), number(least[name][0], 3)]
               for name, (_, iout) in routs.items()]))
    add("\n" + run + "\n")

    add("## Layout\n")
    x0, y0, x1, y1 = layout.box
    add(f"The block is {x1 - x0:.2f} x {y1 - y0:.2f} um.\n")
    add(f"![dac4 layout with its parts named]({PICTURES['layout']})\n")
    add(table(["Part", "Cell", "Size (um)", "Lower left (um)"],
              [[part, cell_name, f"{layout.parts[cell_name][2] - layout.parts[cell_name][0]:.2f} x "
                                 f"{layout.parts[cell_name][3] - layout.parts[cell_name][1]:.2f}",
                f"{layout.parts[cell_name][0]:.2f}, {layout.parts[cell_name][1]:.2f}"]
               for cell_name, part, _ in PARTS]))
    add("\n" + run + "\n")

    add("## Open items\n")
    if pending:
        add("Every row of the pending list, each open until it is met and removed.\n")
        add(table(["Item", "Reason"], [[plain_key(key), reason] for key, reason in pending]))
    else:
        add("The pending list is empty.\n")
    add("\n" + run + "\n")
    return "\n".join(parts)


def tracking_section(trackings, row, run):
    parts = ["## Full-scale tracking\n"]
    add = parts.append
    currents = [step["iref_ua"] for step in next(iter(trackings.values()))]
    steps = [(corner, step) for corner, found in trackings.items() for step in found]
    worst_name, worst = max(steps, key=lambda pair: abs(pair[1]["fs_err_pct"]))

    if limits_in_view(row, [step["fs_err_pct"] for _, step in steps]):
        scale = "and the limits are drawn as dash-dot lines"
    else:
        scale = "so the plot is scaled to the figures and the limits lie far off it"
    add(f"The tracking bench sets Iref to {', '.join(number(current) for current in currents[:-1])} and "
        f"{number(currents[-1])} uA in turn and measures I(IOUTP) at codes 0 and 15, with both outputs at 0.7 V. "
        "The full-scale error is (I(15) - 15 Iref) / (15 Iref) and the LSB is (I(15) - I(0)) / 15, "
        f"as in the static bench. The {row.name} row allows {limit_words(row)} at every Iref. "
        f"The largest |error| is {number(worst['fs_err_pct'], 4)} % at {worst_name} with Iref "
        f"{number(worst['iref_ua'])} uA, {scale}.\n")
    add(f"![Full-scale error against Iref at each corner]({PICTURES['tracking']})\n")
    header = (["Corner"] + [f"Error at {number(current)} uA (%)" for current in currents]
              + [f"LSB at {number(current)} uA (uA)" for current in currents])
    add(table(header, [[name] + [number(step["fs_err_pct"], 4) for step in found]
                       + [number(step["lsb_ua"]) for step in found] for name, found in trackings.items()]))
    add("\n" + run + "\n")
    return "\n".join(parts)


def supply_section(supplies, row, run):
    parts = ["## Supply current\n"]
    add = parts.append
    worst_name = max(supplies, key=lambda name: supplies[name]["idd_spread_lsb"])
    worst = supplies[worst_name]

    def at(point):
        side, code = point
        return f"code {code}, {side}"

    settings = ", then again ".join(f"with {words} ({side})" for side, words in supply.SIDES.items())
    add(f"The supply bench steps dac4 through codes 0 to {static.CODES - 1} {settings}, and measures the VDD current "
        f"at each of the {len(supply.SIDES) * static.CODES} points. "
        "Every cell steers its current to one output or the other, so the VDD current should not "
        "change with the code or the output setting. The spread is the greatest less the least VDD current, "
        "also given in LSB, where the LSB is the mean step of I(IOUTP) over both settings. "
        f"The {row.name} row allows {limit_words(row)}. The largest spread is "
        f"{number(worst['idd_spread_lsb'], 4)} LSB ({number(worst['idd_spread_ua'], 4)} uA) at {worst_name}.\n")
    add(table(["Corner", "Least VDD current (uA)", "Least at", "Greatest VDD current (uA)", "Greatest at",
               "Spread (uA)", "Spread (LSB)"],
              [[name, number(found["idd_min_ua"], 9), at(found["least"]), number(found["idd_max_ua"], 9),
                at(found["greatest"]), number(found["idd_spread_ua"], 4), number(found["idd_spread_lsb"], 4)]
               for name, found in supplies.items()]))
    add("\n" + run + "\n")
    return "\n".join(parts)
