"""make mc-long report tests: hand figures on the committed sample logs, bounds just past each limit, and bad logs."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from allcal import AllcalError
from allcal.checks import mc_long

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "mc_long"
LIMITS = ROOT / "signoff" / "dac4.limits.toml"
UNIT = Path(__file__).parent / "cases" / "dac4_unit.json"

# Chi-square quantiles from a printed table: 2 degrees of freedom at 0.975 and 0.025, and 42 at the same
CHI2_2 = (7.3778, 0.050636)
CHI2_42 = (61.777, 25.999)


def rows():
    return mc_long.read_rows(LIMITS)


@pytest.fixture
def runs(tmp_path):
    """Copy the case into a scratch folder and name its logs run.log, as signoff does; the case keeps them as
    run.txt, because logs are not committed."""
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    for log in folder.rglob("run.txt"):
        log.rename(log.with_name("run.log"))
    return folder


def test_figures_of_the_sample_logs_by_hand(runs):
    print("\ncheck: irel 0.996, 1.000, 1.007 give a mean of 1.001 and a sigma of sqrt(62e-6 / 2)")
    values, steps = mc_long.corner_samples(runs, "tt_m40", 3)
    figure = mc_long.describe(values["irel"])
    sigma = math.sqrt(62e-6 / 2)
    assert figure["n"] == 3
    assert figure["mean"] == pytest.approx(1.001, rel=1e-12)
    assert figure["sigma"] == pytest.approx(sigma, rel=1e-9)
    print(f"check: its interval is sigma sqrt(2 / {CHI2_2[0]}) to sigma sqrt(2 / {CHI2_2[1]})")
    low, high = figure["interval"]
    assert low == pytest.approx(sigma * math.sqrt(2 / CHI2_2[0]), rel=1e-4)
    assert high == pytest.approx(sigma * math.sqrt(2 / CHI2_2[1]), rel=1e-4)
    print("check: sample 3 has 1.5 uA more at code 7, so INL 0.3 LSB and DNL 0.3 LSB; sample 2's Iref of 4.9 uA "
          "gives +2.0408 %")
    assert values["inl_max_lsb"][2] == pytest.approx(0.3, rel=1e-9)
    assert values["dnl_max_lsb"][2] == pytest.approx(0.3, rel=1e-9)
    assert values["fs_err_pct"][1] == pytest.approx((75 - 73.5) / 73.5 * 100, rel=1e-9)
    assert steps.shape == (3, 15)


def test_unit_sigma_from_every_cell_by_hand(runs):
    print("\ncheck: the 45 steps deviate by 2 x 0.06^2 + 2 x 0.02^2 + 2 x 0.3^2 = 0.188 squared, over 3 x 14 "
          "degrees of freedom")
    _, steps = mc_long.corner_samples(runs, "tt_m40", 3)
    pooled = mc_long.unit_sigma(steps)
    sigma = math.sqrt(0.188 / 42)
    assert pooled["cells"] == 45
    assert pooled["freedom"] == 42
    assert pooled["sigma"] == pytest.approx(sigma, rel=1e-9)
    low, high = pooled["interval"]
    assert low == pytest.approx(sigma * math.sqrt(42 / CHI2_42[0]), rel=1e-4)
    assert high == pytest.approx(sigma * math.sqrt(42 / CHI2_42[1]), rel=1e-4)
    print("check: the same as the rms of the deviations times sqrt(15/14)")
    deviations = steps / steps.mean(axis=1, keepdims=True) - 1
    assert pooled["sigma"] == pytest.approx(math.sqrt(np.mean(deviations ** 2) * 15 / 14), rel=1e-12)


def test_unit_sigma_drops_each_samples_common_error(runs):
    print("\ncheck: scaling one sample's steps by 1.1 leaves the unit sigma as it was")
    _, steps = mc_long.corner_samples(runs, "tt_m40", 3)
    scaled = steps.copy()
    scaled[1] *= 1.1
    assert mc_long.unit_sigma(scaled)["sigma"] == pytest.approx(mc_long.unit_sigma(steps)["sigma"], rel=1e-12)


def test_samples_outside_a_limit_are_counted(runs):
    table = rows()
    values, _ = mc_long.corner_samples(runs, "tt_m40", 3)
    print("\ncheck: sample 3 lies outside the inl and dnl rows, sample 2 outside the full_scale row")
    for name in ("inl_max_lsb", "dnl_max_lsb", "fs_err_pct"):
        result = mc_long.judged(values[name], table[name])
        assert result["samples"] == 1, name
    print("check: the unit_sigma row bounds no single sample, and 3 samples make no set of 40")
    result = mc_long.judged(values["irel"], table["irel"])
    assert result["samples"] is None
    assert result["sets"] == 0
    assert not result["holds"]


def test_each_bound_just_past_and_inside():
    table = rows()
    print("\ncheck: inl 0.2501 is outside and 0.2499 inside; full scale -2.0001 and 2.0001 outside, "
          "-1.9999 and 1.9999 inside")
    assert mc_long.outside(0.2501, table["inl_max_lsb"])
    assert not mc_long.outside(0.2499, table["inl_max_lsb"])
    assert mc_long.outside(0.2501, table["dnl_max_lsb"])
    assert not mc_long.outside(0.2499, table["dnl_max_lsb"])
    for value, past in ((-2.0001, True), (2.0001, True), (-1.9999, False), (1.9999, False)):
        assert mc_long.outside(value, table["fs_err_pct"]) is past
    print("check: sigma/mean just past 0.005 fails and just inside holds")
    for ratio, holds in ((0.00501, False), (0.00499, True)):
        # Place two samples at 1 -/+ a, whose sigma is a sqrt(2) about a mean of 1
        half = ratio / math.sqrt(2)
        result = mc_long.judged(np.array([1 - half, 1 + half]), table["irel"])
        assert result["statistic"][0] == pytest.approx(ratio, rel=1e-9)
        assert result["holds"] is holds


def test_least_and_greatest_in_both_orders():
    table = rows()
    print("\ncheck: the full_scale row's least and greatest sample, and mean -/+ 3 sigma, whichever order")
    for values in ([-0.5, 0.1, 2.3], [2.3, 0.1, -0.5]):
        result = mc_long.judged(np.array(values), table["fs_err_pct"])
        assert result["statistic"] == [-0.5, 2.3]
        assert result["samples"] == 1 and not result["holds"]
    for values in ([0.01, 0.02, 0.12], [0.12, 0.02, 0.01]):
        low, high = mc_long.statistic(np.array(values), table["inl_max_lsb"])
        assert low < high
        assert high == pytest.approx(0.05 + 3 * np.std([0.01, 0.02, 0.12], ddof=1), rel=1e-12)


def test_sets_of_the_rows_sample_count():
    table = rows()
    print("\ncheck: 80 samples make two sets of 40, and only the second, with a 1 % sigma, fails the unit_sigma row")
    rng = np.random.default_rng(3)
    first = 1 + 0.001 * rng.standard_normal(40)
    second = 1 + 0.01 * rng.standard_normal(40)
    result = mc_long.judged(np.concatenate([first, second]), table["irel"])
    assert (result["sets"], result["sets_failed"]) == (2, 1)
    result = mc_long.judged(np.concatenate([second, first]), table["irel"])
    assert (result["sets"], result["sets_failed"]) == (2, 1)


@pytest.mark.parametrize("damage, says", [
    ("missing unit", "tt_m40_sample_2/run.log: the unit bench log of sample 2 at tt_m40 not found"),
    ("missing static", "tt_m40_sample_3/run.log: the static bench log of sample 3 at tt_m40 not found"),
    ("garbled irel", "irel = 1.00x is not a number"),
    ("twice irel", "irel is printed 2 times"),
    ("no code", "no current for code 9"),
    ("nul", "holds a NUL byte"),
    ("no run record", "the record of the run not found"),
    ("garbled run record", "samples = 'three' is not a int"),
    ("no unit_sigma row", "no [[spec]] row judges irel"),
])
def test_a_missing_or_garbled_log_fails(tmp_path, runs, damage, says):
    unit2 = runs / "spec" / "unit" / "tt_m40_sample_2" / "run.log"
    static3 = runs / "spec" / "static" / "tt_m40_sample_3" / "run.log"
    if damage == "missing unit":
        unit2.unlink()
    elif damage == "missing static":
        static3.unlink()
    elif damage == "garbled irel":
        unit2.write_text(unit2.read_text().replace("irel = 1.0000000000e+00", "irel = 1.00x"))
    elif damage == "twice irel":
        unit2.write_text(unit2.read_text() + "irel = 1.0\n")
    elif damage == "no code":
        static3.write_text("".join(line for line in static3.read_text().splitlines(True) if "code9 " not in line))
    elif damage == "nul":
        static3.write_text(static3.read_text() + "\0\n")
    elif damage == "no run record":
        (runs / "run.toml").unlink()
    elif damage == "garbled run record":
        (runs / "run.toml").write_text((runs / "run.toml").read_text().replace("samples = 3", 'samples = "three"'))
    limits = LIMITS
    if damage == "no unit_sigma row":
        limits = tmp_path / "dac4.limits.toml"
        limits.write_text(LIMITS.read_text().replace('figure = "unit.irel"', 'figure = "unit.ioutp_ua"'))
    out = tmp_path / "mc_long.rst"
    out.write_text("old page\n")
    print(f"\ncheck: {damage} stops the report with '{says}' and leaves the old page")
    with pytest.raises(AllcalError, match=re.escape(says)):
        mc_long.report(runs, limits, UNIT, out, corners=["tt_m40"], echo=print)
    assert out.read_text() == "old page\n"


def test_command_writes_the_page(tmp_path, runs):
    out = tmp_path / "mc_long.rst"
    print("\ncheck: allcal report mc-long on the sample logs writes the page with the hand figures")
    done = subprocess.run([sys.executable, "-m", "allcal", "report", "mc-long", "--runs", str(runs), "--corners",
                           "tt_m40", "--unit", str(UNIT), "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    page = out.read_text()
    assert page.startswith(".. Generated by python3 -m allcal report mc-long")
    assert "commit case" in page and "in 125 s" in page
    assert f"{math.sqrt(62e-6 / 2):.4g}" in page
    assert f"{math.sqrt(0.188 / 42) * 100:.4f} %" in page
    assert "1 of 3 samples" in page


def test_command_refuses_a_folder_as_the_page(tmp_path, runs):
    print("\ncheck: an --out that is a folder is refused with one line")
    done = subprocess.run([sys.executable, "-m", "allcal", "report", "mc-long", "--runs", str(runs), "--corners",
                           "tt_m40", "--unit", str(UNIT), "--out", str(tmp_path)], cwd=ROOT, capture_output=True,
                          text=True)
    print(done.stderr)
    assert done.returncode == 2
    assert "is a folder" in done.stderr
