"""size unit and check sigma tests."""

import json
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from allcal import AllcalError, params, spice
from allcal.checks import sigma
from allcal.sizing import fit, size

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
STUB_FIT = CASES / "stub_fit.json"


def allcal(*words, cwd=ROOT):
    # Find the package from any folder, as an installed allcal would be found
    env = dict(os.environ, PYTHONPATH=os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]))
    run = subprocess.run([sys.executable, "-m", "allcal", *words], capture_output=True, text=True, cwd=cwd, env=env)
    print(f"      allcal {' '.join(words)} -> exit {run.returncode}")
    return run


def stub(tmp_path, change=None, name="fit.json"):
    """Write the stub fit, optionally changed by a function of its data, and return its path."""
    data = json.loads(STUB_FIT.read_text())
    if change:
        change(data)
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


# Sizing against a hand calculation

def test_source_against_hand_calculation():
    print("\ncheck: the source size of the stub fit against a hand calculation (square law at 27 C, Pelgrom at -40 C)")
    model = size.Fit(STUB_FIT)
    source = size.size_source(model, 5e-6, 0.004, 0.25, 4)

    # The stub's kp is 60 uA/V2 at 27 C at every L, so W/L = 2 * 5 uA / (60 uA/V2 * 0.25^2) = 2.6667.
    # The density 5 / 2.6667 = 1.875 uA per square lies between the table's 1 and 2, where gm/Id at
    # -40 C is 10 and 8 /V: 10 - 2 * ln(1.875) / ln(2) = 8.1863 /V. With A_VT = 6 mV um and no
    # current-factor term, sigma * sqrt(WL) = 8.1863 * 0.6 = 4.9118 % um, so WL = (4.9118 / 0.4)^2
    # = 150.79 um2, L = sqrt(150.79 / 2.6667) = 7.5197 um, rounded up to 7.52 um, and W = 2.6667 *
    # 7.52 = 20.0533 um, rounded up to a multiple of 4 x 10 nm, 20.08 um.
    print(f"      W={source.w} L={source.l} N={source.n_sub}, hand W=20.08 L=7.52")
    assert source.l == pytest.approx(7.52, abs=1e-9)
    assert source.w == pytest.approx(20.08, abs=1e-9)

    # A_VT of a pair (x1.41) or gm/Id at 27 C (8 /V flat in the stub) would give other lengths
    figures = size.predict(model, source, size.size_cascode(model, 5e-6, 0.125, 1.0), 5e-6)
    gm_id = figures["gm_id_per_v"]["tt_m40"]
    sigma_pct = figures["sigma_pct"]["tt_m40"]
    hand = 10 - 2 * math.log(5 / (20.08 / 7.52)) / math.log(2)
    print(f"      gm/Id at -40 C {gm_id:.4f} /V against {hand:.4f}; sigma {sigma_pct:.4f} % against "
          f"{hand * 0.6 / math.sqrt(20.08 * 7.52):.4f} %")
    assert gm_id == pytest.approx(hand, rel=1e-6)
    assert sigma_pct == pytest.approx(hand * 0.6 / math.sqrt(20.08 * 7.52), rel=1e-6)
    assert figures["gm_id_per_v"]["tt_27"] == pytest.approx(8.0, rel=1e-9)


def test_current_factor_term_adds_with_negative_rho():
    print("\ncheck: the Pelgrom equation with A_beta and rho against a hand figure")

    def correlated(data):
        data["a_beta_device_pct_um"]["value"] = 0.3
        data["rho"]["value"] = -0.5

    model = size.Fit(stub(Path(__import__("tempfile").mkdtemp()), correlated))

    # sqrt((9 * 0.6)^2 + 0.3^2 + 2 * 0.5 * 5.4 * 0.3) = sqrt(29.16 + 0.09 + 1.62) = 5.5561 % um
    print(f"      {model.sigma(9.0):.4f} % um against 5.5561")
    assert model.sigma(9.0) == pytest.approx(math.sqrt(29.16 + 0.09 + 1.62), rel=1e-9)


@pytest.mark.parametrize("n_sub", [2, 4, 6, 8])
def test_rounding(n_sub):
    print(f"\ncheck: W a multiple of {n_sub} x 10 nm, L of 10 nm, sub-devices on the grid")
    model = size.Fit(STUB_FIT)
    for sigma_rel in (0.0037, 0.004, 0.0045, 0.0051):
        source = size.size_source(model, 5e-6, sigma_rel, 0.25, n_sub)
        steps_w = source.w / (n_sub * 0.01)
        steps_l = source.l / 0.01
        print(f"      sigma {sigma_rel:.4f}: W={source.w} L={source.l} sub W={source.w_sub}")
        assert abs(steps_w - round(steps_w)) < 1e-6
        assert abs(steps_l - round(steps_l)) < 1e-6
        assert abs(source.w_sub / 0.01 - round(source.w_sub / 0.01)) < 1e-6

        # Rounding only ever raises the area
        assert source.w * source.l >= (model.sigma(model.by_density(-40, source.l, 5 / (source.w / source.l),
                                                                    "gm_id_by_density_per_v")) / (sigma_rel * 100)) ** 2


def test_odd_sub_device_count_refused(tmp_path):
    print("\ncheck: an odd --n-sub is refused before any run")
    run = allcal("size", "unit", "--cascode", "--n-sub", "3", "--fit", str(STUB_FIT), "--out", str(tmp_path / "u.json"),
                 "--work", str(tmp_path / "runs"))
    print(f"      {run.stderr.strip()}")
    assert run.returncode == 2 and "--n-sub must be even" in run.stderr
    assert not (tmp_path / "u.json").exists()


# Bad fit files

def drop(*keys):
    def change(data):
        target = data
        for key in keys[:-1]:
            target = target[key]
        del target[keys[-1]]
    return change


def set_value(value, *keys):
    def change(data):
        target = data
        for key in keys[:-1]:
            target = target[key]
        target[keys[-1]] = value
    return change


@pytest.mark.parametrize("change, message", [
    (set_value("nfet_01v8", "device"), "device is 'nfet_01v8'"),
    (set_value("nokit", "kit"), "kit is 'nokit'"),
    (drop("a_vt_device_mv_um"), "missing a_vt_device_mv_um"),
    (set_value(None, "a_vt_device_mv_um", "value"), "a_vt_device_mv_um.value is None"),
    (set_value(-1.0, "a_beta_device_pct_um", "value"), "a_beta_device_pct_um.value -1 is negative"),
    (drop("nominal", 0, "kp_ua_per_v2"), "nominal[0] has no kp_ua_per_v2"),
    (drop("nominal", 3, "gm_id_by_density_per_v"), "nominal[3] has no table gm_id_by_density_per_v"),
    (set_value("x", "nominal", 2, "vt_v"), "nominal[2].vt_v is 'x'"),
    (set_value(1.5, "rho", "value"), "rho.value 1.5 lies outside"),
])
def test_bad_fit_refused_and_unit_kept(tmp_path, change, message):
    print(f"\ncheck: a fit with a bad field fails with '{message}' and leaves unit.json as it was")
    fit_path = stub(tmp_path, change)
    out = tmp_path / "unit.json"
    out.write_text("old\n")
    run = allcal("size", "unit", "--cascode", "--fit", str(fit_path), "--out", str(out), "--work", str(tmp_path / "runs"))
    print(f"      {run.stderr.strip()}")
    assert run.returncode == 2
    assert message in run.stderr and str(fit_path) in run.stderr
    assert out.read_text() == "old\n"


@pytest.mark.parametrize("content, message", [
    (None, "fit file not found"),
    (b"{\"device\": ", "not a JSON file"),
    (b"\xff\xfe", "not a JSON file"),
    (b"[1, 2]", "not a fit file"),
    (b"{\"generator\": \"other\"}", "not written by allcal fit-mismatch"),
])
def test_missing_or_garbled_fit_fails(tmp_path, content, message):
    print(f"\ncheck: a missing or garbled fit fails with '{message}'")
    fit_path = tmp_path / "fit.json"
    if content is not None:
        fit_path.write_bytes(content)
    out = tmp_path / "unit.json"
    run = allcal("size", "unit", "--cascode", "--fit", str(fit_path), "--out", str(out), "--work", str(tmp_path / "runs"))
    print(f"      {run.stderr.strip()}")
    assert run.returncode == 2 and message in run.stderr
    assert not out.exists()


def test_without_cascode_refused(tmp_path):
    print("\ncheck: size unit without --cascode is refused")
    run = allcal("size", "unit", "--fit", str(STUB_FIT), "--out", str(tmp_path / "u.json"))
    assert run.returncode == 2 and "add --cascode" in run.stderr


@pytest.mark.parametrize("words, message", [
    (["--sigma-rel", "40%"], "must lie above 0 and below 10 %"),
    (["--sigma-rel", "abc"], "is not a number or a percentage"),
    (["--vov", "nan"], "is not a finite number"),
    (["--vov", "0.9"], "must lie between"),
    (["--iunit=-5u"], "must be positive"),
    (["--cascode-vov", "0.3"], "must be below the source's --vov"),
])
def test_bad_options_refused(tmp_path, words, message):
    print(f"\ncheck: size unit {' '.join(words)} fails with '{message}'")
    run = allcal("size", "unit", "--cascode", *words, "--fit", str(STUB_FIT), "--out", str(tmp_path / "u.json"),
                 "--work", str(tmp_path / "runs"))
    print(f"      {run.stderr.strip()}")
    assert run.returncode == 2 and message in run.stderr


# Sigma check verdict

@pytest.mark.parametrize("measured, passed", [
    (0.4996, True), (0.5004, False), (0.3004, True), (0.2996, False), (0.4, True),
])
def test_sigma_verdict_at_the_bounds(measured, passed):
    print(f"\ncheck: measured {measured} % against predicted 0.4 % {'passes' if passed else 'fails'}")
    ratio, verdict = sigma.judge(0.4, measured)
    assert verdict is passed
    assert ratio == pytest.approx(measured / 0.4)


def test_sigma_verdict_in_both_orders():
    print("\ncheck: predicted and measured swapped give the inverse ratio, and 0.4 against 0.55 fails both ways")
    assert sigma.judge(0.4, 0.55)[1] is False
    assert sigma.judge(0.55, 0.4)[1] is False
    assert sigma.judge(0.4, 0.45)[1] is True
    assert sigma.judge(0.45, 0.4)[1] is True


@pytest.mark.parametrize("value", [0, -0.4, float("nan"), None, "0.4"])
def test_sigma_verdict_refuses_garbage(value):
    print(f"\ncheck: a sigma of {value!r} is refused")
    with pytest.raises(AllcalError):
        sigma.judge(0.4, value)
    with pytest.raises(AllcalError):
        sigma.judge(value, 0.4)


def test_sigma_reads_every_current():
    print("\ncheck: the Monte Carlo reader wants every unit's current and the end marker")
    text = "phase 0\ni(va0) = -5.0e-06\ni(va1) = -5.1e-06\ndone\n"
    assert list(sigma.read_currents(text, 2, "stub")) == [5.0e-06, 5.1e-06]
    with pytest.raises(AllcalError, match=r"no value printed for i\(va2\)"):
        sigma.read_currents(text, 3, "stub")
    with pytest.raises(AllcalError, match="end marker"):
        sigma.read_currents("phase 0\ni(va0) = -5.0e-06\n", 1, "stub")
    with pytest.raises(AllcalError, match="carries no current"):
        sigma.read_currents("phase 0\ni(va0) = 0\ndone\n", 1, "stub")


# Chance that a 40-sample estimate of irel fails the unit_sigma row

def drawn_fail_chance(sigma_rel, sets=200_000):
    """Share in % of drawn 40-sample sets whose sample sigma exceeds the row's limit."""
    rng = np.random.default_rng(2024)
    samples = rng.normal(0.0, sigma_rel, (sets, size.UNIT_SIGMA_SAMPLES))
    return float(np.mean(np.std(samples, axis=1, ddof=1) > size.UNIT_SIGMA_LIMIT) * 100)


def test_fail_chance_against_a_draw():
    print("\ncheck: the chi-square chance at sigma 0.426 % against 200,000 drawn sets of 40 samples")
    predicted = size.estimate_fail_chance(0.00426) * 100
    drawn = drawn_fail_chance(0.00426)
    print(f"      chi-square {predicted:.3f} %, draw {drawn:.3f} %")
    assert predicted == pytest.approx(drawn, abs=0.5)
    assert 3 < predicted < 10


@pytest.mark.parametrize("sigma_rel, below", [(0.00393, True), (0.00397, False)])
def test_fail_chance_either_side_of_one_percent(sigma_rel, below):
    print(f"\ncheck: sigma {sigma_rel * 100:.3f} % gives a chance {'below' if below else 'above'} 1 %, as a draw does")
    predicted = size.estimate_fail_chance(sigma_rel) * 100
    drawn = drawn_fail_chance(sigma_rel)
    print(f"      chi-square {predicted:.3f} %, draw {drawn:.3f} %")
    assert predicted == pytest.approx(drawn, abs=0.5)
    assert (predicted < 1) is below
    assert (drawn < 1) is below


def test_upper_gamma_against_closed_forms():
    print("\ncheck: Q(a, x) against the finite sum for whole a and erfc for a = 1/2, on both sides of x = a + 1")
    for a in (1, 3, 20):
        for x in (0.5, 5.0, 19.0, 21.0, 30.0, 60.0):
            exact = math.exp(-x) * sum(x ** k / math.factorial(k) for k in range(a))
            assert size.upper_gamma(a, x) == pytest.approx(exact, rel=1e-9, abs=1e-15), (a, x)
    for x in (0.1, 1.0, 2.0, 5.0):
        assert size.upper_gamma(0.5, x) == pytest.approx(math.erfc(math.sqrt(x)), rel=1e-9)
    assert size.upper_gamma(19.5, 0.0) == 1.0
    print(f"      Q(19.5, 19.5) = {size.upper_gamma(19.5, 19.5):.6f}")


@pytest.mark.parametrize("sigma_rel", [0, 0.0, -0.004, float("nan"), float("inf"), None, "0.004", True])
def test_fail_chance_refuses_bad_sigma(sigma_rel):
    print(f"\ncheck: a sigma of {sigma_rel!r} is refused, not given a chance")
    with pytest.raises(AllcalError, match="not a positive finite number"):
        size.estimate_fail_chance(sigma_rel)


def test_fail_chance_at_the_far_ends():
    print("\ncheck: a sigma far below the limit gives a chance of 0, and one far above it a chance near 1")
    for sigma_rel in (1e-9, 1e-200, 5e-324):
        assert size.estimate_fail_chance(sigma_rel) == 0.0
    for sigma_rel in (0.5, 1e6):
        assert size.estimate_fail_chance(sigma_rel) == pytest.approx(1.0, abs=1e-9)
    print(f"      at the limit itself {size.estimate_fail_chance(size.UNIT_SIGMA_LIMIT) * 100:.2f} %")
    assert 0.4 < size.estimate_fail_chance(size.UNIT_SIGMA_LIMIT) < 0.5


def test_fail_chance_refuses_bad_limit_and_count():
    print("\ncheck: a limit that is not positive and fewer than 2 samples are refused, as is a bad Q(a, x)")
    with pytest.raises(AllcalError, match="limit"):
        size.estimate_fail_chance(0.004, limit=0)
    with pytest.raises(AllcalError, match="at least 2"):
        size.estimate_fail_chance(0.004, samples=1)
    with pytest.raises(AllcalError):
        size.upper_gamma(0, 1.0)
    with pytest.raises(AllcalError):
        size.upper_gamma(19.5, -1.0)
    with pytest.raises(AllcalError):
        size.upper_gamma(19.5, float("nan"))


@pytest.mark.parametrize("content, message", [
    (None, "unit file not found"),
    (b"{\"source\": ", "not a JSON file"),
    (b"{\"generator\": \"allcal size unit\", \"kit\": \"nokit\", \"device\": \"pfet_01v8\"}", "'nokit'"),
])
def test_missing_or_garbled_unit_fails(tmp_path, content, message):
    print(f"\ncheck: check sigma on a missing or garbled unit file fails with '{message}'")
    unit = tmp_path / "unit.json"
    if content is not None:
        unit.write_bytes(content)
    run = allcal("check", "sigma", "--unit", str(unit), "--work", str(tmp_path / "runs"))
    print(f"      {run.stderr.strip()}")
    assert run.returncode == 2 and message in run.stderr


# Real runs: a small fit, the sizing, the sigma check and one run of the sized unit

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("size")
    fit_path = folder / "fit.json"
    run = allcal("fit-mismatch", "--device", "pfet_01v8", "--w", "8,20", "--l", "1,4,10", "--runs", "40",
                 "--out", str(fit_path), "--work", str(folder / "fit_runs"), "--jobs", "4")
    assert run.returncode == 0, run.stderr

    # The command as typed, in the folder that holds fit.json
    unit = folder / "unit.json"
    run = allcal("size", "unit", "--iunit", "5u", "--sigma-rel", "0.4%", "--vov", "0.25", "--cascode", cwd=folder)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert unit.is_file()
    (folder / "size.txt").write_text(run.stdout)
    return folder, fit_path, unit


def test_unit_file_keys(sized):
    print("\ncheck: unit.json holds every key that the next steps read")
    _, fit_path, unit = sized
    data = json.loads(unit.read_text())
    for dotted in ("source.w_um", "source.l_um", "source.n_sub", "cascode.w_um", "cascode.l_um", "cascode.fingers",
                   "sigma_pct.tt_m40", "sigma_pct.tt_27", "gm_id_per_v.tt_m40", "gm_id_per_v.tt_27",
                   "compliance_v.tt_27", "compliance_v.worst", "rout_mohm.tt_27", "fit.sha256", "options.vov"):
        value = data
        for part in dotted.split("."):
            value = value[part]
        print(f"      {dotted} = {value}")
    assert data["fit"]["sha256"] == size.Fit(fit_path).sha256
    assert data["source"]["n_sub"] % 2 == 0
    assert data["compliance_v"]["worst"] <= data["compliance_v"]["tt_27"]
    assert data["sigma_pct"]["tt_m40"] <= 0.4 + 1e-9
    assert data["gm_id_per_v"]["tt_m40"] > data["gm_id_per_v"]["tt_27"]


def test_irel_figures(sized):
    print("\ncheck: irel sigma is one unit's times sqrt(16/15), with its chance of failing unit_sigma, in unit.json and printed")
    folder, _, unit = sized
    data = json.loads(unit.read_text())
    unit_sigma = data["sigma_pct"]["tt_m40"]
    irel = data["irel_sigma_pct"]
    chance = data["unit_sigma_fail_pct"]
    print(f"      unit {unit_sigma} %, irel {irel} %, chance {chance} %")
    assert irel == pytest.approx(unit_sigma * math.sqrt(16 / 15), rel=1e-5)
    assert chance == pytest.approx(size.estimate_fail_chance(irel / 100) * 100, rel=1e-4)

    # The printed line carries the same figures
    lines = [line for line in (folder / "size.txt").read_text().splitlines() if "irel sigma" in line]
    print(f"      {lines[0] if lines else 'no irel line printed'}")
    assert len(lines) == 1
    found = re.search(r"irel sigma ([\d.]+) % predicted \(one unit times sqrt\(16/15\)\); a 40-sample estimate "
                      r"exceeds the unit_sigma row's 0.5 % with a chance of ([\d.]+) %", lines[0])
    assert found, lines[0]
    assert float(found.group(1)) == pytest.approx(irel, abs=6e-5)
    assert float(found.group(2)) == pytest.approx(chance, abs=0.06)


def test_sigma_check_passes_and_refuses_the_fit_seed(sized):
    print("\ncheck: allcal check sigma passes on the sized unit, and refuses the fit's own seed")
    folder, _, unit = sized
    run = allcal("check", "sigma", "--unit", "unit.json", cwd=folder)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert "check sigma: PASS" in run.stdout
    run = allcal("check", "sigma", "--unit", str(unit), "--seed", "7", "--work", str(folder / "sigma7"))
    assert run.returncode == 2 and "is the seed of the fit" in run.stderr
    run = allcal("check", "sigma", "--unit", str(unit), "--runs", "199", "--work", str(folder / "sigma199"))
    assert run.returncode == 2 and "--runs must be at least 200" in run.stderr


UNIT_BENCH = """rout and compliance of the sized unit
.lib "{lib}" tt
.temp 27
.include "{cells}"
vdd vdd 0 1.8
vbp vbp 0 {vbp}
vbc vbc 0 {vbc}
xdut vdd vdd 0 vbp vbc vdd outp outn dac4_unit
vn outn 0 0.7
vp outp 0 1.1 ac 1
.control
op
echo "phase 0"
let vsd_source = 1.8 - v(xdut.d)
let vdsat_source = abs(@m.xdut.xs0.xm1.msky130_fd_pr__pfet_01v8[vdsat])
print vsd_source vdsat_source
ac lin 1 1 1
let rout_mohm = -1 / real(i(vp)) / 1e6
print rout_mohm
destroy all
let vo = 1.0 + 0.005 * vector(121)
let k = 0
let top = 0
while k < length(vo)
  let vnow = vo[k]
  alter vp dc = vnow
  op
  let vsd_cascode = v(xdut.d) - v(xdut.xsw.x)
  let vdsat_cascode = abs(@m.xdut.xsw.xmc.msky130_fd_pr__pfet_01v8[vdsat])
  if vsd_cascode >= vdsat_cascode
    let top = vnow
  end
  destroy all
  let k = k + 1
end
print top
echo "done"
.endc
.end
"""


def test_prediction_against_the_sized_unit(sized):
    print("\ncheck: predicted Rout and compliance against one ngspice run of the sized dac4_unit at tt 27 C")
    folder, _, unit = sized
    run = allcal("build", "cells", "--unit", str(unit), "--out", str(folder / "cells"))
    assert run.returncode == 0, run.stderr
    data = json.loads(unit.read_text())
    corner = data["corners"]["tt_27"]
    deck = UNIT_BENCH.format(lib=fit.library().as_posix(), cells=(folder / "cells" / "dac4_unit.spice").as_posix(),
                             vbp=corner["vbp_v"], vbc=corner["vbc_v"])
    found = spice.values(spice.run(deck, folder / "unit_bench"))[0]

    # The cascode gate of the corner run holds the drawn source near its saturation voltage plus 0.1 V
    margin = found["vsd_source"] - found["vdsat_source"]
    print(f"      source Vsd - vdsat {margin:.4f} V at 1.1 V out")
    assert margin == pytest.approx(size.SOURCE_MARGIN, abs=0.02)

    predicted, simulated = data["rout_mohm"]["tt_27"], found["rout_mohm"]
    print(f"      Rout at 1.1 V: predicted {predicted:.1f} MOhm, ngspice {simulated:.1f} MOhm")
    assert predicted == pytest.approx(simulated, rel=0.2)

    predicted, simulated = data["compliance_v"]["tt_27"], found["top"]
    print(f"      compliance: predicted {predicted:.3f} V, ngspice {simulated:.3f} V")
    assert predicted == pytest.approx(simulated, abs=0.03)


def test_fault_commands_never_call_signoff():
    print("\ncheck: no [[fault]] command in signoff/dac4.toml starts signoff or allcal verify")
    import tomllib
    config = tomllib.loads((ROOT / "signoff/dac4.toml").read_text())
    commands = [fault["command"] for fault in config.get("fault", []) if "command" in fault]
    print(f"      {len(commands)} fault commands")
    assert commands
    for command in commands:
        assert "signoff" not in command and "verify" not in command, command


def test_sigterm_ends_the_monte_carlo(sized):
    print("\ncheck: SIGTERM to a running check sigma ends its ngspice run and exits 143 with one line")
    from test_fit import ngspice_alive, wait_for_children

    folder, _, unit = sized
    env = dict(os.environ, PYTHONPATH=os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]))
    process = subprocess.Popen([sys.executable, "-m", "allcal", "check", "sigma", "--unit", str(unit), "--work",
                                str(folder / "sigma_stopped")], cwd=ROOT, env=env, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    children = []
    try:
        children = wait_for_children(process, 1)
        print(f"      ngspice children {children}")
        assert children, "no ngspice run started within 30 s"
        process.send_signal(signal.SIGTERM)
        _, stderr = process.communicate(timeout=60)
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    print(f"      exit {process.returncode}: {stderr.strip()}")
    assert process.returncode == 128 + signal.SIGTERM
    assert "stopped by SIGTERM; ended 1 ngspice run" in stderr
    assert not [pid for pid in children if ngspice_alive(pid)]


def test_corner_reader_refuses_bad_runs():
    print("\ncheck: a corner run with a missing value, an unsettled source or no end marker is refused")
    good = ("phase 0\nvdsat_source = 0.2\nvsd_source = 0.3\nvdsat_cascode = 0.12\nvsg_cascode = 1.2\n"
            "vbc_v = 0.3\nvbp_v = 0.5\ndone\n")
    row = size.read_corner(good, "stub")
    print(f"      compliance {row['compliance_v']:.3f} V from the stub, hand 1.8 - 0.3 - 0.12 = 1.380 V")
    assert row["compliance_v"] == pytest.approx(1.38)
    with pytest.raises(AllcalError, match="no value printed for vbc_v"):
        size.read_corner(good.replace("vbc_v = 0.3\n", ""), "stub")
    with pytest.raises(AllcalError, match="did not settle"):
        size.read_corner(good.replace("vsd_source = 0.3", "vsd_source = 0.31"), "stub")
    with pytest.raises(AllcalError, match="end marker"):
        size.read_corner(good.replace("done\n", ""), "stub")
