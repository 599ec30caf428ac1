"""Source array placement."""

import math
import random
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from allcal import AllcalError, files

CELLS = tuple([f"u{k}" for k in range(15)] + ["spare", "ref"])
UNITS = CELLS[:15]
DUMMY = "dummy"
SCHEMES = ("common-centroid", "row")
KINDS = ("linear", "quadratic")

N_SUB_MAX = 64
AREA_MARGIN = 0.05
ASPECT_MAX = 1.5

# Gradient directions at 0, 45, 90 and 135 degrees, as exact unit vectors
HALF = math.sqrt(0.5)
DIRECTIONS = ((1.0, 0.0), (HALF, HALF), (0.0, 1.0), (-HALF, HALF))

ANNEAL_SEED = 1
ANNEAL_STEPS = 40000
ANNEAL_START = 0.3
ANNEAL_END = 1e-7

HEADER = "row,col,cell,sub"


@dataclass(frozen=True)
class Tile:
    row: int
    col: int
    cell: str
    sub: int


@dataclass(frozen=True)
class Placement:
    scheme: str
    n_sub: int
    rows: int
    cols: int
    pitch_x: float
    pitch_y: float
    tiles: tuple

    def tile(self, row, col):
        if not (0 <= row < self.rows and 0 <= col < self.cols):
            raise AllcalError(f"tile ({row}, {col}) lies outside the {self.rows} x {self.cols} grid")
        return self.tiles[row * self.cols + col]

    def tiles_of(self, cell):
        if cell not in CELLS and cell != DUMMY:
            raise AllcalError(f"'{cell}' is not a cell of the array")
        return [tile for tile in self.tiles if tile.cell == cell]

    def centre(self):
        return (self.cols * self.pitch_x / 2, self.rows * self.pitch_y / 2)

    def position(self, tile):
        return ((tile.col + 0.5) * self.pitch_x, (tile.row + 0.5) * self.pitch_y)

    def centroid(self, cell):
        tiles = self.tiles_of(cell)
        if not tiles:
            raise AllcalError(f"'{cell}' has no tiles in the array")
        points = [self.position(tile) for tile in tiles]
        return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


# Gradients

def half_span(rows, cols, pitch_x, pitch_y):
    """Half the longer side of the inner grid in um, the scale of every gradient."""
    return max(cols * pitch_x, rows * pitch_y) / 2


def gradients(dx, dy, h, kind):
    values = [(dx * cos + dy * sin) / h for cos, sin in DIRECTIONS]
    if kind == "quadratic":
        values = [value * value for value in values]
    return values


def worst_inl(errors):
    """Largest end-point |INL| over codes and directions, errors given per unit in code order."""
    worst = 0.0
    for direction in range(len(DIRECTIONS)):
        column = [error[direction] for error in errors]
        mean = sum(column) / len(column)
        total = 0.0
        for value in column:
            total += value - mean
            worst = max(worst, abs(total))
    return worst


def gradient_inl(placement, kind):
    if kind not in KINDS:
        raise AllcalError(f"gradient kind '{kind}' is not one of {', '.join(KINDS)}")
    cx, cy = placement.centre()
    h = half_span(placement.rows - 2, placement.cols - 2, placement.pitch_x, placement.pitch_y)
    errors = []
    for cell in UNITS:
        tiles = placement.tiles_of(cell)
        if not tiles:
            raise AllcalError(f"'{cell}' has no tiles in the array")
        sums = [0.0] * len(DIRECTIONS)
        for tile in tiles:
            x, y = placement.position(tile)
            sums = [a + b for a, b in zip(sums, gradients(x - cx, y - cy, h, kind))]
        errors.append([value / len(tiles) for value in sums])
    return worst_inl(errors)


# Grid choice

def outer_area(rows, cols, pitch_x, pitch_y):
    return (rows + 2) * (cols + 2) * pitch_x * pitch_y


def outer_aspect(rows, cols, pitch_x, pitch_y):
    width, height = (cols + 2) * pitch_x, (rows + 2) * pitch_y
    return max(width, height) / min(width, height)


def candidate_grids(n_sub, pitch_x, pitch_y):
    """Inner grids that hold every tile, within the area margin of the least and the aspect limit."""
    count = len(CELLS) * n_sub
    found = []
    least = math.inf
    for rows in range(1, count + 1):
        height = (rows + 2) * pitch_y
        first = max(-(-count // rows), math.ceil(height / (ASPECT_MAX * pitch_x) - 1e-9) - 2, 1)
        last = math.floor(ASPECT_MAX * height / pitch_x + 1e-9) - 2
        for cols in range(first, last + 1):
            area = outer_area(rows, cols, pitch_x, pitch_y)
            if area > least * (1 + AREA_MARGIN) + 1e-9:
                break
            least = min(least, area)
            found.append((rows, cols, area))
    if not found:
        raise AllcalError(f"no grid for {count} tiles keeps the aspect within {ASPECT_MAX}")
    return [(rows, cols) for rows, cols, area in found if area <= least * (1 + AREA_MARGIN) + 1e-9]


# Common-centroid assignment

def centre_pairs(rows, cols):
    """Point-symmetric position pairs of the inner grid, and the centre position when the count is odd."""
    pairs = []
    for index in range(rows * cols // 2):
        row, col = divmod(index, cols)
        pairs.append(((row, col), (rows - 1 - row, cols - 1 - col)))
    middle = divmod(rows * cols // 2, cols) if rows * cols % 2 else None
    return pairs, middle


def anneal(values, per_cell, cell_count):
    """Assign pairs to cells, per_cell each, so that the cell means agree in every direction.

    values holds one row of gradient values per pair. Return the slot order of the pairs, with
    cell k on slots k * per_cell onward and the fill pairs last.
    """
    rng = random.Random(ANNEAL_SEED)
    slots = list(range(len(values)))
    group = [slot // per_cell if slot < cell_count * per_cell else -1 for slot in slots]
    directions = len(DIRECTIONS)

    # Sums of each cell in each direction
    sums = [[0.0] * directions for _ in range(cell_count)]
    for slot in range(cell_count * per_cell):
        for d in range(directions):
            sums[group[slot]][d] += values[slots[slot]][d]
    total = [sum(cell[d] for cell in sums) for d in range(directions)]
    squares = [sum(cell[d] ** 2 for cell in sums) for d in range(directions)]

    def cost_of(total, squares):
        scale = cell_count * per_cell * per_cell
        return sum(squares[d] / scale - (total[d] / (cell_count * per_cell)) ** 2 for d in range(directions))

    cost = cost_of(total, squares)
    best, best_slots = cost, slots[:]
    if cost <= 0:
        return best_slots
    temperature = ANNEAL_START * cost
    cooling = (ANNEAL_END / ANNEAL_START) ** (1 / ANNEAL_STEPS)
    for _ in range(ANNEAL_STEPS):
        temperature *= cooling
        first, second = rng.randrange(len(slots)), rng.randrange(len(slots))
        a, b = group[first], group[second]
        if a == b:
            continue
        step = [values[slots[second]][d] - values[slots[first]][d] for d in range(directions)]
        new_total, new_squares = total[:], squares[:]
        for d in range(directions):
            if a >= 0:
                new_squares[d] += (sums[a][d] + step[d]) ** 2 - sums[a][d] ** 2
                new_total[d] += step[d]
            if b >= 0:
                new_squares[d] += (sums[b][d] - step[d]) ** 2 - sums[b][d] ** 2
                new_total[d] -= step[d]
        new_cost = cost_of(new_total, new_squares)
        if new_cost > cost and rng.random() >= math.exp((cost - new_cost) / temperature):
            continue

        # Take the swap
        for d in range(directions):
            if a >= 0:
                sums[a][d] += step[d]
            if b >= 0:
                sums[b][d] -= step[d]
        total, squares, cost = new_total, new_squares, new_cost
        slots[first], slots[second] = slots[second], slots[first]
        if cost < best:
            best, best_slots = cost, slots[:]
    return best_slots


def choose_ref_and_spare(errors):
    """Return the indices of the ref and the spare among the 17 groups."""
    count = len(errors)
    everything = np.array(errors)
    mean_all = everything.mean(axis=0)
    choice = None
    for first in range(count):
        for second in range(first + 1, count):
            units = np.delete(everything, [first, second], axis=0)

            # The deviations from the unit mean add to zero, so the sum is taken from the mean of all 17
            spread = np.abs(units - units.mean(axis=0)).max(axis=0)
            shift = np.abs((units - mean_all).sum(axis=0))
            score = float((spread + shift).max())
            if choice is None or score < choice[0]:
                choice = (score, first, second)
    _, first, second = choice
    distance = [float(np.abs(everything[index] - mean_all).max()) for index in (first, second)]
    return (first, second) if distance[0] <= distance[1] else (second, first)


def best_order(errors):
    """Order the units so that the largest |INL| over codes and directions is least; return (order, INL)."""
    count = len(errors)
    deviations = np.array(errors) - np.array(errors).mean(axis=0)
    states = np.arange(1 << count)

    # INL of every set of units turned on
    sums = np.zeros((1 << count, deviations.shape[1]))
    for unit in range(count):
        sums[(states >> unit) & 1 == 1] += deviations[unit]
    inl = np.abs(sums).max(axis=1)

    # Least worst INL along any path from no unit to every unit
    best = np.full(1 << count, np.inf)
    best[0] = 0.0
    popcount = np.array([bin(state).count("1") for state in states])
    for size in range(1, count + 1):
        layer = states[popcount == size]
        reach = np.full(len(layer), np.inf)
        for unit in range(count):
            has = (layer >> unit) & 1 == 1
            reach[has] = np.minimum(reach[has], best[layer[has] ^ (1 << unit)])
        best[layer] = np.maximum(inl[layer], reach)

    # Walk back from every unit on, taking off the unit whose removal keeps the least
    order = []
    state = (1 << count) - 1
    while state:
        options = [unit for unit in range(count) if state >> unit & 1]
        last = min(options, key=lambda unit: (best[state ^ (1 << unit)], unit))
        order.append(last)
        state ^= 1 << last
    order.reverse()
    return order, float(best[-1])


def pair_values(rows, cols, pairs, pitch_x, pitch_y):
    h = half_span(rows, cols, pitch_x, pitch_y)
    values = []
    for (row, col), _ in pairs:
        dx = (col - (cols - 1) / 2) * pitch_x
        dy = (row - (rows - 1) / 2) * pitch_y
        values.append(gradients(dx, dy, h, "quadratic"))
    return values


def centroid_assignment(rows, cols, n_sub, pitch_x, pitch_y):
    """Return the inner-grid cell names of one grid and its worst-direction quadratic INL."""
    pairs, middle = centre_pairs(rows, cols)
    values = pair_values(rows, cols, pairs, pitch_x, pitch_y)
    per_cell = n_sub // 2
    slots = anneal(values, per_cell, len(CELLS))

    # Quadratic error of each group of pairs
    groups = [slots[k * per_cell:(k + 1) * per_cell] for k in range(len(CELLS))]
    errors = [[sum(values[pair][d] for pair in group) / per_cell for d in range(len(DIRECTIONS))]
              for group in groups]

    ref, spare = choose_ref_and_spare(errors)
    rest = [index for index in range(len(CELLS)) if index not in (ref, spare)]
    order, inl = best_order([errors[index] for index in rest])
    names = {rest[position]: UNITS[rank] for rank, position in enumerate(order)}
    names[ref], names[spare] = "ref", "spare"

    grid = {}
    for index, group in enumerate(groups):
        for pair in group:
            for place in pairs[pair]:
                grid[place] = names[index]
    for pair in slots[len(CELLS) * per_cell:]:
        for place in pairs[pair]:
            grid[place] = DUMMY
    if middle is not None:
        grid[middle] = DUMMY
    return grid, inl


@lru_cache(maxsize=None)
def grid_study(n_sub, pitch_x, pitch_y):
    """Every candidate grid with its common-centroid assignment, the chosen one first.

    Each entry is (rows, cols, outer area in um2, worst-direction quadratic INL, inner cell names).
    """
    study = []
    for rows, cols in candidate_grids(n_sub, pitch_x, pitch_y):
        grid, inl = centroid_assignment(rows, cols, n_sub, pitch_x, pitch_y)
        study.append((rows, cols, outer_area(rows, cols, pitch_x, pitch_y), inl, grid))
    study.sort(key=lambda entry: (round(entry[3], 9), entry[2], entry[0]))
    return tuple(study)


# Tables

def row_grid(rows, cols, n_sub):
    places = [divmod(index, cols) for index in range(rows * cols)]
    fill = rows * cols - len(CELLS) * n_sub
    fills = set(places[:fill // 2] + places[len(places) - fill // 2:])
    if fill % 2:
        fills.add(places[len(places) // 2])
    free = [place for place in places if place not in fills]
    grid = {place: DUMMY for place in fills}
    for index, place in enumerate(free):
        grid[place] = CELLS[index // n_sub]
    return grid


def with_ring(scheme, n_sub, rows, cols, pitch_x, pitch_y, inner):
    """Surround the inner grid by the dummy ring and number the sub-devices row-major."""
    counts = {}
    tiles = []
    for row in range(rows + 2):
        for col in range(cols + 2):
            cell = inner.get((row - 1, col - 1), DUMMY)
            tiles.append(Tile(row, col, cell, counts.get(cell, 0)))
            counts[cell] = counts.get(cell, 0) + 1
    return Placement(scheme, n_sub, rows + 2, cols + 2, pitch_x, pitch_y, tuple(tiles))


def checked_pitch(pitch_x, pitch_y):
    for name, value in (("pitch_x", pitch_x), ("pitch_y", pitch_y)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise AllcalError(f"{name} must be a positive number of um, not {value!r}")
    return float(pitch_x), float(pitch_y)


def plan(n_sub, scheme, pitch_x, pitch_y):
    if isinstance(n_sub, bool) or not isinstance(n_sub, int) or n_sub < 2 or n_sub % 2 or n_sub > N_SUB_MAX:
        raise AllcalError(f"n_sub must be even, from 2 to {N_SUB_MAX}, not {n_sub}")
    if scheme not in SCHEMES:
        raise AllcalError(f"placement scheme '{scheme}' is not one of {', '.join(SCHEMES)}")
    pitch_x, pitch_y = checked_pitch(pitch_x, pitch_y)

    rows, cols, _, _, grid = grid_study(n_sub, pitch_x, pitch_y)[0]
    if scheme == "row":
        grid = row_grid(rows, cols, n_sub)
    return with_ring(scheme, n_sub, rows, cols, pitch_x, pitch_y, grid)


def to_csv(placement):
    lines = [f"# allcal placement, scheme {placement.scheme}, n_sub {placement.n_sub}, "
             f"grid {placement.rows} x {placement.cols}", HEADER]
    lines += [f"{tile.row},{tile.col},{tile.cell},{tile.sub}" for tile in placement.tiles]
    return "\n".join(lines) + "\n"


def read_csv(path, pitch_x, pitch_y):
    path = Path(path)
    pitch_x, pitch_y = checked_pitch(pitch_x, pitch_y)
    raw = files.read_input(path, "placement file")
    try:
        lines = raw.decode("utf-8").splitlines()
    except UnicodeDecodeError:
        raise AllcalError(f"{path}: not a text file") from None

    # Comment line and header
    found = re.match(r"#.*\bscheme ([\w-]+),.*\bn_sub (\d+)\b", lines[0]) if lines else None
    if not found:
        raise AllcalError(f"{path}: the first line must be a comment that names the scheme and n_sub")
    scheme, n_sub = found.group(1), int(found.group(2))
    if scheme not in SCHEMES:
        raise AllcalError(f"{path}: scheme '{scheme}' is not one of {', '.join(SCHEMES)}")
    if n_sub < 2 or n_sub % 2 or n_sub > N_SUB_MAX:
        raise AllcalError(f"{path}: n_sub {n_sub} must be even, from 2 to {N_SUB_MAX}")
    if len(lines) < 2 or lines[1].strip() != HEADER:
        raise AllcalError(f"{path}: line 2 must be the header {HEADER}")

    # Tiles, one a line
    tiles = {}
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 4:
            raise AllcalError(f"{path}: line {number} has {len(fields)} fields, not 4")
        try:
            row, col, sub = int(fields[0]), int(fields[1]), int(fields[3])
        except ValueError:
            raise AllcalError(f"{path}: line {number}: row, col and sub must be whole numbers") from None
        cell = fields[2]
        if cell not in CELLS and cell != DUMMY:
            raise AllcalError(f"{path}: line {number}: unknown cell '{cell}'")
        if row < 0 or col < 0:
            raise AllcalError(f"{path}: line {number}: negative grid position ({row}, {col})")
        if (row, col) in tiles:
            raise AllcalError(f"{path}: line {number}: position ({row}, {col}) is given twice")
        tiles[row, col] = Tile(row, col, cell, sub)
    if not tiles:
        raise AllcalError(f"{path}: no tiles")

    # Whole grid
    rows = max(row for row, _ in tiles) + 1
    cols = max(col for _, col in tiles) + 1
    for row in range(rows):
        for col in range(cols):
            if (row, col) not in tiles:
                raise AllcalError(f"{path}: position ({row}, {col}) of the {rows} x {cols} grid is missing")

    # Sub-devices of each cell
    ordered = tuple(tiles[row, col] for row in range(rows) for col in range(cols))
    for cell in CELLS:
        subs = [tile.sub for tile in ordered if tile.cell == cell]
        if len(subs) != n_sub:
            raise AllcalError(f"{path}: {cell} has {len(subs)} tiles, not {n_sub}")
        if sorted(subs) != list(range(n_sub)):
            raise AllcalError(f"{path}: the sub indices of {cell} are {sorted(subs)}, not 0 to {n_sub - 1} once each")

    # Dummy ring and dummy numbering
    for tile in ordered:
        edge = tile.row in (0, rows - 1) or tile.col in (0, cols - 1)
        if edge and tile.cell != DUMMY:
            raise AllcalError(f"{path}: the dummy ring is broken at ({tile.row}, {tile.col}) by {tile.cell}")
    subs = [tile.sub for tile in ordered if tile.cell == DUMMY]
    if subs != list(range(len(subs))):
        raise AllcalError(f"{path}: the dummy sub indices do not run 0, 1, 2 ... in row-major order")
    return Placement(scheme, n_sub, rows, cols, pitch_x, pitch_y, ordered)
