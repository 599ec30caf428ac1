"""fit-mismatch tests."""

import json
import math
import os
import re
import signal
import stat
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from allcal import AllcalError, params, spice
from allcal.sizing import fit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
UNIT_FILE = "allcal/data/dac4_cells.toml"
KIT_GLOBAL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_global.spice"


def allcal(*words, env=None):
    run = subprocess.run([sys.executable, "-m", "allcal", *words], capture_output=True, text=True, cwd=ROOT,
                         env=env)
    print(f"      allcal {' '.join(words)} -> exit {run.returncode}")
    return run


def kit_a_vt():
    """Read the kit's single-device threshold constant for pfet_01v8, in mV um."""
    text = KIT_GLOBAL.read_text()
    found = re.search(r"sw_mm_vth0_sky130_fd_pr__pfet_01v8\s*=\s*([0-9.eE+-]+)", text)
    assert found, f"sw_mm_vth0 of pfet_01v8 not found in {KIT_GLOBAL}"
    return float(found.group(1)) * 1e3


# Fitting arithmetic

def synthetic(areas, a_vt, runs, seed):
    rng = np.random.default_rng(seed)
    return [float(np.var(rng.normal(0, a_vt / math.sqrt(area), runs), ddof=1)) for area in areas]


def test_fit_constant_recovers_known_value():
    print("\ncheck: the weighted fit returns a known constant from synthetic samples")
    areas = [2, 8, 20, 4, 16, 40, 10, 40, 200]
    variances = synthetic(areas, 5.856, 4000, seed=11)
    value, (low, high) = fit.fit_constant(areas, variances, [4000] * len(areas))
    print(f"      fitted {value:.4f} (95 % {low:.4f} to {high:.4f}) against 5.856")
    assert value == pytest.approx(5.856, rel=0.02)
    assert low < 5.856 < high


def test_fit_constant_is_not_biased_low():
    print("\ncheck: over 200 small synthetic fits of 40 samples the mean constant stays within 2 % of the truth")
    areas = [2, 8, 20, 4, 16, 40, 10, 40, 200]
    found = [fit.fit_constant(areas, synthetic(areas, 5.856, 40, seed), [40] * 9)[0] for seed in range(200)]
    print(f"      mean {np.mean(found):.4f} against 5.856")
    assert np.mean(found) == pytest.approx(5.856, rel=0.02)


def test_fit_constant_same_in_both_orders():
    print("\ncheck: unequal variances give the same fit in either order of geometry")
    areas = [2.0, 200.0, 32.0]
    variances = [18.0, 0.2, 1.3]
    counts = [40, 40, 30]
    forward = fit.fit_constant(areas, variances, counts)
    backward = fit.fit_constant(areas[::-1], variances[::-1], counts[::-1])
    print(f"      forward {forward[0]:.6f}, backward {backward[0]:.6f}")
    assert forward[0] == pytest.approx(backward[0], rel=1e-12)
    assert forward[1] == pytest.approx(backward[1], rel=1e-12)


def test_fit_constant_stays_at_or_above_zero():
    print("\ncheck: no spread at all gives a constant of zero, never a negative one")
    value, (low, high) = fit.fit_constant([2, 8], [0.0, 0.0], [40, 40])
    assert (value, low, high) == (0.0, 0.0, 0.0)


@pytest.mark.parametrize("areas, variances, counts", [
    ([2, 8], [1.0, -0.1], [40, 40]),
    ([2, 8], [1.0, 0.5], [40, 1]),
    ([0, 8], [1.0, 0.5], [40, 40]),
    ([2, 8], [1.0], [40, 40]),
    ([2, 8], [1.0, float("nan")], [40, 40]),
])
def test_fit_constant_refuses_bad_input(areas, variances, counts):
    print(f"\ncheck: the fit refuses areas {areas}, variances {variances}, counts {counts}")
    with pytest.raises(AllcalError):
        fit.fit_constant(areas, variances, counts)


def square_law_vgs(vt, beta, current):
    return vt + np.sqrt(2 * current / beta)


def test_shifts_of_a_pure_threshold_shift():
    print("\ncheck: a pure threshold shift gives that shift and no current-factor shift")
    rng = np.random.default_rng(3)
    dvt = rng.normal(0, 2e-3, 40)
    beta = 100e-6
    vgs0 = square_law_vgs(1.0 + dvt, beta, 1e-6)
    vgs1 = square_law_vgs(1.0 + dvt, beta, 4e-6)
    vov0, vov1 = math.sqrt(2e-6 / beta), math.sqrt(8e-6 / beta)
    found_vt, found_beta = fit.shifts(vgs0, vgs1, vov0, vov1)
    assert np.allclose(found_vt, (dvt - dvt.mean()) * 1e3, atol=1e-9)
    assert np.max(np.abs(found_beta)) < 1e-9


def test_shifts_of_a_pure_current_factor_shift():
    print("\ncheck: a pure current-factor shift is recovered with its sign")
    rng = np.random.default_rng(4)
    relative = rng.normal(0, 0.01, 40)
    beta = 100e-6 * (1 + relative)
    vgs0 = square_law_vgs(1.0, beta, 1e-6)
    vgs1 = square_law_vgs(1.0, beta, 4e-6)
    vov0, vov1 = math.sqrt(2e-6 / 100e-6), math.sqrt(8e-6 / 100e-6)
    _, found = fit.shifts(vgs0, vgs1, vov0, vov1)
    expected = (relative - relative.mean()) * 100
    print(f"      sigma found {np.std(found):.4f} %, drawn {np.std(expected):.4f} %")
    assert np.corrcoef(found, expected)[0, 1] > 0.999
    assert np.std(found) == pytest.approx(np.std(expected), rel=0.02)


def test_shifts_refuse_falling_overdrive():
    print("\ncheck: a second current with no more overdrive is refused")
    with pytest.raises(AllcalError, match="no more overdrive"):
        fit.shifts(np.zeros(3), np.zeros(3), 0.3, 0.2)


def test_pooled_correlation_same_in_both_orders():
    print("\ncheck: the pooled correlation is known and does not depend on the order of geometries")
    rng = np.random.default_rng(5)
    pairs = []
    for _ in range(6):
        first = rng.normal(size=400)
        pairs.append((first, 0.5 * first + math.sqrt(0.75) * rng.normal(size=400)))
    forward = fit.pooled_correlation(pairs)
    backward = fit.pooled_correlation(pairs[::-1])
    print(f"      rho {forward[0]:.4f} (95 % {forward[1][0]:.4f} to {forward[1][1]:.4f})")
    assert forward[0] == pytest.approx(backward[0], rel=1e-12)
    assert forward[1][0] < 0.5 < forward[1][1]


def test_pooled_correlation_undecided_without_samples():
    print("\ncheck: three samples a geometry leave rho undecided, never zero")
    rng = np.random.default_rng(6)
    pairs = [(rng.normal(size=3), rng.normal(size=3)) for _ in range(4)]
    assert fit.pooled_correlation(pairs) == (None, (None, None))


# Option parsing

@pytest.mark.parametrize("text, words", [
    ("2,x,20", "'x'"), ("", "is not a number"), ("2,-1", "positive"), ("2,2", "twice"), ("2,,8", "is not a number"),
])
def test_parse_list_refuses(text, words):
    print(f"\ncheck: the list '{text}' is refused")
    with pytest.raises(AllcalError, match=re.escape(words)):
        fit.parse_list(text, "--w")


def test_parse_list_and_current():
    print("\ncheck: lists and currents parse")
    assert fit.parse_list("20, 2,8", "--w") == [2.0, 8.0, 20.0]
    assert fit.parse_current("5u") == pytest.approx(5e-6)
    assert fit.parse_current("2.5e-6") == pytest.approx(2.5e-6)
    with pytest.raises(AllcalError):
        fit.parse_current("five")


def test_model_range_of_the_kit():
    print("\ncheck: the kit's pfet_01v8 bins cover the fit grid and its edges, and nothing just past them")
    fit.check_range("pfet_01v8", [2, 8, 20], [1, 4, 10])
    fit.check_range("pfet_01v8", [0.42, 1010], [0.15, 20.2])
    for widths, lengths in (([2], [0.145]), ([2], [20.25]), ([0.415], [1]), ([1010.5], [1])):
        with pytest.raises(AllcalError, match="outside the kit's pfet_01v8 model"):
            fit.check_range("pfet_01v8", widths, lengths)


def test_spice_values_need_the_end_marker():
    print("\ncheck: ngspice output without its end marker is refused")
    with pytest.raises(AllcalError, match="end marker"):
        spice.values("phase 0\nv(g0) = 1.0\n")
    assert spice.values("phase 0\nv(g0) = 1.0\ndone\n") == [{"v(g0)": 1.0}]


# Command line failures

@pytest.mark.parametrize("words, message", [
    (["--device", "nokit"], "unknown device 'nokit'"),
    (["--device", "pfet_3v3"], "unknown device 'pfet_3v3'"),
    (["--device", "pfet_01v8", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["--device", "pfet_01v8", "--w", "2,a"], "'a' in '2,a' is not a number"),
    (["--device", "pfet_01v8", "--runs", "1"], "--runs must be at least 2"),
    (["--device", "pfet_01v8", "--l", "0.1,1"], "outside the kit's pfet_01v8 model"),
    (["--device", "pfet_01v8", "--ratio", "1"], "second current must be larger"),
    (["--device", "pfet_01v8", "--vds", "1.8"], "--vds must lie between"),
    (["--device", "pfet_01v8", "--iunit", "5x"], "is not a current"),
])
def test_bad_input_fails_without_fit(tmp_path, words, message):
    print(f"\ncheck: {' '.join(words)} fails with '{message}'")
    out = tmp_path / "fit.json"
    run = allcal("fit-mismatch", *words, "--out", str(out), "--work", str(tmp_path / "runs"))
    print(f"      {run.stderr.strip()}")
    assert run.returncode == 2
    assert message in run.stderr
    assert not out.exists()


def fake_tools(folder, body):
    """Make a PATH folder whose ngspice is a shell script."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


def fails_without_fit(tmp_path, path, message):
    out = tmp_path / "fit.json"
    run = allcal("fit-mismatch", "--device", "pfet_01v8", "--runs", "4", "--out", str(out), "--work",
                 str(tmp_path / "runs"), "--jobs", "2", env=dict(os.environ, PATH=path))
    print(f"      {run.stderr.strip()}")
    assert run.returncode == 2
    assert message in run.stderr
    assert not out.exists()


def test_missing_ngspice_fails(tmp_path):
    print("\ncheck: fit-mismatch without ngspice on PATH fails and writes nothing")
    fails_without_fit(tmp_path, str(tmp_path / "empty"), "ngspice is not on PATH")


def test_failing_ngspice_run_fails(tmp_path):
    print("\ncheck: an ngspice run that fails stops fit-mismatch and writes nothing")
    tools = fake_tools(tmp_path / "tools", "echo 'Error: no such model'\nexit 1\n")
    fails_without_fit(tmp_path, f"{tools}:{os.environ['PATH']}", "ngspice exited with 1")


def test_ngspice_error_with_exit_zero_fails(tmp_path, monkeypatch):
    print("\ncheck: an ngspice run that reports an error but exits 0 also fails")
    tools = fake_tools(tmp_path / "tools", "echo 'Error: unknown subckt'\necho done\nexit 0\n")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(AllcalError, match="ngspice reported"):
        spice.run("* probe\n.end\n", tmp_path / "run")


# Refusals before any run

def refused_before_run(tmp_path, words, messages):
    """Run fit-mismatch with an ngspice that leaves a mark, and require one error line and no run."""
    mark = tmp_path / "ngspice_started"
    tools = tmp_path / "tools"
    if not tools.exists():
        fake_tools(tools, f"touch {mark}\nexit 1\n")
    work = tmp_path / "runs"
    run = allcal("fit-mismatch", "--device", "pfet_01v8", "--w", "2", "--l", "1", "--runs", "4",
                 "--out", str(tmp_path / "fit.json"), "--work", str(work), *words,
                 env=dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}"))
    lines = run.stderr.strip().splitlines()
    print(f"      {run.stderr.strip()}")
    assert run.returncode == 2
    assert "Traceback" not in run.stderr
    assert len(lines) == 1 and lines[0].startswith("allcal: error: ")
    for message in messages:
        assert message in lines[0]
    assert not mark.exists(), "ngspice was started"
    assert not work.exists(), "the work folder was created"
    assert not list(tmp_path.rglob("*.partial"))
    return lines[0]


@pytest.mark.parametrize("case", ["out names a folder", "out is the current folder", "out below a file",
                                  "work names a file"])
def test_bad_output_path_refused_before_run(tmp_path, case):
    print(f"\ncheck: fit-mismatch with {case} fails at once, naming the path")
    plain = tmp_path / "plain"
    plain.write_text("a file, not a folder\n")
    taken = tmp_path / "taken"
    taken.mkdir()
    words, messages = {
        "out names a folder": (["--out", str(taken)], [f"--out: {taken} is a folder"]),
        "out is the current folder": (["--out", "."], ["--out: . is a folder"]),
        "out below a file": (["--out", str(plain / "fit.json")], [f"--out {plain / 'fit.json'}", f"{plain} is a file"]),
        "work names a file": (["--work", str(plain)], [f"--work {plain}", f"{plain} is a file"]),
    }[case]
    refused_before_run(tmp_path, words, messages)
    assert list(taken.iterdir()) == []


def test_runs_bound(tmp_path):
    print("\ncheck: --runs 1001 is refused with the bound of 1000, and 1000 passes that check")
    refused_before_run(tmp_path, ["--runs", "1001"], ["--runs", "at most 1000", "1001"])
    taken = tmp_path / "taken"
    taken.mkdir()
    line = refused_before_run(tmp_path, ["--runs", "1000", "--out", str(taken)], [f"--out: {taken} is a folder"])
    assert "--runs" not in line


BAD_NUMBERS = [
    (["--ratio", "nan"], ["--ratio", "'nan'"]),
    (["--ratio", "inf"], ["--ratio", "'inf'"]),
    (["--iunit", "1e999u"], ["--iunit", "'1e999u'"]),
    (["--vds", "nan"], ["--vds", "nan"]),
    (["--vds", "1e999"], ["--vds", "'1e999'"]),
    (["--vds", "-0.1"], ["--vds", "-0.1"]),
    (["--jobs", "-3"], ["--jobs", "-3"]),
    (["--unit", "tests/cases/nan_width_params.toml"], ["tests/cases/nan_width_params.toml", "w_um", "nan"]),
    (["--unit", "tests/cases/absent_params.toml"], ["tests/cases/absent_params.toml", "not found"]),
]


@pytest.mark.parametrize("words, messages", BAD_NUMBERS, ids=[" ".join(words) for words, _ in BAD_NUMBERS])
def test_bad_number_refused_before_run(tmp_path, words, messages):
    print(f"\ncheck: {' '.join(words)} is refused at once, naming the option or file and the value")
    refused_before_run(tmp_path, words, messages)


# Signals and the work folder lock

def ngspice_children(pid):
    """Return the ids of the ngspice processes whose parent is pid, read from /proc."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            text = (entry / "stat").read_text()
        except OSError:
            continue
        name = text[text.index("(") + 1:text.rindex(")")]
        parent = int(text[text.rindex(")") + 2:].split()[1])
        if name == "ngspice" and parent == pid:
            found.append(int(entry.name))
    return found


def ngspice_alive(pid):
    """Tell whether an ngspice process still runs; a zombie or a reused id counts as ended."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    state = text[text.rindex(")") + 2:].split()[0]
    return text[text.index("(") + 1:text.rindex(")")] == "ngspice" and state != "Z"


def start_fit(tmp_path, name, words):
    command = [sys.executable, "-m", "allcal", "fit-mismatch", "--device", "pfet_01v8", "--jobs", "3",
               "--out", str(tmp_path / f"{name}.json"), "--work", str(tmp_path / "runs"), *words]
    print(f"      started allcal {' '.join(command[3:])}")
    return subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def wait_for_children(process, count):
    """Poll for up to 30 s until the fit has count ngspice children, and return those found."""
    children = []
    for _ in range(300):
        children = ngspice_children(process.pid)
        if len(children) >= count or process.poll() is not None:
            break
        time.sleep(0.1)
    return children


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT], ids=["SIGTERM", "SIGINT"])
def test_signal_ends_ngspice_runs(tmp_path, number):
    name = signal.Signals(number).name
    print(f"\ncheck: {name} to a running fit ends every ngspice run, prints one line and leaves fit.json alone")
    out = tmp_path / "fit.json"
    out.write_text("earlier fit\n")
    process = start_fit(tmp_path, "fit", ["--runs", "40"])
    children, left = [], []
    try:
        children = wait_for_children(process, 3)
        print(f"      ngspice children {children}")
        assert children, "no ngspice run started within 30 s"
        process.send_signal(number)
        _, stderr = process.communicate(timeout=60)
        left = [pid for pid in children if ngspice_alive(pid)]
    finally:
        # Clean up whatever a failing run left behind
        if process.poll() is None:
            process.kill()
            process.wait()
        for pid in children:
            if ngspice_alive(pid):
                os.kill(pid, signal.SIGKILL)
    print(f"      exit {process.returncode}, stderr {stderr.strip()!r}, still running {left}")
    assert process.returncode == 128 + number
    assert "Traceback" not in stderr
    assert re.fullmatch(rf"allcal: stopped by {name}; ended \d+ ngspice runs?", stderr.strip())
    assert left == []
    assert out.read_text() == "earlier fit\n"
    assert not list(tmp_path.glob("*.partial"))


def test_second_fit_on_same_work_folder_refused(tmp_path):
    print("\ncheck: a second fit on a work folder in use is refused, and the first completes")
    work = tmp_path / "runs"
    first = start_fit(tmp_path, "first", ["--w", "2", "--l", "1", "--runs", "10"])
    try:
        # The first fit takes the lock before it starts ngspice
        assert wait_for_children(first, 1), "the first fit started no ngspice run within 30 s"
        second = allcal("fit-mismatch", "--device", "pfet_01v8", "--w", "2", "--l", "1", "--runs", "10", "--jobs", "3",
                        "--out", str(tmp_path / "second.json"), "--work", str(work))
        print(f"      {second.stderr.strip()}")
        _, stderr = first.communicate(timeout=120)
    finally:
        if first.poll() is None:
            first.kill()
            first.wait()
    print(f"      first fit exit {first.returncode}")
    assert second.returncode == 2
    assert re.fullmatch(rf"allcal: error: .*{re.escape(str(work))} is in use.*", second.stderr.strip())
    assert not (tmp_path / "second.json").exists()
    assert first.returncode == 0, stderr
    assert json.loads((tmp_path / "first.json").read_text())["runs"] == 10


def test_unit_file_sets_current_density(tmp_path):
    print("\ncheck: the unit source size comes from --unit and sets the current of each geometry")
    unit = "tests/cases/half_width_params.toml"
    out = tmp_path / "fit.json"
    run = allcal("fit-mismatch", "--device", "pfet_01v8", "--w", "2", "--l", "1", "--runs", "4", "--jobs", "3",
                 "--unit", unit, "--out", str(out), "--work", str(tmp_path / "runs"))
    assert run.returncode == 0, run.stderr
    data = json.loads(out.read_text())
    print(f"      unit {data['unit']}, first current {data['geometries'][0]['i0_ua']} uA")
    assert data["unit"] == {"file": unit, "i_ua": 5.0, "w_um": 12.0, "l_um": 7.2}
    assert data["geometries"][0]["i0_ua"] == pytest.approx(5.0 / (12.0 / 7.2) * 2 / 1)


# Whole runs on the kit

@pytest.fixture(scope="module")
def fits(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fit")
    results = {}
    for name, seed in (("first", 7), ("again", 7), ("other", 8)):
        out = folder / f"{name}.json"
        run = allcal("fit-mismatch", "--device", "pfet_01v8", "--w", "2,8,20", "--l", "1,4,10", "--runs", "40",
                     "--seed", str(seed), "--jobs", "3", "--out", str(out), "--work", str(folder / f"runs_{name}"))
        print(run.stdout)
        assert run.returncode == 0, run.stderr
        results[name] = out
    return results


def test_fitted_a_vt_matches_kit(fits):
    data = json.loads(fits["first"].read_text())
    expected = kit_a_vt()
    found = data["a_vt_device_mv_um"]["value"]
    print(f"\ncheck: fitted A_VT {found:.4f} mV um against the kit's sw_mm_vth0 {expected:.4f} mV um")
    assert abs(found / expected - 1) < 0.10
    assert data["a_vt_pair_mv_um"]["value"] == pytest.approx(found * math.sqrt(2), rel=1e-4)


def test_fitted_a_beta_near_zero(fits):
    data = json.loads(fits["first"].read_text())
    a_beta = data["a_beta_device_pct_um"]["value"]
    gm_id = np.mean([row["gm_id_per_v"] for row in data["nominal"] if row["temp_c"] == 27])
    threshold_term = gm_id * data["a_vt_device_mv_um"]["value"] * 0.1
    print(f"\ncheck: A_beta {a_beta:.4f} % um is under a tenth of the threshold term {threshold_term:.3f} % um")
    assert 0 <= a_beta < 0.1 * threshold_term


def test_unit_size_from_cell_parameter_file(fits):
    print(f"\ncheck: fit.json records {UNIT_FILE} and the unit source size read from it")
    data = json.loads(fits["first"].read_text())
    source = params.load(ROOT / UNIT_FILE).src
    print(f"      unit {data['unit']}, file W={source.w} L={source.l}")
    assert data["unit"] == {"file": UNIT_FILE, "i_ua": 5.0, "w_um": source.w, "l_um": source.l}
    for row in data["geometries"]:
        assert row["i0_ua"] == pytest.approx(5.0 / (source.w / source.l) * row["w_um"] / row["l_um"], rel=1e-5)


def test_same_seed_same_file(fits):
    print("\ncheck: two runs with seed 7 write byte-identical fit.json, seed 8 differs")
    assert fits["first"].read_bytes() == fits["again"].read_bytes()
    first = json.loads(fits["first"].read_text())
    other = json.loads(fits["other"].read_text())
    assert first["a_vt_device_mv_um"]["value"] != other["a_vt_device_mv_um"]["value"]


def test_nominal_figures_against_second_simulation(fits, tmp_path):
    print("\ncheck: gm/Id and gds/Id of fit.json agree with finite differences of a separate ngspice run")
    data = json.loads(fits["first"].read_text())
    row = next(r for r in data["nominal"] if r["temp_c"] == 27 and r["l_um"] == 4.0)
    unit = data["unit"]
    current = unit["i_ua"] * 1e-6 / (unit["w_um"] / unit["l_um"]) * 8 / 4
    library = fit.library().as_posix()
    deck = f"""second simulation of gm/Id and gds/Id
.lib "{library}" tt
.temp 27
vs s 0 1.8
xa ga ga s s sky130_fd_pr__pfet_01v8 w=8 l=4
ia ga 0 {current * 0.95:.6e}
xb gb gb s s sky130_fd_pr__pfet_01v8 w=8 l=4
ib gb 0 {current * 1.05:.6e}
xc dc gc s s sky130_fd_pr__pfet_01v8 w=8 l=4
vgc gc 0 0.8
vdc dc 0 1.4
xd dd gd s s sky130_fd_pr__pfet_01v8 w=8 l=4
vgd gd 0 0.8
vdd dd 0 1.38
xe gnom gnom s s sky130_fd_pr__pfet_01v8 w=8 l=4
ie gnom 0 {current:.6e}
xf gtwo gtwo s s sky130_fd_pr__pfet_01v8 w=8 l=4
if gtwo 0 {2 * current:.6e}
xg gg gg s s sky130_fd_pr__pfet_01v8 w=8 l=4
ig gg 0 {2 * current * 0.95:.6e}
xh gh gh s s sky130_fd_pr__pfet_01v8 w=8 l=4
ih gh 0 {2 * current * 1.05:.6e}
xi di gi s s sky130_fd_pr__pfet_01v8 w=8 l=4
vgi gi 0 0.8
vdi di 0 1.5
xj dj gj s s sky130_fd_pr__pfet_01v8 w=8 l=4
vgj gj 0 0.8
vdj dj 0 1.49
.control
op
let vg = v(gnom)
alter vgc dc = vg
alter vgd dc = vg
alter vgi dc = vg
alter vgj dc = vg
op
echo "phase 0"
print v(ga) v(gb) v(gtwo) v(gg) v(gh) i(vdc) i(vdd) i(vdi) i(vdj)
echo "done"
.endc
.end
"""
    values = spice.values(spice.run(deck, tmp_path / "second"))[0]
    gm_id = math.log(1.05 / 0.95) / (values["v(ga)"] - values["v(gb)"])
    gds_id = (abs(values["i(vdd)"]) - abs(values["i(vdc)"])) / 0.02 / abs(values["i(vdc)"])
    print(f"      gm/Id {row['gm_id_per_v']:.3f} against {gm_id:.3f} /V, gds/Id {row['gds_id_per_v']:.4f} "
          f"against {gds_id:.4f} /V")
    assert row["gm_id_per_v"] == pytest.approx(gm_id, rel=0.10)
    assert row["gds_id_per_v"] == pytest.approx(gds_id, rel=0.15)

    # Tables: gm/Id at twice the density, and gds/Id with the drain 0.305 V from the source
    step = row["density_ua_per_square"].index(pytest.approx(2 * row["density_ua_per_square"][2]))
    gm_id_twice = math.log(1.05 / 0.95) / (values["v(gg)"] - values["v(gh)"])
    table = math.exp(np.interp(0.305, row["vds_v"], np.log(row["gds_id_by_vds_per_v"])))
    gds_id_low = (abs(values["i(vdj)"]) - abs(values["i(vdi)"])) / 0.01 / abs(values["i(vdi)"])
    print(f"      gm/Id at twice the density {row['gm_id_by_density_per_v'][step]:.3f} against {gm_id_twice:.3f} /V, "
          f"gds/Id at 0.305 V {table:.4f} against {gds_id_low:.4f} /V")
    assert row["gm_id_by_density_per_v"][step] == pytest.approx(gm_id_twice, rel=0.10)
    assert table == pytest.approx(gds_id_low, rel=0.25)
    assert row["gds_id_by_vds_per_v"][row["vds_v"].index(0.4)] == pytest.approx(row["gds_id_per_v"], rel=0.02)

    # Square law from kp and vt at twice the current, inside the fitted span
    predicted = row["vt_v"] + math.sqrt(2 * 2 * current / (row["kp_ua_per_v2"] * 1e-6 * 8 / 4))
    simulated = 1.8 - values["v(gtwo)"]
    print(f"      Vsg at twice the current: square law {predicted:.4f} V, ngspice {simulated:.4f} V")
    assert predicted == pytest.approx(simulated, abs=0.02)
