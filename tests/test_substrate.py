"""Substrate bench tests."""

import re
from pathlib import Path

import pytest

from allcal import spice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "benches" / "substrate.sp"
INCLUDE = ".include $ROOT/build/dac4/unit_source.spice"


def printed(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


@pytest.fixture(scope="module")
def built(built_dac4):
    return built_dac4


@pytest.fixture(scope="module")
def schematic_deck(under_title):
    """Return a function that puts the kit at tt, a temperature and the schematic of dac4 under a deck's title."""
    return lambda built, lines, temp: under_title(lines, built / "dac4.spice", "tt", temp)


@pytest.fixture(scope="module")
def bench_run(built, schematic_deck, tmp_path_factory):
    """Run the substrate bench on the schematic of dac4 at tt and -40 C."""
    text = BENCH.read_text()
    assert text.count(INCLUDE) == 1
    text = text.replace(INCLUDE, f".include \"{(built / 'unit_source.spice').as_posix()}\"")
    deck = schematic_deck(built, text.splitlines(), -40)
    log = spice.run(deck, tmp_path_factory.mktemp("substrate"))
    print("\n      substrate bench on the schematic at tt -40 C:")
    for name in ("idn_ua", "iout_ua", "gmbs_over_id", "nfet_rel_1k_per_v", "block_rel_1k_per_v", "ratio_min",
                 "ratio_min_hz"):
        print(f"        {name} = {printed(log, name):.6g}")
    return log


def test_nfet_figure_is_its_body_effect(bench_run):
    print("\ncheck: the nfet's 1 kHz figure is its gmbs over Id at the same operating point, within 10 %")
    figure, hand = printed(bench_run, "nfet_rel_1k_per_v"), printed(bench_run, "gmbs_over_id")
    print(f"      {figure:.4f} /V against gmbs/Id {hand:.4f} /V")
    assert printed(bench_run, "idn_ua") == pytest.approx(5.0, rel=1e-3)
    assert figure == pytest.approx(hand, rel=0.10)

    # A body on the gate's place reads gm/Id, about 20 /V at this current; half or twice gmbs is also out
    assert 2.0 < figure < 8.0


def test_ratio_min_is_the_least_printed(bench_run):
    print("\ncheck: ratio_min is no larger than the ratios at either end and lies inside the sweep")
    least = printed(bench_run, "ratio_min")
    assert least <= printed(bench_run, "ratio_1k") and least <= printed(bench_run, "ratio_100meg")
    assert 1e3 <= printed(bench_run, "ratio_min_hz") <= 1e8
    assert printed(bench_run, "iout_ua") == pytest.approx(75.0, rel=0.02)


def steps_deck(built, schematic_deck):
    """The bench's circuit without the nfet, with VSS stepped to -1 mV and +1 mV."""
    lines = BENCH.read_text().splitlines()
    keep = [line for line in lines[:lines.index(".control")]
            if not line.startswith((".include", "vgn", "vdn", "xn"))]
    return schematic_deck(built, keep, -40) + """.options reltol=1e-9 abstol=1e-16 vntol=1e-12
.control
set numdgt=15
alter vss dc = -1e-3
op
echo "phase low"
let iout_ua = i(voutp)*1e6
print iout_ua
alter vss dc = 1e-3
op
echo "phase high"
let iout_ua = i(voutp)*1e6
print iout_ua
echo "done"
.endc
.end
"""


@pytest.fixture(scope="module")
def stepped(built, schematic_deck, tmp_path_factory):
    """Relative change of I(IOUTP) per volt of VSS from two operating points."""
    text = spice.run(steps_deck(built, schematic_deck), tmp_path_factory.mktemp("steps"))
    low, high = (phase["iout_ua"] for phase in spice.values(text))
    figure = abs(high - low) / 2e-3 / 75.0
    print(f"\n      I(IOUTP) {low:.12f} uA at -1 mV and {high:.12f} uA at +1 mV: {figure:.4e} /V")
    return figure


@pytest.mark.xfail(strict=True, reason="listed miss: at 1 kHz the drain capacitance of the unit sources already "
                                       "carries several times the DC change, so the two figures differ")
def test_block_figure_against_two_operating_points(bench_run, stepped):
    print("\ncheck: the block's 1 kHz figure against VSS stepped to -1 mV and +1 mV, within 10 %")
    figure = printed(bench_run, "block_rel_1k_per_v")
    print(f"      the bench at 1 kHz {figure:.4e} /V, the steps {stepped:.4e} /V, {figure / stepped:.2f} times")
    assert figure == pytest.approx(stepped, rel=0.10)


def test_block_figure_at_1hz_against_two_operating_points(built, stepped, schematic_deck, tmp_path):
    print("\ncheck: the bench's block figure with its sweep started at 1 Hz against the two operating points")
    text = BENCH.read_text().replace(INCLUDE, f".include \"{(built / 'unit_source.spice').as_posix()}\"")
    assert text.count("ac dec 10 1k 100meg") == 1
    text = text.replace("ac dec 10 1k 100meg", "ac dec 10 1 100meg")
    log = spice.run(schematic_deck(built, text.splitlines(), -40), tmp_path / "from_1hz")
    figure = printed(log, "block_rel_1k_per_v")
    print(f"      the bench at 1 Hz {figure:.4e} /V, the steps {stepped:.4e} /V")
    assert figure == pytest.approx(stepped, rel=0.10)
