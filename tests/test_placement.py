"""Placement table tests."""

import math
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from allcal import AllcalError
from allcal.layout import placement
from allcal.layout.placement import CELLS, DUMMY, Placement, Tile

ROOT = Path(__file__).parent.parent

# Tile pitch of the dac4 source tile in um
PITCH_X, PITCH_Y = 9.61, 7.37


def table(n_sub, scheme):
    return placement.plan(n_sub, scheme, PITCH_X, PITCH_Y)


def inner(layout):
    return [tile for tile in layout.tiles if 0 < tile.row < layout.rows - 1 and 0 < tile.col < layout.cols - 1]


# Common-centroid table

@pytest.mark.parametrize("n_sub", [2, 4, 8])
def test_common_centroid_table(n_sub):
    print(f"\ncheck: common-centroid table at N={n_sub}, centroids, sub-devices, dummy ring and fill pairs")
    layout = table(n_sub, "common-centroid")
    rows, cols = layout.rows - 2, layout.cols - 2
    print(f"      inner grid {rows} x {cols}, whole grid {layout.rows} x {layout.cols}")
    assert [(tile.row, tile.col) for tile in layout.tiles] == [(row, col) for row in range(layout.rows)
                                                                for col in range(layout.cols)]

    # Every cell on the array centre, with its own N sub-devices
    cx, cy = layout.centre()
    for cell in CELLS:
        x, y = layout.centroid(cell)
        assert abs(x - cx) <= PITCH_X / 10 and abs(y - cy) <= PITCH_Y / 10, f"{cell} centroid ({x}, {y})"
        assert sorted(tile.sub for tile in layout.tiles_of(cell)) == list(range(n_sub))
    worst = max(math.hypot(layout.centroid(cell)[0] - cx, layout.centroid(cell)[1] - cy) for cell in CELLS)
    print(f"      largest centroid offset {worst:.2e} um")

    # Dummy ring on all four sides
    for tile in layout.tiles:
        if tile.row in (0, layout.rows - 1) or tile.col in (0, layout.cols - 1):
            assert tile.cell == DUMMY, f"ring position ({tile.row}, {tile.col}) holds {tile.cell}"

    # Fill dummies in point-symmetric pairs
    fills = [tile for tile in inner(layout) if tile.cell == DUMMY]
    print(f"      {len(fills)} fill dummies")
    assert len(fills) == rows * cols - len(CELLS) * n_sub
    for tile in fills:
        assert layout.tile(layout.rows - 1 - tile.row, layout.cols - 1 - tile.col).cell == DUMMY


def test_odd_grid_puts_a_fill_at_the_centre():
    print("\ncheck: an odd inner grid (5 x 7 at N=2) holds a fill dummy at its centre")
    grid, inl = placement.centroid_assignment(5, 7, 2, PITCH_X, PITCH_Y)
    print(f"      centre holds {grid[2, 3]}, quadratic INL {inl:.4f}")
    assert grid[2, 3] == DUMMY
    assert sorted(cell for cell in grid.values() if cell != DUMMY) == sorted(CELLS * 2)


# Row table

@pytest.mark.parametrize("n_sub", [2, 4, 8])
def test_row_table_in_cell_order(n_sub):
    print(f"\ncheck: row table at N={n_sub} runs u0 to ref along the rows, on the common-centroid grid")
    layout = table(n_sub, "row")
    centroid = table(n_sub, "common-centroid")
    assert (layout.rows, layout.cols) == (centroid.rows, centroid.cols)
    keys = [(layout.centroid(cell)[1], layout.centroid(cell)[0]) for cell in CELLS]
    print(f"      u0 at ({keys[0][1]:.2f}, {keys[0][0]:.2f}) um, ref at ({keys[-1][1]:.2f}, {keys[-1][0]:.2f}) um")
    assert all(first < second for first, second in zip(keys, keys[1:]))
    for tile in inner(layout):
        if tile.cell == DUMMY:
            assert layout.tile(layout.rows - 1 - tile.row, layout.cols - 1 - tile.col).cell == DUMMY


# CSV

@pytest.mark.parametrize("scheme", placement.SCHEMES)
def test_csv_round_trip(tmp_path, scheme):
    print(f"\ncheck: {scheme} table written and read back unchanged")
    layout = table(4, scheme)
    text = placement.to_csv(layout)
    lines = text.splitlines()
    print(f"      {lines[0]}")
    assert lines[0].startswith("#") and f"scheme {scheme}" in lines[0] and "n_sub 4" in lines[0]
    assert lines[1] == "row,col,cell,sub" and text.endswith("\n")
    assert len(lines) == 2 + layout.rows * layout.cols
    path = tmp_path / "placement.csv"
    path.write_text(text)
    assert placement.read_csv(path, PITCH_X, PITCH_Y) == layout


def test_repeat_runs_give_the_same_csv():
    print("\ncheck: two runs of plan in fresh processes give byte-identical tables")
    script = ("from allcal.layout import placement; import sys; "
              "sys.stdout.write(placement.to_csv(placement.plan(4, 'common-centroid', 9.61, 7.37)))")
    outputs = []
    for seed in ("1", "2"):
        env = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONHASHSEED=seed)
        run = subprocess.run([sys.executable, "-c", script], capture_output=True, env=env, cwd=ROOT)
        assert run.returncode == 0, run.stderr.decode()
        outputs.append(run.stdout)
        print(f"      run with PYTHONHASHSEED={seed}: {len(run.stdout)} bytes")
    assert outputs[0] == outputs[1]
    assert outputs[0].decode() == placement.to_csv(table(4, "common-centroid"))


def edit_line(match, replace):
    """Change the first tile line whose fields satisfy match."""
    def change(lines):
        for index, line in enumerate(lines[2:], start=2):
            if match(line.split(",")):
                lines[index] = replace(line)
                return lines
        raise AssertionError("no line to change")
    return change


def first_of(cell):
    return lambda fields: fields[2] == cell


def set_field(position, value):
    def replace(line):
        fields = line.split(",")
        fields[position] = value
        return ",".join(fields)
    return replace


def drop_line(match):
    def change(lines):
        index = next(index for index, line in enumerate(lines[2:], start=2) if match(line.split(",")))
        return lines[:index] + lines[index + 1:]
    return change


def swap_ring_with_unit(lines):
    """Give u3's first tile the place of the ring tile (0, 1) and the dummy the place of u3."""
    ring = next(index for index, line in enumerate(lines) if line.startswith("0,1,"))
    unit = next(index for index, line in enumerate(lines[2:], start=2) if line.split(",")[2] == "u3")
    ring_fields, unit_fields = lines[ring].split(","), lines[unit].split(",")
    lines[ring] = ",".join(ring_fields[:2] + unit_fields[2:])
    lines[unit] = ",".join(unit_fields[:2] + ring_fields[2:])
    return lines


def strip_ring(lines):
    """Keep only the inner grid, renumbered from 0 and with the dummies renumbered."""
    kept, dummies = lines[:2], 0
    rows = max(int(line.split(",")[0]) for line in lines[2:]) + 1
    cols = max(int(line.split(",")[1]) for line in lines[2:]) + 1
    for line in lines[2:]:
        row, col, cell, sub = line.split(",")
        if 0 < int(row) < rows - 1 and 0 < int(col) < cols - 1:
            if cell == DUMMY:
                sub, dummies = str(dummies), dummies + 1
            kept.append(f"{int(row) - 1},{int(col) - 1},{cell},{sub}")
    return kept


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "first line must be a comment"),
    (lambda lines: [lines[0]] + lines[2:], "header"),
    (lambda lines: [lines[0], "row,col,cell"] + lines[2:], "header"),
    (lambda lines: [lines[0].replace("common-centroid", "spiral")] + lines[1:], "scheme 'spiral'"),
    (edit_line(first_of("u2"), lambda line: line + ",1"), "has 5 fields, not 4"),
    (edit_line(first_of("u2"), lambda line: line.rsplit(",", 1)[0]), "has 3 fields, not 4"),
    (edit_line(first_of("u2"), set_field(0, "2.5")), "must be whole numbers"),
    (edit_line(first_of("u2"), set_field(3, "a")), "must be whole numbers"),
    (edit_line(first_of("u2"), set_field(2, "u15")), "unknown cell 'u15'"),
    (drop_line(first_of("u5")), "is missing"),
    (lambda lines: lines + [lines[2]], "is given twice"),
    (edit_line(first_of("u7"), set_field(2, "u8")), "u7 has 3 tiles, not 4"),
    (edit_line(first_of("u7"), set_field(3, "1")), "sub indices of u7"),
    (edit_line(first_of("ref"), set_field(3, "4")), "sub indices of ref"),
    (lambda lines: [lines[0].replace("n_sub 4", "n_sub 6")] + lines[1:], "u0 has 4 tiles, not 6"),
    (swap_ring_with_unit, "dummy ring is broken at (0, 1) by u3"),
    (strip_ring, "dummy ring is broken"),
])
def test_bad_table_refused(tmp_path, change, message):
    print(f"\ncheck: a bad placement table fails with '{message}'")
    lines = placement.to_csv(table(4, "common-centroid")).splitlines()
    path = tmp_path / "bad.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(AllcalError) as error:
        placement.read_csv(path, PITCH_X, PITCH_Y)
    print(f"      {error.value}")
    assert message in str(error.value) and str(path) in str(error.value)
    assert "\n" not in str(error.value)


def test_missing_table_refused(tmp_path):
    print("\ncheck: a missing placement table fails with its name")
    path = tmp_path / "none.csv"
    with pytest.raises(AllcalError) as error:
        placement.read_csv(path, PITCH_X, PITCH_Y)
    print(f"      {error.value}")
    assert str(path) in str(error.value) and "not found" in str(error.value)


# Gradient INL

def units_in_rows(pitch_x, pitch_y):
    """A 3 x 5 inner grid with one tile a unit, u0 to u14 row-major from the bottom left, in a dummy ring."""
    tiles, dummies = [], 0
    for row in range(5):
        for col in range(7):
            if 0 < row < 4 and 0 < col < 6:
                tiles.append(Tile(row, col, f"u{(row - 1) * 5 + col - 1}", 0))
            else:
                tiles.append(Tile(row, col, DUMMY, dummies))
                dummies += 1
    return Placement("row", 1, 5, 7, pitch_x, pitch_y, tuple(tiles))


@pytest.mark.parametrize("pitch, linear, quadratic", [
    # Pitch 2 x 1 um: h = 5 um, x in -4 to 4 um and y in -1 to 1 um from the centre. The worst linear
    # INL is at 45 degrees after 7 units, (x + y) adding up to -11 um, so 11 / (5 sqrt 2). The worst
    # quadratic INL is at 45 degrees after 2 units, (25 + 9) / 50 - 2 * 26 / 3 / 50 = 1/3, against 0.32
    # at 0 degrees and 0.30 at 135 degrees.
    ((2.0, 1.0), 11 / (5 * math.sqrt(2)), 1 / 3),
    # Pitch 1 x 2 um: h = 3 um, x in -2 to 2 um and y in -2 to 2 um. The worst linear INL is at 90
    # degrees after 5 units, 5 * -2 / 3 = -10/3, against 13 / (3 sqrt 2) at 45 degrees. The worst
    # quadratic INL is at 45 degrees after 3 units, (16 + 9 + 4) / 18 - 3 * 14 / 3 / 18 = 47/54, against
    # 20/27 at 90 degrees.
    ((1.0, 2.0), 10 / 3, 47 / 54),
])
def test_gradient_inl_against_hand_calculation(pitch, linear, quadratic):
    print(f"\ncheck: gradient INL of 15 single-tile units in rows at pitch {pitch[0]:g} x {pitch[1]:g} um")
    layout = units_in_rows(*pitch)
    found = {kind: placement.gradient_inl(layout, kind) for kind in placement.KINDS}
    print(f"      linear {found['linear']:.6f} against {linear:.6f}, quadratic {found['quadratic']:.6f} "
          f"against {quadratic:.6f}")
    assert found["linear"] == pytest.approx(linear, rel=1e-9)
    assert found["quadratic"] == pytest.approx(quadratic, rel=1e-9)


def test_unknown_gradient_kind_refused():
    print("\ncheck: a gradient kind other than linear or quadratic is refused")
    with pytest.raises(AllcalError, match="'cubic'"):
        placement.gradient_inl(units_in_rows(1.0, 1.0), "cubic")


@pytest.mark.parametrize("n_sub", [2, 4, 6, 8])
def test_common_centroid_halves_the_row_inl(n_sub):
    print(f"\ncheck: common-centroid INL at most half of the row INL at N={n_sub}, linear and quadratic")
    centroid, row = table(n_sub, "common-centroid"), table(n_sub, "row")
    for kind in placement.KINDS:
        ours, theirs = placement.gradient_inl(centroid, kind), placement.gradient_inl(row, kind)
        print(f"      {kind}: common-centroid {ours:.4g}, row {theirs:.4g}")
        assert ours <= theirs / 2


def test_n4_figures():
    print("\ncheck: N=4 at 9.61 x 7.37 um, candidate grids, the chosen grid and its figures")
    placement.grid_study.cache_clear()
    start = time.monotonic()
    centroid = table(4, "common-centroid")
    seconds = time.monotonic() - start
    row = table(4, "row")
    for rows, cols, area, inl, _ in placement.grid_study(4, PITCH_X, PITCH_Y):
        aspect = placement.outer_aspect(rows, cols, PITCH_X, PITCH_Y)
        print(f"      candidate {rows} x {cols}: outer area {area:.0f} um2, aspect {aspect:.3f}, "
              f"quadratic INL {inl:.4f}")
    fills = (centroid.rows - 2) * (centroid.cols - 2) - len(CELLS) * 4
    print(f"      chosen {centroid.rows - 2} x {centroid.cols - 2} inside the ring, {fills} fill dummies, "
          f"plan took {seconds:.1f} s")
    for name, layout in (("common-centroid", centroid), ("row", row)):
        print(f"      {name}: quadratic INL {placement.gradient_inl(layout, 'quadratic'):.4f}, "
              f"linear INL {placement.gradient_inl(layout, 'linear'):.3g}")
    assert placement.grid_study(4, PITCH_X, PITCH_Y)[0][:2] == (centroid.rows - 2, centroid.cols - 2)


# Bad requests

@pytest.mark.parametrize("n_sub, scheme, pitch, message", [
    (3, "row", (PITCH_X, PITCH_Y), "not 3"),
    (0, "row", (PITCH_X, PITCH_Y), "not 0"),
    (-2, "row", (PITCH_X, PITCH_Y), "not -2"),
    (66, "row", (PITCH_X, PITCH_Y), "not 66"),
    (4, "spiral", (PITCH_X, PITCH_Y), "'spiral'"),
    (4, "row", (0.0, PITCH_Y), "pitch_x must be a positive number of um, not 0.0"),
    (4, "row", (PITCH_X, -7.37), "pitch_y must be a positive number of um, not -7.37"),
    (4, "row", (float("nan"), PITCH_Y), "not nan"),
])
def test_bad_request_refused(n_sub, scheme, pitch, message):
    print(f"\ncheck: plan({n_sub}, {scheme!r}, {pitch[0]}, {pitch[1]}) fails with '{message}'")
    with pytest.raises(AllcalError) as error:
        placement.plan(n_sub, scheme, *pitch)
    print(f"      {error.value}")
    assert message in str(error.value)
