"""Full-scale tracking bench tests: the arithmetic against hand figures, the deck on a stand-in dac4, and the static bench."""

import os
import re
import tomllib
from pathlib import Path

import pytest

from allcal import AllcalError, spice
from allcal.checks import static, tracking

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BENCHES = ROOT / "benches"

# Full scale of the stand-in dac4 (tests/cases/dac4_standin.spice), which does not follow Iref, in uA
STANDIN_FULL = 76.17


def spec_bounds(row):
    limits = tomllib.loads((ROOT / "signoff" / "dac4.limits.toml").read_text())
    spec = next(spec for spec in limits["spec"] if spec["name"] == row)
    return spec["min"], spec["max"]


# The value that a garbled log spoils
GARBLED = "ioutp_ua_code15_step2"


def log_of(steps, skip=(), garble=None, extra=""):
    """Write an ngspice print log of the tracking bench from (Iref, I(0), I(15)) of each step."""
    lines = ["Circuit: dac4 full-scale tracking bench"]
    for step, values in enumerate(steps, start=1):
        for name, value in zip(tracking.NAMES, values):
            printed = f"{name}_step{step}"
            if printed in skip:
                continue
            lines.append(f"{printed} = {garble if printed == GARBLED and garble else f'{value:.10e}'}")
    return "\n".join(lines) + "\n" + extra


def ideal_steps(scale=1.0):
    return [(iref, 1e-5, 15 * iref * scale) for iref in tracking.CURRENTS]


def test_error_just_past_and_inside_each_bound():
    low, high = spec_bounds("fs_tracking")
    print(f"\ncheck: full scale 1.0001 and 0.9999 times each bound of the row ({low} and {high} %) at every Iref")
    for iref in tracking.CURRENTS:
        for bound in (low, high):
            for factor, past in ((1.0001, True), (0.9999, False)):
                error = bound * factor
                result = tracking.figures(iref, 0.0, 15 * iref * (1 + error / 100))
                assert result["fs_err_pct"] == pytest.approx(error, rel=1e-9)
                assert (not low <= result["fs_err_pct"] <= high) is past, f"{iref} uA, {error} %"


def test_figures_by_hand():
    print("\ncheck: I(0) 0.01 uA and I(15) 76.17 uA at Iref 5 uA give +1.56 % and an LSB of 5.0773 uA")
    result = tracking.figures(5.0, 0.01, STANDIN_FULL)
    assert result["fs_err_pct"] == pytest.approx((76.17 - 75) / 75 * 100, rel=1e-12)
    assert result["fs_err_pct"] == pytest.approx(1.56, abs=1e-9)
    assert result["lsb_ua"] == pytest.approx(76.16 / 15, rel=1e-12)


def test_same_error_as_the_static_bench():
    print("\ncheck: the tracking figure of a current set equals the static bench's for the same I(15) and Iref")
    currents = [5.001 * code for code in range(16)]
    assert tracking.figures(5.0, currents[0], currents[15])["fs_err_pct"] == pytest.approx(
        static.figures(currents, 5.0)["fs_err_pct"], rel=1e-12)


def test_zero_iref_fails():
    print("\ncheck: an Iref of zero is refused")
    with pytest.raises(AllcalError, match="above zero"):
        tracking.figures(0.0, 0.0, 75.0)


def test_log_read_back():
    print("\ncheck: the log of a run gives every step back, in the bench's order")
    steps = ideal_steps(1.001)
    read = tracking.read_log(log_of(steps))
    assert [value for step in read for value in step] == pytest.approx([value for step in steps for value in step],
                                                                       rel=1e-9)


@pytest.mark.parametrize("label, text, words", [
    ("code 15 of the second step missing", log_of(ideal_steps(), skip=("ioutp_ua_code15_step2",)),
     "no ioutp_ua_code15_step2$"),
    ("the Iref of the third step missing", log_of(ideal_steps(), skip=("iref_ua_step3",)), "no iref_ua_step3$"),
    ("every step missing", "Circuit: dac4 full-scale tracking bench\n", "no iref_ua_step1, .*ioutp_ua_code15_step3"),
    ("a value that does not parse", log_of(ideal_steps(), garble="7.5.0e+01"), "is not a number"),
    ("a value that is inf", log_of(ideal_steps(), garble="inf"), "not a finite number"),
    ("a step printed twice", log_of(ideal_steps(), extra="iref_ua_step1 = 2.5\n"), "printed twice"),
    ("a fourth step", log_of(ideal_steps(), extra="iref_ua_step4 = 10\n"), "outside 1 to 3"),
    ("the currents in another order", log_of([(5.0, 0, 75.0), (2.5, 0, 37.5), (7.5, 0, 112.5)]),
     "step 1 sets 2.5 uA"),
])
def test_unreadable_log_fails(label, text, words):
    print(f"\ncheck: {label} fails")
    with pytest.raises(AllcalError, match=words):
        tracking.read_log(text)


def test_command_prints_three_errors_in_order(tmp_path, allcal):
    print("\ncheck: allcal bench fstrack prints fs_err_pct and lsb_ua once for each Iref, in the bench's order")
    steps = [(2.5, 0.0, 37.5 * 1.01), (5.0, 0.0, 75.0), (7.5, 0.0, 112.5 * 0.98)]
    (tmp_path / "run.log").write_text(log_of(steps))
    run = allcal("bench", "fstrack", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    print("      " + run.stdout.replace("\n", "\n      "))
    assert run.returncode == 0, run.stderr
    errors = [float(value) for value in re.findall(r"^fs_err_pct = (\S+)$", run.stdout, re.M)]
    lsbs = [float(value) for value in re.findall(r"^lsb_ua = (\S+)$", run.stdout, re.M)]
    assert errors == pytest.approx([1.0, 0.0, -2.0], abs=1e-7)
    assert lsbs == pytest.approx([2.525, 5.0, 7.35], rel=1e-9)


@pytest.mark.parametrize("label, words, text, message", [
    ("no log and no SIGNOFF_DIR", (), None, "SIGNOFF_DIR is not set"),
    ("a log that does not exist", ("--log", "nosuch.log"), None, "no such log"),
    ("a log without the second Iref", ("--log", "{folder}/run.log"), log_of(ideal_steps(), skip=("iref_ua_step2",)),
     "no iref_ua_step2"),
])
def test_command_fails_on_bad_input(refused_post, label, words, text, message):
    print(f"\ncheck: {label}")
    refused_post("fstrack", words, text, message, "fs_err_pct")


def test_deck_steps_iref_and_both_codes(tmp_path, under_title):
    print("\ncheck: the tracking deck sets 2.5, 5 and 7.5 uA in turn and reads codes 0 and 15 at each")
    deck = under_title((BENCHES / "fstrack.sp").read_text().splitlines(), CASES / "dac4_standin.spice")
    steps = tracking.read_log(spice.run(deck, tmp_path / "run"))
    for (iref, zero, full), current in zip(steps, tracking.CURRENTS):
        print(f"      Iref {iref:g} uA: I(0) {zero:.6g} uA, I(15) {full:.6f} uA")
        assert iref == pytest.approx(current, abs=1e-9)
        assert zero == pytest.approx(0.0, abs=1e-6)
        assert full == pytest.approx(STANDIN_FULL, abs=1e-6)

    # The stand-in's full scale stays at 76.17 uA, so the error is measured against each Iref in turn
    errors = [tracking.figures(*step)["fs_err_pct"] for step in steps]
    assert errors == pytest.approx([(STANDIN_FULL / (15 * iref) - 1) * 100 for iref in tracking.CURRENTS], abs=1e-5)



def schematic_run(under_title, built, bench, folder):
    deck = under_title((BENCHES / f"{bench}.sp").read_text().splitlines(), built / "dac4.spice", "ss", 125)
    return spice.run(deck, folder)


def test_5ua_figure_against_the_static_bench(built_dac4, tmp_path, under_title):
    print("\ncheck: the tracking bench's 5 uA error against the static bench's at ss and 125 C, within 0.001 points")
    steps = tracking.read_log(schematic_run(under_title, built_dac4, "fstrack", tmp_path / "fstrack"))
    currents, iref = static.read_log(schematic_run(under_title, built_dac4, "static", tmp_path / "static"))
    tracked = tracking.figures(*steps[1])["fs_err_pct"]
    alone = static.figures(currents, iref)["fs_err_pct"]
    print(f"      tracking {tracked:+.6f} %, static {alone:+.6f} %; at 2.5 and 7.5 uA "
          f"{tracking.figures(*steps[0])['fs_err_pct']:+.6f} and {tracking.figures(*steps[2])['fs_err_pct']:+.6f} %")
    assert steps[1][0] == pytest.approx(iref, abs=1e-9)
    assert tracked == pytest.approx(alone, abs=0.001)
