"""Unit and static bench tests: the arithmetic against hand figures, and both decks on a stand-in dac4."""

import os
import re
from pathlib import Path

import pytest

from allcal import AllcalError, spice
from allcal.checks import static
from allcal.sizing import fit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BENCHES = ROOT / "benches"

# Cell currents of the stand-in dac4 in uA, u0 to u14 and the spare
STANDIN = [5.00 + 0.01 * k for k in range(15)]
STANDIN[8] = 5.20
STANDIN_SPARE = 4.70


def log_of(currents, iref=5.0, skip=(), garble=None):
    """Write an ngspice print log of the static bench from the IOUTP current of each code."""
    lines = ["Circuit: dac4 static bench", f"iref_ua = {iref:.6e}"]
    for code, current in enumerate(currents):
        if code in skip:
            continue
        value = garble if garble is not None and code == 4 else f"{current:.6e}"
        lines.append(f"ioutp_ua_code{code} = {value}")
    return "\n".join(lines) + "\n"


def from_steps(steps):
    """Return the IOUTP current of codes 0 to 15 from the 15 steps between them, starting at 0."""
    currents = [0.0]
    for step in steps:
        currents.append(currents[-1] + step)
    return currents


def test_one_wide_cell_by_hand():
    print("\ncheck: the cell that code 8 adds at 1.5 units gives the INL, DNL and full-scale error worked out by hand")
    steps = [5.0] * 15
    steps[7] = 7.5
    result = static.figures(from_steps(steps), 5.0)

    # I(15) = 77.5 uA, so the LSB is 77.5 / 15 and the step into code 8 is 7.5 / LSB - 1
    lsb = 77.5 / 15
    assert result["lsb_ua"] == pytest.approx(5.166667, abs=1e-6)
    assert result["dnl_max_lsb"] == pytest.approx(1.5 / (15.5 / 15) - 1, abs=1e-9)
    assert result["dnl_max_lsb"] == pytest.approx(0.451613, abs=1e-6)
    assert result["dnl_code"] == 8

    # INL(7) = 35 / LSB - 7 and INL(8) = 42.5 / LSB - 8, equal and opposite
    assert result["inl"][7] == pytest.approx(35 / lsb - 7, abs=1e-9)
    assert result["inl"][8] == pytest.approx(0.225806, abs=1e-6)
    assert result["inl_max_lsb"] == pytest.approx(0.225806, abs=1e-6)

    # 77.5 uA against 15 x 5 uA
    assert result["fs_err_pct"] == pytest.approx(3.333333, abs=1e-6)
    print(f"      LSB {result['lsb_ua']:.6f} uA, DNL {result['dnl_max_lsb']:.6f}, INL {result['inl_max_lsb']:.6f}, "
          f"full scale {result['fs_err_pct']:+.4f} %")


# Steps of 5 uA but at codes 3, 10 and 12, so that the LSB stays 5 uA and each DNL is the step's excess / 5
@pytest.mark.parametrize("label, changed, dnl, worst, inl", [
    ("largest DNL negative and last", {3: 6.5, 10: 3.0, 12: 5.5}, 0.4, 10, 0.3),
    ("largest DNL negative and first", {3: 3.0, 10: 6.5, 12: 5.5}, 0.4, 3, 0.4),
    ("largest DNL positive and first", {3: 7.0, 10: 3.5, 12: 4.5}, 0.4, 3, 0.4),
    ("largest DNL positive and last", {3: 3.5, 10: 7.0, 12: 4.5}, 0.4, 10, 0.3),
])
def test_largest_magnitude_in_either_order(label, changed, dnl, worst, inl):
    print(f"\ncheck: {label}: DNL {dnl} and INL {inl} LSB")
    steps = [5.0] * 15
    for code, step in changed.items():
        steps[code - 1] = step
    result = static.figures(from_steps(steps), 5.0)
    print(f"      DNL {[round(value, 3) for value in result['dnl']]}")
    assert result["lsb_ua"] == pytest.approx(5.0, abs=1e-12)
    assert result["dnl_max_lsb"] == pytest.approx(dnl, abs=1e-9)
    assert result["dnl_code"] == worst
    assert result["inl_max_lsb"] == pytest.approx(inl, abs=1e-9)


def test_non_monotonic_set_gives_its_figures():
    print("\ncheck: a current that falls at code 5 gives DNL -1.2 there and is reported, not refused")
    steps = [5.0] * 15
    steps[4], steps[5] = -1.0, 11.0
    result = static.figures(from_steps(steps), 5.0)
    assert result["dnl"][4] == pytest.approx(-1.2, abs=1e-9)
    assert result["dnl_max_lsb"] == pytest.approx(1.2, abs=1e-9)
    assert result["inl"][5] == pytest.approx(-1.2, abs=1e-9)
    assert result["inl_max_lsb"] == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("label, currents, words", [
    ("full scale equal to code 0", [0.0] * 16, "no LSB"),
    ("full scale below code 0", from_steps([-1.0] * 15), "no LSB"),
    ("15 currents", from_steps([5.0] * 14), "need 16"),
])
def test_no_lsb_fails(label, currents, words):
    print(f"\ncheck: {label} is refused")
    with pytest.raises(AllcalError, match=words):
        static.figures(currents, 5.0)


def test_log_read_back():
    print("\ncheck: the log of a run gives every code's current and Iref back")
    currents = from_steps([5.0 + 0.001 * k for k in range(15)])
    read, iref = static.read_log(log_of(currents, iref=2.5))
    assert read == pytest.approx(currents, abs=1e-6)
    assert iref == 2.5


@pytest.mark.parametrize("label, text, words", [
    ("code 7 missing", log_of(from_steps([5.0] * 15), skip=(7,)), "no current for code 7"),
    ("every code missing", "iref_ua = 5\n", "no current for code 0, 1"),
    ("a value that does not parse", log_of(from_steps([5.0] * 15), garble="2.0.1e+01"), "is not a number"),
    ("a value that is nan", log_of(from_steps([5.0] * 15), garble="nan"), "not a finite number"),
    ("code 4 printed twice", log_of(from_steps([5.0] * 15)) + "ioutp_ua_code4 = 2e1\n", "printed twice"),
    ("code 16", log_of(from_steps([5.0] * 15)) + "ioutp_ua_code16 = 8e1\n", "outside 0 to 15"),
    ("no Iref", "\n".join(log_of(from_steps([5.0] * 15)).splitlines()[2:]), "no iref_ua"),
    ("Iref of zero", log_of(from_steps([5.0] * 15), iref=0.0), "above zero"),
])
def test_unreadable_log_fails(label, text, words):
    print(f"\ncheck: {label} fails")
    with pytest.raises(AllcalError, match=words):
        static.read_log(text)


def test_command_prints_the_figures(tmp_path, allcal):
    print("\ncheck: allcal bench static reads run.log in SIGNOFF_DIR and prints name = value lines")
    steps = [5.0] * 15
    steps[7] = 7.5
    (tmp_path / "run.log").write_text(log_of(from_steps(steps)))
    run = allcal("bench", "static", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    print("      " + run.stdout.replace("\n", "\n      "))
    assert run.returncode == 0, run.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    assert float(printed["dnl_max_lsb"]) == pytest.approx(0.451613, abs=1e-6)
    assert float(printed["fs_err_pct"]) == pytest.approx(3.333333, abs=1e-6)
    assert "largest |DNL| at code 8" in run.stdout


@pytest.mark.parametrize("label, words, text, message", [
    ("no log and no SIGNOFF_DIR", (), None, "SIGNOFF_DIR is not set"),
    ("a log that does not exist", ("--log", "nosuch.log"), None, "no such log"),
    ("a log without code 3", ("--log", "{folder}/run.log"), log_of(from_steps([5.0] * 15), skip=(3,)),
     "no current for code 3"),
])
def test_command_fails_on_bad_input(refused_post, label, words, text, message):
    print(f"\ncheck: {label}")
    refused_post("static", words, text, message, "dnl_max_lsb")


def standin_run(under_title, bench, folder):
    """Run a bench deck on the stand-in dac4 of ideal currents, as signoff would with vdd = 1.8 V."""
    deck = under_title((BENCHES / f"{bench}.sp").read_text().splitlines(), CASES / "dac4_standin.spice")
    return spice.run(deck, folder)


def printed(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def test_unit_bench_divides_by_the_other_fifteen(tmp_path, under_title):
    print("\ncheck: the unit bench's irel is u8 over the mean of the other 14 units and the spare")
    text = standin_run(under_title, "unit", tmp_path / "unit")
    others = sum(STANDIN) - STANDIN[8] + STANDIN_SPARE
    hand = STANDIN[8] / (others / 15)
    with_itself = STANDIN[8] / ((others + STANDIN[8]) / 16)
    irel = printed(text, "irel")
    print(f"      irel {irel:.6f}, by hand {hand:.6f}, with u8 in its own mean {with_itself:.6f}")
    assert printed(text, "ioutp_ua") == pytest.approx(STANDIN[8], abs=1e-5)
    assert printed(text, "ioutn_ua") == pytest.approx(others, abs=1e-5)
    assert irel == pytest.approx(hand, abs=1e-6)
    assert abs(irel - with_itself) > 1e-3


def test_static_bench_steps_the_thermometer_code(tmp_path, under_title):
    print("\ncheck: code k of the static bench puts u0 to u(k-1) on IOUTP, and the figures follow")
    text = standin_run(under_title, "static", tmp_path / "static")
    currents, iref = static.read_log(text)
    expected = [sum(STANDIN[:code]) for code in range(16)]
    for code in range(16):
        assert currents[code] == pytest.approx(expected[code], abs=1e-5), f"code {code}"
    assert iref == pytest.approx(5.0, abs=1e-9)

    # The 5.2 uA of u8 enters at code 9; I(15) = 76.17 uA
    result = static.figures(currents, iref)
    assert expected[15] == pytest.approx(76.17, abs=1e-9)
    lsb = 76.17 / 15
    assert result["lsb_ua"] == pytest.approx(lsb, abs=1e-5)
    assert result["dnl_max_lsb"] == pytest.approx(5.2 / lsb - 1, abs=1e-5)
    assert result["fs_err_pct"] == pytest.approx((76.17 - 75) / 75 * 100, abs=1e-4)
    print(f"      I(15) {currents[15]:.4f} uA, DNL {result['dnl_max_lsb']:.5f} LSB at code 9, "
          f"full scale {result['fs_err_pct']:+.4f} %")


def hand_dnl(ratio):
    """DNL at the code that adds one cell of ratio units to 14 cells of one unit."""
    return ratio / ((14 + ratio) / 15) - 1


def test_wide_source_against_second_simulation(tmp_path, built_dac4, under_title):
    print("\ncheck: the static bench on the schematic of dac4 with u7 1.5 times wider against the hand figure")
    netlist = (built_dac4 / "dac4.spice").read_text()
    library = fit.library().as_posix()

    # Widen the four sub-devices of u7, which code 8 adds
    lines, widths = [], set()
    for line in netlist.splitlines():
        if line.startswith("X") and line.split()[1] == "D_u7" and "pfet_01v8" in line:
            width = float(re.search(r"\bW=([\d.]+)", line).group(1))
            widths.add(width)
            line = re.sub(r"\bW=[\d.]+", f"W={round(width * 1.5, 4)}", line)
        lines.append(line)
    assert len(widths) == 1 and sum("W=" in line and " D_u7 " in line for line in lines) == 4
    width = widths.pop()
    wide = tmp_path / "dac4_wide.spice"
    wide.write_text("\n".join(lines) + "\n")

    deck = under_title((BENCHES / "static.sp").read_text().splitlines(), wide, "tt", 27)
    currents, iref = static.read_log(spice.run(deck, tmp_path / "run"))
    result = static.figures(currents, iref)
    worst = result["dnl_code"]

    # The kit's pfet_01v8 threshold depends on W, so the wider sub-device carries less than 1.5 times the
    # current at the unit's bias; a lone pair at VSG 1.26 V and VSD 0.6 V gives that ratio
    pair = f"""current of a sub-device and one 1.5 times wider
.lib "{library}" tt
.temp 27
vs s 0 1.8
vg g 0 0.54
vn n 0 1.2
vw w 0 1.2
xn n g s s sky130_fd_pr__pfet_01v8 W={width} L=8.38
xw w g s s sky130_fd_pr__pfet_01v8 W={round(width * 1.5, 4)} L=8.38
.control
op
echo "phase pair"
let ratio = i(vw)/i(vn)
print ratio
echo "done"
.endc
.end
"""
    ratio = spice.values(spice.run(pair, tmp_path / "pair"))[0]["ratio"]
    print(f"      DNL {result['dnl_max_lsb']:.4f} LSB at code {worst}; by hand {hand_dnl(1.5):.4f} at 1.5 units, "
          f"{hand_dnl(ratio):.4f} at the {ratio:.4f} units of a lone pair")
    assert worst == 8
    assert 1.35 < ratio < 1.5
    assert result["dnl_max_lsb"] == pytest.approx(hand_dnl(ratio), abs=0.01)
    assert result["dnl_max_lsb"] == pytest.approx(hand_dnl(1.5), abs=0.08)
