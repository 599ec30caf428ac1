"""Allcal command line."""

import argparse
import sys
import time

from allcal import AllcalError, __version__

NOT_BUILT = {
    "fit-mismatch": "fit the kit's mismatch constants",
    "size": "size a unit cell",
    "verify": "sign off dac4 with the own checks",
    "views": "write the symbol, LEF, Verilog and datasheet",
    "check": "run one of the own checks",
}


def build_cells(args):
    from allcal import cells, params

    start = time.monotonic()
    print(f"allcal: reading {args.params}", flush=True)
    sizes = params.load(args.params)
    print(f"allcal: source W={sizes.src.w} L={sizes.src.l} in {sizes.src.n_sub} sub-devices of W={sizes.src.w_sub}",
          flush=True)
    print(f"allcal: drawing {', '.join(cells.CELLS)} into {args.out}", flush=True)
    written = cells.build(sizes, args.out)
    for name, (gds, spice, area) in written.items():
        print(f"allcal: {name:<11} {gds}  {spice}  outline {area:.1f} um2", flush=True)
    print(f"allcal: cells built in {time.monotonic() - start:.1f} s", flush=True)
    return 0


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
    builder.set_defaults(run=build)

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
