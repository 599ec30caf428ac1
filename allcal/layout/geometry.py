"""Drawing on klayout.db cells in um."""

import math
from dataclasses import dataclass, field, replace

import klayout.db as kdb

from allcal import AllcalError
from allcal.kit import DBU, GRID, LABELS, LAYERS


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


@dataclass(frozen=True)
class Pin:
    """A piece of metal that belongs to a net, with the outline edges that it touches."""
    net: str
    layer: str
    rect: Rect
    side: tuple = ()


@dataclass(frozen=True)
class Device:
    """One device as the netlist states it: W per finger, and its nets in the order of its terminals.

    A transistor has d, g, s and b; a capacitor has its top plate first.
    """
    name: str
    model: str
    w: float
    l: float
    fingers: int
    nets: tuple

    def net(self, terminal):
        return dict(self.nets)[terminal]


@dataclass(frozen=True)
class Instance:
    """A subcircuit placed in a cell, with the parent net on each of its ports."""
    name: str
    cell: str
    nets: tuple


@dataclass
class Drawn:
    """A cell with its outline, pins and device records, in um.

    A cell with ports is a subcircuit of its own. A cell without ports is a primitive,
    whose devices are copied into the cell that places it.
    """
    cell: kdb.Cell
    outline: Rect
    pins: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    ports: tuple = ()
    children: dict = field(default_factory=dict)

    # Hold the layout, which destroys its cells when it is collected
    layout: kdb.Layout = field(default=None, repr=False, compare=False)

    @property
    def name(self):
        return self.cell.name

    def pins_of(self, net):
        found = [pin for pin in self.pins if pin.net == net]
        if not found:
            raise AllcalError(f"cell {self.name} has no pin on net {net}")
        return found

    def pin(self, net):
        return self.pins_of(net)[0]

    def add_pin(self, net, layer, rect):
        pin = Pin(net, layer, rect)
        self.pins.append(pin)
        return pin

    def finish(self, outline=None):
        """Set the outline and mark the edges that each pin touches."""
        if outline is not None:
            self.outline = outline
        self.pins = [replace(pin, side=sides(pin.rect, self.outline)) for pin in self.pins]
        return self

    def flat_devices(self):
        """Every device of the cell and its subcircuits, with W, L and fingers."""
        found = list(self.devices)
        for instance in self.instances:
            found += self.children[instance.cell].flat_devices()
        return found


def sides(rect, outline):
    """Name the outline edges that a rectangle reaches."""
    touched = []
    for name, inner, edge in (("left", rect.x0, outline.x0), ("right", rect.x1, outline.x1),
                              ("bottom", rect.y0, outline.y0), ("top", rect.y1, outline.y1)):
        if abs(inner - edge) < 1e-6 or (name in ("left", "bottom") and inner < edge) or \
                (name in ("right", "top") and inner > edge):
            touched.append(name)
    return tuple(touched)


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

    def cell(self, name, ports=()):
        """Start an empty cell; give ports for a cell that is a subcircuit."""
        if self.layout.has_cell(name):
            raise AllcalError(f"cell {name} is drawn twice")
        return Drawn(self.layout.create_cell(name), Rect(0, 0, 0, 0), ports=tuple(ports), layout=self.layout)

    def box(self, drawn, layer, rect):
        if rect.x1 <= rect.x0 or rect.y1 <= rect.y0:
            raise AllcalError(f"empty {layer} shape in {drawn.name}: {rect}")
        box = kdb.Box(dbu(rect.x0), dbu(rect.y0), dbu(rect.x1), dbu(rect.y1))
        drawn.cell.shapes(self.index[layer]).insert(box)
        return rect

    def label(self, drawn, pin):
        """Label a pin with its net name on its own metal, at the centre of its rectangle."""
        position = kdb.Trans(dbu(snap(pin.rect.cx)), dbu(snap(pin.rect.cy)))
        drawn.cell.shapes(self.text[pin.layer]).insert(kdb.Text(pin.net, position))

    def place(self, parent, child, x, y, nets=None, name=None):
        """Place child with its origin at (x, y), by translation only, and record what it adds.

        nets maps the child's nets to the parent's. A subcircuit becomes an instance of the
        parent and needs every port mapped; a primitive's devices are copied into the parent
        and need every device net mapped. The child's pins come back moved and renamed.
        """
        nets = dict(nets or {})
        parent.cell.insert(kdb.CellInstArray(child.cell.cell_index(), kdb.Trans(dbu(x), dbu(y))))
        label = name or f"X{len(parent.instances) + len(parent.devices)}"
        if child.ports:
            missing = [port for port in child.ports if port not in nets]
            if missing:
                raise AllcalError(f"{parent.name}: instance {label} of {child.name} leaves {', '.join(missing)} open")
            parent.instances.append(Instance(label, child.name, tuple((port, nets[port]) for port in child.ports)))
            parent.children[child.name] = child
            parent.children.update(child.children)
        else:
            for device in child.devices:
                unmapped = [net for _, net in device.nets if net not in nets]
                if unmapped:
                    raise AllcalError(f"{parent.name}: {child.name} net {unmapped[0]} is not connected")
                device_name = label if len(child.devices) == 1 else f"{label}{device.name}"
                parent.devices.append(replace(device, name=device_name,
                                              nets=tuple((terminal, nets[net]) for terminal, net in device.nets)))
        pins = [Pin(nets.get(pin.net, pin.net), pin.layer, pin.rect.moved(x, y)) for pin in child.pins]
        return Drawn(child.cell, child.outline.moved(x, y), pins, layout=self.layout)

    def extent(self, drawn, layer):
        """Return the bounding box of one layer in a cell and its subcells, or None."""
        box = drawn.cell.dbbox_per_layer(self.index[layer])
        if box.empty():
            return None
        return Rect(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))

    def fit_outline(self, drawn, margins):
        """Return the outline that keeps every listed layer at least its margin inside."""
        outline = None
        for layer, margin in margins.items():
            box = self.extent(drawn, layer)
            if box is None:
                continue
            grown = box.grown(margin)
            outline = grown if outline is None else outline.union(grown)
        if outline is None:
            raise AllcalError(f"cell {drawn.name} is empty")
        down = lambda value: round(math.floor(round(value / GRID, 6)) * GRID, 3)
        up = lambda value: round(math.ceil(round(value / GRID, 6)) * GRID, 3)
        return Rect(down(outline.x0), down(outline.y0), up(outline.x1), up(outline.y1))

    def write(self, drawn, path):
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(drawn.cell.cell_index())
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
