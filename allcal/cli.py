"""Allcal command line."""

import argparse
import re
import sys
import time

from allcal import AllcalError, __version__

NOT_BUILT = {
    "size": "size a unit cell",
    "verify": "sign off dac4 with the own checks",
    "views": "write the symbol, LEF, Verilog and datasheet",
}


def build_cells(args):
    from allcal import cells, params

    start = time.monotonic()
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9]*", args.prefix):
        raise AllcalError(f"--prefix '{args.prefix}' must be a letter followed by letters and digits")
    print(f"allcal: reading {args.params}", flush=True)
    sizes = params.load(args.params)
    print(f"allcal: source W={sizes.src.w} L={sizes.src.l} in {sizes.src.n_sub} sub-devices of W={sizes.src.w_sub}",
          flush=True)
    print(f"allcal: drawing the {args.prefix} cells into {args.out}", flush=True)
    written = cells.build(sizes, args.out, args.prefix)
    for name, (gds, spice) in written.items():
        print(f"allcal: {name:<16} {gds}  {spice}", flush=True)
    print(f"allcal: cells built in {time.monotonic() - start:.1f} s", flush=True)
    return 0


def fit_mismatch(args):
    from allcal import fit

    # End the ngspice children on SIGTERM or SIGINT and exit with 128 plus the signal number
    try:
        with fit.stop_on_signals():
            fit.fit_mismatch(
                device=args.device, widths=fit.parse_list(args.w, "--w"), lengths=fit.parse_list(args.l, "--l"),
                runs=args.runs, seed=args.seed, iunit=fit.parse_current(args.iunit), unit=args.unit,
                ratio=fit.parse_number(args.ratio, "--ratio"), vds=fit.parse_number(args.vds, "--vds"),
                out=args.out, work=args.work, jobs=args.jobs, kit=args.kit,
                echo=lambda line: print(line, flush=True))
    except fit.Stopped as stop:
        print(f"allcal: {stop}", file=sys.stderr, flush=True)
        return 128 + stop.number
    return 0


def check_bias(args):
    from allcal import bias

    return bias.check_command(args.cells, args.prefix, args.work, args.jobs, echo=lambda line: print(line, flush=True))


def build(args):
    if args.target == "cells":
        return build_cells(args)
    raise AllcalError(f"build {args.target} is not built yet; today only 'allcal build cells' works")


def parser():
    top = argparse.ArgumentParser(prog="allcal", description="Matched unit current sources on SKY130")
    top.add_argument("--version", action="version", version=f"allcal {__version__}")
    commands = top.add_subparsers(dest="command", required=True)

    builder = commands.add_parser("build", help="draw cells and write their netlists")
    builder.add_argument("target", choices=["cells", "dac4"], help="what to build")
    builder.add_argument("--params", default="params/dac4_cells.toml", help="cell size file (TOML)")
    builder.add_argument("--out", default="build/cells", help="output folder")
    builder.add_argument("--prefix", default="dac4", help="first part of every cell name")
    builder.set_defaults(run=build)

    fitter = commands.add_parser("fit-mismatch", help="fit the kit's mismatch constants into fit.json")
    fitter.add_argument("--device", required=True, help="device to fit (pfet_01v8 or nfet_01v8)")
    fitter.add_argument("--w", default="2,8,20", help="gate widths in um, comma-separated")
    fitter.add_argument("--l", default="1,4,10", help="gate lengths in um, comma-separated")
    fitter.add_argument("--runs", type=int, default=40, help="Monte Carlo instances for each geometry (2 to 1000)")
    fitter.add_argument("--seed", type=int, default=7, help="seed from which each geometry's seed is derived")
    fitter.add_argument("--iunit", default="5u", help="unit current that sets the current density")
    fitter.add_argument("--unit", default="params/dac4_cells.toml",
                        help="cell parameter file (TOML) whose [source] W and L, with --iunit, set the current density")
    fitter.add_argument("--ratio", default="4", help="second current as a multiple of the first")
    fitter.add_argument("--vds", default="0.4", help="drain-source voltage of the held copy in V")
    fitter.add_argument("--kit", default="sky130", help="process kit")
    fitter.add_argument("--out", default="fit.json", help="where to write the fit")
    fitter.add_argument("--work", default="build/fit_runs", help="folder for the ngspice run folders")
    fitter.add_argument("--jobs", type=int, default=0, help="parallel ngspice runs (default 0: all cores)")
    fitter.set_defaults(run=fit_mismatch)

    checker = commands.add_parser("check", help="run one of the own checks")
    checks = checker.add_subparsers(dest="check", required=True)
    bias_check = checks.add_parser("bias", help="operating point of the bias cell over the corners, schematic")
    bias_check.add_argument("--cells", default="build/cells", help="folder of the built cells")
    bias_check.add_argument("--prefix", default="dac4", help="first part of the cell names")
    bias_check.add_argument("--work", default="build/check_bias", help="folder for the ngspice run folders")
    bias_check.add_argument("--jobs", type=int, default=4, help="parallel ngspice runs (1 to 4)")
    bias_check.set_defaults(run=check_bias)

    for name, purpose in NOT_BUILT.items():
        commands.add_parser(name, help=f"{purpose} (not built yet)")
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    # Refuse planned commands before their options are parsed
    if argv and argv[0] in NOT_BUILT:
        print(f"allcal: error: {argv[0]} is not built yet ({NOT_BUILT[argv[0]]})", file=sys.stderr)
        return 2

    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except AllcalError as error:
        print(f"allcal: error: {error}", file=sys.stderr)
        return 2
