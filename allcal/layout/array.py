"""Source array of dac4."""

from dataclasses import dataclass

from allcal import AllcalError
from allcal.kit import RULES as R
from allcal.layout.cells import EDGE, source_tile
from allcal.layout.devices import guard_ring, via1, via2
from allcal.layout.geometry import Canvas, Rect, snap
from allcal.layout.placement import CELLS, DUMMY

# Tracks over the tile; a 0.28 um met2 track encloses via1 and via2 without pads of its own
TRACK = 0.28
VDD_TRACK = 0.60
TRACK_SPACE = R["m2_space"]
JOG = R["via_size"] + 2 * R["m1_via_enclosure_one"]

# Room between the tiles and the guard ring's tap, above the tap-to-diffusion and nsdm spacings
RING_GAP = 0.40
RING_WIDTH = R["licon_size"] + 2 * R["licon_tap_enclosure_one"]

# Collector lines on met3, wider than a via2 pad
COLLECTOR = 0.36
COLLECTOR_PITCH = 0.68

# Met3 VDD strap over each tile, and the feed bar and its two sides
STRAP_HEIGHT = 1.60
SPINE = 4.0
BAR = 4.0


@dataclass(frozen=True)
class Tracks:
    """x centres of a tile's met2 tracks and the height of its drain jog, from the tile origin."""
    vdd: float
    vbp: float
    drains: tuple
    jog_y: float


@dataclass
class Tiles:
    source: object
    dummy: object
    tracks: Tracks

    @property
    def pitch(self):
        return self.source.outline.width, self.source.outline.height


def track_positions(outline):
    """Place the VDD, VBP and drain tracks across a tile, or refuse a tile too narrow for them."""
    left = snap(outline.x0 + EDGE["met2"])
    vdd = snap(left + VDD_TRACK / 2)
    vbp = snap(left + VDD_TRACK + TRACK_SPACE + TRACK / 2)
    first = snap(vbp + TRACK + TRACK_SPACE)
    last = snap(outline.x1 - EDGE["met2"] - TRACK / 2)
    count = len(CELLS)
    pitch = int(round((last - first) / (count - 1) / 0.005, 6)) * 0.005
    if pitch < TRACK + TRACK_SPACE - 1e-9:
        raise AllcalError(f"a source tile {outline.width:g} um wide cannot carry {count} drain tracks at "
                          f"{TRACK + TRACK_SPACE:g} um pitch beside its VDD and VBP tracks; lengthen the source")
    return vdd, vbp, tuple(snap(first + k * pitch) for k in range(count))


def array_tile(canvas, name, w, l, like=None):
    """Draw a source tile with every reserved track over it, as a primitive that the array places.

    The met2 tracks and the met3 VDD strap run edge to edge, so they join from tile to tile.
    The drain leaves on a met1 jog that passes under every drain track, and the array drops
    one via where the jog meets the track of the tile's cell. A dummy carries the same metal
    without the gate via; it is drawn like the source tile given as like.
    """
    dummy = like is not None
    tile = source_tile(canvas, name, w, l, dummy=dummy, ports=False)
    outline = tile.outline
    vdd_x, vbp_x, drain_x = track_positions(outline)
    strap, column = (pin.rect for pin in tile.pins_of("VDD"))
    reference = like if dummy else tile
    gate, drain = reference.pin("VBP").rect, reference.pin("D").rect

    # Met2 tracks, edge to edge
    half = TRACK / 2
    canvas.box(tile, "met2", Rect(snap(vdd_x - VDD_TRACK / 2), outline.y0, snap(vdd_x + VDD_TRACK / 2), outline.y1))
    for x in (vbp_x,) + drain_x:
        canvas.box(tile, "met2", Rect(snap(x - half), outline.y0, snap(x + half), outline.y1))

    # Drain jog under every drain track
    jog_y = snap(drain.cy)
    jog = Rect(snap(drain_x[0] - JOG / 2), snap(jog_y - JOG / 2), max(drain.x1, snap(drain_x[-1] + JOG / 2)),
               snap(jog_y + JOG / 2))
    if jog.x0 - column.x1 < R["m1_space"]:
        raise AllcalError(f"{name}: the drain jog would touch the source column")
    canvas.box(tile, "met1", jog)

    # VDD track down to the strap and the source column
    via1(canvas, tile, vdd_x, snap(strap.cy), along="y")
    for part in (1, 2):
        via1(canvas, tile, snap(column.cx), snap(column.y0 + part * column.height / 3), along="y")

    # Met3 VDD strap, edge to edge, fed from the VDD track
    met3 = canvas.box(tile, "met3", Rect(outline.x0, snap(outline.y0 + EDGE["met3"]),
                                         outline.x1, snap(outline.y0 + EDGE["met3"] + STRAP_HEIGHT)))
    for y in (snap(met3.y1 - 0.25), snap(met3.y1 - 0.75)):
        via2(canvas, tile, vdd_x, y, on_wire=True)

    # Gate onto the VBP track
    if not dummy:
        via1(canvas, tile, vbp_x, snap(gate.cy), along="y")
    return tile, Tracks(vdd_x, vbp_x, drain_x, jog_y)


def draw_tiles(canvas, prefix, source):
    """Draw the source and dummy tiles of the array from the unit's source size."""
    tile, tracks = array_tile(canvas, f"{prefix}_tile", source.w_sub, source.l)
    dummy, _ = array_tile(canvas, f"{prefix}_tile_dummy", source.w_sub, source.l, like=tile)
    return Tiles(tile, dummy, tracks)


def pin_name(cell):
    return f"D_{cell}"


def draw_array(canvas, name, placement, tiles):
    """Draw the array from its placement table: tiles, drain collectors, gate line, guard ring and VDD mesh."""
    ports = ("VDD", "VBP") + tuple(pin_name(cell) for cell in CELLS)
    array = canvas.cell(name, ports=ports)
    pitch_x, pitch_y = tiles.pitch
    origin = tiles.source.outline
    tracks = tiles.tracks
    grid = Rect(0, 0, snap(placement.cols * pitch_x), snap(placement.rows * pitch_y))

    def column_x(col, x):
        return snap(col * pitch_x - origin.x0 + x)

    # Tiles by translation only, one drain via each
    for tile in placement.tiles:
        x, y = snap(tile.col * pitch_x - origin.x0), snap(tile.row * pitch_y - origin.y0)
        label = f"XR{tile.row}C{tile.col}"
        if tile.cell == DUMMY:
            canvas.place(array, tiles.dummy, x, y, nets={"VDD": "VDD"}, name=label)
            continue
        canvas.place(array, tiles.source, x, y, nets={"D": pin_name(tile.cell), "VBP": "VBP", "VDD": "VDD"}, name=label)
        via1(canvas, array, column_x(tile.col, tracks.drains[CELLS.index(tile.cell)]), snap(y + tracks.jog_y), along="y")

    # Guard ring around the whole well, its met1 loop on VDD
    ring_inner = grid.grown(RING_GAP)
    ring = guard_ring(canvas, f"{name}_ring", ring_inner)
    canvas.place(array, ring, 0, 0, nets={"ring": "VDD"}, name="XRING")
    ring_outer = ring_inner.grown(RING_WIDTH)

    # Row straps on met1 out to the ring's sides
    strap = tiles.source.pin("VDD").rect
    for row in range(placement.rows):
        y0, y1 = snap(row * pitch_y - origin.y0 + strap.y0), snap(row * pitch_y - origin.y0 + strap.y1)
        canvas.box(array, "met1", Rect(snap(ring_inner.x0 - 0.1), y0, snap(grid.x0 + 0.1), y1))
        canvas.box(array, "met1", Rect(snap(grid.x1 - 0.1), y0, snap(ring_inner.x1 + 0.1), y1))

    # VDD tracks into the ring's top and bottom sides
    bottom_y = snap(ring_inner.y0 - RING_WIDTH / 2)
    top_y = snap(ring_inner.y1 + RING_WIDTH / 2)
    for col in range(placement.cols):
        x = column_x(col, tracks.vdd)
        canvas.box(array, "met2", Rect(snap(x - VDD_TRACK / 2), snap(bottom_y - 0.16),
                                       snap(x + VDD_TRACK / 2), snap(top_y + 0.16)))
        for y in (bottom_y, top_y):
            via1(canvas, array, x, y, along="y")

    # Gate line above the ring, joining every column's VBP track
    vbp_y = snap(ring_outer.y1 + 0.5 + COLLECTOR / 2)
    vbp_x = [column_x(col, tracks.vbp) for col in range(placement.cols)]
    for x in vbp_x:
        canvas.box(array, "met2", Rect(snap(x - TRACK / 2), grid.y1 - 0.1, snap(x + TRACK / 2), snap(vbp_y + 0.185)))
        via2(canvas, array, x, vbp_y, on_wire=True)
    gate_line = canvas.box(array, "met3", Rect(snap(vbp_x[0] - 0.2), snap(vbp_y - COLLECTOR / 2),
                                               snap(vbp_x[-1] + 0.2), snap(vbp_y + COLLECTOR / 2)))

    # VDD feed: one met3 bar above the gate line, down both sides into every row's met3 strap
    bar_y0 = snap(gate_line.y1 + 0.6)
    left = Rect(snap(ring_outer.x0 - 0.5 - SPINE), EDGE["met3"], snap(ring_outer.x0 - 0.5), snap(bar_y0 + BAR))
    right = Rect(snap(ring_outer.x1 + 0.5), EDGE["met3"], snap(ring_outer.x1 + 0.5 + SPINE), snap(bar_y0 + BAR))
    bar = canvas.box(array, "met3", Rect(left.x0, bar_y0, right.x1, snap(bar_y0 + BAR)))
    for spine in (left, right):
        canvas.box(array, "met3", spine)
    for row in range(placement.rows):
        y0 = snap(row * pitch_y + EDGE["met3"])
        canvas.box(array, "met3", Rect(left.x1 - 0.1, y0, grid.x0 + 0.1, snap(y0 + STRAP_HEIGHT)))
        canvas.box(array, "met3", Rect(grid.x1 - 0.1, y0, right.x0 + 0.1, snap(y0 + STRAP_HEIGHT)))
    array.add_pin("VDD", "met3", Rect(snap(bar.cx - 1.0), bar.y0, snap(bar.cx + 1.0), bar.y1))

    # Gate line out through the feed bar on met2, from the middle column
    x = vbp_x[len(vbp_x) // 2]
    top = snap(bar.y1 + 0.6)
    canvas.box(array, "met2", Rect(snap(x - TRACK / 2), snap(vbp_y - 0.185), snap(x + TRACK / 2), top))
    array.add_pin("VBP", "met2", Rect(snap(x - TRACK / 2), snap(top - 0.5), snap(x + TRACK / 2), top))

    # Drain collectors below the ring, one met3 line per cell joining its track in every column
    first_y = snap(ring_outer.y0 - 0.5 - COLLECTOR / 2)
    bottom = snap(first_y - (len(CELLS) - 1) * COLLECTOR_PITCH - COLLECTOR / 2 - 0.6)
    exits = exit_columns(placement.cols)
    for index, cell in enumerate(CELLS):
        y = snap(first_y - index * COLLECTOR_PITCH)
        xs = [column_x(col, tracks.drains[index]) for col in range(placement.cols)]
        exit_col = exits[cell]
        for col, x in enumerate(xs):
            low = bottom if col == exit_col else snap(y - 0.185)
            canvas.box(array, "met2", Rect(snap(x - TRACK / 2), low, snap(x + TRACK / 2), grid.y0 + 0.1))
            via2(canvas, array, x, y, on_wire=True)
        canvas.box(array, "met3", Rect(snap(xs[0] - 0.2), snap(y - COLLECTOR / 2), snap(xs[-1] + 0.2),
                                       snap(y + COLLECTOR / 2)))
        x = xs[exit_col]
        array.add_pin(pin_name(cell), "met2", Rect(snap(x - TRACK / 2), bottom, snap(x + TRACK / 2), snap(bottom + 0.5)))

    outline = canvas.fit_outline(array, EDGE)
    for port in ports:
        for pin in array.pins_of(port):
            canvas.label(array, pin)
    return array.finish(outline)


def exit_columns(cols):
    """Choose the column in which each cell's drain leaves the array.

    Cells take the columns in turn, ref the last one, and two exits in one column stay at
    least two tracks apart, so that a router can drop a branch on each. Sorted by x, the
    exits put ref at the right end.
    """
    chosen = {"ref": cols - 1}
    for index, cell in enumerate(CELLS[:-1]):
        for step in range(cols):
            col = (index + step) % cols
            if all(abs(CELLS.index(other) - index) >= 2 for other, taken in chosen.items() if taken == col):
                chosen[cell] = col
                break
        else:
            raise AllcalError(f"no column is left for the drain exit of {cell}")
    return chosen


def draw(placement, unit_source, name):
    """Draw the tiles and the array of one placement; return the canvas and the array."""
    canvas = Canvas()
    tiles = draw_tiles(canvas, name, unit_source)
    if abs(tiles.pitch[0] - placement.pitch_x) > 1e-6 or abs(tiles.pitch[1] - placement.pitch_y) > 1e-6:
        raise AllcalError(f"the placement's pitch {placement.pitch_x:g} x {placement.pitch_y:g} um is not the tile's "
                          f"{tiles.pitch[0]:g} x {tiles.pitch[1]:g} um")
    return canvas, draw_array(canvas, name, placement, tiles)


def tile_pitch(unit_source):
    """Return the tile pitch of a source size, drawn on a scratch canvas."""
    canvas = Canvas()
    return draw_tiles(canvas, "scratch", unit_source).pitch
