"""Placement check tests: hand layouts, limits, picks in both orders, bad inputs and a second simulation."""

import math
import re
from pathlib import Path

import pytest

from allcal import AllcalError, build, spice
from allcal.checks import readback, static
from allcal.checks import placement as check
from allcal.checks.readback import Found
from allcal.layout import array, placement
from allcal.layout.placement import CELLS, DUMMY, Placement, Tile
from allcal.params import SourceSize
from allcal.sizing import fit
from test_array import allcal, built, unit_copy  # noqa: F401

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BENCHES = ROOT / "benches"
UNIT = CASES / "dac4_unit.json"

# Sized source of the committed unit, and its tile pitch in um
SOURCE = SourceSize(21.76, 8.38, 4)
PITCH_X, PITCH_Y = 9.61, 7.37
GM_ID = 9.18553

SMALL = ("u0", "u1", "u2", "u3")


def draw(rows, folder, name="hand.gds"):
    """Draw an array of source tiles from rows of cell names, bottom row first, into a GDS file."""
    tiles = tuple(Tile(row, col, cell, 0) for row, cells in enumerate(rows) for col, cell in enumerate(cells))
    layout = Placement("row", 2, len(rows), len(rows[0]), PITCH_X, PITCH_Y, tiles)
    canvas, drawn = array.draw(layout, SOURCE, "dac4_array")
    path = Path(folder) / name
    canvas.write(drawn, path)
    return path


def by_hand(devices, pitch=(PITCH_X, PITCH_Y), centre=(0.0, 0.0)):
    return check.ArrayLayout("by hand", {cell: tuple(points) for cell, points in devices.items()}, pitch, centre)


# Hand layout: u0 u0 u1 u1 on the bottom row, u2 u2 u3 u3 on the top row

def test_hand_layout_centroids_and_linear_inl(tmp_path):
    print("\ncheck: a 2 x 4 layout of four cells of two sub-devices, centroids and linear INL against the hand figures")
    gds = draw([["u0", "u0", "u1", "u1"], ["u2", "u2", "u3", "u3"]], tmp_path)
    layout = check.read_layout(gds, "dac4_array", SMALL)
    assert layout.pitch == pytest.approx((PITCH_X, PITCH_Y), abs=1e-9)
    assert {cell: len(points) for cell, points in layout.devices.items()} == dict.fromkeys(SMALL, 2)

    # Each cell sits one column and half a row from the centre
    offsets = check.centroids(layout)
    hand = {"u0": (-PITCH_X, -PITCH_Y / 2), "u1": (PITCH_X, -PITCH_Y / 2),
            "u2": (-PITCH_X, PITCH_Y / 2), "u3": (PITCH_X, PITCH_Y / 2)}
    for cell in SMALL:
        assert offsets[cell] == pytest.approx(hand[cell], abs=1e-9), cell
        print(f"      {cell} centroid ({offsets[cell][0]:+.3f}, {offsets[cell][1]:+.3f}) um")

    # 10 mV per 100 um along x: u0 and u2 gain e = gm/Id * 10 mV * px / 100 um, u1 and u3 lose it, so
    # the codes are 0, 1 + e, 2, 3 + e, 4 and the largest INL is e; along y the codes are 0, 1 + d,
    # 2 + 2d, 3 + d, 4 with d = gm/Id * 10 mV * py / 200 um, and the largest INL is 2d
    size = 0.010
    along_x = check.Gradient("linear", 0, layout.centre, size, "")
    along_y = check.Gradient("linear", 90, layout.centre, size, "")
    e = GM_ID * size * PITCH_X / 100
    d = GM_ID * size * PITCH_Y / 200
    assert check.gradient_inl(layout, along_x, GM_ID, SMALL) == pytest.approx(e, rel=1e-9)
    assert check.gradient_inl(layout, along_y, GM_ID, SMALL) == pytest.approx(2 * d, rel=1e-9)

    # Of the twelve directions, 15 deg gives the most: px cos + py/2 sin at code 1 and 3
    value, gradient = check.worst(layout, "linear", size, GM_ID, SMALL)
    hand_worst = GM_ID * size / 100 * (PITCH_X * math.cos(math.radians(15)) + PITCH_Y / 2 * math.sin(math.radians(15)))
    print(f"      INL {e:.5f} along x, {2 * d:.5f} along y, worst {value:.5f} LSB at {gradient.describe()} "
          f"against {hand_worst:.5f} by hand")
    assert gradient.angle == 15
    assert value == pytest.approx(hand_worst, rel=1e-9)


def test_worst_direction_in_both_orders(tmp_path):
    print("\ncheck: mirroring the hand layout moves the worst linear direction from 15 to 165 deg")
    found = {}
    for label, rows in (("as drawn", [["u0", "u0", "u1", "u1"], ["u2", "u2", "u3", "u3"]]),
                        ("mirrored", [["u1", "u1", "u0", "u0"], ["u3", "u3", "u2", "u2"]])):
        layout = check.read_layout(draw(rows, tmp_path, f"{label.replace(' ', '_')}.gds"), "dac4_array", SMALL)
        values = {angle: check.gradient_inl(layout, check.Gradient("linear", angle, layout.centre, 0.01, ""), GM_ID,
                                            SMALL) for angle in (15, 165)}
        value, gradient = check.worst(layout, "linear", 0.01, GM_ID, SMALL)
        found[label] = gradient.angle
        print(f"      {label}: {values[15]:.5f} at 15 deg, {values[165]:.5f} at 165 deg, worst at {gradient.angle} deg")
        assert value == pytest.approx(max(values.values()), rel=1e-12)
        assert abs(values[15] - values[165]) > 1e-3
    assert found == {"as drawn": 15, "mirrored": 165}


def grid_layout(rows):
    """Cells on a grid of tile centres, bottom row first, with the array centre at (0, 0)."""
    devices = {}
    for row, cells in enumerate(rows):
        for col, cell in enumerate(cells):
            x, y = (col - (len(cells) - 1) / 2) * PITCH_X, (row - (len(rows) - 1) / 2) * PITCH_Y
            devices.setdefault(cell, []).append((x, y))
    return by_hand(devices)


def test_worst_quadratic_gradient_in_both_orders():
    print("\ncheck: mirroring the hand layout mirrors the point and direction of the worst quadratic gradient")
    drawn = grid_layout([["u0", "u0", "u1", "u1"], ["u2", "u2", "u3", "u3"]])
    mirrored = grid_layout([["u1", "u1", "u0", "u0"], ["u3", "u3", "u2", "u2"]])
    first, first_gradient = check.worst(drawn, "quadratic", 0.01, GM_ID, SMALL)
    second, second_gradient = check.worst(mirrored, "quadratic", 0.01, GM_ID, SMALL)
    print(f"      as drawn {first:.5f} LSB at {first_gradient.describe()}, mirrored {second:.5f} LSB at "
          f"{second_gradient.describe()}")
    assert first == pytest.approx(second, rel=1e-9)
    assert second_gradient.point == pytest.approx((-first_gradient.point[0], first_gradient.point[1]))
    assert second_gradient.angle == (180 - first_gradient.angle) % 180

    # Each layout's worst gradient is a lesser one for the other
    assert check.gradient_inl(mirrored, first_gradient, GM_ID, SMALL) < second - 1e-4
    assert check.gradient_inl(drawn, second_gradient, GM_ID, SMALL) < first - 1e-4


# Limits

def centred(cells=CELLS, moved=None):
    """Every cell two sub-devices point-symmetric about the centre, with moved[cell] = (dx, dy) added to one of them."""
    devices = {}
    for index, cell in enumerate(cells):
        point = (PITCH_X * (index % 4 + 0.5), PITCH_Y * (index // 4 + 0.5))
        devices[cell] = [point, (-point[0], -point[1])]
        if moved and cell in moved:
            devices[cell][0] = (point[0] + 2 * moved[cell][0], point[1] + 2 * moved[cell][1])
    return by_hand(devices)


RATIOS = {"linear": 0.2, "quadratic": 0.2}


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("step, fails", [(0.005, True), (-0.005, False)])
def test_centroid_limit(axis, step, fails):
    pitch = PITCH_X if axis == "x" else PITCH_Y
    offset = pitch / 10 + step
    print(f"\ncheck: a centroid {offset:.3f} um off along {axis}, a tenth of the pitch {'plus' if fails else 'less'} "
          f"5 nm, {'fails' if fails else 'passes'}")
    layout = centred(moved={"u6": (offset, 0.0) if axis == "x" else (0.0, offset)})
    offsets = check.centroids(layout)
    assert offsets["u6"] == pytest.approx((offset, 0.0) if axis == "x" else (0.0, offset), abs=1e-9)
    reasons = check.judge(layout, offsets, dict(RATIOS), {"linear": 1.0, "quadratic": 1.0})
    print(f"      {reasons or 'no reason'}")
    assert bool(reasons) == fails
    if fails:
        assert len(reasons) == 1 and reasons[0].startswith("u6 centroid")


@pytest.mark.parametrize("kind", check.KINDS)
@pytest.mark.parametrize("ratio, fails", [(0.5001, True), (0.4999, False)])
def test_ratio_limit(kind, ratio, fails):
    print(f"\ncheck: a {kind} INL {ratio} of row order {'fails' if fails else 'passes'}")
    layout = centred()
    row = {"linear": 0.02, "quadratic": 0.03}
    centroid = {name: 0.2 * value for name, value in row.items()}
    centroid[kind] = ratio * row[kind]
    reasons = check.judge(layout, check.centroids(layout), centroid, row)
    print(f"      {reasons or 'no reason'}")
    assert bool(reasons) == fails
    if fails:
        assert len(reasons) == 1 and reasons[0].startswith(f"{kind} INL")


@pytest.mark.parametrize("label, centroid, row", [
    ("a row-order INL of zero", 0.0, 0.0),
    ("a common-centroid INL that is not a number", math.nan, 0.02),
    ("a row-order INL that is not a number", 0.001, math.nan),
])
def test_ratio_that_cannot_be_judged(label, centroid, row):
    print(f"\ncheck: {label} leaves the linear ratio undecided, which fails")
    layout = centred()
    reasons = check.judge(layout, check.centroids(layout), {"linear": centroid, "quadratic": 0.001},
                          {"linear": row, "quadratic": 0.02})
    print(f"      {reasons}")
    assert len(reasons) == 1 and "cannot be judged" in reasons[0]


def test_centroid_that_is_not_a_number_fails():
    print("\ncheck: a centroid offset that is not a number fails")
    layout = centred()
    offsets = dict(check.centroids(layout), u4=(math.nan, 0.0))
    reasons = check.judge(layout, offsets, dict(RATIOS), {"linear": 1.0, "quadratic": 1.0})
    assert len(reasons) == 1 and reasons[0].startswith("u4 centroid")


@pytest.mark.parametrize("first, second, farthest", [(0.3, 0.2, "u2"), (0.2, 0.3, "u9")])
def test_farthest_cell_in_both_orders(first, second, farthest):
    print(f"\ncheck: u2 {first} and u9 {second} of a pitch off, the farthest is {farthest}")
    layout = centred(moved={"u2": (first * PITCH_X, 0.0), "u9": (0.0, second * PITCH_Y)})
    cell, spread = check.farthest(layout, check.centroids(layout))
    assert cell == farthest
    assert spread == pytest.approx(max(first, second), abs=1e-9)
    assert len(check.judge(layout, check.centroids(layout), dict(RATIOS), {"linear": 1.0, "quadratic": 1.0})) == 2


# Devices that cannot be scored

def found(drain, x=0.0, y=0.0, gate="VBP"):
    return Found(x, y, 5.44, 8.38, drain, gate, "VDD")


def small_set(count=2):
    return [found(f"D_{cell}", x=index * PITCH_X, y=sub * PITCH_Y)
            for index, cell in enumerate(SMALL) for sub in range(count)]


@pytest.mark.parametrize("label, devices, message", [
    ("unknown bus", small_set() + [found("IOUTP", x=4 * PITCH_X)], "no known drain bus"),
    ("cell with no device", [device for device in small_set() if device.drain != "D_u2"], "no source device for u2"),
    ("unequal counts", small_set() + [found("D_u1", x=PITCH_X, y=2 * PITCH_Y)], "unequal numbers"),
    ("dummies alone", [Found(0, 0, 5.44, 8.38, "VDD", "VDD", "VDD"), Found(9.61, 7.37, 5.44, 8.38, "VDD", "VDD", "VDD")],
     "no source device on any drain bus"),
    ("off the grid", small_set() + [found("D_u0", x=1.5, y=3 * PITCH_Y), found("D_u1", x=PITCH_X, y=3 * PITCH_Y),
                                    found("D_u2", x=2 * PITCH_X, y=3 * PITCH_Y),
                                    found("D_u3", x=3 * PITCH_X, y=3 * PITCH_Y)], "do not lie on one grid"),
])
def test_devices_that_cannot_be_scored(label, devices, message):
    print(f"\ncheck: {label} stops the check")
    with pytest.raises(AllcalError, match=message) as error:
        check.from_devices(devices, "case", SMALL)
    print(f"      {error.value}")


def test_endpoint_line_needs_two_codes():
    print("\ncheck: an end-point line of one code is refused")
    with pytest.raises(AllcalError, match="two codes or more"):
        static.endpoint_inl([1.0])
    assert static.endpoint_inl([0.0, 1.0, 2.5, 3.0])[0] == pytest.approx([0.0, 0.0, 0.5, 0.0])


# Built dac4

def test_command_passes_the_built_dac4(built):
    print("\ncheck: allcal check placement on the built dac4 prints both tables and passes")
    run = allcal("check", "placement", "--build", str(built), "--unit", str(UNIT))
    print("\n".join(f"      {line}" for line in run.stdout.splitlines()[-12:]))
    assert run.returncode == 0, run.stderr
    lines = run.stdout.strip().splitlines()
    assert lines[-1] == "check placement: PASS"
    for cell in CELLS:
        assert re.search(rf"^  {cell}\s+4\s+\+0\.000\s+\+0\.000\s+\(\+0\.000 \+0\.000\)", run.stdout, re.M), cell
    assert run.stdout.count("ratio ") == 2


def test_command_fails_two_swapped_cells(built, tmp_path):
    print("\ncheck: one sub-device of u3 swapped with one of u11 in the common-centroid layout fails on the centroids")
    plan = placement.read_csv(built / "placement.csv", PITCH_X, PITCH_Y)
    low = min((tile for tile in plan.tiles if tile.cell == "u3"), key=lambda tile: (tile.row, tile.col))
    high = max((tile for tile in plan.tiles if tile.cell == "u11"), key=lambda tile: (tile.row, tile.col))
    tiles = tuple(Tile(tile.row, tile.col, {low: "u11", high: "u3"}.get(tile, tile.cell), tile.sub)
                  for tile in plan.tiles)
    canvas, drawn = array.draw(Placement("common-centroid", 4, plan.rows, plan.cols, PITCH_X, PITCH_Y, tiles), SOURCE,
                               "dac4_array")
    canvas.write(drawn, tmp_path / "swapped.gds")
    run = allcal("check", "placement", "--build", str(built), "--layout", str(tmp_path / "swapped.gds"),
                 "--unit", str(UNIT))
    last = run.stdout.strip().splitlines()[-1]
    print(f"      {last}")
    assert run.returncode == 1
    assert last.startswith("check placement: FAIL: u3 centroid") and "u11 centroid" in last
    assert "INL" not in last


@pytest.mark.parametrize("label, message", [
    ("missing layout", "no such layout"),
    ("text file", "not a GDS file"),
    ("no source devices", "no source device on any drain bus"),
    ("unit without gm/Id", "no gm_id_per_v"),
    ("missing unit", "not found|no such|does not exist"),
    ("bad gradient", "--linear: 'steep' is not a number"),
    ("negative gradient", "must be a positive number"),
])
def test_command_refuses_bad_input(built, tmp_path, label, message):
    print(f"\ncheck: allcal check placement with a {label} stops with one line and exit 2")
    words = ["check", "placement", "--build", str(built), "--unit", str(UNIT)]
    if label == "missing layout":
        words += ["--layout", str(tmp_path / "none.gds")]
    elif label == "text file":
        (tmp_path / "text.gds").write_text("not a layout\n")
        words += ["--row-layout", str(tmp_path / "text.gds")]
    elif label == "no source devices":
        words += ["--layout", str(draw([[DUMMY] * 4, [DUMMY] * 4], tmp_path))]
    elif label == "unit without gm/Id":
        words[-1] = str(unit_copy(tmp_path, lambda data: data.pop("gm_id_per_v")))
    elif label == "missing unit":
        words[-1] = str(tmp_path / "none.json")
    elif label == "bad gradient":
        words += ["--linear", "steep"]
    else:
        words += ["--quadratic", "-1"]
    run = allcal(*words)
    print(f"      {run.stderr.strip()}")
    assert run.returncode == 2
    assert re.search(message, run.stderr, re.I)
    assert len(run.stderr.strip().splitlines()) == 1 and "Traceback" not in run.stderr
    assert "check placement: PASS" not in run.stdout


# Second computations

def test_layout_figures_agree_with_the_table(built):
    print("\ncheck: the layout's INL at the table's four directions against the placement table's figures")
    h = placement.half_span(12, 6, PITCH_X, PITCH_Y)
    printed = {("common-centroid", "linear"): 0.0, ("common-centroid", "quadratic"): 0.0926,
               ("row", "linear"): 3.139, ("row", "quadratic"): 1.204}
    for (scheme, kind), figure_printed in printed.items():
        name = build.ARRAY_NAMES[scheme]
        layout = check.read_layout(built / ("dac4.gds" if scheme == "common-centroid" else f"{name}.gds"), name)
        table = placement.read_csv(built / build.TABLE_NAMES[scheme], PITCH_X, PITCH_Y)
        figure = placement.gradient_inl(table, kind)
        scale = GM_ID * 1e-3 * (h / 100 if kind == "linear" else (h / 100) ** 2)
        value = max(check.gradient_inl(layout, check.Gradient(kind, angle, layout.centre, 1e-3, ""), GM_ID)
                    for angle in (0, 45, 90, 135))
        print(f"      {scheme} {kind}: layout {value:.4e} LSB, table {figure:.4g} x {scale:.4e} = {figure * scale:.4e}")
        assert figure == pytest.approx(figure_printed, abs=1e-3)
        assert value == pytest.approx(figure * scale, rel=0.01, abs=1e-12)


def tile_names(gds, cell, layout):
    """Map each instance name XR<row>C<col> of the schematic to its gate centre in the layout."""
    found, _ = readback.extract(gds, cell, measured=())
    return {"XR{}C{}".format(*readback.tile_of(device, *layout.pitch)): (device.x, device.y) for device in found}


def with_gate_offsets(netlist, shifts):
    """Put a source of the given shift in V in series with the gate of every array source sub-device."""
    lines, count = [], 0
    for line in netlist.splitlines():
        words = line.split()
        if words and re.fullmatch(r"XR\d+C\d+", words[0]) and words[2] == "VBP":
            gate = f"G{words[0][1:]}"
            lines += [" ".join([words[0], words[1], gate] + words[3:]), f"V{words[0][1:]} {gate} VBP {shifts[words[0]]:.9e}"]
            count += 1
        else:
            lines.append(line)
    return "\n".join(lines) + "\n", count


@pytest.mark.parametrize("scheme, kind, size", [("common-centroid", "quadratic", 0.020), ("row", "linear", 0.002)])
def test_inl_against_second_simulation(built, tmp_path, scheme, kind, size):
    print(f"\ncheck: the static bench at tt -40 C on the schematic of dac4 with the {scheme} array and gate offsets "
          f"from a {kind} gradient, against the check's INL")
    name = build.ARRAY_NAMES[scheme]
    gds = built / ("dac4.gds" if scheme == "common-centroid" else f"{name}.gds")
    layout = check.read_layout(gds, name)
    netlist = (built / "dac4.spice").read_text()

    # Put the row array into dac4 under the common-centroid array's name
    if scheme == "row":
        text = (built / f"{name}.spice").read_text()
        body = re.search(rf"^\.subckt {name} .*?^\.ends\b.*?$", text, re.M | re.S).group(0)
        body = body.replace(f".subckt {name} ", ".subckt dac4_array ", 1)
        netlist, count = re.subn(r"^\.subckt dac4_array .*?^\.ends\b.*?$", lambda match: body, netlist,
                                 flags=re.M | re.S)
        assert count == 1

    # Worst gradient of the kind about the centre, where the offsets stay within a few mV
    chosen = [gradient for gradient in check.gradients(layout, kind, size) if gradient.point == layout.centre]
    gradient = max(chosen, key=lambda gradient: check.gradient_inl(layout, gradient, GM_ID))
    expected = check.gradient_inl(layout, gradient, GM_ID)
    places = tile_names(gds, name, layout)
    shifts = {instance: gradient.shift(*point) for instance, point in places.items()}
    netlist, count = with_gate_offsets(netlist, shifts)
    assert count == 17 * 4
    dut = tmp_path / "dac4_offsets.spice"
    dut.write_text(netlist)

    deck = (BENCHES / "static.sp").read_text().splitlines()
    deck[1:1] = [f".lib \"{fit.library().as_posix()}\" tt", ".temp -40", ".param vdd=1.8",
                 f".include \"{dut.as_posix()}\""]
    currents, iref = static.read_log(spice.run("\n".join(deck) + "\n", tmp_path / "run"))
    result = static.figures(currents, iref)
    largest = max(abs(value) for value in shifts.values())
    print(f"      {gradient.describe()}, offsets up to {largest * 1e3:.2f} mV: simulated INL {result['inl_max_lsb']:.5f} "
          f"LSB, check {expected:.5f} LSB ({result['inl_max_lsb'] / expected - 1:+.1%})")
    assert largest < 0.01
    assert result["inl_max_lsb"] == pytest.approx(expected, rel=0.10)
