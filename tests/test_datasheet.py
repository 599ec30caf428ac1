"""allcal datasheet dac4 tests."""

import datetime
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from allcal import AllcalError, cli
from allcal.kit import LABELS, LAYERS
from allcal.views import datasheet

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "datasheet"

# The case was cut from a sign-off run. Its logs keep only the printed lines, and its inl and dnl rows hold
# mean -/+ 3 sigma of the largest |INL| and |DNL| of its four tt_m40 samples, worked out when it was cut.
# The fstrack and supply logs, their values.csv lines and their report items come from the later sign-off run
# of the tree of commit dc45b36
REPORT_TIME = datetime.datetime(2026, 1, 2, 3, 4, 5, tzinfo=datetime.timezone.utc)
RUN_LINE = "*Run: sign-off report of 2026-01-02 03:04:05 UTC, made outside a git work tree, so no commit is named.*"
PICTURES = ("dac4_inl_dnl.png", "dac4_rout.png", "dac4_unit_current.png", "dac4_fs_tracking.png",
            "dac4_layout.png")
PNG = b"\x89PNG\r\n\x1a\n"

# Pins of the tiny layout, each a layer and a box in um with its label at the centre
PINS = {
    "VDD": ("met3", (38.5, 30, 40, 32)),
    "VDDD": ("met1", (0, 3, 6, 3.4)),
    "VSS": ("met1", (0, 1, 6, 1.4)),
    "IREF": ("met3", (30, 5, 40, 5.4)),
    "IOUTP": ("met3", (0, 6, 30, 6.4)),
    "IOUTN": ("met3", (0, 7, 30, 7.4)),
}
INPUTS = [f"T{k}" for k in range(15)] + ["TSP"]


def tiny_layout(path, switches=17):
    """Write a dac4 of bare boxes: the array, a row of switch tiles, the bias, the MIM and a pin for each port."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    well = layout.layer(*LAYERS["nwell"])

    def part(name, width, height):
        cell = layout.create_cell(name)
        cell.shapes(well).insert(kdb.DBox(0, 0, width, height))
        return cell

    top = layout.create_cell("dac4")
    placed = {"dac4_array": ((40, 40), (0, 12)), "dac4_bias": ((18, 10), (0, 54)), "dac4_mim": ((18, 10), (21, 54))}
    for name, (size, origin) in placed.items():
        top.insert(kdb.DCellInstArray(part(name, *size).cell_index(), kdb.DTrans(kdb.DVector(*origin))))
    switch = part("dac4_sw", 2, 10)
    for k in range(switches):
        top.insert(kdb.DCellInstArray(switch.cell_index(), kdb.DTrans(kdb.DVector(2 + 2 * k, 0))))

    # Pins on metal with their labels
    pins = dict(PINS)
    for k, name in enumerate(INPUTS):
        pins[name] = ("met2", (2.8 + 2 * k, 0, 3.2 + 2 * k, 1))
    for name, (metal, (x0, y0, x1, y1)) in pins.items():
        centre = kdb.DTrans(kdb.DVector((x0 + x1) / 2, (y0 + y1) / 2))
        top.shapes(layout.layer(*LAYERS[metal])).insert(kdb.DBox(x0, y0, x1, y1))
        top.shapes(layout.layer(*LABELS[metal])).insert(kdb.DText(name, centre))
    layout.write(str(path))
    return path


@pytest.fixture
def project(tmp_path):
    """Lay out a scratch project: the case report folder, the tiny layout and a stale datasheet in the out folder."""
    shutil.copytree(CASE, tmp_path / "signoff")

    # Name the bench logs run.log, as signoff does; the case keeps them as run.txt, because logs are not committed
    for log in (tmp_path / "signoff" / "spec").rglob("run.txt"):
        log.rename(log.with_name("run.log"))
    os.utime(tmp_path / "signoff" / "report.json", (REPORT_TIME.timestamp(), REPORT_TIME.timestamp()))
    tiny_layout(tmp_path / "dac4.gds")
    (tmp_path / "views").mkdir()
    (tmp_path / "views" / "dac4_datasheet.md").write_text("stale\n")
    return tmp_path


def run(project, *more):
    command = [sys.executable, "-m", "allcal", "datasheet", "dac4",
               "--report", "signoff/report.json", "--limits", "signoff/dac4.limits.toml",
               "--pending", "signoff/pending", "--layout", "dac4.gds", "--out", "views", *more]
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run(command, cwd=project, env=environment, capture_output=True, text=True, timeout=300)
    for line in done.stdout.splitlines() + done.stderr.splitlines():
        print(f"      {line}")
    return done


def section(text, heading):
    return text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]


def table_rows(text, heading):
    """Return the rows of the first table under a heading as dicts keyed by the header."""
    lines = [line for line in section(text, heading).splitlines() if line.startswith("|")]

    def cells(line):
        return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]

    header = cells(lines[0])
    return [dict(zip(header, cells(line))) for line in lines[2:]]


def by_first(rows):
    return {next(iter(row.values())): row for row in rows}


def printed(path):
    """Return every 'name = value' line of a case log as a float, read here apart from the package's readers."""
    values = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name.strip()] = float(value)
    return values


def snapshot(folder):
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


# The whole datasheet on the case

@pytest.fixture
def made(project):
    print("\nrun: allcal datasheet dac4 on the case report and the tiny layout")
    done = run(project)
    assert done.returncode == 0, done.stderr
    return project, done, (project / "views" / "dac4_datasheet.md").read_text()


def test_specification_table_by_hand(made):
    print("check: every [[spec]] row of the case with its figure, worst corner, margin and status")
    _, _, text = made
    rows = by_first(table_rows(text, "Specification"))
    assert list(rows) == ["unit_sigma", "inl", "dnl", "rout", "rout_design", "full_scale", "fs_tracking",
                          "supply_constant", "substrate", "area", "settling"]

    # rout: 376.654 - 20 = 356.654 MOhm, and 356.654 / 20 = 17.8327, so 1783 %
    assert rows["rout"]["Limit"] == "at least 20 MOhm"
    assert rows["rout"]["Figure"] == "376.654 MOhm"
    assert rows["rout"]["Where"] == "ss_125"
    assert rows["rout"]["Margin"] == "356.654 MOhm (1783 % of the limit)"
    assert rows["rout"]["Status"] == "met"

    # rout_design: 376.654 - 200 = 176.654 MOhm, and 176.654 / 200 = 88.327 %
    assert rows["rout_design"]["Margin"] == "176.654 MOhm (88.33 % of the limit)"

    # full_scale: -0.0006802547 lies nearer -2 than 2, so 2 - 0.0006802547 = 1.9993197 %, which is 99.966 % of 2
    assert rows["full_scale"]["Limit"] == "-2 to 2 %"
    assert rows["full_scale"]["Figure"] == "-0.000680255 %"
    assert rows["full_scale"]["Where"] == "ff_125"
    assert rows["full_scale"]["Margin"] == "1.99932 % (99.97 % of the limit)"

    # inl: 0.25 - 0.0331121088 = 0.2168878912 LSB, and 0.2168879 / 0.25 = 86.755 %
    assert rows["inl"]["Figure"] == "0.0331121 LSB"
    assert rows["inl"]["Where"] == "tt_m40, 3sigma of 4 samples"
    assert rows["inl"]["Margin"] == "0.216888 LSB (86.76 % of the limit)"
    assert rows["inl"]["Monte Carlo"] == "3sigma of 4 samples"

    # unit_sigma has no unit: 0.005 - 0.0047102237 = 0.0002897763, which is 5.7955 % of 0.005
    assert rows["unit_sigma"]["Margin"] == "0.000289776 (5.796 % of the limit)"
    assert rows["unit_sigma"]["Monte Carlo"] == "sigma/mean of 40 samples"

    # area: 20000 - 14653.381 = 5346.619 um2, which is 26.733 % of 20000
    assert rows["area"]["Margin"] == "5346.62 um2 (26.73 % of the limit)"
    assert rows["area"]["Monte Carlo"] == ""

    # fs_tracking: -0.001078151111 lies nearer -2, so 2 - 0.001078151111 = 1.998921849 %, which is 99.946 % of 2
    assert rows["fs_tracking"]["Figure"] == "-0.00107815 %"
    assert rows["fs_tracking"]["Where"] == "ss_m40"
    assert rows["fs_tracking"]["Margin"] == "1.99892 % (99.95 % of the limit)"
    assert rows["fs_tracking"]["Status"] == "met"

    # supply_constant: 0.05 - 0.001653375222 = 0.048346624778 LSB, which is 96.693 % of 0.05
    assert rows["supply_constant"]["Figure"] == "0.00165338 LSB"
    assert rows["supply_constant"]["Where"] == "ff_125"
    assert rows["supply_constant"]["Margin"] == "0.0483466 LSB (96.69 % of the limit)"
    assert rows["supply_constant"]["Status"] == "met"

    # Rows that no bench measured
    assert rows["substrate"]["Figure"] == "not measured"
    assert rows["substrate"]["Status"] == \
        "open: not met yet: the substrate bench and the VBC capacitor are not built"
    assert rows["settling"]["Figure"] == "not measured"
    assert rows["settling"]["Status"] == "not measured: there is no [[bench]] named settle yet"
    assert rows["inl"]["Description"] == "3-sigma of max|INL| over codes"


def test_other_tables(made):
    print("check: ports, static and Rout tables, layout parts and open items")
    _, _, text = made
    ports = by_first(table_rows(text, "Ports"))
    assert len(ports) == 22
    assert (ports["VDD"]["Layer"], ports["VDD"]["Layout edge"]) == ("met3", "right")
    assert [ports[name]["Layout edge"] for name in ("VDDD", "VSS", "IREF", "IOUTP", "IOUTN")] == \
        ["left", "left", "right", "left", "left"]
    assert {ports[name]["Layout edge"] for name in INPUTS} == {"bottom"}

    # tt_27: (74.999699705 - 0.000017638) / 15 = 4.9999788 uA, and (74.999699705 - 75) / 75 = -0.00040039 %
    static = by_first(table_rows(text, "Static characteristics"))
    assert list(static) == ["tt_m40", "tt_27", "tt_125", "ss_m40", "ss_27", "ss_125", "ff_m40", "ff_27", "ff_125"]
    assert static["tt_27"]["LSB (uA)"] == "4.99998"
    assert static["tt_27"]["Full-scale error (%)"] == "-0.0004004"

    # ss_125: its log's least point is 376.654 MOhm at 1.1 V, with Iout 5.0002735 uA
    rout = by_first(table_rows(text, "Output resistance"))
    assert (rout["ss_125"]["Iout (uA)"], rout["ss_125"]["Least Rout (MOhm)"], rout["ss_125"]["At IOUTP (V)"]) == \
        ("5.00027", "376.654", "1.1")

    # Switch row: 17 tiles of 2 um from x = 2
    parts = by_first(table_rows(text, "Layout"))
    assert parts["switch row"]["Size (um)"] == "34.00 x 10.00"
    assert parts["switch row"]["Lower left (um)"] == "2.00, 0.00"
    assert parts["MIM capacitor"]["Cell"] == "dac4_mim"

    items = table_rows(text, "Open items")
    assert [row["Item"] for row in items] == ["specification row substrate", "bench settle", "fault cascode-bypass"]
    assert items[1]["Reason"] == "not built yet: code-step settling into res_xhigh_po, stretch row"


def test_pictures_and_run_lines(made):
    print("check: five PNG pictures by relative name, and the run line under every table and picture")
    project, done, text = made
    for name in PICTURES:
        assert (project / "views" / name).read_bytes().startswith(PNG)
        assert f"]({name})" in text
    assert "datasheet dac4: drawing the layout" in done.stdout
    assert f"datasheet dac4: wrote views{os.sep}dac4_datasheet.md" in done.stdout
    assert not list((project / "views").glob(".*"))

    # Each table or picture is followed by the run line before any other text
    lines = [line for line in text.splitlines() if line.strip()]
    followed = 0
    for index, line in enumerate(lines):
        ends_table = line.startswith("|") and (index + 1 == len(lines) or not lines[index + 1].startswith("|"))
        if ends_table or line.startswith("!["):
            after = lines[index + 1]
            assert after == RUN_LINE or (after.startswith("|") and line.startswith("![")), f"{line} then {after}"
            followed += 1
    assert followed == 13
    assert text.count(RUN_LINE) == 10


def test_tracking_error_by_hand(made):
    print("check: full-scale error and LSB of two corners against the logged currents")
    project, _, text = made
    rows = by_first(table_rows(text, "Full-scale tracking"))
    assert list(rows) == ["tt_m40", "tt_27", "tt_125", "ss_m40", "ss_27", "ss_125", "ff_m40", "ff_27", "ff_125"]

    # ss_m40 at 7.5 uA: (112.49878708 - 112.5) / 112.5 x 100 = -0.0010781511 %,
    # and (112.49878708 - 0.0000176125) / 15 = 7.4999186 uA
    logged = printed(project / "signoff" / "spec" / "fstrack" / "ss_m40" / "run.log")
    iref, zero, full = (logged[f"{name}_step3"] for name in ("iref_ua", "ioutp_ua_code0", "ioutp_ua_code15"))
    assert (iref, full) == (7.5, 112.49878708)
    error = (full - 15 * iref) / (15 * iref) * 100
    assert error == pytest.approx(-0.0010781511, rel=1e-7)
    assert rows["ss_m40"]["Error at 7.5 uA (%)"] == "-0.001078"
    assert float(rows["ss_m40"]["Error at 7.5 uA (%)"]) == pytest.approx(error, rel=5e-4)
    assert float(rows["ss_m40"]["LSB at 7.5 uA (uA)"]) == pytest.approx((full - zero) / 15, rel=1e-6)

    # tt_27 at 2.5 uA: (37.499903928 - 37.5) / 37.5 x 100 = -0.000256192 %
    logged = printed(project / "signoff" / "spec" / "fstrack" / "tt_27" / "run.log")
    full = logged["ioutp_ua_code15_step1"]
    assert full == 37.499903928
    assert rows["tt_27"]["Error at 2.5 uA (%)"] == "-0.0002562"
    assert float(rows["tt_27"]["Error at 2.5 uA (%)"]) == pytest.approx((full - 37.5) / 37.5 * 100, rel=5e-4)

    # The worst of the 27 figures is named in the text, and the limit is given in words
    words = section(text, "Full-scale tracking")
    assert "The largest |error| is -0.001078 % at ss_m40 with Iref 7.5 uA" in words
    assert "allows -2 to 2 % at every Iref" in words


def test_supply_spread_by_hand(made):
    print("check: least and greatest VDD current and the spread at ff_125 against the logged currents")
    project, _, text = made
    rows = by_first(table_rows(text, "Supply current"))
    assert len(rows) == 9

    # Least 91.65824342741 uA (code 0, low) and greatest 91.66650989790 uA (code 0, high), 0.0082664705 uA apart.
    # LSB = ((75.00052524278 - 0.00033025155) / 15 + (74.99276023243 - 0.00031505169) / 15) / 2 = 4.99975467 uA,
    # so the spread is 0.0082664705 / 4.99975467 = 0.00165337522 LSB
    logged = printed(project / "signoff" / "spec" / "supply" / "ff_125" / "run.log")
    idd = {name: value for name, value in logged.items() if name.startswith("idd_ua_")}
    assert len(idd) == 32
    least, greatest = min(idd, key=idd.get), max(idd, key=idd.get)
    assert (least, greatest) == ("idd_ua_low_code0", "idd_ua_high_code0")
    lsb = sum((logged[f"ioutp_ua_{side}_code15"] - logged[f"ioutp_ua_{side}_code0"]) / 15
              for side in ("low", "high")) / 2
    spread = idd[greatest] - idd[least]
    assert spread == pytest.approx(0.0082664705, rel=1e-7)
    assert spread / lsb == pytest.approx(0.00165337522, rel=1e-7)

    row = rows["ff_125"]
    assert (row["Least VDD current (uA)"], row["Least at"]) == ("91.6582434", "code 0, low")
    assert (row["Greatest VDD current (uA)"], row["Greatest at"]) == ("91.6665099", "code 0, high")
    assert (row["Spread (uA)"], row["Spread (LSB)"]) == ("0.008266", "0.001653")
    assert float(row["Spread (LSB)"]) == pytest.approx(spread / lsb, rel=5e-4)
    assert "The largest spread is 0.001653 LSB (0.008266 uA) at ff_125" in section(text, "Supply current")


@pytest.mark.parametrize("least, greatest", [(("high", 9), ("low", 6)), (("low", 6), ("high", 9))])
def test_least_and_greatest_supply_points_in_either_setting(project, least, greatest):
    print(f"\ncheck: VDD current least at code {least[1]} ({least[0]}) and greatest at code {greatest[1]} "
          f"({greatest[0]}) at tt_m40")
    log = project / "signoff" / "spec" / "supply" / "tt_m40" / "run.log"
    logged = printed(log)
    idd = {name: value for name, value in logged.items() if name.startswith("idd_ua_")}

    # Move one point 1 nA under the least and another 2 nA over the greatest
    low_value, high_value = min(idd.values()) - 0.001, max(idd.values()) + 0.002
    text = log.read_text()
    for (side, code), value in ((least, low_value), (greatest, high_value)):
        name = f"idd_ua_{side}_code{code}"
        assert f"{name} = {logged[name]:.12e}\n" in text
        text = text.replace(f"{name} = {logged[name]:.12e}\n", f"{name} = {value:.12e}\n")
    log.write_text(text)

    # Give values.csv the new spread, so that the line still agrees with the log
    lsb = sum((logged[f"ioutp_ua_{side}_code15"] - logged[f"ioutp_ua_{side}_code0"]) / 15
              for side in ("low", "high")) / 2
    spread = high_value - low_value
    replace_in("signoff/spec/values.csv", "supply_constant,tt_m40,0.0005451406805",
               f"supply_constant,tt_m40,{spread / lsb:.10g}")(project)

    done = run(project)
    assert done.returncode == 0, done.stderr
    row = by_first(table_rows((project / "views" / "dac4_datasheet.md").read_text(), "Supply current"))["tt_m40"]
    assert row["Least at"] == f"code {least[1]}, {least[0]}"
    assert row["Greatest at"] == f"code {greatest[1]}, {greatest[0]}"
    assert float(row["Least VDD current (uA)"]) == pytest.approx(low_value, rel=1e-9)
    assert float(row["Greatest VDD current (uA)"]) == pytest.approx(high_value, rel=1e-9)
    assert float(row["Spread (uA)"]) == pytest.approx(spread, rel=5e-4)


@pytest.mark.parametrize("errors, shown", [
    ([-0.001078, -0.00016], False),
    ([-1.5, 0.3], True),
    ([0.25, 0.1], True),
    ([0.1, -0.05], False),
])
def test_tracking_limits_drawn_only_when_they_fit(errors, shown):
    print(f"\ncheck: errors up to {max(abs(error) for error in errors)} % {'show' if shown else 'hide'} "
          "the -2 to 2 % limits")
    assert datasheet.limits_in_view(case_row("fs_tracking", -2, 2, "%"), errors) is shown


def test_largest_inl_sample_marked_in_either_order(project):
    print("\ncheck: the sample with the largest |INL| is marked whichever folder holds it")
    static = project / "signoff" / "spec" / "static"
    first, second = static / "tt_m40_sample_1", static / "tt_m40_sample_2"
    words = "has the largest |INL|, 0.02308 LSB at code 4"

    # Sample 2 holds 0.02308 LSB against 0.01100 for sample 1
    done = run(project)
    assert done.returncode == 0
    assert f"Sample 2 {words}" in (project / "views" / "dac4_datasheet.md").read_text()

    print("      swap samples 1 and 2")
    first.rename(static / "swap")
    second.rename(first)
    (static / "swap").rename(second)
    done = run(project)
    assert done.returncode == 0
    assert f"Sample 1 {words}" in (project / "views" / "dac4_datasheet.md").read_text()


@pytest.mark.parametrize("order", ["first", "last"])
def test_largest_pick(order):
    print(f"\ncheck: the largest value is found when it comes {order}, and the first of a tie wins")
    results = [{"inl_max_lsb": 0.02}, {"inl_max_lsb": 0.01}, {"inl_max_lsb": 0.015}]
    if order == "last":
        results.reverse()
    assert datasheet.largest(results, "inl_max_lsb") == (0 if order == "first" else 2)
    assert datasheet.largest([{"inl_max_lsb": 0.02}, {"inl_max_lsb": 0.02}], "inl_max_lsb") == 0


# Worst line

def case_row(name, low=None, high=None, unit=""):
    return datasheet.SpecRow(name=name, about=name, figure=f"bench.{name}", unit=unit, low=low, high=high,
                             samples=None, statistic=None, stretch=False)


def case_report(name, figure):
    items = {name: {"name": name, "status": "pass", "text": "stand-in"}}
    return datasheet.Report(Path("report.json"), {"figures": {f"spec.{name}": figure}}, items, [], REPORT_TIME)


@pytest.mark.parametrize("label, low, high, lines, figure, where", [
    ("least of two against a minimum", 20, None, [("ss_125", 376.654), ("tt_125", 391.675)], 376.654, "ss_125"),
    ("greatest of two against a maximum", None, 0.25, [("tt_27", 0.011), ("tt_m40", 0.033)], 0.033, "tt_m40"),
    ("nearer the upper of two limits", -2, 2, [("ff_125", -0.00068), ("tt_27", 0.0009)], 0.0009, "tt_27"),
    ("nearer the lower of two limits", -2, 2, [("ff_125", -0.0011), ("tt_27", 0.0009)], -0.0011, "ff_125"),
])
@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_worst_line_in_either_order(label, low, high, lines, figure, where, order):
    print(f"\ncheck: {label}, lines {order}: the report's figure is found at {where}")
    values = [datasheet.Value("row", place, value, "", number) for number, (place, value) in enumerate(lines, 2)]
    if order == "reversed":
        values.reverse()
    line, = datasheet.spec_lines([case_row("row", low, high)], case_report("row", figure), values, "values.csv")
    assert line.where == where
    assert line.figure == figure


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_figure_that_is_not_the_worst_fails(order):
    print(f"\ncheck: a report figure above the least of the row's lines ({order}) is refused")
    values = [datasheet.Value("rout", "ss_125", 376.654, "MOhm", 2),
              datasheet.Value("rout", "tt_125", 391.675, "MOhm", 3)]
    if order == "reversed":
        values.reverse()
    with pytest.raises(AllcalError, match=r"values.csv: the report's figure 391.675 of row rout is not its worst line"):
        datasheet.spec_lines([case_row("rout", 20)], case_report("rout", 391.675), values, "values.csv")


# Margins

@pytest.mark.parametrize("label, value, low, high, expected, limit", [
    ("just above a minimum", 20.001, 20, None, 0.001, 20),
    ("just below a minimum", 19.999, 20, None, -0.001, 20),
    ("just below a maximum", 0.2499, None, 0.25, 0.0001, 0.25),
    ("just above a maximum", 0.2501, None, 0.25, -0.0001, 0.25),
    ("just inside the upper of two", 1.9999, -2, 2, 0.0001, 2),
    ("just past the upper of two", 2.0001, -2, 2, -0.0001, 2),
    ("just inside the lower of two", -1.9999, -2, 2, 0.0001, -2),
    ("just past the lower of two", -2.0001, -2, 2, -0.0001, -2),
])
def test_margin_at_each_limit(label, value, low, high, expected, limit):
    print(f"\ncheck: {label}: margin {expected:+g} to {limit:g}")
    distance, nearer = datasheet.margin(value, low, high)
    assert distance == pytest.approx(expected, abs=1e-12)
    assert nearer == limit


def test_margin_words_past_the_limit():
    print("\ncheck: a figure 0.001 MOhm under its 20 MOhm minimum shows a margin of -0.001 MOhm, -0.005 %")
    line = datasheet.Line(case_row("rout", 20, unit="MOhm"), figure=19.999)
    line.margin, line.limit = datasheet.margin(19.999, 20, None)
    assert datasheet.margin_words(line) == "-0.001 MOhm (-0.005 % of the limit)"


# Pending keys

@pytest.mark.parametrize("key, words", [
    ("dac4:spec:fs_tracking*", "specification row fs_tracking"),
    ("allcal:bench:settle", "bench settle"),
    ("allcal:command:views-dac4", "command views-dac4"),
    ("dac4:faults:cascode_bypass", "planted fault cascode_bypass"),
    ("dac4:lvs:dac4", "LVS of dac4"),
    ("dac4:spec:*", "every specification row"),
    ("uart:mutants", "check mutants"),
    ("dac4:spec", "check spec"),
])
def test_pending_key_in_words(key, words):
    print(f"\ncheck: {key} reads as '{words}'")
    assert datasheet.plain_key(key) == words


def test_pending_row_without_reason(tmp_path):
    print("\ncheck: a pending row with a key alone is refused")
    pending = tmp_path / "pending"
    pending.write_text("# open\n\ndac4:spec:area\n")
    with pytest.raises(AllcalError, match=r"pending: line 3: dac4:spec:area has no reason"):
        datasheet.read_pending(pending)


# Commit of the tree

def test_revision_in_and_out_of_a_work_tree(tmp_path):
    print("\ncheck: the commit is named, with uncommitted changes when git status lists any")
    assert datasheet.revision(tmp_path) == "made outside a git work tree, so no commit is named"

    def git(*words):
        return subprocess.run(["git", "-c", "user.name=case", "-c", "user.email=case@localhost", *words], cwd=tmp_path,
                              check=True, capture_output=True, text=True).stdout.strip()

    git("init", "-q")
    assert datasheet.revision(tmp_path) == "in a git work tree that has no commit yet"
    (tmp_path / "notes.txt").write_text("one\n")
    git("add", "notes.txt")
    git("commit", "-q", "-m", "one")
    head = git("rev-parse", "--short", "HEAD")
    assert datasheet.revision(tmp_path) == f"tree of commit {head}"
    (tmp_path / "notes.txt").write_text("two\n")
    assert datasheet.revision(tmp_path) == f"tree of commit {head} with uncommitted changes"


def test_datasheet_is_a_command():
    print("\ncheck: datasheet is a command with its defaults, not a planned one")
    assert "datasheet" not in getattr(cli, "NOT_BUILT", {})
    args = cli.parser().parse_args(["datasheet", "dac4"])
    assert (args.report, args.limits, args.pending, args.layout, args.out) == (
        "build/signoff/dac4/report.json", "signoff/dac4.limits.toml", "signoff/pending", "build/dac4/dac4.gds",
        "build/views")


# Inputs that must stop the command

def edit_report(change):
    def apply(project):
        path = project / "signoff" / "report.json"
        report = json.loads(path.read_text())
        change(report)
        path.write_text(json.dumps(report))
    return apply


def drop_item(name):
    def change(report):
        items = report["checks"]["spec"]["items"]
        items[:] = [item for item in items if item["name"] != name]
    return change


def replace_in(relative, old, new):
    def apply(project):
        path = project / relative
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return apply


def remove(relative):
    def apply(project):
        path = project / relative
        if path.is_dir():
            shutil.rmtree(path)
        else:
            path.unlink()
    return apply


def write(relative, text):
    def apply(project):
        (project / relative).write_text(text)
    return apply


def drop_spec_row(name):
    def apply(project):
        path = project / "signoff" / "dac4.limits.toml"
        blocks = path.read_text().split("[[spec]]\n")
        kept = [block for block in blocks if not block.startswith(f'name = "{name}"\n')]
        assert len(kept) == len(blocks) - 1
        path.write_text("[[spec]]\n".join(kept))
    return apply


def fewer_switches(project):
    tiny_layout(project / "dac4.gds", switches=16)


def file_for_folder(project):
    shutil.rmtree(project / "views")
    (project / "views").write_text("")


STATIC = "signoff/spec/static"
ROUT = "signoff/spec/rout"
FSTRACK = "signoff/spec/fstrack"
SUPPLY = "signoff/spec/supply"
VALUES = "signoff/spec/values.csv"

BAD_INPUTS = [
    ("missing report", remove("signoff/report.json"), "signoff/report.json: no such report"),
    ("report that is not JSON", write("signoff/report.json", '{"version": "1.6c", '), "signoff/report.json: not JSON"),
    ("report that is a list", write("signoff/report.json", "[]"), "signoff/report.json: not a sign-off report"),
    ("report without figures", edit_report(lambda report: report.pop("figures")),
     "signoff/report.json: not a sign-off report (no figures)"),
    ("report without the spec check", edit_report(lambda report: report["checks"].pop("spec")),
     "signoff/report.json: no spec check"),
    ("spec item without its status", edit_report(lambda report: report["checks"]["spec"]["items"][3].pop("status")),
     "signoff/report.json: spec item 4 lacks a name, status or text"),
    ("row missing from the report", edit_report(drop_item("rout")), "signoff/report.json: no spec row rout"),
    ("stretch row neither measured nor noted", edit_report(lambda report: report["checks"]["spec"].update(notes=[])),
     "signoff/report.json: no spec row settling"),
    ("met row without a figure", edit_report(lambda report: report["figures"].pop("spec.area")),
     "signoff/report.json: row area is met but there is no figure spec.area"),
    ("non-numeric figure in the report", edit_report(lambda report: report["figures"].update({"spec.rout": "fast"})),
     'signoff/report.json: spec.rout = "fast" is not a finite number'),
    ("report figure that matches no line", edit_report(lambda report: report["figures"].update({"spec.rout": 376.655})),
     "signoff/spec/values.csv: no line of row rout holds the report's figure 376.655"),
    ("non-numeric value in values.csv",
     replace_in("signoff/spec/values.csv", "rout,ss_125,376.654", "rout,ss_125,376.6x"),
     "signoff/spec/values.csv: line 12: value '376.6x' of row rout is not a finite number"),
    ("missing values.csv", remove("signoff/spec/values.csv"), "signoff/spec/values.csv: values file not found"),
    ("nan in a static log", replace_in(f"{STATIC}/tt_27/run.log", "ioutp_ua_code4 = 1.9999932856e+01",
                                       "ioutp_ua_code4 = nan"),
     f"{STATIC}/tt_27/run.log: ioutp_ua_code4 = nan is not a finite number"),
    ("garbled Rout point", replace_in(f"{ROUT}/ff_27/run.log", "rout point: 0.5 V", "rout point: 0.5 mV"),
     f"{ROUT}/ff_27/run.log: unreadable line 'rout point: 0.5 mV"),
    ("non-numeric Iout", replace_in(f"{ROUT}/tt_m40/run.log", "iout_ua = 4.99", "iout_ua = x4.99"),
     f"{ROUT}/tt_m40/run.log: iout_ua = x4.99"),
    ("flat static log", replace_in(f"{STATIC}/ss_27/run.log", "ioutp_ua_code15 = 7", "ioutp_ua_code15 = -7"),
     f"{STATIC}/ss_27/run.log: I(15) = -74"),
    ("missing static log at a corner", remove(f"{STATIC}/ff_125"), f"{STATIC}/ff_125/run.log: log not found"),
    ("missing Monte Carlo log", remove(f"{STATIC}/tt_m40_sample_3"), f"{STATIC}/tt_m40_sample_3/run.log: log not found"),
    ("missing rout log", remove(f"{ROUT}/tt_27/run.log"), f"{ROUT}/tt_27/run.log: log not found"),
    ("missing fstrack log", remove(f"{FSTRACK}/ss_27/run.log"), f"{FSTRACK}/ss_27/run.log: log not found"),
    ("missing supply log", remove(f"{SUPPLY}/tt_125"), f"{SUPPLY}/tt_125/run.log: log not found"),
    ("fstrack log without a step's full scale",
     replace_in(f"{FSTRACK}/ff_m40/run.log", "ioutp_ua_code15_step2 =", "ioutp_ua_code15_stepx ="),
     f"{FSTRACK}/ff_m40/run.log: no ioutp_ua_code15_step2"),
    ("fstrack log with Iref off its step",
     replace_in(f"{FSTRACK}/tt_125/run.log", "iref_ua_step3 = 7.5", "iref_ua_step3 = 7.4"),
     f"{FSTRACK}/tt_125/run.log: iref_ua_step3 = 7.4 uA, where step 3 sets 7.5 uA"),
    ("supply log with a point printed twice",
     replace_in(f"{SUPPLY}/ss_m40/run.log", "idd_ua_high_code4 =", "idd_ua_high_code5 ="),
     f"{SUPPLY}/ss_m40/run.log: idd_ua_high_code5 is printed twice"),
    ("supply log with a value that does not parse",
     replace_in(f"{SUPPLY}/ff_27/run.log", "iddd_ua_low_code7 = 3.59", "iddd_ua_low_code7 = x3.59"),
     f"{SUPPLY}/ff_27/run.log: iddd_ua_low_code7 = x3.59"),
    ("supply log whose IOUTP falls",
     replace_in(f"{SUPPLY}/ss_m40/run.log", "ioutp_ua_high_code15 = 7", "ioutp_ua_high_code15 = -7"),
     f"{SUPPLY}/ss_m40/run.log: with IOUTP at 1.1 V and IOUTN at 0.3 V, I(IOUTP) at code 15 is not above code 0"),
    ("fs_tracking line that disagrees with its log",
     replace_in(VALUES, "fs_tracking,tt_27,-0.000654,", "fs_tracking,tt_27,-0.000655,"),
     f"{VALUES}: line 39: row fs_tracking at tt_27 holds -0.000655, where {FSTRACK}/tt_27/run.log gives -0.000654"),
    ("fs_tracking lines out of order",
     replace_in(VALUES, "tt_m40,-0.0004567013333,%,layout\nfs_tracking,tt_m40,-0.0006670626667",
                "tt_m40,-0.0006670626667,%,layout\nfs_tracking,tt_m40,-0.0004567013333"),
     f"{VALUES}: line 34: row fs_tracking at tt_m40 holds -0.0006670626667, "
     f"where {FSTRACK}/tt_m40/run.log gives -0.0004567013333"),
    ("fs_tracking line missing at a corner",
     replace_in(VALUES, "fs_tracking,ff_27,-0.0002737226667,%,layout\n", ""),
     f"{VALUES}: 2 lines of row fs_tracking at ff_27, where {FSTRACK}/ff_27/run.log gives 3"),
    ("supply_constant line that disagrees with its log",
     replace_in(VALUES, "supply_constant,ss_125,0.001399940903", "supply_constant,ss_125,0.001399950903"),
     f"{VALUES}: line 66: row supply_constant at ss_125 holds 0.001399950903, "
     f"where {SUPPLY}/ss_125/run.log gives 0.001399940903"),
    ("specification without the fs_tracking row",
     drop_spec_row("fs_tracking"),
     "signoff/dac4.limits.toml: no [[spec]] row fs_tracking"),
    ("missing specification", remove("signoff/dac4.limits.toml"), "signoff/dac4.limits.toml: specification not found"),
    ("missing pending list", remove("signoff/pending"), "signoff/pending: pending list not found"),
    ("missing layout", remove("dac4.gds"), "dac4.gds: no such layout"),
    ("layout with 16 switch tiles", fewer_switches, "dac4.gds: 16 instances of dac4_sw in dac4"),
    ("out folder that is a file", file_for_folder, "views: not a folder"),
]


@pytest.mark.parametrize("label, spoil, words", BAD_INPUTS, ids=[label for label, _, _ in BAD_INPUTS])
def test_bad_input_stops_and_writes_nothing(project, label, spoil, words):
    print(f"\ncheck: {label} stops the command with exit 2, and nothing is written")
    spoil(project)
    before = snapshot(project)
    done = run(project)
    assert done.returncode == 2
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith(f"allcal: error: {words}"), lines[0]
    assert snapshot(project) == before


# A stretch row that its bench measured: settling at the nine corners, with the worst at ff_125 or made to miss
SETTLING = {"tt_m40": 35.71692, "tt_27": 35.74323, "tt_125": 36.21924, "ss_m40": 35.69906, "ss_27": 35.72006,
            "ss_125": 35.87187, "ff_m40": 35.72094, "ff_27": 35.76444, "ff_125": 36.74132}


@pytest.mark.parametrize("state, worst, margin, status", [
    # 50 - 36.74132 = 13.25868 ns, which is 26.517 % of 50
    ("met", 36.74132, "13.2587 ns (26.52 % of the limit)", "met (stretch row, gates nothing)"),
    # 50 - 50.01 = -0.01 ns, which is -0.02 % of 50
    ("missed", 50.01, "-0.01 ns (-0.02 % of the limit)", "missed (stretch row, gates nothing)"),
])
def test_measured_stretch_row(project, state, worst, margin, status):
    print(f"\ncheck: a settling row {state} at {worst} ns at ff_125 stands with its figure, corner and margin, and "
          "says that it gates nothing")
    figures = dict(SETTLING, ff_125=worst)
    note = f"stretch row settling, {state}: {worst} ns (at most 50) at ff_125; 9 values from 35.699 to {worst}"

    def change(report):
        spec = report["checks"]["spec"]
        spec["notes"] = [note if line.startswith("stretch row settling") else line for line in spec["notes"]]
        report["figures"]["spec.settling"] = worst

    edit_report(change)(project)
    values = project / VALUES
    values.write_text(values.read_text() + "".join(f"settling,{corner},{value},ns,layout\n"
                                                   for corner, value in figures.items()))
    done = run(project)
    assert done.returncode == 0, done.stderr
    rows = by_first(table_rows((project / "views" / "dac4_datasheet.md").read_text(), "Specification"))
    assert rows["settling"]["Figure"] == f"{worst:g} ns"
    assert rows["settling"]["Where"] == "ff_125"
    assert rows["settling"]["Margin"] == margin
    assert rows["settling"]["Status"] == status
