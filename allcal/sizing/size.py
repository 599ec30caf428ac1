"""Unit cell sizing from fit.json."""

import hashlib
import json
import math
import os
import re
import time
from pathlib import Path

import numpy as np

from allcal import AllcalError, files, spice
from allcal.kit import PDK_VARIANT
from allcal.layout import netlist
from allcal.layout.cells import widest_source
from allcal.params import CascodeSize, SourceSize
from allcal.sizing import fit

VDD = fit.VDD
DEVICE = "pfet_01v8"

# Margin of the source above its saturation voltage, as the bias holds it
SOURCE_MARGIN = 0.1

# Top of the output range, where Rout is predicted and the compliance must reach
VOUT_TOP = 1.1

# Widest cascode finger drawn in one switch tile
CASCODE_FINGER_MAX = 5.0

# Process and temperature of the nine corners of the specification
CORNERS = [(process, temp) for process in ("tt", "ss", "ff") for temp in (-40, 27, 125)]

# Samples and sigma/mean limit of the unit_sigma row in signoff/dac4.limits.toml
UNIT_SIGMA_SAMPLES = 40
UNIT_SIGMA_LIMIT = 0.005

# The bench's irel is cell 8 over the mean of the other 15, which widens one unit's spread by this factor
IREL_SPREAD = math.sqrt(16 / 15)


def corner_name(process, temp):
    return f"{process}_{'m' if temp < 0 else ''}{abs(temp)}"


def parse_percent(text, option):
    """Read a relative figure typed as 0.4% or 0.004."""
    found = re.fullmatch(r"\s*([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)\s*(%?)\s*", str(text))
    if not found:
        raise AllcalError(f"{option}: '{text}' is not a number or a percentage (for example 0.4%)")
    value = float(found.group(1)) / (100.0 if found.group(2) else 1.0)
    if not math.isfinite(value) or not 0 < value < 0.1:
        raise AllcalError(f"{option}: '{text}' must lie above 0 and below 10 %")
    return value


def parse_volts(text, option, low, high):
    value = fit.parse_number(text, option)
    if not low <= value <= high:
        raise AllcalError(f"{option}: {value:g} V must lie between {low:g} and {high:g} V")
    return value


def upper_gamma(a, x):
    """Regularized upper incomplete gamma function Q(a, x)."""
    for value, name in ((a, "a"), (x, "x")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AllcalError(f"upper gamma: {name} is {value!r}, not a finite number")
    if a <= 0 or x < 0:
        raise AllcalError(f"upper gamma: needs a above 0 and x of 0 or more, not a = {a:g}, x = {x:g}")
    if x == 0:
        return 1.0
    front = math.exp(a * math.log(x) - x - math.lgamma(a))

    # Sum the series of the lower function below a + 1, where it converges fast
    if x < a + 1:
        term = total = 1 / a
        for step in range(1, 1000):
            term *= x / (a + step)
            total += term
            if term < total * 1e-16:
                return max(0.0, 1 - front * total)
        raise AllcalError(f"upper gamma: the series at a = {a:g}, x = {x:g} did not settle")

    # Evaluate the continued fraction of the upper function above it (modified Lentz)
    tiny = 1e-300
    denominator = x + 1 - a
    upper = 1 / tiny
    lower = 1 / denominator
    fraction = lower
    for step in range(1, 1000):
        numerator = -step * (step - a)
        denominator += 2
        lower = numerator * lower + denominator
        lower = 1 / (lower if abs(lower) > tiny else tiny)
        upper = denominator + numerator / upper
        if abs(upper) < tiny:
            upper = tiny
        change = lower * upper
        fraction *= change
        if abs(change - 1) < 1e-16:
            return front * fraction
    raise AllcalError(f"upper gamma: the continued fraction at a = {a:g}, x = {x:g} did not settle")


def estimate_fail_chance(sigma, limit=UNIT_SIGMA_LIMIT, samples=UNIT_SIGMA_SAMPLES):
    """Chance that the sample sigma (n - 1 in the denominator) of normal draws of true sigma exceeds limit."""
    for value, name in ((sigma, "sigma"), (limit, "limit")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise AllcalError(f"estimate fail chance: {name} is {value!r}, not a positive finite number")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise AllcalError(f"estimate fail chance: {samples!r} samples, but a sample sigma needs at least 2")

    # Return zero for a limit far above sigma, where the square below would overflow
    ratio = limit / sigma
    if ratio > 1e100:
        return 0.0

    # Take the tail of chi-square, as (n - 1) s^2 / sigma^2 has n - 1 degrees of freedom
    freedom = samples - 1
    return upper_gamma(freedom / 2, freedom / 2 * ratio ** 2)


class Fit:
    """The figures of one fit.json that the sizing reads, each checked as it is read."""

    def __init__(self, path):
        self.path = Path(path)
        raw = files.read_input(self.path, "fit file", "; run allcal fit-mismatch first or give --fit")
        self.sha256 = hashlib.sha256(raw).hexdigest()
        try:
            self.data = json.loads(raw.decode("utf-8"))
        except (UnicodeDecodeError, json.JSONDecodeError) as error:
            raise AllcalError(f"{self.path}: not a JSON file ({error})") from None
        if not isinstance(self.data, dict):
            raise AllcalError(f"{self.path}: not a fit file (the top level is not an object)")

        # Device, kit and corner of the fit
        if self.data.get("generator") != "allcal fit-mismatch":
            raise AllcalError(f"{self.path}: not written by allcal fit-mismatch")
        for key, wanted in (("device", DEVICE), ("kit", PDK_VARIANT), ("corner", "tt")):
            if self.data.get(key) != wanted:
                raise AllcalError(f"{self.path}: {key} is {self.data.get(key)!r}, but the unit source needs {wanted!r}")

        seed = self.data.get("seed")
        if isinstance(seed, bool) or not isinstance(seed, int):
            raise AllcalError(f"{self.path}: seed is {seed!r}, not a whole number")
        self.seed = seed

        # Single-device mismatch constants
        self.a_vt = self.constant("a_vt_device_mv_um")
        self.a_beta = self.constant("a_beta_device_pct_um")
        rho = self.data.get("rho")
        if not isinstance(rho, dict) or "value" not in rho:
            raise AllcalError(f"{self.path}: missing rho")
        if rho["value"] is None:
            if self.a_beta > 0:
                raise AllcalError(f"{self.path}: rho was not estimated, but A_beta is not zero; refit with more runs")
            self.rho = 0.0
        else:
            self.rho = self.number(rho["value"], "rho.value")
            if not -1 <= self.rho <= 1:
                raise AllcalError(f"{self.path}: rho.value {self.rho:g} lies outside -1 to 1")

        # Square-law figures and tables for each length at each temperature
        rows = self.data.get("nominal")
        if not isinstance(rows, list) or not rows:
            raise AllcalError(f"{self.path}: missing nominal")
        self.rows = {}
        for index, row in enumerate(rows):
            where = f"nominal[{index}]"
            if not isinstance(row, dict):
                raise AllcalError(f"{self.path}: {where} is not an object")
            temp = self.number(row.get("temp_c"), f"{where}.temp_c")
            self.rows.setdefault(temp, []).append(self.checked_row(row, where))
        for temp in (-40, 27):
            if temp not in self.rows:
                raise AllcalError(f"{self.path}: no nominal figures at {temp} C")
        for temp in self.rows:
            self.rows[temp].sort(key=lambda row: row["l_um"])

    def number(self, value, key):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AllcalError(f"{self.path}: {key} is {value!r}, not a finite number")
        return float(value)

    def constant(self, key):
        entry = self.data.get(key)
        if not isinstance(entry, dict) or "value" not in entry:
            raise AllcalError(f"{self.path}: missing {key}")
        value = self.number(entry["value"], f"{key}.value")
        if value < 0:
            raise AllcalError(f"{self.path}: {key}.value {value:g} is negative")
        return value

    def checked_row(self, row, where):
        scalars = ("l_um", "kp_ua_per_v2", "vt_v", "vdsat_held_v", "gmb_gm")
        tables = ("density_ua_per_square", "gm_id_by_density_per_v", "vdsat_by_density_v", "vds_v",
                  "gds_id_by_vds_per_v")
        checked = {}
        for key in scalars:
            if key not in row:
                raise AllcalError(f"{self.path}: {where} has no {key}")
            checked[key] = self.number(row[key], f"{where}.{key}")
            if checked[key] <= 0:
                raise AllcalError(f"{self.path}: {where}.{key} must be positive, not {checked[key]:g}")
        for key in tables:
            values = row.get(key)
            if not isinstance(values, list) or len(values) < 2:
                raise AllcalError(f"{self.path}: {where} has no table {key}")
            checked[key] = [self.number(value, f"{where}.{key}") for value in values]
            if min(checked[key]) <= 0:
                raise AllcalError(f"{self.path}: {where}.{key} holds a value that is not positive")
        for axis, table in (("density_ua_per_square", ("gm_id_by_density_per_v", "vdsat_by_density_v")),
                            ("vds_v", ("gds_id_by_vds_per_v",))):
            if any(b <= a for a, b in zip(checked[axis], checked[axis][1:])):
                raise AllcalError(f"{self.path}: {where}.{axis} does not rise")
            for key in table:
                if len(checked[key]) != len(checked[axis]):
                    raise AllcalError(f"{self.path}: {where}.{key} and {axis} differ in length")
        return checked

    def lengths(self, temp):
        return [row["l_um"] for row in self.rows[temp]]

    def along_length(self, temp, l_um, figure):
        """Interpolate a per-length figure, given as figure(row), linearly in L."""
        lengths = self.lengths(temp)
        if not lengths[0] - 1e-9 <= l_um <= lengths[-1] + 1e-9:
            raise AllcalError(f"{self.path}: L = {l_um:g} um lies outside the fitted lengths {lengths[0]:g} to "
                              f"{lengths[-1]:g} um at {temp} C; refit with --l covering it")
        values = [figure(row) for row in self.rows[temp]]
        if len(lengths) == 1:
            return values[0]
        return float(np.interp(l_um, lengths, values))

    def kp(self, temp, l_um):
        """Current factor in A/V2 per square."""
        return self.along_length(temp, l_um, lambda row: row["kp_ua_per_v2"]) * 1e-6

    def vt(self, temp, l_um):
        return self.along_length(temp, l_um, lambda row: row["vt_v"])

    def by_density(self, temp, l_um, density_ua, key):
        """gm/Id or vdsat at a current density in uA per square, interpolated in log density."""
        def lookup(row):
            axis = row["density_ua_per_square"]
            if not axis[0] * (1 - 1e-9) <= density_ua <= axis[-1] * (1 + 1e-9):
                raise AllcalError(f"{self.path}: a current density of {density_ua:.4g} uA per square lies outside "
                                  f"the fitted {axis[0]:.4g} to {axis[-1]:.4g}; refit with another --unit or --iunit")
            return float(np.interp(math.log(density_ua), np.log(axis), row[key]))
        return self.along_length(temp, l_um, lookup)

    def gds_id(self, temp, l_um, margin):
        """gds/Id at a drain voltage the given margin above vdsat, interpolated in log gds/Id."""
        def lookup(row):
            vds = row["vdsat_held_v"] + margin
            axis = row["vds_v"]
            if not axis[0] - 1e-9 <= vds <= axis[-1] + 1e-9:
                raise AllcalError(f"{self.path}: a drain voltage of {vds:.3f} V lies outside the fitted "
                                  f"{axis[0]:g} to {axis[-1]:g} V")
            return math.exp(float(np.interp(vds, axis, np.log(row["gds_id_by_vds_per_v"]))))
        return self.along_length(temp, l_um, lookup)

    def sigma(self, gm_id):
        """Relative sigma of one device times the square root of its area, in % um."""
        threshold = gm_id * self.a_vt / 10.0
        square = threshold ** 2 + self.a_beta ** 2 - 2 * self.rho * threshold * self.a_beta
        return math.sqrt(max(square, 0.0))


def round_up(value, step):
    return round(math.ceil(round(value / step, 6)) * step, 3)


def size_source(model, iunit, sigma_rel, vov, n_sub):
    """Return the source W, L and its figures from the square law at 27 C and Pelgrom at -40 C."""
    length = model.lengths(27)[-1]
    for _ in range(50):
        ratio = 2 * iunit / (model.kp(27, length) * vov ** 2)
        density = iunit * 1e6 / ratio
        area = (model.sigma(model.by_density(-40, length, density, "gm_id_by_density_per_v")) / (sigma_rel * 100)) ** 2
        new = math.sqrt(area / ratio)
        if abs(new - length) < 1e-6:
            break
        length = new
    else:
        raise AllcalError("the source length did not settle in 50 steps")

    # Round L to 10 nm and W to N times 10 nm, both up
    l_um = round_up(length, 0.01)
    w_um = round_up(max(ratio * l_um, area / l_um), n_sub * 0.01)
    return SourceSize(w_um, l_um, n_sub)


def size_cascode(model, iunit, vov, l_um):
    l_um = round_up(l_um, 0.01)
    ratio = 2 * iunit / (model.kp(27, l_um) * vov ** 2)
    width = ratio * l_um
    fingers = max(1, math.ceil(round(width / CASCODE_FINGER_MAX, 6)))
    return CascodeSize(round_up(width, fingers * 0.01), l_um, fingers)


def predict(model, source, cascode, iunit):
    """Predicted sigma, gm/Id and Rout at 1.1 V of the sized unit, from the fit alone."""
    density = iunit * 1e6 / (source.w / source.l)
    figures = {"gm_id_per_v": {}, "sigma_pct": {}}
    for name, temp in (("tt_m40", -40), ("tt_27", 27)):
        gm_id = model.by_density(temp, source.l, density, "gm_id_by_density_per_v")
        figures["gm_id_per_v"][name] = gm_id
        figures["sigma_pct"][name] = model.sigma(gm_id) / math.sqrt(source.w * source.l)

    # Predict the spread of irel and its chance of failing the unit_sigma row
    figures["irel_sigma_pct"] = figures["sigma_pct"]["tt_m40"] * IREL_SPREAD
    figures["unit_sigma_fail_pct"] = 100 * estimate_fail_chance(figures["irel_sigma_pct"] / 100)

    # Rout at the top of the output range, both devices in saturation
    cascode_density = iunit * 1e6 / (cascode.w / cascode.l)
    vdsat_source = model.by_density(27, source.l, density, "vdsat_by_density_v")
    vdsat_cascode = model.by_density(27, cascode.l, cascode_density, "vdsat_by_density_v")
    vsd_cascode = VDD - vdsat_source - SOURCE_MARGIN - VOUT_TOP
    if vsd_cascode <= vdsat_cascode:
        raise AllcalError(f"the cascode leaves saturation below {VOUT_TOP} V at tt 27 C; "
                          "lower --vov or --cascode-vov")
    ro_source = 1 / (model.gds_id(27, source.l, SOURCE_MARGIN) * iunit)
    ro_cascode = 1 / (model.gds_id(27, cascode.l, vsd_cascode - vdsat_cascode) * iunit)
    gm_cascode = model.by_density(27, cascode.l, cascode_density, "gm_id_by_density_per_v") * iunit
    gm_cascode *= 1 + model.along_length(27, cascode.l, lambda row: row["gmb_gm"])
    rout = ro_source + ro_cascode + gm_cascode * ro_cascode * ro_source
    figures["rout"] = {"rout_mohm": rout / 1e6, "ro_source_mohm": ro_source / 1e6,
                       "ro_cascode_mohm": ro_cascode / 1e6, "gm_gmb_cascode_us": gm_cascode * 1e6,
                       "vsd_source_v": vdsat_source + SOURCE_MARGIN, "vsd_cascode_v": vsd_cascode}
    figures["vsg_source_v"] = model.vt(27, source.l) + math.sqrt(2 * iunit / (model.kp(27, source.l) * source.w / source.l))
    return figures


def corner_deck(process, temp, source, cascode, iunit):
    model = fit.fit_device(DEVICE)["model"]
    return netlist.render("size_corner.sp.j2", title=f"size unit at {corner_name(process, temp)}",
                          lib=fit.library().as_posix(), corner=process, temp=temp, vdd=VDD, margin=SOURCE_MARGIN,
                          model=model, source=source, cascode=cascode, iunit=f"{iunit:.6e}")


def read_corner(text, log):
    """Return the compliance, VBC and the saturation voltages of one corner run."""
    phases = spice.values(text, log)
    if len(phases) != 1:
        raise AllcalError(f"{log}: expected 1 phase of results, found {len(phases)}")
    keys = ("vdsat_source", "vsd_source", "vdsat_cascode", "vsg_cascode", "vbc_v", "vbp_v")
    missing = [key for key in keys if key not in phases[0]]
    if missing:
        raise AllcalError(f"{log}: no value printed for {missing[0]}")
    row = {key: phases[0][key] for key in keys}
    if abs(row["vsd_source"] - row["vdsat_source"] - SOURCE_MARGIN) > 2e-3:
        raise AllcalError(f"{log}: the source did not settle at its saturation voltage plus {SOURCE_MARGIN} V")
    row["compliance_v"] = VDD - row["vsd_source"] - row["vdsat_cascode"]
    return row


def corner_runs(source, cascode, iunit, work, jobs, echo):
    """Run the nine corners in parallel, one ngspice each; return their rows by corner name."""
    tasks = [(corner_name(process, temp), corner_deck(process, temp, source, cascode, iunit),
              Path(work) / corner_name(process, temp)) for process, temp in CORNERS]
    done = []

    def report(name):
        done.append(name)
        echo(f"size unit: [{len(done)}/{len(tasks)}] {name} done")

    texts = fit.run_all(jobs, tasks, report)
    rows = {}
    for name, _, _ in tasks:
        rows[name] = read_corner(*texts[name])
        echo(f"size unit: {name}: compliance {rows[name]['compliance_v']:.3f} V, VBC {rows[name]['vbc_v']:.3f} V")
    return rows


def size_unit(fit_path, iunit, sigma_rel, vov, cascode_vov, cascode_l, n_sub, out, work, jobs, options,
              echo=print):
    """Size the unit source and cascode from fit.json, check the corners and write unit.json."""
    start = time.monotonic()

    # Options, output paths and the fit before any run
    if n_sub < 2 or n_sub % 2 or n_sub > 64:
        raise AllcalError(f"--n-sub must be even, from 2 to 64, not {n_sub}")
    if cascode_vov >= vov:
        raise AllcalError(f"--cascode-vov {cascode_vov:g} V must be below the source's --vov {vov:g} V")
    if jobs < 0:
        raise AllcalError(f"--jobs must be 0 (all cores) or more, not {jobs}")
    out = files.output_file(out, "unit.json")
    files.writable_folder(work, f"--work {work}")
    model = Fit(fit_path)
    spice.ngspice()
    echo(f"size unit: {model.path} (sha256 {model.sha256[:12]}), A_VT {model.a_vt:g} mV um, "
         f"A_beta {model.a_beta:g} % um, rho {model.rho:g}")

    # Source and cascode from the fit
    source = size_source(model, iunit, sigma_rel, vov, n_sub)
    cascode = size_cascode(model, iunit, cascode_vov, cascode_l)
    if source.w_sub > widest_source():
        raise AllcalError(f"the source's sub-devices of W={source.w_sub:g} um are wider than {widest_source():g} um; "
                          f"raise --n-sub above {n_sub}")
    figures = predict(model, source, cascode, iunit)
    echo(f"size unit: source W={source.w:g} L={source.l:g} um in {n_sub} sub-devices of W={source.w_sub:g} um, "
         f"gate area {source.w * source.l:.1f} um2")
    echo(f"size unit: cascode W={cascode.w:g} L={cascode.l:g} um in {cascode.fingers} fingers")
    echo(f"size unit: sigma {figures['sigma_pct']['tt_m40']:.4f} % at tt -40 C (gm/Id "
         f"{figures['gm_id_per_v']['tt_m40']:.3f} /V), {figures['sigma_pct']['tt_27']:.4f} % at tt 27 C "
         f"(gm/Id {figures['gm_id_per_v']['tt_27']:.3f} /V)")
    echo(f"size unit: irel sigma {figures['irel_sigma_pct']:.4f} % predicted (one unit times sqrt(16/15)); "
         f"a {UNIT_SIGMA_SAMPLES}-sample estimate exceeds the unit_sigma row's {UNIT_SIGMA_LIMIT * 100:g} % "
         f"with a chance of {figures['unit_sigma_fail_pct']:.1f} %")

    # Compliance over the nine corners
    jobs = min(jobs or os.cpu_count() or 1, len(CORNERS))
    echo(f"size unit: {len(CORNERS)} corner runs on {jobs} workers in {work}")
    with fit.work_lock(work, "size unit", "size.lock"):
        corners = corner_runs(source, cascode, iunit, work, jobs, echo)
    worst = min(corners, key=lambda name: corners[name]["compliance_v"])
    if corners[worst]["compliance_v"] < VOUT_TOP:
        raise AllcalError(f"the compliance is {corners[worst]['compliance_v']:.3f} V at {worst}, below the "
                          f"{VOUT_TOP} V top of the output range; lower --vov or --cascode-vov")

    result = {
        "generator": "allcal size unit",
        "device": DEVICE, "kit": PDK_VARIANT, "iunit_ua": iunit * 1e6,
        "source": {"w_um": source.w, "l_um": source.l, "n_sub": n_sub, "w_sub_um": source.w_sub,
                   "gate_area_um2": source.w * source.l, "vsg_v_tt_27": figures["vsg_source_v"]},
        "cascode": {"w_um": cascode.w, "l_um": cascode.l, "fingers": cascode.fingers,
                    "w_finger_um": cascode.w_finger},
        "sigma_pct": figures["sigma_pct"],
        "gm_id_per_v": figures["gm_id_per_v"],
        "irel_sigma_pct": figures["irel_sigma_pct"],
        "unit_sigma_fail_pct": figures["unit_sigma_fail_pct"],
        "compliance_v": {"tt_27": corners["tt_27"]["compliance_v"], "worst": corners[worst]["compliance_v"],
                         "worst_corner": worst},
        "rout_mohm": {"tt_27": figures["rout"]["rout_mohm"]},
        "rout_parts": figures["rout"],
        "corners": corners,
        "fit": {"file": model.path.as_posix(), "sha256": model.sha256, "seed": model.seed},
        "options": options,
    }
    text = json.dumps(fit.rounded(result), indent=2) + "\n"

    files.write_file(out, text)

    echo(f"size unit: compliance {result['compliance_v']['tt_27']:.3f} V at tt 27 C, "
         f"{result['compliance_v']['worst']:.3f} V at {worst}")
    echo(f"size unit: predicted Rout {result['rout_mohm']['tt_27']:.1f} MOhm at {VOUT_TOP} V, tt 27 C")
    echo(f"size unit: wrote {out} in {time.monotonic() - start:.1f} s wall")
    return result


def load_unit(path):
    """Read unit.json and check every key that the next steps read."""
    path = Path(path)
    raw = files.read_input(path, "unit file", "; run allcal size unit first or give --unit")
    try:
        data = json.loads(raw.decode("utf-8"))
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise AllcalError(f"{path}: not a JSON file ({error})") from None
    if not isinstance(data, dict) or data.get("generator") != "allcal size unit":
        raise AllcalError(f"{path}: not written by allcal size unit")
    if data.get("kit") != PDK_VARIANT or data.get("device") != DEVICE:
        raise AllcalError(f"{path}: sized for {data.get('device')!r} of {data.get('kit')!r}, "
                          f"not {DEVICE!r} of {PDK_VARIANT!r}")

    def get(dotted, kind=float):
        value = data
        for part in dotted.split("."):
            if not isinstance(value, dict) or part not in value:
                raise AllcalError(f"{path}: missing {dotted}")
            value = value[part]
        if kind is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise AllcalError(f"{path}: {dotted} is {value!r}, not a whole number")
            return value
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise AllcalError(f"{path}: {dotted} is {value!r}, not a positive number")
        return float(value)

    n_sub = get("source.n_sub", int)
    if n_sub < 2 or n_sub % 2:
        raise AllcalError(f"{path}: source.n_sub = {n_sub} must be even and at least 2")
    fingers = get("cascode.fingers", int)
    if fingers < 1:
        raise AllcalError(f"{path}: cascode.fingers = {fingers} must be at least 1")
    return {
        "path": path,
        "data": data,
        "iunit": get("iunit_ua") * 1e-6,
        "source": SourceSize(get("source.w_um"), get("source.l_um"), n_sub),
        "cascode": CascodeSize(get("cascode.w_um"), get("cascode.l_um"), fingers),
        "sigma_pct": {name: get(f"sigma_pct.{name}") for name in ("tt_m40", "tt_27")},
        "fit_seed": get("fit.seed", int),
    }
