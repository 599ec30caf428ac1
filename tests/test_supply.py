"""Supply bench tests: the spread arithmetic against hand figures, the deck on a stand-in dac4, and a second simulation."""

import os
import re
import tomllib
from pathlib import Path

import pytest

from allcal import AllcalError, spice
from allcal.checks import supply

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BENCHES = ROOT / "benches"


def spec_max(row):
    limits = tomllib.loads((ROOT / "signoff" / "dac4.limits.toml").read_text())
    return next(spec["max"] for spec in limits["spec"] if spec["name"] == row)


def points_of(idd=None, lsb=(5.0, 5.0), base=92.0):
    """Return a full point set: VDD at base uA unless idd names a point, and IOUTP rising by one LSB a code."""
    idd = idd or {}
    points = {}
    for side, step in zip(supply.SIDES, lsb):
        for code in range(16):
            points["idd", side, code] = idd.get((side, code), base)
            points["iddd", side, code] = 1e-4 + 1e-6 * code
            points["ioutp", side, code] = step * code
            points["ioutn", side, code] = step * (16 - code)
    return points


def log_of(points, skip=(), garble=None, extra=""):
    """Write an ngspice print log of the supply bench from a point set."""
    lines = ["Circuit: dac4 supply bench"]
    for (kind, side, code), value in points.items():
        name = f"{kind}_ua_{side}_code{code}"
        if name in skip:
            continue
        lines.append(f"{name} = {garble if name == 'idd_ua_high_code4' and garble else f'{value:.12e}'}")
    return "\n".join(lines) + "\n" + extra


def test_spread_just_past_and_inside_the_row():
    limit = spec_max("supply_constant")
    print(f"\ncheck: a VDD spread of the row's {limit} LSB times 1.0001 and 0.9999 lands on each side of it")
    for factor, past in ((1.0001, True), (0.9999, False)):
        result = supply.figures(points_of({("high", 9): 92.0 + limit * 5.0 * factor}))
        print(f"      {factor}: idd_spread_lsb {result['idd_spread_lsb']:.7f}")
        assert result["idd_spread_lsb"] == pytest.approx(limit * factor, rel=1e-9)
        assert (result["idd_spread_lsb"] > limit) is past


@pytest.mark.parametrize("label, low_point, high_point", [
    ("least first, greatest last", (("low", 3), 91.99), (("high", 12), 92.02)),
    ("greatest first, least last", (("low", 3), 92.02), (("high", 12), 91.99)),
])
def test_greatest_and_least_in_either_order(label, low_point, high_point):
    print(f"\ncheck: {label}: the spread is 0.03 uA, 0.006 LSB, and both points are named")
    result = supply.figures(points_of(dict([low_point, high_point])))
    least = min((low_point, high_point), key=lambda point: point[1])
    greatest = max((low_point, high_point), key=lambda point: point[1])
    assert result["idd_min_ua"] == pytest.approx(91.99, abs=1e-12)
    assert result["idd_max_ua"] == pytest.approx(92.02, abs=1e-12)
    assert result["least"] == least[0] and result["greatest"] == greatest[0]
    assert result["idd_spread_lsb"] == pytest.approx(0.03 / 5.0, rel=1e-9)


def test_lsb_is_the_mean_of_both_settings():
    print("\ncheck: LSBs of 5.0 and 5.1 uA in the two settings give 5.05 uA, and the spread is divided by it")
    result = supply.figures(points_of({("low", 0): 92.101}, lsb=(5.0, 5.1)))
    assert result["lsb_ua"] == pytest.approx(5.05, rel=1e-12)
    assert result["idd_spread_lsb"] == pytest.approx(0.101 / 5.05, rel=1e-9)
    assert result["iddd_spread_ua"] == pytest.approx(15e-6, rel=1e-9)


@pytest.mark.parametrize("lsb", [(0.0, 5.0), (5.0, -1.0)])
def test_no_lsb_fails(lsb):
    print(f"\ncheck: IOUTP steps of {lsb} uA a code give no LSB and are refused")
    with pytest.raises(AllcalError, match="no LSB"):
        supply.figures(points_of(lsb=lsb))


def test_log_read_back():
    print("\ncheck: the log of a run gives every point back")
    points = points_of({("high", 7): 92.000123})
    assert supply.read_log(log_of(points)) == pytest.approx(points, abs=1e-12)


@pytest.mark.parametrize("label, text, words", [
    ("code 7 of the high setting missing", log_of(points_of(), skip=("idd_ua_high_code7",)),
     "no idd_ua_high_code7$"),
    ("every point missing", "Circuit: dac4 supply bench\n", "no idd_ua_low_code0, .* and 124 more"),
    ("a value that does not parse", log_of(points_of(), garble="9.2.0e+01"), "is not a number"),
    ("a value that is nan", log_of(points_of(), garble="nan"), "not a finite number"),
    ("a point printed twice", log_of(points_of(), extra="idd_ua_low_code4 = 9.2e1\n"), "printed twice"),
    ("code 16", log_of(points_of(), extra="idd_ua_low_code16 = 9.2e1\n"), "outside 0 to 15"),
    ("a setting the bench has not", log_of(points_of(), extra="idd_ua_mid_code3 = 9.2e1\n"), "no output setting"),
])
def test_unreadable_log_fails(label, text, words):
    print(f"\ncheck: {label} fails")
    with pytest.raises(AllcalError, match=words):
        supply.read_log(text)


def printed(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def test_command_prints_the_figures(tmp_path, allcal):
    print("\ncheck: allcal bench supply reads run.log in SIGNOFF_DIR and prints name = value lines")
    (tmp_path / "run.log").write_text(log_of(points_of({("low", 2): 92.25, ("high", 5): 91.75})))
    run = allcal("bench", "supply", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    print("      " + run.stdout.replace("\n", "\n      "))
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout, "idd_spread_lsb") == pytest.approx(0.1, rel=1e-8)
    assert printed(run.stdout, "idd_min_ua") == pytest.approx(91.75, rel=1e-9)
    assert printed(run.stdout, "idd_max_ua") == pytest.approx(92.25, rel=1e-9)
    assert "least at code 5 with IOUTP at 1.1 V" in run.stdout
    assert "greatest at code 2 with IOUTP at 0.3 V" in run.stdout


@pytest.mark.parametrize("label, words, text, message", [
    ("no log and no SIGNOFF_DIR", (), None, "SIGNOFF_DIR is not set"),
    ("a log that does not exist", ("--log", "nosuch.log"), None, "no such log"),
    ("a folder named as the log", ("--log", "{folder}"), None, "a folder, not a log"),
    ("a log without code 3", ("--log", "{folder}/run.log"), log_of(points_of(), skip=("ioutn_ua_low_code3",)),
     "no ioutn_ua_low_code3"),
])
def test_command_fails_on_bad_input(refused_post, label, words, text, message):
    print(f"\ncheck: {label}")
    refused_post("supply", words, text, message, "idd_spread_lsb")


def standin_run(under_title, folder, netlist):
    """Run the supply deck on a stand-in dac4 of ideal currents, as signoff would with vdd = 1.8 V."""
    deck = under_title((BENCHES / "supply.sp").read_text().splitlines(), netlist)
    return supply.read_log(spice.run(deck, folder))


def test_deck_steps_every_code_in_both_settings(tmp_path, standin_currents, under_title):
    print("\ncheck: code k of the supply bench puts u0 to u(k-1) on IOUTP in both settings, at a constant VDD current")
    cells, spare = standin_currents
    points = standin_run(under_title, tmp_path / "run", CASES / "dac4_standin.spice")
    total = sum(cells) + spare
    for side in supply.SIDES:
        for code in range(16):
            on = sum(cells[:code])
            assert points["ioutp", side, code] == pytest.approx(on, abs=1e-6), f"{side} code {code}"
            assert points["ioutn", side, code] == pytest.approx(total - on, abs=1e-6), f"{side} code {code}"
    result = supply.figures(points)
    print(f"      LSB {result['lsb_ua']:.6f} uA, VDD {result['idd_min_ua']:.6f} to {result['idd_max_ua']:.6f} uA")
    assert result["lsb_ua"] == pytest.approx(76.17 / 15, abs=1e-6)
    assert result["idd_spread_lsb"] < 1e-6


def test_cell_switched_off_gives_its_share_of_a_lsb(tmp_path, under_title):
    print("\ncheck: a stand-in whose u0 stops instead of steering to IOUTN gives 5 uA of spread, 0.9846 LSB")
    text = (CASES / "dac4_standin.spice").read_text()
    assert text.count("BN0 VDD IOUTN") == 1
    stopped = tmp_path / "dac4_stopped.spice"
    stopped.write_text(re.sub(r"^BN0 .*$", "BN0 VDD IOUTN I=0", text, flags=re.M))
    result = supply.figures(standin_run(under_title, tmp_path / "run", stopped))

    # u0 carries 5.00 uA and the LSB is the stand-in's full scale of 76.17 uA over 15 codes
    hand = 5.00 / (76.17 / 15)
    print(f"      idd_spread_lsb {result['idd_spread_lsb']:.6f}, by hand {hand:.6f}")
    assert result["idd_spread_lsb"] == pytest.approx(hand, abs=1e-6)
    assert result["least"] == ("low", 0) and result["greatest"][1] >= 1



def schematic_deck(under_title, built, bench, control):
    """A bench's circuit on the schematic of dac4 at tt and -40 C, with its control block replaced."""
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    circuit = [line for line in lines[:lines.index(".control")] if not line.startswith(".options")]
    return under_title(circuit, built / "dac4.spice", "tt", -40,
                       [".options klu reltol=1e-9 abstol=1e-16 vntol=1e-12"]) + control + "\n.end\n"


def test_vdd_change_against_sixteen_cells(built_dac4, tmp_path, under_title):
    print("\ncheck: code 0 with both outputs at 1.1 V against 0.3 V moves the VDD current by 16 times one cell's "
          "change on the unit bench, within 30 %")
    both = schematic_deck(under_title, built_dac4, "supply", """.control
set numdgt=15
alter voutp dc = 1.1
alter voutn dc = 1.1
op
echo "phase high"
let idd_ua = -i(vdd)*1e6
print idd_ua
alter voutp dc = 0.3
alter voutn dc = 0.3
op
echo "phase low"
let idd_ua = -i(vdd)*1e6
print idd_ua
echo "done"
.endc""")
    high, low = (phase["idd_ua"] for phase in spice.values(spice.run(both, tmp_path / "supply")))

    # u8 alone on IOUTP, stepped between the same two voltages
    one = schematic_deck(under_title, built_dac4, "unit", """.control
set numdgt=15
alter voutp dc = 1.1
op
echo "phase high"
let ioutp_ua = i(voutp)*1e6
print ioutp_ua
alter voutp dc = 0.3
op
echo "phase low"
let ioutp_ua = i(voutp)*1e6
print ioutp_ua
echo "done"
.endc""")
    cell_high, cell_low = (phase["ioutp_ua"] for phase in spice.values(spice.run(one, tmp_path / "unit")))
    change, cells = high - low, 16 * (cell_high - cell_low)
    print(f"      VDD {low:.9f} to {high:.9f} uA, a change of {change * 1e3:.4f} nA; "
          f"u8 {cell_low:.9f} to {cell_high:.9f} uA, 16 times {cells * 1e3:.4f} nA")

    # A higher output leaves the sources less room, so both currents fall
    assert cells < 0
    assert change == pytest.approx(cells, rel=0.30)
