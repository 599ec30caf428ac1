"""Sample logs of make mc-long for the report tests.

Writes run.toml and, for three samples at tt_m40, the unit bench's irel and the static bench's currents, in the
form that ngspice prints them. Run it from this folder with python3 make_logs.py; the logs are committed beside it as
run.txt, because logs are not committed, and the tests copy them into a scratch folder as run.log.
Sample 3 carries 1.5 uA more at code 7 alone, so its INL and DNL lie outside the rows' 0.25 LSB; sample 2 has
Iref 4.9 uA, so its full-scale error, +2.04 %, lies outside the row's 2 %.
"""

from pathlib import Path

HERE = Path(__file__).parent

# irel of samples 1 to 3: mean 1.001, sigma 0.0055678
IREL = (0.996, 1.000, 1.007)

# Unit steps of samples 1 to 3 in uA, each with a mean of 5 uA, and each sample's Iref in uA
STEPS = (
    [5.3, 4.7] + [5.0] * 13,
    [5.0, 5.0, 5.1, 4.9] + [5.0] * 11,
    [5.0] * 6 + [6.5, 3.5] + [5.0] * 7,
)
IREF = (5.0, 4.9, 5.0)


def write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"make_logs: wrote {path.relative_to(HERE)}")


write(HERE / "run.toml", ["wall_s = 125", "cores = 2", 'commit = "case"', "samples = 3"])
for sample, (irel, steps, iref) in enumerate(zip(IREL, STEPS, IREF), start=1):
    write(HERE / "spec" / "unit" / f"tt_m40_sample_{sample}" / "run.txt",
          ["Circuit: dac4 unit bench", "ioutp_ua = 5.0000000000e+00", f"irel = {irel:.10e}"])
    current = 0.0
    lines = ["Circuit: dac4 static bench", f"iref_ua = {iref:.10e}", f"ioutp_ua_code0 = {current:.10e}"]
    for code, step in enumerate(steps, start=1):
        current += step
        lines.append(f"ioutp_ua_code{code} = {current:.10e}")
    write(HERE / "spec" / "static" / f"tt_m40_sample_{sample}" / "run.txt", lines)
