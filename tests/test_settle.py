"""Settling bench tests: the deck on a stand-in dac4 against the RC formula, its load sizing at the kit's high
resistor and capacitor corner, its guard on the end values, and the block against an ideal load."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from allcal import spice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "settle.sp"
STANDIN = CASES / "dac4_standin.spice"

# Full scale of the stand-in dac4 in uA: u0 to u14 at 5 uA + k x 10 nA, with u8 at 5.2 uA in place of 5.08 uA
STANDIN_FULL = sum(5 + 0.01 * k for k in range(15)) + 0.12
BAND = 0.025
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def ideal_load(text):
    """Return the settle deck with an ideal 10 kOhm and 1 pF in place of every kit resistor and capacitor."""
    text, resistors = re.subn(r"^x(r\w*) (\S+) (\S+) \S+ sky130_fd_pr__res_xhigh_po .*$", r"\1 \2 \3 10k", text,
                              flags=re.M)
    text, capacitors = re.subn(r"^x(c\w*) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 .*$", r"\1 \2 \3 1p", text,
                               flags=re.M)
    assert (resistors, capacitors) == (3, 3), "the deck no longer has two loads and one replica of each"
    return text


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text) if re.fullmatch(r"[-+.\deE]+", value)}


def run(under_title, folder, text, netlist, corner, temp):
    deck = under_title(text.splitlines(), netlist, corner, temp)
    log = spice.run(deck, folder)
    print(f"      {folder.name}: " + ", ".join(f"{name} {value:.5g}" for name, value in figures(log).items()
                                                if name.startswith(("t_", "r_", "c_", "v_"))))
    return log


def formula(full_ua, r_kohm=10.0, c_pf=1.0):
    """Return the RC settling of a current step of full_ua into r_kohm and c_pf to within 25 mV, in ns."""
    return r_kohm * c_pf * math.log(full_ua * r_kohm * 1e-3 / BAND)


def test_standin_against_the_rc_formula(tmp_path, under_title):
    expected = formula(STANDIN_FULL)
    print(f"\ncheck: ideal current steps of {STANDIN_FULL:.2f} uA into 10 kOhm and 1 pF settle in "
          f"10 ns x ln({STANDIN_FULL * 1e-2:.4f} V / 25 mV) = {expected:.3f} ns on both edges")
    log = run(under_title, tmp_path / "ideal", ideal_load(DECK.read_text()), STANDIN, "tt", 27)
    found = figures(log)
    assert found["r_load_kohm"] == pytest.approx(10, rel=1e-6)
    assert found["c_load_pf"] == pytest.approx(1, rel=1e-6)
    assert found["t_rise_ns"] == pytest.approx(expected, abs=0.05)
    assert found["t_fall_ns"] == pytest.approx(expected, abs=0.05)
    assert found["t_settle_ns"] == max(found["t_rise_ns"], found["t_fall_ns"])


def test_load_sized_at_the_high_resistor_and_capacitor_corner(tmp_path, under_title):
    print("\ncheck: at the kit's hh corner and -40 C the deck resizes its load to 10 kOhm and 1 pF within 0.1 %, "
          "and the stand-in settles as the formula gives for the load it read")
    log = run(under_title, tmp_path / "kit", DECK.read_text(), STANDIN, "hh", -40)
    found = figures(log)
    passes = re.findall(r"^settle: pass (\d+), .* r_load = (\S+) kOhm, c_load = (\S+) pF$", log, re.M)
    print(f"      passes: {passes}")
    first_r, first_c = float(passes[0][1]), float(passes[0][2])
    assert first_r > 11 and first_c > 1.1, "the first size should read well above 10 kOhm and 1 pF at hh and -40 C"
    assert len(passes) >= 2
    assert found["r_load_kohm"] == pytest.approx(10, rel=1e-3)
    assert found["c_load_pf"] == pytest.approx(1, rel=1e-3)
    expected = formula(STANDIN_FULL, found["r_load_kohm"], found["c_load_pf"])
    assert found["t_rise_ns"] == pytest.approx(expected, rel=0.01)
    assert found["t_fall_ns"] == pytest.approx(expected, rel=0.01)
    assert "t_settle_ns" in found


@pytest.mark.parametrize("scale, leak_ua, printed", [
    (1.049, 0, True), (1.051, 0, False), (0.920, 0, True), (0.918, 0, False), (1, 2.4, True), (1, 2.6, False)])
def test_no_figure_past_the_end_value_guards(tmp_path, under_title, scale, leak_ua, printed):
    full = STANDIN_FULL * scale * 1e-2
    print(f"\ncheck: a stand-in {scale} times as strong, with {leak_ua} uA into IOUTP at every code, ends at "
          f"{full + leak_ua * 1e-2:.4f} V and {leak_ua * 10:.0f} mV, and the deck "
          f"{'prints' if printed else 'prints no'} t_settle_ns against its bounds of 0.7 to 0.8 V and 25 mV")
    text = re.sub(r"I=([\d.]+)u\*", lambda found: f"I={float(found.group(1)) * scale:.6f}u*", STANDIN.read_text())
    text = text.replace(".ends", f"ILEAK VDD IOUTP {leak_ua}u\n.ends")
    netlist = tmp_path / "changed.spice"
    netlist.write_text(text)
    log = run(under_title, tmp_path / "changed", ideal_load(DECK.read_text()), netlist, "tt", 27)
    assert ("t_settle_ns" in figures(log)) is printed
    assert ("settle: no figure" in log) is not printed


def test_block_against_an_ideal_load(built_dac4, tmp_path, under_title):
    print("\ncheck: the schematic dac4 at tt and 27 C into an ideal 10 kOhm and 1 pF settles within 10 % of "
          "ln(30) x 10 ns = 34.0 ns, and into the kit's load within 10 % of that ideal figure")
    netlist = built_dac4 / "dac4.spice"
    with ThreadPoolExecutor(2) as pool:
        ideal = pool.submit(run, under_title, tmp_path / "ideal", ideal_load(DECK.read_text()), netlist, "tt", 27)
        kit = pool.submit(run, under_title, tmp_path / "kit", DECK.read_text(), netlist, "tt", 27)
        ideal, kit = figures(ideal.result()), figures(kit.result())
    hand = 10 * math.log(30)
    assert ideal["t_settle_ns"] == pytest.approx(hand, rel=0.1)
    assert kit["t_settle_ns"] == pytest.approx(ideal["t_settle_ns"], rel=0.1)


def test_output_capacitance_study_reads_a_known_capacitor(tmp_path, under_title):
    print("\ncheck: benches/cout.sp reads 25 fF on IOUTP of a stand-in dac4 as 25 fF at both codes and every voltage")
    netlist = tmp_path / "loaded.spice"
    netlist.write_text(STANDIN.read_text().replace(".ends", "COUT IOUTP VSS 25f\n.ends"))
    log = spice.run(under_title((ROOT / "benches" / "cout.sp").read_text().splitlines(), netlist), tmp_path / "cout")
    found = {name: value for name, value in figures(log).items() if name.startswith("c_out_ff_")}
    print(f"      {found}")
    assert sorted(found) == sorted(f"c_out_ff_code{code}_mv{mv}" for code in (0, 15) for mv in (50, 375, 700))
    for name, value in found.items():
        assert value == pytest.approx(25, rel=0.01), name
