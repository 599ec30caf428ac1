"""The report of make mc-long: the unit and static benches at 500 samples, with confidence intervals."""

import math
import re
import tomllib
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from allcal import AllcalError, files
from allcal.checks import static
from allcal.sizing import size

CORNERS = ("tt_m40", "tt_27", "tt_125")
CONFIDENCE = 0.95

# Figures of the report, each with the bench that prints it and its unit
FIGURES = (
    ("irel", "unit", ""),
    ("inl_max_lsb", "static", "LSB"),
    ("dnl_max_lsb", "static", "LSB"),
    ("fs_err_pct", "static", "%"),
    ("lsb_ua", "static", "uA"),
)

# The figures that a row of the specification judges; lsb_ua has none
JUDGED = ("irel", "inl_max_lsb", "dnl_max_lsb", "fs_err_pct")

IREL_LINE = re.compile(r"^\s*irel\s*=\s*(\S+)\s*$")
RUN_KEYS = {"wall_s": (int, float), "cores": (int,), "commit": (str,), "samples": (int,)}


def read_run(folder):
    """Return the wall time, cores, commit and samples that make mc-long recorded in run.toml."""
    path = Path(folder) / "run.toml"
    raw = files.read_input(path, "the record of the run", "; make mc-long writes it after signoff sim")
    try:
        record = tomllib.loads(raw.decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise AllcalError(f"{path}: not a TOML file ({error})") from None
    for key, kinds in RUN_KEYS.items():
        if key not in record:
            raise AllcalError(f"{path}: no {key}")
        value = record[key]
        if isinstance(value, bool) or not isinstance(value, kinds):
            raise AllcalError(f"{path}: {key} = {value!r} is not a {kinds[0].__name__}")
    if not math.isfinite(record["wall_s"]) or record["wall_s"] < 0:
        raise AllcalError(f"{path}: wall_s = {record['wall_s']!r} is not a time")
    for key in ("cores", "samples"):
        if record[key] < 1:
            raise AllcalError(f"{path}: {key} = {record[key]} must be 1 or more")
    return record


def read_irel(text, log):
    """Return irel from a unit bench log, which must print it exactly once."""
    found = [IREL_LINE.match(line) for line in text.splitlines()]
    found = [match.group(1) for match in found if match]
    if not found:
        raise AllcalError(f"{log}: no irel")
    if len(found) > 1:
        raise AllcalError(f"{log}: irel is printed {len(found)} times")
    return static.number(found[0], "irel", log)


def read_log(folder, bench, corner, sample):
    """Return the path and text of one sample's log, or stop naming the missing one."""
    path = Path(folder) / "spec" / bench / f"{corner}_sample_{sample}" / "run.log"
    text = files.read_input(path, f"the {bench} bench log of sample {sample} at {corner}").decode("utf-8", "replace")
    if "\0" in text:
        raise AllcalError(f"{path}: holds a NUL byte")
    return path, text


def corner_samples(folder, corner, samples):
    """Return every figure of every sample at one corner, and the 15 unit steps of each sample in uA."""
    values = {name: [] for name, _, _ in FIGURES}
    steps = []
    for sample in range(1, samples + 1):
        path, text = read_log(folder, "unit", corner, sample)
        values["irel"].append(read_irel(text, path))
        path, text = read_log(folder, "static", corner, sample)
        currents, iref = static.read_log(text, str(path))
        result = static.figures(currents, iref)
        for name in ("inl_max_lsb", "dnl_max_lsb", "fs_err_pct", "lsb_ua"):
            values[name].append(result[name])
        steps.append(np.diff(currents))
    return {name: np.array(found) for name, found in values.items()}, np.array(steps)


def sigma_interval(sigma, freedom, confidence=CONFIDENCE):
    """Return the two-sided confidence interval of a sigma estimated with this many degrees of freedom.

    low = sigma sqrt(f / chi2(1 - a/2, f)), high = sigma sqrt(f / chi2(a/2, f)), a = 1 - confidence
    """
    if freedom < 1:
        raise AllcalError(f"a sigma needs 1 degree of freedom or more, not {freedom}")
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(freedom / chi2.ppf(1 - tail, freedom)),
            sigma * math.sqrt(freedom / chi2.ppf(tail, freedom)))


def describe(values):
    """Return the count, mean, sigma (n - 1 in the denominator) and the sigma's interval of one figure."""
    count = len(values)
    if count < 2:
        raise AllcalError(f"a sigma needs two samples or more, not {count}")
    sigma = float(np.std(values, ddof=1))
    return {"n": count, "mean": float(np.mean(values)), "sigma": sigma, "interval": sigma_interval(sigma, count - 1)}


def unit_sigma(steps):
    """Return the relative unit sigma from every cell: each sample's steps about that sample's own mean.

    d(i, k) = step(i, k) / mean_k step(i, k) - 1
    sigma = sqrt(sum d^2 / (N (K - 1))), the same as the rms of d times sqrt(K / (K - 1)), with N (K - 1) degrees
    of freedom
    """
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 2 or steps.shape[0] < 1 or steps.shape[1] < 2:
        raise AllcalError(f"the unit sigma needs one sample or more of two steps or more, not {steps.shape}")
    means = steps.mean(axis=1, keepdims=True)
    if np.any(means <= 0):
        raise AllcalError("a sample's mean step is not above zero")
    deviations = steps / means - 1
    freedom = steps.shape[0] * (steps.shape[1] - 1)
    sigma = float(math.sqrt(np.sum(deviations ** 2) / freedom))
    return {"cells": steps.size, "sigma": sigma, "freedom": freedom, "interval": sigma_interval(sigma, freedom)}


def read_rows(path):
    """Return the specification's row of each bench figure, from the limits file."""
    raw = files.read_input(path, "the specification", "; run from the project's root or give --limits")
    try:
        limits = tomllib.loads(raw.decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise AllcalError(f"{path}: not a TOML file ({error})") from None
    rows = {}
    for spec in limits.get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench in ("unit", "static") and figure not in rows and not spec.get("stretch"):
            rows[figure] = spec
    missing = [name for name in JUDGED if name not in rows]
    if missing:
        raise AllcalError(f"{path}: no [[spec]] row judges {', '.join(missing)}")
    return rows


def statistic(values, row):
    """Return the figure that the row judges from these samples, as a list of one or two values.

    sigma/mean: sigma / mean; 3sigma: mean - 3 sigma and mean + 3 sigma; without a statistic every sample is
    judged, so the least and the greatest sample stand for it
    """
    kind = row.get("statistic")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    if kind == "sigma/mean":
        return [sigma / mean]
    if kind == "3sigma":
        return [mean - 3 * sigma, mean + 3 * sigma]
    if kind is None:
        return [float(np.min(values)), float(np.max(values))]
    raise AllcalError(f"row {row['name']}: statistic {kind!r} is not one that the report knows")


def outside(value, row):
    """Return True where a value lies outside the row's bounds."""
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def judged(values, row):
    """Return the row's statistic, whether it holds, how many samples lie outside the bounds, and how many of
    the disjoint sets of the row's sample count fail the statistic.

    A sigma/mean row bounds no single sample, so its sample count is None.
    """
    figure = statistic(values, row)
    samples = None if row.get("statistic") == "sigma/mean" else int(sum(outside(value, row) for value in values))
    size = row.get("samples")
    sets = failed = None
    if size:
        sets = len(values) // size
        failed = sum(any(outside(value, row) for value in statistic(values[start * size:(start + 1) * size], row))
                     for start in range(sets))
    return {"statistic": figure, "holds": not any(outside(value, row) for value in figure), "samples": samples,
            "sets": sets, "set_size": size, "sets_failed": failed}


def bounds_text(row, unit):
    suffix = f" {unit}" if unit else ""
    if "min" in row and "max" in row:
        return f"within {row['min']:g} and {row['max']:g}{suffix}"
    if "max" in row:
        return f"at most {row['max']:g}{suffix}"
    return f"at least {row['min']:g}{suffix}"


def statistic_text(row, result, unit):
    kind = row.get("statistic")
    values = result["statistic"]
    verdict = "holds" if result["holds"] else "fails"
    if kind == "sigma/mean":
        shown = f"sigma/mean {values[0]:.5g}"
    elif kind == "3sigma":
        shown = f"mean - 3 sigma {values[0]:.5g}, mean + 3 sigma {values[1]:.5g}"
    else:
        shown = f"every sample, {values[0]:.5g} to {values[1]:.5g}"
    return f"{row['name']}: {shown} ({bounds_text(row, unit)}), {verdict}"


def outside_text(result, count):
    parts = []
    if result["samples"] is None:
        parts.append("no bound on one sample")
    else:
        parts.append(f"{result['samples']} of {count} samples")
    if result["set_size"]:
        if result["sets"]:
            parts.append(f"{result['sets_failed']} of {result['sets']} sets of {result['set_size']}")
        else:
            parts.append(f"no whole set of {result['set_size']}")
    return "; ".join(parts)


def table(header, rows):
    """Return a reStructuredText list table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def report(runs, limits, unit_path, out, corners=CORNERS, echo=print):
    """Read every sample of make mc-long's run and write the report page."""
    out = files.output_file(out, "mc_long.rst")
    run = read_run(runs)
    rows = read_rows(limits)
    predictions = size.load_unit(unit_path)["sigma_pct"]
    samples = run["samples"]
    echo(f"report mc-long: {samples} samples at {', '.join(corners)} from {runs}, commit {run['commit']}")
    sections, cells = [], []
    for corner in corners:
        values, steps = corner_samples(runs, corner, samples)
        echo(f"report mc-long: {corner}: read {samples} unit and {samples} static logs")
        lines = []
        for name, bench, unit in FIGURES:
            figure = describe(values[name])
            row = rows.get(name)
            low, high = figure["interval"]
            if row is None:
                row_text, count_text = "no row", "no row"
            else:
                result = judged(values[name], row)
                row_text = statistic_text(row, result, unit)
                count_text = outside_text(result, samples)
            lines.append([f"{bench}.{name}", f"{figure['mean']:.6g}", f"{figure['sigma']:.4g}",
                          f"{low:.4g} to {high:.4g}", row_text, count_text])
            echo(f"report mc-long: {corner} {name}: mean {figure['mean']:.6g}, sigma {figure['sigma']:.4g}; {row_text}")
        sections.append((corner, lines))
        pooled = unit_sigma(steps)
        irel = values["irel"]
        cells.append((corner, pooled, predictions.get(corner), float(np.std(irel, ddof=1) / np.mean(irel))))
        echo(f"report mc-long: {corner} unit sigma from {pooled['cells']} cells: {pooled['sigma'] * 100:.4f} %")
    text = page(run, runs, corners, sections, cells, unit_path)
    files.write_file(out, text)
    echo(f"report mc-long: wrote {out}")
    return sections, cells


def page(run, runs, corners, sections, cells, unit_path):
    minutes = run["wall_s"] / 60
    title = f"The {run['samples']}-sample Monte Carlo"
    parts = [
        ".. Generated by python3 -m allcal report mc-long (allcal/checks/mc_long.py), which make mc-long calls after its "
        "signoff sim run; do not edit.",
        "",
        title,
        "=" * len(title),
        "",
        f"``make mc-long`` ran ``signoff sim signoff/dac4.toml unit static --corner {','.join(corners)} "
        f"--samples {run['samples']}`` on the tree of commit {run['commit']}, on the extraction of the dac4 built in "
        f"build/dac4, on {run['cores']} cores, in {run['wall_s']:.0f} s ({minutes:.1f} minutes) of wall time. Then "
        f"``python3 -m allcal report mc-long`` read the {run['samples']} unit and {run['samples']} static logs of each "
        f"corner from {runs} and wrote this page. The static figures of each sample are computed from its log by the "
        "static bench's own post formulas.",
        "",
        "Each sigma has n - 1 in its denominator, as in the sign-off, and its 95 % interval is the chi-square "
        "interval with n - 1 degrees of freedom. The row column gives the statistic that the row judges, computed "
        f"from all {run['samples']} samples. The last column counts the samples outside the row's bounds, and the "
        "disjoint sets of the row's sample count, taken in order from sample 1, whose statistic fails: how often a "
        "redraw of the sign-off's samples would fail the row.",
        "",
    ]
    for corner, lines in sections:
        title = f"{corner}"
        parts += [title, "-" * len(title), ""]
        parts.append(table(["figure", "mean", "sigma", "sigma, 95 % interval", "row", "outside"], lines))
    parts += [
        "Unit sigma from every cell",
        "--------------------------",
        "",
        "The 15 steps of the static bench (the current of code k less that of code k - 1) are the 15 units of a "
        "sample. Each step is taken relative to its own sample's mean step, so the sample's common error (its "
        "reference and LSB) drops out, and the sigma of the pooled deviations is multiplied by the square root of "
        "15/14 for the mean that each sample loses. Its interval is the chi-square interval with 14 degrees of "
        f"freedom a sample. The prediction is the sizing's sigma_pct from {unit_path}, which gives -40 and 27 C only. "
        "irel compares cell 8 with the mean of the other 15 cells, so its sigma/mean should be the unit sigma times "
        "the square root of 16/15.",
        "",
    ]
    lines = []
    for corner, pooled, prediction, irel in cells:
        low, high = pooled["interval"]
        lines.append([corner, str(pooled["cells"]), f"{pooled['sigma'] * 100:.4f} %",
                      f"{low * 100:.4f} to {high * 100:.4f} %",
                      "none" if prediction is None else f"{prediction:.4f} %",
                      f"{irel * 100:.4f} %", f"{pooled['sigma'] * math.sqrt(16 / 15) * 100:.4f} %"])
    parts.append(table(["corner", "cells", "unit sigma", "95 % interval", "sizing's prediction",
                        "irel sigma/mean", "unit sigma x sqrt(16/15)"], lines))
    return "\n".join(parts)
