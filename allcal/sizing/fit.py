"""Mismatch fit on the kit's Monte Carlo models."""

import contextlib
import fcntl
import hashlib
import json
import math
import os
import re
import signal
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from allcal import AllcalError, files, params, spice
from allcal.kit import PDK_VARIANT, device as kit_device, pdk_root
from allcal.layout import netlist

VDD = 1.8
CORNER = "tt"
MISMATCH_TEMP = 27
TEMPERATURES = (-40, 27, 125)
Z95 = 1.959964

# Every instance of a geometry lives in one ngspice process, whose memory grows with the count
MAX_RUNS = 1000

# Current densities of the gm/Id table, as multiples of the unit's, and drain voltages of the gds/Id table
DENSITY_STEPS = (0.25, 0.5, 1.0, 2.0, 4.0)
VDS_STEPS = (0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1.0)


@dataclass(frozen=True)
class Geometry:
    w: float
    l: float
    i0: float
    i1: float

    @property
    def name(self):
        return f"w{self.w:g}_l{self.l:g}"

    @property
    def steps(self):
        return [f"{self.i0 * step:.6e}" for step in DENSITY_STEPS]


def parse_list(text, option):
    """Read a comma-separated list of positive sizes in um."""
    items = [item.strip() for item in str(text).split(",")]
    sizes = []
    for item in items:
        try:
            value = float(item)
        except ValueError:
            raise AllcalError(f"{option}: '{item}' in '{text}' is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise AllcalError(f"{option}: '{item}' in '{text}' must be a positive size in um")
        sizes.append(value)
    if len(set(sizes)) != len(sizes):
        raise AllcalError(f"{option}: '{text}' lists a size twice")
    return sorted(sizes)


def parse_number(text, option):
    """Read a finite number typed for an option."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise AllcalError(f"{option}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise AllcalError(f"{option}: '{text}' is not a finite number")
    return value


def parse_current(text):
    """Read a current such as 5u or 5e-6, in amperes."""
    found = re.fullmatch(r"\s*([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)\s*([munp]?)A?\s*", str(text))
    if not found:
        raise AllcalError(f"--iunit: '{text}' is not a current (for example 5u)")
    value = float(found.group(1)) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[found.group(2)]
    if not math.isfinite(value):
        raise AllcalError(f"--iunit: '{text}' is not a finite current")
    if value <= 0:
        raise AllcalError(f"--iunit: '{text}' must be positive")
    return value


def unit_size(path):
    """Read the total W and L of the unit source, in um, from a cell parameter file."""
    sizes = params.load(path)
    return sizes.src.w, sizes.src.l


@contextlib.contextmanager
def work_lock(work, command="fit-mismatch", name="fit.lock"):
    """Hold the work folder for this command alone until the block ends."""
    work = Path(work)
    path = work / name
    try:
        work.mkdir(parents=True, exist_ok=True)
        stream = path.open("a")
    except OSError as error:
        raise AllcalError(f"--work: cannot use {work} ({error.strerror})") from None
    with stream:
        try:
            fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise AllcalError(f"--work: {work} is in use by another {command}; "
                              "wait for it to end or give another folder") from None
        yield


class Stopped(Exception):
    """SIGTERM or SIGINT ended the fit."""

    def __init__(self, number, ended):
        self.number = number
        self.ended = ended
        runs = "run" if ended == 1 else "runs"
        super().__init__(f"stopped by {signal.Signals(number).name}; ended {ended} ngspice {runs}")


@contextlib.contextmanager
def stop_on_signals():
    """End the ngspice children and raise Stopped when SIGTERM or SIGINT arrives."""
    # Handlers can only be set from the main thread
    if threading.current_thread() is not threading.main_thread():
        yield
        return

    def stop(number, frame):
        # Ignore a second signal while the children are being ended
        for each in (signal.SIGTERM, signal.SIGINT):
            signal.signal(each, signal.SIG_IGN)
        raise Stopped(number, spice.end_all())

    previous = {number: signal.signal(number, stop) for number in (signal.SIGTERM, signal.SIGINT)}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def fit_device(device, kit="sky130"):
    """Return the model name, polarity (-1 for p-type) and source node of a device."""
    spec = kit_device(device, kit)
    p_type = spec["well"] == "nwell"
    return {"model": spec["model"], "polarity": -1 if p_type else 1, "source": "vsupply" if p_type else "0"}


def library():
    path = pdk_root() / "libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise AllcalError(f"{path}: the kit's combined model library is missing")
    return path


def model_bins(model):
    """Read the W and L ranges, in um, of every bin of the model behind a device subcircuit."""
    path = pdk_root() / "libs.tech/combined/continuous/models_fet.spice"
    try:
        text = path.read_text(errors="replace")
    except OSError:
        raise AllcalError(f"{path}: cannot read the kit's transistor models") from None
    body = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise AllcalError(f"{path}: no subcircuit {model}")
    card = re.search(rf"^M{re.escape(model)}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body.group(0), re.M | re.I)
    if not card:
        raise AllcalError(f"{path}: subcircuit {model} has no transistor line")
    bins = []
    for found in re.finditer(rf"^\.model\s+{re.escape(card.group(1))}\.\d+\s+\w+\s*\n((?:\+.*\n)+)", text, re.M | re.I):
        fields = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", found.group(1)))
        try:
            bins.append(tuple(float(fields[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")))
        except KeyError:
            raise AllcalError(f"{path}: a bin of {card.group(1)} lacks its size range") from None
    if not bins:
        raise AllcalError(f"{path}: no bins of {card.group(1)}")
    return bins


def check_range(device, widths, lengths):
    """Refuse a geometry that lies in no bin of the kit's model."""
    bins = model_bins(fit_device(device)["model"])
    for w in widths:
        for l in lengths:
            if not any(lmin - 1e-9 <= l <= lmax + 1e-9 and wmin - 1e-9 <= w <= wmax + 1e-9
                       for lmin, lmax, wmin, wmax in bins):
                low_l, high_l = min(b[0] for b in bins), max(b[1] for b in bins)
                low_w, high_w = min(b[2] for b in bins), max(b[3] for b in bins)
                raise AllcalError(f"geometry W={w:g} L={l:g} um is outside the kit's {device} model "
                                  f"(W {low_w:g} to {high_w:g} um, L {low_l:g} to {high_l:g} um)")


def geometry_seed(seed, device, geometry):
    """Derive a fixed ngspice seed from the run seed and the geometry."""
    digest = hashlib.sha256(f"{seed}:{device}:{geometry.w:g}:{geometry.l:g}".encode()).hexdigest()
    return int(digest[:8], 16) % 2_000_000_000 + 1


def sink(device):
    """Return the template helper that places a bias current source on a gate node."""
    if fit_device(device)["polarity"] < 0:
        return lambda node: f"{node} 0"
    return lambda node: f"vsupply {node}"


def gate_source(device, voltage):
    return VDD - voltage if fit_device(device)["polarity"] < 0 else voltage


def mismatch_deck(device, geometry, runs, seed):
    spec = fit_device(device)
    return netlist.render(
        "fit_mismatch.sp.j2", title=f"fit-mismatch {device} W={geometry.w:g} L={geometry.l:g} seed {seed}",
        lib=library().as_posix(), corner=CORNER, seed=seed, temp=MISMATCH_TEMP, vdd=VDD, runs=runs,
        source=spec["source"], model=spec["model"], w=geometry.w, l=geometry.l,
        sink=sink(device), i0=f"{geometry.i0:.6e}", i1=f"{geometry.i1:.6e}")


def nominal_deck(device, geometries, temp, vds):
    spec = fit_device(device)
    held = [round(VDD - step, 6) if spec["polarity"] < 0 else step for step in (vds, *VDS_STEPS)]
    return netlist.render(
        "fit_nominal.sp.j2", title=f"fit-mismatch {device} nominal at {temp} C", lib=library().as_posix(),
        corner=CORNER, temp=temp, vdd=VDD, vds=vds, drain=held[0], drains=held[1:], source=spec["source"],
        model=spec["model"], geometries=geometries, sink=sink(device))


def read_mismatch(text, device, runs, log):
    """Return the gate-source voltages of every instance at both currents."""
    phases = spice.values(text, log)
    if len(phases) != 2:
        raise AllcalError(f"{log}: expected 2 phases of results, found {len(phases)}")
    result = []
    for phase in phases:
        try:
            result.append(np.array([gate_source(device, phase[f"v(g{k})"]) for k in range(runs)]))
        except KeyError as missing:
            raise AllcalError(f"{log}: no value printed for {missing.args[0]}") from None
    return result


def read_nominal(text, device, geometries, log):
    """Return, per geometry, the gate-source voltages, gm/Id at both currents, gds/Id and gm/Id of the
    held copy, and the tables of gm/Id and vdsat over current density and of gds/Id over drain voltage."""
    phases = spice.values(text, log)
    if len(phases) != 1 + len(VDS_STEPS):
        raise AllcalError(f"{log}: expected {1 + len(VDS_STEPS)} phases of results, found {len(phases)}")
    model = fit_device(device)["model"]
    rows = []
    for k, _ in enumerate(geometries):
        def get(name, phase=0):
            try:
                return phases[phase][name]
            except KeyError:
                raise AllcalError(f"{log}: no value printed for {name} in phase {phase}") from None

        def op(instance, quantity, phase=0):
            return get(f"@m.{instance}.m{model}[{quantity}]", phase)

        def per_amp(instance, quantity, phase=0):
            current = abs(op(instance, "id", phase))
            if current == 0:
                raise AllcalError(f"{log}: {instance} carries no current in phase {phase}")
            return op(instance, quantity, phase) / current

        steps = [f"xd{k}_{j}" for j in range(len(DENSITY_STEPS))]
        rows.append({
            "vgs0": gate_source(device, get(f"v(ga{k})")),
            "vgs1": gate_source(device, get(f"v(gb{k})")),
            "gm_id0": per_amp(f"xa{k}", "gm"),
            "gm_id1": per_amp(f"xb{k}", "gm"),
            "gm_id": per_amp(f"xc{k}", "gm"),
            "gds_id": per_amp(f"xc{k}", "gds"),
            "gmb_gm": op(f"xc{k}", "gmbs") / op(f"xc{k}", "gm"),
            "step_gm_id": [per_amp(name, "gm") for name in steps],
            "step_vdsat": [abs(op(name, "vdsat")) for name in steps],
            "held_gds_id": [per_amp(f"xc{k}", "gds", phase) for phase in range(1, 1 + len(VDS_STEPS))],
            "held_vdsat": abs(op(f"xc{k}", "vdsat", 1)),
        })
    return rows


def shifts(vgs0, vgs1, vov0, vov1):
    """Split gate-voltage shifts at two currents into threshold (mV) and current-factor (%) shifts.

    The threshold shift is the gate shift at the first current. The current-factor shift is what
    remains at the second current: dVgs = dVt - (Vov / 2) dbeta/beta, with Vov = 2 Id / gm.
    """
    if vov1 <= vov0:
        raise AllcalError(f"the second current gives no more overdrive ({vov1:.4f} V against {vov0:.4f} V)")
    d0 = vgs0 - vgs0.mean()
    d1 = vgs1 - vgs1.mean()
    dvt = d0 * 1e3
    dbeta = -2.0 * (d1 - d0) / (vov1 - vov0) * 100.0
    return dvt, dbeta


def fit_constant(areas, variances, counts):
    """Fit variance = A^2 / (W L) through the origin, each geometry weighted by its own variance.

    Returns A with its 95 % interval; A is kept at zero or above.
    """
    areas = np.asarray(areas, float)
    variances = np.asarray(variances, float)
    counts = np.asarray(counts, float)
    if len(areas) < 1 or len(areas) != len(variances) or len(areas) != len(counts):
        raise AllcalError("the fit needs one area, variance and count for each geometry")
    if np.any(areas <= 0) or np.any(counts < 2) or np.any(variances < 0) or not np.all(np.isfinite(variances)):
        raise AllcalError("the fit needs positive areas, at least 2 samples a geometry and finite variances")

    # Weight each geometry by 1 / var(s^2) = (n - 1) / (2 sigma^4) with sigma^2 taken from the fit
    # itself, A^2 / (W L). Weights from the sample variances would bias A low by several per cent.
    x = 1.0 / areas
    degrees = counts - 1
    square = float(np.sum(degrees * variances / x) / np.sum(degrees))
    error = square * math.sqrt(2.0 / np.sum(degrees))
    low, high = square - Z95 * error, square + Z95 * error
    return math.sqrt(max(square, 0.0)), (math.sqrt(max(low, 0.0)), math.sqrt(max(high, 0.0)))


def pooled_correlation(pairs):
    """Pool per-geometry correlations by Fisher's z, weighted by n - 3; return rho and its 95 % interval.

    Geometries with fewer than 4 samples or no spread add nothing; with none left, rho is None.
    """
    total, weight = 0.0, 0.0
    for first, second in pairs:
        n = len(first)
        if n < 4 or np.std(first) == 0 or np.std(second) == 0:
            continue
        r = float(np.clip(np.corrcoef(first, second)[0, 1], -0.999999, 0.999999))
        total += (n - 3) * math.atanh(r)
        weight += n - 3
    if weight == 0:
        return None, (None, None)
    mean = total / weight
    spread = Z95 / math.sqrt(weight)
    return math.tanh(mean), (math.tanh(mean - spread), math.tanh(mean + spread))


def square_law(geometry, row):
    """Current factor (uA/V2 per square) and threshold from the two nominal diode points."""
    root0, root1 = math.sqrt(geometry.i0), math.sqrt(geometry.i1)
    step = row["vgs1"] - row["vgs0"]
    if step <= 0:
        raise AllcalError(f"{geometry.name}: the gate voltage does not rise with current")
    beta = 2.0 * ((root1 - root0) / step) ** 2
    threshold = row["vgs0"] - math.sqrt(2.0 * geometry.i0 / beta)
    return beta * geometry.l / geometry.w * 1e6, threshold


def rounded(value, digits=6):
    if isinstance(value, float):
        return float(f"{value:.{digits}g}")
    if isinstance(value, (list, tuple)):
        return [rounded(item, digits) for item in value]
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    return value


def run_all(jobs, tasks, report):
    """Run (name, deck, folder) tasks on a pool of workers, one ngspice each; return texts by name."""
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(spice.run, deck, folder): (name, folder) for name, deck, folder in tasks}
        try:
            for future in as_completed(futures):
                name, folder = futures[future]
                results[name] = (future.result(), folder / "run.log")
                report(name)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def fit_mismatch(device, widths, lengths, runs, seed, iunit, unit, ratio, vds, out, work, jobs,
                 kit="sky130", echo=print):
    """Run the Monte Carlo and nominal decks, fit the constants and write fit.json."""
    start = time.monotonic()
    spec = fit_device(device, kit)

    # Options and the unit size
    if not 2 <= runs <= MAX_RUNS:
        raise AllcalError(f"--runs must be at least 2 and at most {MAX_RUNS}, not {runs}")
    if not math.isfinite(ratio) or ratio <= 1:
        raise AllcalError(f"--ratio {ratio:g}: the second current must be larger than the first")
    if not 0 < vds < VDD:
        raise AllcalError(f"--vds must lie between 0 and {VDD} V, not {vds:g}")
    if not math.isfinite(iunit) or iunit <= 0:
        raise AllcalError(f"--iunit must be a positive current, not {iunit:g} A")
    if jobs < 0:
        raise AllcalError(f"--jobs must be 0 (all cores) or more, not {jobs}")
    unit_w, unit_l = unit_size(unit)
    check_range(device, widths, lengths)

    # Output paths and ngspice before any run
    work = Path(work)
    out = files.output_file(out, "fit.json")
    files.writable_folder(work, f"--work {work}")
    spice.ngspice()

    with work_lock(work):
        density = iunit / (unit_w / unit_l)
        geometries = [Geometry(w, l, density * w / l, density * w / l * ratio) for l in lengths for w in widths]
        jobs = jobs or os.cpu_count() or 1

        # Decks for every geometry and temperature
        tasks = []
        seeds = {}
        for geometry in geometries:
            seeds[geometry.name] = geometry_seed(seed, device, geometry)
            tasks.append((geometry.name, mismatch_deck(device, geometry, runs, seeds[geometry.name]),
                          work / f"mismatch_{geometry.name}"))
        for temp in TEMPERATURES:
            tasks.append((f"nominal_{temp}", nominal_deck(device, geometries, temp, vds), work / f"nominal_t{temp}"))

        echo(f"fit-mismatch: {device}, {len(geometries)} geometries x {runs} instances, seed {seed}, "
             f"{len(tasks)} ngspice runs on {jobs} workers in {work}")
        finished = []

        def report(name):
            finished.append(name)
            echo(f"fit-mismatch: [{len(finished)}/{len(tasks)}] {name} done after {time.monotonic() - start:.1f} s")

        texts = run_all(jobs, tasks, report)

        # Nominal constants at every temperature
        nominal = {}
        for temp in TEMPERATURES:
            text, log = texts[f"nominal_{temp}"]
            nominal[temp] = dict(zip((g.name for g in geometries), read_nominal(text, device, geometries, log)))

        # Per-geometry shifts at the mismatch temperature
        rows, pairs = [], []
        for geometry in geometries:
            text, log = texts[geometry.name]
            vgs0, vgs1 = read_mismatch(text, device, runs, log)
            point = nominal[MISMATCH_TEMP][geometry.name]
            dvt, dbeta = shifts(vgs0, vgs1, 2.0 / point["gm_id0"], 2.0 / point["gm_id1"])
            if np.std(dvt) == 0:
                raise AllcalError(f"{log}: the {runs} instances show no threshold spread; is mismatch switched on?")
            pairs.append((dvt, dbeta))
            rows.append({
                "w_um": geometry.w, "l_um": geometry.l, "seed": seeds[geometry.name],
                "i0_ua": geometry.i0 * 1e6, "i1_ua": geometry.i1 * 1e6,
                "sigma_vt_mv": float(np.std(dvt, ddof=1)), "sigma_beta_pct": float(np.std(dbeta, ddof=1)),
                "rho": float(np.corrcoef(dvt, dbeta)[0, 1]) if np.std(dbeta) > 0 and runs >= 4 else None,
            })

        # Constants through the origin
        areas = [row["w_um"] * row["l_um"] for row in rows]
        a_vt, a_vt_ci = fit_constant(areas, [row["sigma_vt_mv"] ** 2 for row in rows], [runs] * len(rows))
        a_beta, a_beta_ci = fit_constant(areas, [row["sigma_beta_pct"] ** 2 for row in rows], [runs] * len(rows))
        rho, rho_ci = pooled_correlation(pairs)

        # Square-law constants for each L
        per_length = []
        for temp in TEMPERATURES:
            for l in lengths:
                chosen = [g for g in geometries if g.l == l]
                laws = [square_law(g, nominal[temp][g.name]) for g in chosen]
                rows_l = [nominal[temp][g.name] for g in chosen]

                def mean(key):
                    return np.mean([row[key] for row in rows_l], axis=0)

                per_length.append({
                    "temp_c": temp, "l_um": l,
                    "kp_ua_per_v2": float(np.mean([law[0] for law in laws])),
                    "vt_v": float(np.mean([law[1] for law in laws])),
                    "gm_id_per_v": float(mean("gm_id")),
                    "gds_id_per_v": float(mean("gds_id")),
                    "gmb_gm": float(mean("gmb_gm")),
                    "density_ua_per_square": [float(density * 1e6 * step) for step in DENSITY_STEPS],
                    "gm_id_by_density_per_v": [float(value) for value in mean("step_gm_id")],
                    "vdsat_by_density_v": [float(value) for value in mean("step_vdsat")],
                    "vds_v": list(VDS_STEPS),
                    "gds_id_by_vds_per_v": [float(value) for value in mean("held_gds_id")],
                    "vdsat_held_v": float(mean("held_vdsat")),
                })

        root2 = math.sqrt(2.0)
        result = {
            "generator": "allcal fit-mismatch",
            "device": device, "model": spec["model"], "kit": PDK_VARIANT, "corner": CORNER,
            "mismatch_temp_c": MISMATCH_TEMP, "temperatures_c": list(TEMPERATURES), "vdd_v": VDD,
            "grid": {"w_um": widths, "l_um": lengths}, "runs": runs, "seed": seed,
            "unit": {"file": params.recorded(unit), "i_ua": iunit * 1e6, "w_um": unit_w, "l_um": unit_l},
            "second_current_ratio": ratio, "held_vds_v": vds,
            "a_vt_device_mv_um": {"value": a_vt, "ci95": list(a_vt_ci)},
            "a_vt_pair_mv_um": {"value": a_vt * root2, "ci95": [a_vt_ci[0] * root2, a_vt_ci[1] * root2]},
            "a_beta_device_pct_um": {"value": a_beta, "ci95": list(a_beta_ci)},
            "a_beta_pair_pct_um": {"value": a_beta * root2, "ci95": [a_beta_ci[0] * root2, a_beta_ci[1] * root2]},
            "rho": {"value": rho, "ci95": list(rho_ci)},
            "geometries": rows,
            "nominal": per_length,
        }
        text = json.dumps(rounded(result), indent=2) + "\n"

        files.write_file(out, text)

        echo(f"fit-mismatch: A_VT = {a_vt:.4f} mV um per device (95 % {a_vt_ci[0]:.4f} to {a_vt_ci[1]:.4f}), "
             f"pair {a_vt * root2:.4f}")
        correlation = "not estimated (fewer than 4 samples or no spread)" if rho is None else f"{rho:.3f}"
        echo(f"fit-mismatch: A_beta = {a_beta:.4f} % um per device (95 % {a_beta_ci[0]:.4f} to {a_beta_ci[1]:.4f}), "
             f"rho = {correlation}")
        echo(f"fit-mismatch: wrote {out} in {time.monotonic() - start:.1f} s wall")
        return result
