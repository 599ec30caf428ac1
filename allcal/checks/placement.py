"""Placement check from the array layouts."""

import math
from dataclasses import dataclass
from pathlib import Path

from allcal import AllcalError
from allcal.checks import readback, static
from allcal.layout.placement import CELLS, UNITS

# Gradients are stated over 100 um, in twelve directions 15 degrees apart
LENGTH = 100.0
ANGLES = tuple(range(0, 180, 15))
KINDS = ("linear", "quadratic")

CENTROID_LIMIT = 0.1
RATIO_LIMIT = 0.5

# Positions come from a 1 nm grid; a centroid within 1 pm of its limit counts as on it
SLACK = 1e-6
GRID = 1e-3

ARRAY_CELLS = {"common-centroid": "dac4_array", "row order": "dac4_array_row"}


@dataclass(frozen=True)
class ArrayLayout:
    """Source sub-devices of one array layout: gate centres in um by cell, the tile pitch and the array centre."""
    label: str
    devices: dict
    pitch: tuple
    centre: tuple

    def box(self):
        """Return the box (x0, y0, x1, y1) of the source gate centres."""
        points = [point for cell in self.devices.values() for point in cell]
        xs, ys = [x for x, _ in points], [y for _, y in points]
        return min(xs), min(ys), max(xs), max(ys)


@dataclass(frozen=True)
class Gradient:
    """A threshold gradient along one direction: shift = size * u / LENGTH, or its square for the quadratic kind.

    u is the distance in um along the direction from the point.
    """
    kind: str
    angle: float
    point: tuple
    size: float
    where: str

    def shift(self, x, y):
        """Return the threshold shift in V at (x, y) in um."""
        radians = math.radians(self.angle)
        along = ((x - self.point[0]) * math.cos(radians) + (y - self.point[1]) * math.sin(radians)) / LENGTH
        return self.size * (along if self.kind == "linear" else along * along)

    def describe(self):
        return f"{self.angle:g} deg {self.where}".strip()


def grid_step(values, axis, label):
    """Return the step of the positions along one axis, refusing positions off a regular grid."""
    places = sorted({round(value / GRID) for value in values})
    if len(places) < 2:
        raise AllcalError(f"{label}: every device sits in one {axis}, so there is no tile pitch")
    steps = [second - first for first, second in zip(places, places[1:])]
    step = min(steps)
    for found in steps:
        if abs(found / step - round(found / step)) > 1e-6:
            raise AllcalError(f"{label}: the device {axis}s do not lie on one grid ({found * GRID:g} um "
                              f"is no multiple of {step * GRID:g} um)")
    return step * GRID


def from_devices(found, label, cells=CELLS):
    """Give every source pfet to its cell by its drain bus; leave out the dummies, whose terminals are all on VDD."""
    devices = {cell: [] for cell in cells}
    buses = {f"D_{cell}": cell for cell in cells}
    everything = []
    for device in found:
        everything.append((device.x, device.y))
        if (device.drain, device.gate, device.source) == ("VDD", "VDD", "VDD"):
            continue
        if device.drain not in buses:
            raise AllcalError(f"{label}: the pfet at ({device.x:.3f}, {device.y:.3f}) um has its drain on "
                              f"{device.drain or 'no net'}, which is no known drain bus")
        devices[buses[device.drain]].append((device.x, device.y))

    # Every cell with the same number of sub-devices
    if not any(devices.values()):
        raise AllcalError(f"{label}: no source device on any drain bus")
    empty = [cell for cell, points in devices.items() if not points]
    if empty:
        raise AllcalError(f"{label}: no source device for {', '.join(empty)}")
    counts = {cell: len(points) for cell, points in devices.items()}
    if len(set(counts.values())) > 1:
        listed = ", ".join(f"{cell} {count}" for cell, count in counts.items())
        raise AllcalError(f"{label}: the cells have unequal numbers of sub-devices ({listed})")

    # Pitch and centre from every device, dummies too
    xs, ys = [x for x, _ in everything], [y for _, y in everything]
    pitch = (grid_step(xs, "column", label), grid_step(ys, "row", label))
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    return ArrayLayout(label, {cell: tuple(points) for cell, points in devices.items()}, pitch, centre)


def read_layout(gds, cell, cells=CELLS):
    """Read the source sub-devices of the array cell in a GDS file."""
    path = Path(gds)
    if path.is_file():
        with path.open("rb") as stream:
            if stream.read(4) != readback.GDS_HEADER:
                raise AllcalError(f"{path}: not a GDS file")
    found, _ = readback.extract(path, cell, measured=())
    return from_devices(found, f"{path} ({cell})", cells)


def load_gm_id(path, corner):
    """Return gm/Id in 1/V of the sized source at one corner from the unit file."""
    from allcal.sizing import size

    unit = size.load_unit(path)
    table = unit["data"].get("gm_id_per_v")
    if not isinstance(table, dict):
        raise AllcalError(f"{unit['path']}: no gm_id_per_v table")
    if corner not in table:
        raise AllcalError(f"{unit['path']}: gm_id_per_v holds no {corner} (it holds {', '.join(table) or 'nothing'})")
    value = table[corner]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise AllcalError(f"{unit['path']}: gm_id_per_v.{corner} is {value!r}, not a positive number")
    return float(value)


def centroids(layout):
    """Return each cell's centroid as (dx, dy) in um from the array centre."""
    offsets = {}
    for cell, points in layout.devices.items():
        x = sum(x for x, _ in points) / len(points)
        y = sum(y for _, y in points) / len(points)
        offsets[cell] = (x - layout.centre[0], y - layout.centre[1])
    return offsets


def gradients(layout, kind, size):
    """Return the set of gradients of one kind: linear about the centre, quadratic about nine points.

    The quadratic points are the array centre and the corners and edge middles of the box of
    source gate centres.
    """
    if kind == "linear":
        return [Gradient(kind, angle, layout.centre, size, "") for angle in ANGLES]
    x0, y0, x1, y1 = layout.box()
    points = [(layout.centre, "about the centre")]
    for x in (x0, (x0 + x1) / 2, x1):
        for y in (y0, (y0 + y1) / 2, y1):
            if (x, y) != ((x0 + x1) / 2, (y0 + y1) / 2):
                points.append(((x, y), f"about ({x - layout.centre[0]:+.1f}, {y - layout.centre[1]:+.1f}) um"))
    return [Gradient(kind, angle, point, size, where) for point, where in points for angle in ANGLES]


def unit_currents(layout, gradient, gm_id, order=UNITS):
    """Return the current of each cell of order in units, each sub-device off by -(gm/Id) times its shift."""
    currents = []
    for cell in order:
        points = layout.devices[cell]
        currents.append(sum(1 - gm_id * gradient.shift(x, y) for x, y in points) / len(points))
    return currents


def gradient_inl(layout, gradient, gm_id, order=UNITS):
    """Return the largest |INL| in LSB of the codes that turn on the cells of order one at a time."""
    codes = [0.0]
    for current in unit_currents(layout, gradient, gm_id, order):
        codes.append(codes[-1] + current)
    inl, _ = static.endpoint_inl(codes)
    return max(abs(value) for value in inl)


def worst(layout, kind, size, gm_id, order=UNITS):
    """Return the largest INL over the gradients of one kind and the gradient that gives it."""
    found = None
    for gradient in gradients(layout, kind, size):
        value = gradient_inl(layout, gradient, gm_id, order)
        if found is None or value > found[0]:
            found = (value, gradient)
    return found


def judge(layout, offsets, inl_centroid, inl_row):
    """Return the reasons for which the common-centroid layout fails; none when it passes.

    inl_centroid and inl_row map each gradient kind to its worst INL.
    """
    reasons = []
    pitch_x, pitch_y = layout.pitch
    for cell, (dx, dy) in offsets.items():
        if not (abs(dx) <= CENTROID_LIMIT * pitch_x + SLACK and abs(dy) <= CENTROID_LIMIT * pitch_y + SLACK):
            reasons.append(f"{cell} centroid ({dx:+.3f}, {dy:+.3f}) um from the array centre is more than a tenth "
                           f"of the {pitch_x:g} x {pitch_y:g} um pitch")
    for kind in KINDS:
        if kind not in inl_centroid or kind not in inl_row:
            reasons.append(f"no {kind} INL to compare")
        elif not (math.isfinite(inl_row[kind]) and inl_row[kind] > 0 and math.isfinite(inl_centroid[kind])):
            reasons.append(f"{kind} INL is {inl_centroid[kind]:.3g} LSB against {inl_row[kind]:.3g} LSB in row order, "
                           f"so the ratio cannot be judged")
        elif inl_centroid[kind] > RATIO_LIMIT * inl_row[kind]:
            reasons.append(f"{kind} INL {inl_centroid[kind]:.3g} LSB is {inl_centroid[kind] / inl_row[kind]:.3f} "
                           f"of row order's {inl_row[kind]:.3g} LSB, above {RATIO_LIMIT:g}")
    return reasons


def pitches(offset, pitch):
    return offset[0] / pitch[0], offset[1] / pitch[1]


def farthest(layout, offsets):
    """Return the cell whose centroid lies farthest from the centre along either axis, in tile pitches, and that distance."""
    spread = {cell: max(abs(value) for value in pitches(offset, layout.pitch)) for cell, offset in offsets.items()}
    cell = max(spread, key=spread.get)
    return cell, spread[cell]


def check(centroid_gds, row_gds, unit, corner="tt_m40", linear_mv=1.0, quadratic_mv=1.0, echo=print):
    """Score both layouts, print the tables and the verdict line; return True when the check passes."""
    for name, value in (("--linear", linear_mv), ("--quadratic", quadratic_mv)):
        if isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise AllcalError(f"{name} {value:g} mV must be a positive number")
    gm_id = load_gm_id(unit, corner)
    layouts = {}
    for scheme, gds in (("common-centroid", centroid_gds), ("row order", row_gds)):
        cell = ARRAY_CELLS[scheme]
        if not Path(gds).is_file():
            option = "--layout" if scheme == "common-centroid" else "--row-layout"
            raise AllcalError(f"{gds}: no such layout; build dac4 in both schemes first (make array) or give {option}")
        echo(f"check placement: reading {cell} from {gds}")
        layouts[scheme] = read_layout(gds, cell)
        layout = layouts[scheme]
        count = len(layout.devices[CELLS[0]])
        echo(f"check placement:   {count} sub-devices in each of {len(CELLS)} cells, pitch {layout.pitch[0]:g} x "
             f"{layout.pitch[1]:g} um, centre ({layout.centre[0]:.3f}, {layout.centre[1]:.3f}) um")
    centroid = layouts["common-centroid"]

    # Centroid table
    offsets = {scheme: centroids(layout) for scheme, layout in layouts.items()}
    echo("check placement: centroid of each cell from the array centre, in um and in tile pitches")
    echo(f"  {'cell':<6} {'devices':>7}   {'common-centroid':<36} {'row order':<36}")
    for cell in CELLS:
        parts = []
        for scheme, layout in layouts.items():
            dx, dy = offsets[scheme][cell]
            px, py = pitches((dx, dy), layout.pitch)
            # Round before printing, so that an offset a rounding error below zero shows as +0.000
            parts.append(f"{round(dx, 3) + 0.0:+8.3f} {round(dy, 3) + 0.0:+8.3f}  "
                         f"({round(px, 3) + 0.0:+6.3f} {round(py, 3) + 0.0:+6.3f})")
        echo(f"  {cell:<6} {len(centroid.devices[cell]):>7}   {parts[0]:<36} {parts[1]:<36}")

    # Gradient table
    sizes = {"linear": linear_mv * 1e-3, "quadratic": quadratic_mv * 1e-3}
    stated = {"linear": f"{linear_mv:g} mV per {LENGTH:g} um", "quadratic": f"{quadratic_mv:g} mV at {LENGTH:g} um"}
    echo(f"check placement: worst end-point INL over u0 to u14 in switching order, gm/Id {gm_id:g} /V at {corner}")
    inl = {"common-centroid": {}, "row order": {}}
    for kind in KINDS:
        echo(f"  {kind} gradient, {stated[kind]}, {len(gradients(centroid, kind, 1.0))} directions and points")
        for scheme, layout in layouts.items():
            value, gradient = worst(layout, kind, sizes[kind], gm_id)
            inl[scheme][kind] = value
            echo(f"    {scheme:<16} {value:.4e} LSB at {gradient.describe()}")
        if inl["row order"][kind] > 0:
            echo(f"    ratio            {inl['common-centroid'][kind] / inl['row order'][kind]:.4f} "
                 f"(limit {RATIO_LIMIT:g})")

    # Verdict
    reasons = judge(centroid, offsets["common-centroid"], inl["common-centroid"], inl["row order"])
    worst_cell, spread = farthest(centroid, offsets["common-centroid"])
    echo(f"check placement: farthest common-centroid centroid {worst_cell}, {spread:.4f} of a pitch "
         f"(limit {CENTROID_LIMIT:g})")
    if reasons:
        echo(f"check placement: FAIL: {'; '.join(reasons)}")
        return False
    echo("check placement: PASS")
    return True
