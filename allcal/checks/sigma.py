"""Sigma check of a sized unit by a fresh Monte Carlo."""

import hashlib
import math
import time
from pathlib import Path

import numpy as np

from allcal import AllcalError, files, spice
from allcal.layout import netlist
from allcal.sizing import fit, size

TEMP = -40
TOLERANCE = 0.25
MIN_RUNS = 200
MAX_RUNS = 1000

# Drain held this far below VDD, near the source's operating point under the bias
HELD_VSD = 0.4


def deck_seed(seed):
    """Derive the ngspice seed from the typed seed, apart from every seed that fit-mismatch derives."""
    digest = hashlib.sha256(f"sigma:{seed}".encode()).hexdigest()
    return int(digest[:8], 16) % 2_000_000_000 + 1


def mc_deck(unit, runs, seed):
    model = fit.fit_device(size.DEVICE)["model"]
    return netlist.render("sigma_mc.sp.j2", title=f"check sigma of {unit['path'].as_posix()}, {runs} units, seed {seed}",
                          lib=fit.library().as_posix(), seed=seed, temp=TEMP, vdd=size.VDD, vsd=HELD_VSD,
                          model=model, source=unit["source"], iunit=f"{unit['iunit']:.6e}", runs=runs)


def read_currents(text, runs, log):
    """Return the drain current of every unit, in A."""
    phases = spice.values(text, log)
    if len(phases) != 1:
        raise AllcalError(f"{log}: expected 1 phase of results, found {len(phases)}")
    currents = []
    for k in range(runs):
        name = f"i(va{k})"
        if name not in phases[0]:
            raise AllcalError(f"{log}: no value printed for {name}")
        currents.append(abs(phases[0][name]))
    currents = np.array(currents)
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise AllcalError(f"{log}: a unit carries no current")
    return currents


def judge(predicted_pct, measured_pct, tolerance=TOLERANCE):
    """Return the ratio of measured to predicted sigma and whether it lies within the tolerance."""
    for name, value in (("predicted", predicted_pct), ("measured", measured_pct)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise AllcalError(f"the {name} sigma is {value!r}, not a positive number")
    ratio = measured_pct / predicted_pct
    return ratio, abs(ratio - 1) <= tolerance


def check_sigma(unit_path, runs, seed, work, echo=print):
    """Run the Monte Carlo of the sized source at tt -40 C and compare it with the prediction."""
    start = time.monotonic()
    if not MIN_RUNS <= runs <= MAX_RUNS:
        raise AllcalError(f"--runs must be at least {MIN_RUNS} and at most {MAX_RUNS}, not {runs}")
    unit = size.load_unit(unit_path)
    if seed == unit["fit_seed"]:
        raise AllcalError(f"--seed {seed} is the seed of the fit that sized {unit_path}; give another")
    files.writable_folder(work, f"--work {work}")
    spice.ngspice()

    source = unit["source"]
    ngspice_seed = deck_seed(seed)
    echo(f"check sigma: {unit['path']}: source W={source.w:g} L={source.l:g} um in {source.n_sub} sub-devices, "
         f"{unit['iunit'] * 1e6:g} uA")
    echo(f"check sigma: {runs} units at tt {TEMP} C in one ngspice run, seed {seed} (.option seed={ngspice_seed})")
    folder = Path(work) / "mc"
    # Run in a worker thread, so that a signal handler in the main thread can end the child
    with fit.work_lock(work, "check sigma", "sigma.lock"):
        texts = fit.run_all(1, [("mc", mc_deck(unit, runs, ngspice_seed), folder)], lambda name: None)
    currents = read_currents(texts["mc"][0], runs, folder / "run.log")

    # Sigma with its 95 % interval
    measured = float(np.std(currents, ddof=1) / np.mean(currents) * 100)
    spread = fit.Z95 / math.sqrt(2 * (runs - 1))
    predicted = unit["sigma_pct"]["tt_m40"]
    ratio, passed = judge(predicted, measured)
    echo(f"check sigma: mean current {np.mean(currents) * 1e6:.4f} uA")
    echo(f"check sigma: predicted {predicted:.4f} %, measured {measured:.4f} % "
         f"(95 % {measured * (1 - spread):.4f} to {measured * (1 + spread):.4f}), ratio {ratio:.3f}")
    echo(f"check sigma: {'PASS' if passed else 'FAIL'} (the ratio must lie within {1 - TOLERANCE:g} to "
         f"{1 + TOLERANCE:g}) in {time.monotonic() - start:.1f} s wall")
    return passed, {"predicted_pct": predicted, "measured_pct": measured, "ratio": ratio, "runs": runs}
