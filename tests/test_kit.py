"""Kit module tests."""

import os
import re
from pathlib import Path

import pytest

from allcal.kit import GRID, ROUTING, RULES, SOURCES

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KLAYOUT_DECK = PDK / "libs.tech/klayout/drc/sky130A_mr.drc"
MAGIC_TECH = PDK / "libs.tech/magic/sky130A.tech"
MAGIC_PCELLS = PDK / "libs.tech/magic/sky130A.tcl"

NUMBER = r"([0-9]*\.?[0-9]+)"

# Calls of the KLayout deck that carry a rule value
DECK_CALLS = [
    re.compile(r"\.(?:width|space)\(\s*" + NUMBER),
    re.compile(r"\.(?:enclosing|separation)\((?:[^(),]|\([^()]*\))*,\s*" + NUMBER),
    re.compile(r"\.with_area\(\s*(?:0|nil)\s*(?:\.\.|,)\s*" + NUMBER),
    re.compile(r"\.drc\(\s*(?:width|length)\s*[<>]=?\s*" + NUMBER),
]

# Scale of Magic's values, which are in nm, in nm2 for areas, or in um inside a message
MAGIC_UNITS = {"nm": 1e3, "nm2": 1e6, "um": 1.0}


def read_deck(path):
    assert path.is_file(), f"{path} is missing"
    return path.read_text()


@pytest.fixture(scope="module")
def klayout_deck():
    return read_deck(KLAYOUT_DECK)


@pytest.fixture(scope="module")
def magic_tech():
    return read_deck(MAGIC_TECH)


@pytest.fixture(scope="module")
def magic_pcells():
    return read_deck(MAGIC_PCELLS)


def klayout_value(deck, rule):
    """Return the value in um of every output of one rule of the KLayout deck."""
    outputs = re.finditer(r'^(.*)\.output\(\s*"' + re.escape(rule) + r'"\s*,\s*"([^"]*)"\s*\)', deck, re.M)
    values = set()
    for output in outputs:
        line, message = output.groups()

        # Read the value from the message
        stated = re.search(r":\s*" + NUMBER + r"\s*um(?:²|2)?\s*$", message)
        if not stated:
            raise LookupError(f"rule {rule}: no value in its message {message!r}")
        value = float(stated.group(1))

        # Compare it with the call on the same line
        for call in DECK_CALLS:
            for found in call.finditer(line):
                if float(found.group(1)) != value:
                    raise LookupError(f"rule {rule}: the message says {value} um, the check uses {found.group(1)}")
        values.add(value)

    if not values:
        raise LookupError(f"rule {rule} not found in the KLayout deck")
    if len(values) > 1:
        raise LookupError(f"rule {rule}: its outputs disagree ({sorted(values)})")
    return values.pop()


def magic_value(tech, text):
    """Return the value in um of the one rule of Magic's tech file that reads as the text."""
    flat = " ".join(tech.replace("\\\n", " ").split())
    parts = re.split(r"\{(nm|nm2|um)\}", text)
    units = parts[1::2]
    if not units:
        raise LookupError(f"rule text {text!r} has no place for the value")
    pattern = "".join(NUMBER if index % 2 else re.escape(re.sub(r"\s+", " ", part)) for index, part in enumerate(parts))

    # Find the text exactly once
    found = list(re.finditer(pattern, flat))
    if len(found) != 1:
        raise LookupError(f"rule text {text!r} found {len(found)} times in Magic's tech file, not once")

    values = {float(number) / MAGIC_UNITS[unit] for number, unit in zip(found[0].groups(), units)}
    if len(values) > 1:
        raise LookupError(f"rule text {text!r}: its values disagree ({sorted(values)})")
    return values.pop()


def pcell_value(script, device, key):
    """Return one default of a device generator in Magic's sky130A.tcl, in um."""
    found = re.findall(r"^proc\s+sky130::" + re.escape(device) + r"_defaults\s*\{\s*\}\s*\{\s*return\s*\{([^}]*)\}",
                       script, re.M)
    if len(found) != 1:
        raise LookupError(f"defaults of {device} found {len(found)} times in Magic's sky130A.tcl, not once")
    words = found[0].replace("\\\n", " ").split()
    if len(words) % 2:
        raise LookupError(f"defaults of {device} are not key and value pairs")
    defaults = dict(zip(words[0::2], words[1::2]))
    if key not in defaults:
        raise LookupError(f"defaults of {device} have no {key}")
    try:
        return float(defaults[key])
    except ValueError:
        raise LookupError(f"defaults of {device}: {key} is {defaults[key]!r}, not a number") from None


def deck_value(source, klayout_deck, magic_tech, magic_pcells=""):
    kind, *references = source
    if not references:
        raise LookupError(f"source {source!r} names no rule")
    if kind == "klayout":
        values = {klayout_value(klayout_deck, rule) for rule in references}
    elif kind == "magic":
        values = {magic_value(magic_tech, text) for text in references}
    elif kind == "pcell":
        if len(references) != 2:
            raise LookupError(f"source {source!r} must name one device and one key")
        values = {pcell_value(magic_pcells, *references)}
    else:
        raise LookupError(f"source {source!r} is not a rule of a deck")
    if len(values) > 1:
        raise LookupError(f"the rules of {source!r} disagree ({sorted(values)})")
    return values.pop()


@pytest.mark.parametrize("key", sorted(RULES))
def test_rule_value_matches_kit_deck(key, klayout_deck, magic_tech, magic_pcells):
    source = SOURCES.get(key)
    assert source, f"rule {key} has no source"

    # Check a derived value through the keys it is computed from
    if source[0] == "derived":
        inputs = source[1:]
        print(f"\ncheck: {key} = {RULES[key]} um is derived from {', '.join(inputs)}")
        assert inputs, f"rule {key} is derived from nothing"
        for name in inputs:
            assert name in RULES, f"rule {key} is derived from {name}, which is not a rule"
            assert SOURCES.get(name, ("",))[0] in ("klayout", "magic", "pcell"), \
                f"rule {key} is derived from {name}, which is not read from a deck"
            deck_value(SOURCES[name], klayout_deck, magic_tech, magic_pcells)
        return

    value = deck_value(source, klayout_deck, magic_tech, magic_pcells)
    names = [re.sub(r".*\((.*)\)\"?$", r"\1", reference) for reference in source[1:]]
    print(f"\ncheck: {key} from {source[0]} {', '.join(names)}: deck {value}, kit module {RULES[key]}")
    assert RULES[key] == pytest.approx(value, abs=1e-9)


def test_sources_name_only_rules():
    print("\ncheck: every source belongs to a rule of the kit module")
    assert not sorted(set(SOURCES) - set(RULES))
    assert {source[0] for source in SOURCES.values()} <= {"klayout", "magic", "pcell", "derived"}


@pytest.mark.parametrize("deck, rule, words", [
    ("", "m1.99", "not found"),
    ("real", "m1.99", "not found"),
    ("real", "m1.2x", "not found"),
    ('m1.space(0.14, euclidian).output("m1.2", "m1.2 : min. m1 spacing : 0.l4um")', "m1.2", "no value"),
    ('m1.space(0.15, euclidian).output("m1.2", "m1.2 : min. m1 spacing : 0.14um")', "m1.2", "check uses 0.15"),
    ('a.output("m1.2", "m1.2 : spacing : 0.14um")\nb.output("m1.2", "m1.2 : spacing : 0.15um")', "m1.2", "disagree"),
])
def test_klayout_lookup_refuses_garbled_input(klayout_deck, deck, rule, words):
    print(f"\ncheck: the KLayout lookup of {rule} fails ({words})")
    with pytest.raises(LookupError, match=re.escape(words)):
        klayout_value(klayout_deck if deck == "real" else deck, rule)


@pytest.mark.parametrize("text, words", [
    ('spacing pc alldiff {nm} touching_illegal "poly contact spacing to diffusion < %d (licon.99)"', "found 0 times"),
    ("grow {nm}", "not once"),
    ('spacing pc alldiff 190 touching_illegal', "no place for the value"),
])
def test_magic_lookup_refuses_garbled_input(magic_tech, text, words):
    print(f"\ncheck: the Magic lookup of {text!r} fails ({words})")
    with pytest.raises(LookupError, match=re.escape(words)):
        magic_value(magic_tech, text)


@pytest.mark.parametrize("script, device, key, words", [
    ("real", "sky130_fd_pr__cap_mim_m3_9", "wmin", "found 0 times"),
    ("real", "sky130_fd_pr__cap_mim_m3_1", "wmid", "have no wmid"),
    ("proc sky130::probe_defaults {} {\n    return {w 2.0 wmin}\n}", "probe", "wmin", "not key and value pairs"),
    ("proc sky130::probe_defaults {} {\n    return {w 2.0 wmin two}\n}", "probe", "wmin", "not a number"),
])
def test_pcell_lookup_refuses_garbled_input(magic_pcells, script, device, key, words):
    print(f"\ncheck: the PCell lookup of {device} {key} fails ({words})")
    with pytest.raises(LookupError, match=re.escape(words)):
        pcell_value(magic_pcells if script == "real" else script, device, key)


@pytest.mark.parametrize("source", [("klayout",), ("derived", "m1_width"), ("magic", "no such rule {nm}"),
                                    ("pcell", "sky130_fd_pr__cap_mim_m3_1")])
def test_source_without_deck_rule_fails(klayout_deck, magic_tech, magic_pcells, source):
    print(f"\ncheck: the source {source!r} gives no deck value")
    with pytest.raises(LookupError):
        deck_value(source, klayout_deck, magic_tech, magic_pcells)


# Routing layers worked by hand, each pad being its cut plus twice the two-edge enclosure
#   met1 pads 0.17 + 2 * 0.06 = 0.29 (mcon) and 0.15 + 2 * 0.085 = 0.32 (via), pitch 0.32 + 0.14 = 0.46
#   met2 pads 0.15 + 2 * 0.085 = 0.32 (via) and 0.20 + 2 * 0.085 = 0.37 (via2), pitch 0.37 + 0.14 = 0.51
#   met3 pads 0.20 + 2 * 0.065 = 0.33 (via2) and 0.20 + 2 * 0.09 = 0.38 (via3), pitch 0.38 + 0.30 = 0.68
@pytest.mark.parametrize("name, gds, direction, width, space, pad, pitch", [
    ("met1", (68, 20), "horizontal", 0.14, 0.14, 0.32, 0.46),
    ("met2", (69, 20), "vertical", 0.14, 0.14, 0.37, 0.51),
    ("met3", (70, 20), "horizontal", 0.30, 0.30, 0.38, 0.68),
])
def test_routing_layer(name, gds, direction, width, space, pad, pitch):
    layer = ROUTING[name]
    print(f"\ncheck: {name} {layer.direction}, width {layer.width}, space {layer.space}, pad {layer.pad}, "
          f"pitch {layer.pitch} um against {pitch} um by hand")
    assert layer.name == name
    assert layer.gds == gds
    assert layer.direction == direction
    assert layer.width == pytest.approx(width, abs=1e-9)
    assert layer.space == pytest.approx(space, abs=1e-9)
    assert layer.pad == pytest.approx(pad, abs=1e-9)
    assert layer.pitch == pytest.approx(pitch, abs=1e-9)
    assert round(layer.pitch / GRID, 6) == int(round(layer.pitch / GRID))


def test_routing_layers_are_the_three():
    print("\ncheck: the routing table holds met1, met2 and met3")
    assert list(ROUTING) == ["met1", "met2", "met3"]
