"""Drawing on klayout.db cells in um."""

from dataclasses import dataclass, field

import klayout.db as kdb

from allcal import AllcalError
from allcal.kit import DBU, GRID, LABELS, LAYERS, RULES


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass
class Pin:
    layer: str
    rect: Rect


@dataclass
class Drawn:
    """A cell with its named pins and outline, in um."""
    cell: kdb.Cell
    outline: Rect
    pins: dict = field(default_factory=dict)

    def pin(self, name):
        try:
            return self.pins[name]
        except KeyError:
            raise AllcalError(f"cell {self.cell.name} has no pin {name}") from None


def dbu(value_um):
    """Convert um to database units on the 5 nm grid."""
    units = round(value_um / DBU)
    step = round(GRID / DBU)
    if abs(units * DBU - value_um) > 1e-6:
        raise AllcalError(f"{value_um:.6f} um is not a whole number of nm")
    if units % step:
        raise AllcalError(f"{value_um:.3f} um is off the {GRID * 1000:.0f} nm grid")
    return units


def snap(value_um):
    """Round a coordinate to the 5 nm grid."""
    return round(round(value_um / GRID) * GRID, 3)


class Canvas:
    """A layout with helpers that draw in um."""

    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.text = {name: self.layout.layer(*pair) for name, pair in LABELS.items()}

    def cell(self, name):
        if self.layout.has_cell(name):
            raise AllcalError(f"cell {name} is drawn twice")
        return self.layout.create_cell(name)

    def box(self, cell, layer, rect):
        if rect.x1 <= rect.x0 or rect.y1 <= rect.y0:
            raise AllcalError(f"empty {layer} shape in {cell.name}: {rect}")
        cell.shapes(self.index[layer]).insert(kdb.Box(dbu(rect.x0), dbu(rect.y0), dbu(rect.x1), dbu(rect.y1)))
        return rect

    def label(self, cell, layer, name, x, y):
        cell.shapes(self.text[layer]).insert(kdb.Text(name, kdb.Trans(dbu(snap(x)), dbu(snap(y)))))

    def place(self, parent, child, x, y, mirror_x=False):
        """Place child with its origin at (x, y); mirror_x flips it about the x axis."""
        trans = kdb.Trans(kdb.Trans.M0 if mirror_x else kdb.Trans.R0, dbu(x), dbu(y))
        parent.insert(kdb.CellInstArray(child.cell.cell_index(), trans))

        def move(rect):
            if mirror_x:
                return Rect(rect.x0 + x, -rect.y1 + y, rect.x1 + x, -rect.y0 + y)
            return rect.moved(x, y)

        pins = {name: [Pin(p.layer, move(p.rect)) for p in group] for name, group in child.pins.items()}
        return Drawn(child.cell, move(child.outline), pins)

    def write(self, cell, path):
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(cell.cell_index())
        self.layout.write(str(path), options)


def cuts(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop, centred in the span."""
    span = stop - start
    if span < size - 1e-9:
        return []
    count = int((span - size) / (size + space) + 1e-9) + 1
    used = count * size + (count - 1) * space
    first = snap(start + (span - used) / 2 + size / 2)
    return [snap(first + k * (size + space)) for k in range(count)]


def with_area(rect, area, vertical=True):
    """Lengthen a rectangle about its centre until it has at least the given area."""
    if rect.width * rect.height >= area - 1e-12:
        return rect
    if vertical:
        need = area / rect.width
        extra = snap((need - rect.height) / 2 + GRID)
        return Rect(rect.x0, rect.y0 - extra, rect.x1, rect.y1 + extra)
    need = area / rect.height
    extra = snap((need - rect.width) / 2 + GRID)
    return Rect(rect.x0 - extra, rect.y0, rect.x1 + extra, rect.y1)


def rule(name):
    return RULES[name]
