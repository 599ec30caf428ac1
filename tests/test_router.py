"""Channel router tests."""

import os
import random
import shutil
import subprocess
import time
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as kdb
import pytest

from allcal import AllcalError
from allcal.kit import RULES as R
from allcal.layout import router
from allcal.layout.geometry import Canvas, Pin, Rect, snap

# Drain pins of the dac4 channel
NETS = [f"D_u{k}" for k in range(15)] + ["D_spare", "D_ref"]
TOP_FIRST, TOP_PITCH = 1.2, 5.35
BOTTOM_FIRST, BOTTOM_PITCH = 9.0, 4.105
CHANNEL_WIDTH, CHANNEL_HEIGHT = 88.0, 14.0

# Met2 stubs for the pins, as wide as the array's drain tracks
STUB_WIDTH, STUB_LENGTH = 0.28, 0.5


def top(net, x, channel, layer="met2", width=STUB_WIDTH):
    return Pin(net, layer, Rect(snap(x - width / 2), channel.y1, snap(x + width / 2), snap(channel.y1 + STUB_LENGTH)))


def bottom(net, x, channel, layer="met2", width=STUB_WIDTH):
    return Pin(net, layer, Rect(snap(x - width / 2), snap(channel.y0 - STUB_LENGTH), snap(x + width / 2), channel.y0))


def dac4_pins(channel):
    pins = []
    for k, net in enumerate(NETS):
        pins.append(top(net, channel.x0 + TOP_FIRST + k * TOP_PITCH, channel))
        pins.append(bottom(net, channel.x0 + BOTTOM_FIRST + k * BOTTOM_PITCH, channel))
    return pins


def dac4_channel(height=CHANNEL_HEIGHT):
    return Rect(0.0, 0.0, CHANNEL_WIDTH, height)


def mixed_case():
    """A channel with met1 and met3 pins, side pins on met3 and a net that runs straight across."""
    channel = Rect(0.0, 0.0, 12.0, 4.0)
    pins = [
        top("A", 2.13, channel, layer="met1", width=0.26),
        bottom("A", 6.0, channel),
        Pin("B", "met3", Rect(-1.0, 2.16, 0.0, 2.49)),
        bottom("B", 2.4, channel),
        Pin("C", "met3", Rect(8.0, 4.0, 9.0, 4.6)),
        Pin("C", "met3", Rect(12.0, 2.16, 13.0, 2.49)),
        top("D", 10.5, channel),
        bottom("D", 10.5, channel, layer="met1", width=0.26),
    ]
    return channel, pins


def refusal(channel, pins):
    with pytest.raises(AllcalError) as caught:
        router.route(channel, pins)
    message = str(caught.value)
    print(f"      refused: {message}")
    assert "\n" not in message
    return message


def draw_with_pins(result, pins, name, nets=None):
    canvas = Canvas()
    cell = canvas.cell(name)
    router.draw(canvas, cell, result, nets=nets)
    for pin in pins:
        if nets is None or pin.net in nets:
            canvas.box(cell, pin.layer, pin.rect)
    return canvas, cell


def net_regions(result, pins, layer):
    regions = {}
    for net in result.nets:
        canvas, cell = draw_with_pins(result, pins, f"net_{net}", nets=[net])
        regions[net] = kdb.Region(cell.cell.begin_shapes_rec(canvas.index[layer]))
        regions[net].merge()
    return regions


def check_trees(result):
    for net, routed in result.nets.items():
        assert router.is_tree(result, net), f"{net} is not one tree"
        assert routed.edges == router.links(result, net), f"{net}: drawn connections differ from its edges"


# Routed channels

def test_crossing_nets():
    print("\ncheck: net A top left to bottom right and net B top right to bottom left, on two tracks")
    channel = Rect(0.0, 0.0, 10.0, 3.0)
    pins = [top("A", 1.0, channel), bottom("A", 9.0, channel), top("B", 8.0, channel), bottom("B", 2.0, channel)]
    result = router.route(channel, pins)
    for net, routed in result.nets.items():
        print(f"      {net}: track {routed.track} at y={routed.y}, trunk {routed.trunk.x0} to {routed.trunk.x1} um, "
              f"{len(routed.branches)} branches, {len(routed.vias)} vias")
    assert result.constraints == []
    assert result.nets["A"].track != result.nets["B"].track
    check_trees(result)
    for pin in pins:
        assert router.connections(result, pin.net, pin) == 1


def test_pin_off_the_track_grid():
    print("\ncheck: pins whose centres lie on no track pitch, one of them off the 5 nm grid, keep their own x")
    channel = Rect(0.0, 0.0, 8.0, 2.0)
    pins = [top("A", 2.345, channel), bottom("A", 5.2, channel),
            Pin("B", "met2", Rect(6.5, 2.0, 6.785, 2.5)), bottom("B", 7.1, channel)]
    result = router.route(channel, pins)
    for pin in pins:
        routed = result.nets[pin.net]
        branch = routed.branches[routed.pins.index(pin)]
        print(f"      {pin.net}: pin centre x={pin.rect.cx:.4f}, branch centre x={branch.cx:.4f}")
        assert branch.cx == pytest.approx(snap(pin.rect.cx), abs=1e-9)
        assert abs(branch.cx - pin.rect.cx) <= 0.0025 + 1e-9
    for x in (2.345, 6.64):
        assert all(abs(x / pitch - round(x / pitch)) > 1e-3 for pitch in (router.PITCH, router.BRANCH_PITCH))
    check_trees(result)
    canvas, cell = draw_with_pins(result, pins, "off_grid")
    print(f"      drawn, {cell.cell.bbox()}")


def test_mixed_pins():
    print("\ncheck: met1 and met3 pins, side pins on met3 and a straight net, each one tree")
    channel, pins = mixed_case()
    result = router.route(channel, pins)
    for net, routed in result.nets.items():
        kinds = ", ".join(f"{via.kind} at ({via.x}, {via.y})" for via in routed.vias)
        print(f"      {net}: track {routed.track} at y={routed.y}, trunk {routed.trunk.x0} to {routed.trunk.x1}, "
              f"sides {routed.sides}, vias {kinds}")
    print(f"      constraints {result.constraints}")
    assert ("A", "B") in result.constraints
    assert result.nets["A"].track < result.nets["B"].track
    assert result.nets["B"].y == result.nets["C"].y == 2.325
    assert result.nets["B"].trunk.x0 == channel.x0 and result.nets["C"].trunk.x1 == channel.x1
    assert [via.kind for via in result.nets["A"].vias].count("via1") == 1
    assert len(result.nets["D"].joints) == 1
    assert (("branch", 1), ("joint", 0)) in result.nets["D"].edges
    check_trees(result)
    for pin in pins:
        assert router.connections(result, pin.net, pin) == 1


# Refusals

def test_vertical_constraint_cycle_is_refused():
    print("\ncheck: A over B at one x and B over A at another form a cycle, which is refused")
    channel = Rect(0.0, 0.0, 8.0, 3.0)
    pins = [top("A", 2.0, channel), bottom("B", 2.0, channel), top("B", 6.0, channel), bottom("A", 6.0, channel)]
    message = refusal(channel, pins)
    assert "cycle" in message and "A" in message and "B" in message


def test_channel_too_low_is_refused():
    print("\ncheck: three overlapping trunks in a channel with two tracks leave net C over")
    channel = Rect(0.0, 0.0, 10.0, snap(2 * router.MARGIN + router.PITCH))
    pins = [top("A", 1.0, channel), bottom("A", 9.0, channel), top("B", 2.0, channel), bottom("B", 8.0, channel),
            top("C", 3.0, channel), bottom("C", 7.0, channel)]
    print(f"      channel {channel.height} um high")
    message = refusal(channel, pins)
    assert "no track left for net C " in message

    # Give the channel one more pitch
    taller = Rect(0.0, 0.0, 10.0, snap(channel.height + router.PITCH))
    pins = [replace_y(pin, channel, taller) for pin in pins]
    result = router.route(taller, pins)
    print(f"      {taller.height} um high: {result.tracks_used} tracks used")
    assert result.tracks_used == 3


def replace_y(pin, old, new):
    shift = new.y1 - old.y1 if pin.rect.y0 >= old.y1 - 1e-9 else new.y0 - old.y0
    return Pin(pin.net, pin.layer, pin.rect.moved(0.0, shift))


def test_one_pin_net_is_refused():
    print("\ncheck: a net with one pin is refused by name")
    channel = Rect(0.0, 0.0, 8.0, 2.0)
    pins = [top("A", 1.0, channel), bottom("A", 5.0, channel), top("D_lonely", 4.0, channel)]
    assert "D_lonely" in refusal(channel, pins)


def test_branches_too_close_are_refused():
    print("\ncheck: top pins of two nets 0.3 um apart are refused, naming both nets")
    channel = Rect(0.0, 0.0, 8.0, 2.0)
    pins = [top("A", 2.0, channel), bottom("A", 6.0, channel), top("B", 2.3, channel), bottom("B", 7.0, channel)]
    message = refusal(channel, pins)
    assert "A" in message and "B" in message


def test_side_pin_off_metal3_is_refused():
    print("\ncheck: a side pin on met2 is refused")
    channel = Rect(0.0, 0.0, 8.0, 2.0)
    pins = [Pin("A", "met2", Rect(-0.5, 0.8, 0.0, 1.2)), bottom("A", 5.0, channel)]
    assert "met3" in refusal(channel, pins)


def test_side_pins_off_the_track_pitch_are_refused():
    print("\ncheck: side pins of two nets 0.5 um apart in y cannot both sit on met3 tracks")
    channel = Rect(0.0, 0.0, 8.0, 3.0)
    pins = [Pin("A", "met3", Rect(-1.0, 0.835, 0.0, 1.165)), bottom("A", 3.0, channel),
            Pin("B", "met3", Rect(8.0, 1.335, 9.0, 1.665)), top("B", 5.0, channel)]
    message = refusal(channel, pins)
    assert "A" in message and "B" in message and "pitch" in message


# The dac4 channel

@pytest.fixture(scope="module")
def dac4_route():
    channel = dac4_channel()
    pins = dac4_pins(channel)
    start = time.perf_counter()
    result = router.route(channel, pins)
    seconds = time.perf_counter() - start
    return channel, pins, result, seconds


def test_dac4_channel(dac4_route):
    print("\ncheck: the 17 drain nets of dac4 across an 88 x 14 um channel")
    channel, pins, result, seconds = dac4_route
    print(f"      routed in {seconds * 1000:.1f} ms, {result.tracks_used} of {len(result.tracks)} tracks used, "
          f"vertical constraints {result.constraints}")
    for track in range(result.lowest_track + 1):
        nets = sorted((routed.trunk.x0, net) for net, routed in result.nets.items() if routed.track == track)
        print(f"      track {track} at y={result.tracks[track]}: {', '.join(net for _, net in nets)}")

    # Every net one tree, one connection into each switch drain
    check_trees(result)
    for pin in pins:
        if pin.rect.y1 <= channel.y0 + 1e-9:
            assert router.connections(result, pin.net, pin) == 1, f"{pin.net} bottom pin"
    print("      every net one tree, exactly one connection into each bottom pin")
    for above, below in result.constraints:
        assert result.nets[above].y > result.nets[below].y

    # Measure the spacing between nets on the drawn shapes
    for layer, space in (("met2", R["m2_space"]), ("met3", R["m3_space"])):
        regions = net_regions(result, pins, layer)
        names = sorted(regions)
        closest = None
        for k, net in enumerate(names):
            for other in names[k + 1:]:
                assert (regions[net] & regions[other]).is_empty(), f"{net} and {other} overlap on {layer}"
                errors = regions[net].separation_check(regions[other], round(space * 1000))
                assert errors.is_empty(), f"{net} and {other} closer than {space} um on {layer}"
                far = regions[net].separation_check(regions[other], 2000)
                for pair in far.each():
                    closest = pair.distance() if closest is None else min(closest, pair.distance())
        print(f"      {layer}: no two nets closer than {space} um, closest pair {closest / 1000:.3f} um apart")


def test_dac4_channel_least_height(dac4_route):
    print("\ncheck: the least channel height that holds the dac4 tracks")
    _, _, result, _ = dac4_route
    least = snap(2 * router.MARGIN + result.lowest_track * router.PITCH)
    channel = dac4_channel(least)
    fitted = router.route(channel, dac4_pins(channel))
    print(f"      {least} um high: {fitted.tracks_used} tracks used")
    assert fitted.tracks_used == result.tracks_used
    lower = dac4_channel(snap(least - 0.005))
    assert "no track left" in refusal(lower, dac4_pins(lower))


def test_order_does_not_matter(dac4_route):
    print("\ncheck: the dac4 pins in shuffled and reversed order give the same result")
    channel, pins, result, _ = dac4_route
    shuffled = list(pins)
    random.Random(5).shuffle(shuffled)
    for order in (shuffled, pins[::-1]):
        assert router.route(channel, order) == result
    mixed_channel, mixed = mixed_case()
    assert router.route(mixed_channel, mixed[::-1]) == router.route(mixed_channel, mixed)
    print("      same trunks, branches, vias and edges in every order")


# Sign-off rules on the drawn channel

def run_drc(gds, report):
    deck = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"
    if not deck.is_file():
        pytest.fail(f"{deck} is missing; PDK_ROOT must name the folder that holds sky130A")
    if not shutil.which("klayout"):
        pytest.fail("klayout is not on PATH")
    start = time.perf_counter()
    run = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}"],
                         capture_output=True, text=True, timeout=600)
    print(f"      klayout -b -r sky130A.lydrc -> exit {run.returncode} in {time.perf_counter() - start:.1f} s")
    assert run.returncode == 0, run.stdout + run.stderr
    root = ET.parse(report).getroot()
    rules = [category.findtext("name") for category in root.find("categories")]
    items = [item.findtext("category").strip("'") for item in root.find("items")]
    return rules, items


@pytest.mark.parametrize("case", ["dac4", "mixed"])
def test_drawn_channel_passes_drc(case, dac4_route, tmp_path):
    print(f"\ncheck: the {case} channel drawn with its pins passes the kit's KLayout DRC deck")
    if case == "dac4":
        _, pins, result, _ = dac4_route
    else:
        channel, pins = mixed_case()
        result = router.route(channel, pins)
    canvas, cell = draw_with_pins(result, pins, f"{case}_channel")
    for pin in pins:
        canvas.label(cell, pin)
    gds = tmp_path / f"{case}_channel.gds"
    canvas.write(cell, gds)
    rules, items = run_drc(gds, tmp_path / f"{case}_channel.lyrdb")
    print(f"      {len(rules)} rule categories in the report, {len(items)} errors {sorted(set(items))}")
    assert items == []
