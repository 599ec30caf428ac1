"""Allcal command line."""

import argparse
import re
import sys
import time

from allcal import AllcalError, __version__


def build_cells(args):
    from allcal import build, params

    start = time.monotonic()
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9]*", args.prefix):
        raise AllcalError(f"--prefix '{args.prefix}' must be a letter followed by letters and digits")
    print(f"allcal: reading {args.params}", flush=True)
    sizes = params.load(args.params)
    if args.unit:
        from allcal.sizing import size

        print(f"allcal: source and cascode from {args.unit}", flush=True)
        sizes = params.with_unit(sizes, size.load_unit(args.unit))
    print(f"allcal: source W={sizes.src.w} L={sizes.src.l} in {sizes.src.n_sub} sub-devices of W={sizes.src.w_sub}",
          flush=True)
    print(f"allcal: drawing the {args.prefix} cells into {args.out}", flush=True)
    written = build.cell_set(sizes, args.out, args.prefix)
    for name, (gds, spice) in written.items():
        print(f"allcal: {name:<16} {gds}  {spice}", flush=True)
    print(f"allcal: cells built in {time.monotonic() - start:.1f} s", flush=True)
    return 0


def stoppable(run):
    """Call run with SIGTERM and SIGINT ending its ngspice children; return its exit code or 128 plus the signal."""
    from allcal.sizing import fit

    try:
        with fit.stop_on_signals():
            return run()
    except fit.Stopped as stop:
        print(f"allcal: {stop}", file=sys.stderr, flush=True)
        return 128 + stop.number


def echo(line):
    print(line, flush=True)


def fit_mismatch(args):
    from allcal import params
    from allcal.sizing import fit

    def run():
        fit.fit_mismatch(
            device=args.device, widths=fit.parse_list(args.w, "--w"), lengths=fit.parse_list(args.l, "--l"),
            runs=args.runs, seed=args.seed, iunit=fit.parse_current(args.iunit), unit=args.unit or params.DEFAULT,
            ratio=fit.parse_number(args.ratio, "--ratio"), vds=fit.parse_number(args.vds, "--vds"),
            out=args.out, work=args.work, jobs=args.jobs, kit=args.kit, echo=echo)
        return 0

    return stoppable(run)


def size_unit(args):
    from allcal.sizing import fit, size

    # Options, each refused with one line before any run
    if not args.cascode:
        raise AllcalError("size unit: only a cascoded unit is built; add --cascode")
    iunit = fit.parse_current(args.iunit)
    sigma_rel = size.parse_percent(args.sigma_rel, "--sigma-rel")
    vov = size.parse_volts(args.vov, "--vov", 0.05, 0.8)
    cascode_vov = vov / 2 if args.cascode_vov is None else size.parse_volts(args.cascode_vov, "--cascode-vov", 0.03, 0.8)
    cascode_l = fit.parse_number(args.cascode_l, "--cascode-l")
    if not 0.15 <= cascode_l <= 100:
        raise AllcalError(f"--cascode-l: {cascode_l:g} um must lie between 0.15 and 100 um")
    typed = {"iunit": args.iunit, "sigma_rel": args.sigma_rel, "vov": args.vov, "cascode": True,
             "cascode_vov": args.cascode_vov, "cascode_l": args.cascode_l, "n_sub": args.n_sub}

    def run():
        size.size_unit(fit_path=args.fit, iunit=iunit, sigma_rel=sigma_rel, vov=vov, cascode_vov=cascode_vov,
                       cascode_l=cascode_l, n_sub=args.n_sub, out=args.out, work=args.work, jobs=args.jobs,
                       options=typed, echo=echo)
        return 0

    return stoppable(run)


def check_sigma(args):
    from allcal.checks import sigma

    def run():
        passed, _ = sigma.check_sigma(args.unit, args.runs, args.seed, args.work, echo=echo)
        return 0 if passed else 1

    return stoppable(run)


def check_bias(args):
    from allcal.checks import bias

    return stoppable(lambda: bias.check(args.cells, args.prefix, args.work, args.jobs, echo=echo))


def check_placement(args):
    from pathlib import Path

    from allcal.checks import placement
    from allcal.sizing import fit

    folder = Path(args.build)
    centroid = Path(args.layout) if args.layout else folder / "dac4.gds"
    row = Path(args.row_layout) if args.row_layout else folder / "dac4_array_row.gds"
    passed = placement.check(centroid, row, args.unit, args.corner, fit.parse_number(args.linear, "--linear"),
                             fit.parse_number(args.quadratic, "--quadratic"), echo=echo)
    return 0 if passed else 1


def check_guard_ring(args):
    from pathlib import Path

    from allcal.checks import guard_ring

    layout = Path(args.layout) if args.layout else Path(args.build) / "dac4.gds"
    deck = Path(args.deck) if args.deck else guard_ring.DECK
    return 0 if guard_ring.check(layout, args.top, args.array, deck, args.work, echo=echo) else 1


def bench_static(args):
    from allcal.checks import static

    static.post(args.log, echo=echo)
    return 0


def bench_supply(args):
    from allcal.checks import supply

    supply.post(args.log, echo=echo)
    return 0


def bench_fstrack(args):
    from allcal.checks import tracking

    tracking.post(args.log, echo=echo)
    return 0


def report_mc_long(args):
    from allcal.checks import mc_long

    if args.corners is None:
        corners = mc_long.CORNERS
    else:
        corners = [corner.strip() for corner in args.corners.split(",") if corner.strip()]
    if not corners:
        raise AllcalError("--corners: give one corner or more, such as tt_m40,tt_27,tt_125")
    mc_long.report(args.runs, args.limits, args.unit, args.out, corners, echo=echo)
    return 0


def datasheet_dac4(args):
    from allcal.views import datasheet

    datasheet.make(args.report, args.limits, args.pending, args.layout, args.out, echo=echo)
    return 0


def build_dac4(args):
    from allcal import build
    from allcal.layout import placement

    start = time.monotonic()
    unit = args.unit or "unit.json"
    out = args.out or "build/dac4"
    print(f"allcal: reading {unit} and {args.params}", flush=True)
    plan, drawn, written = build.dac4(unit, args.scheme, out, args.params, report=echo)
    centre_x, centre_y = plan.centre()
    outline = drawn["array"].outline
    print(f"allcal: grid {plan.rows} rows x {plan.cols} columns with the dummy ring, "
          f"tile pitch {plan.pitch_x:g} x {plan.pitch_y:g} um", flush=True)
    print(f"allcal: {build.ARRAY_NAMES[args.scheme]} is {outline.width:.2f} x {outline.height:.2f} um, "
          f"{outline.width * outline.height:.1f} um2", flush=True)
    print("allcal: cell centroids from the array centre (um):", flush=True)
    for cell in placement.CELLS:
        # Round before printing, so that a centroid a rounding error below the centre shows as +0.000
        x, y = plan.centroid(cell)
        dx, dy = round(x - centre_x, 3) + 0.0, round(y - centre_y, 3) + 0.0
        print(f"allcal:   {cell:<6} x {dx:+8.3f}  y {dy:+8.3f}", flush=True)
    print(f"allcal: end-point INL over u0 to u14 under a gradient worth 1 at the inner grid's edge: "
          f"linear {placement.gradient_inl(plan, 'linear'):.4f}, quadratic {placement.gradient_inl(plan, 'quadratic'):.4f}",
          flush=True)
    if "top" in drawn:
        block = drawn["top"].outline
        print(f"allcal: dac4 is {block.width:.2f} x {block.height:.2f} um, {block.width * block.height:.1f} um2",
              flush=True)
    for kind in written:
        print(f"allcal: wrote {written[kind]}", flush=True)
    print(f"allcal: built in {time.monotonic() - start:.1f} s", flush=True)
    return 0


def build_target(args):
    from allcal import params

    args.params = args.params or str(params.DEFAULT)
    if args.target == "cells":
        if args.scheme:
            raise AllcalError("--scheme belongs to allcal build dac4")
        args.out = args.out or "build/cells"
        return build_cells(args)
    if args.prefix != "dac4":
        raise AllcalError("--prefix belongs to allcal build cells; the arrays are named dac4_array and dac4_array_row")
    args.scheme = args.scheme or "common-centroid"
    return build_dac4(args)


def verify_dac4(args):
    from allcal.checks import verify

    return verify.verify(args.config, args.build, args.unit, args.cells, echo=echo)


def views_dac4(args):
    from allcal.views import dac4

    start = time.monotonic()
    dac4.write(args.build, args.out, echo=echo)
    print(f"allcal: views written in {time.monotonic() - start:.1f} s", flush=True)
    return 0


def parser():
    top = argparse.ArgumentParser(prog="allcal", description="Matched unit current sources on SKY130")
    top.add_argument("--version", action="version", version=f"allcal {__version__}")
    commands = top.add_subparsers(dest="command", required=True)

    builder = commands.add_parser("build", help="draw cells and write their netlists")
    builder.add_argument("target", choices=["cells", "dac4"], help="what to build")
    builder.add_argument("--params", default=None,
                         help="cell size file (TOML, default the dac4_cells.toml shipped with allcal)")
    builder.add_argument("--unit", default=None,
                         help="unit file from allcal size unit, for the source and cascode (dac4: default unit.json)")
    builder.add_argument("--scheme", default=None, choices=["common-centroid", "row"],
                         help="placement of the source array (dac4 only, default common-centroid)")
    builder.add_argument("--out", default=None, help="output folder (default build/cells or build/dac4)")
    builder.add_argument("--prefix", default="dac4", help="first part of every cell name")
    builder.set_defaults(run=build_target)

    fitter = commands.add_parser("fit-mismatch", help="fit the kit's mismatch constants into fit.json")
    fitter.add_argument("--device", required=True, help="device to fit (pfet_01v8 or nfet_01v8)")
    fitter.add_argument("--w", default="2,8,20", help="gate widths in um, comma-separated")
    fitter.add_argument("--l", default="1,4,10", help="gate lengths in um, comma-separated")
    fitter.add_argument("--runs", type=int, default=40, help="Monte Carlo instances for each geometry (2 to 1000)")
    fitter.add_argument("--seed", type=int, default=7, help="seed from which each geometry's seed is derived")
    fitter.add_argument("--iunit", default="5u", help="unit current that sets the current density")
    fitter.add_argument("--unit", default=None,
                        help="cell parameter file (TOML) whose [source] W and L, with --iunit, set the current density "
                             "(default the dac4_cells.toml shipped with allcal)")
    fitter.add_argument("--ratio", default="4", help="second current as a multiple of the first")
    fitter.add_argument("--vds", default="0.4", help="drain-source voltage of the held copy in V")
    fitter.add_argument("--kit", default="sky130", help="process kit")
    fitter.add_argument("--out", default="fit.json", help="where to write the fit")
    fitter.add_argument("--work", default="build/fit_runs", help="folder for the ngspice run folders")
    fitter.add_argument("--jobs", type=int, default=0, help="parallel ngspice runs (default 0: all cores)")
    fitter.set_defaults(run=fit_mismatch)

    sizer = commands.add_parser("size", help="size a unit cell from fit.json")
    sizer.add_argument("target", choices=["unit"], help="what to size")
    sizer.add_argument("--iunit", default="5u", help="unit current (for example 5u)")
    sizer.add_argument("--sigma-rel", default="0.4%", help="target sigma(dI/I) of one unit at tt -40 C")
    sizer.add_argument("--vov", default="0.25", help="source overdrive at tt 27 C in V")
    sizer.add_argument("--cascode", action="store_true", help="size a cascode over the source")
    sizer.add_argument("--cascode-vov", default=None, help="cascode overdrive in V (default half of --vov)")
    sizer.add_argument("--cascode-l", default="1", help="cascode length in um")
    sizer.add_argument("--n-sub", type=int, default=4, help="even number of sub-devices of the source")
    sizer.add_argument("--fit", default="fit.json", help="fit file from allcal fit-mismatch")
    sizer.add_argument("--out", default="unit.json", help="where to write the sizes")
    sizer.add_argument("--work", default="build/size_runs", help="folder for the corner runs")
    sizer.add_argument("--jobs", type=int, default=0, help="parallel ngspice runs (default 0: all cores)")
    sizer.set_defaults(run=size_unit)

    checker = commands.add_parser("check", help="run one of the own checks, which never call signoff")
    checks = checker.add_subparsers(dest="check", required=True)
    sigma_check = checks.add_parser("sigma", help="predicted sigma against a fresh Monte Carlo at tt -40 C")
    sigma_check.add_argument("--unit", default="unit.json", help="unit file from allcal size unit")
    sigma_check.add_argument("--runs", type=int, default=200, help="Monte Carlo units (200 to 1000)")
    sigma_check.add_argument("--seed", type=int, default=11, help="seed, which must differ from the fit's")
    sigma_check.add_argument("--work", default="build/sigma_runs", help="folder for the ngspice run")
    sigma_check.set_defaults(run=check_sigma)
    bias_check = checks.add_parser("bias", help="operating point of the bias cell over the corners, schematic")
    bias_check.add_argument("--cells", default="build/cells", help="folder of the built cells")
    bias_check.add_argument("--prefix", default="dac4", help="first part of the cell names")
    bias_check.add_argument("--work", default="build/check_bias", help="folder for the ngspice run folders")
    bias_check.add_argument("--jobs", type=int, default=4, help="parallel ngspice runs (1 to 4)")
    bias_check.set_defaults(run=check_bias)

    placement_parser = checks.add_parser("placement", help="centroids and gradient INL read from the array layouts")
    placement_parser.add_argument("--build", default="build/dac4", help="folder of the built dac4 (default build/dac4)")
    placement_parser.add_argument("--layout", default=None,
                                  help="layout that holds dac4_array in the common-centroid scheme (default dac4.gds "
                                       "in the build folder)")
    placement_parser.add_argument("--row-layout", default=None,
                                  help="layout that holds dac4_array_row (default dac4_array_row.gds in the build folder)")
    placement_parser.add_argument("--unit", default="unit.json",
                                  help="unit file from allcal size unit, for gm/Id (default unit.json)")
    placement_parser.add_argument("--corner", default="tt_m40", help="corner of the unit file's gm/Id (default tt_m40)")
    placement_parser.add_argument("--linear", default="1", help="linear threshold gradient in mV per 100 um (default 1)")
    placement_parser.add_argument("--quadratic", default="1",
                                  help="quadratic threshold gradient in mV at 100 um from its axis (default 1)")
    placement_parser.set_defaults(run=check_placement)

    ring_parser = checks.add_parser("guard-ring", help="the n-tap guard ring around the source array, by an own deck")
    ring_parser.add_argument("--build", default="build/dac4", help="folder of the built dac4 (default build/dac4)")
    ring_parser.add_argument("--layout", default=None, help="layout to check (default dac4.gds in the build folder)")
    ring_parser.add_argument("--top", default="dac4", help="top cell, whose VDD label the ring must reach (default dac4)")
    ring_parser.add_argument("--array", default="dac4_array", help="cell of the source array (default dac4_array)")
    ring_parser.add_argument("--deck", default=None, help="KLayout rule deck (default rules/guard_ring.drc)")
    ring_parser.add_argument("--work", default="build/check_guard_ring", help="folder for the report and the log")
    ring_parser.set_defaults(run=check_guard_ring)

    sheet = commands.add_parser("datasheet", help="write the datasheet of dac4 from its sign-off report")
    sheet.add_argument("target", choices=["dac4"], help="what to describe")
    sheet.add_argument("--report", default="build/signoff/dac4/report.json",
                       help="sign-off report, with the spec folder beside it (default build/signoff/dac4/report.json)")
    sheet.add_argument("--limits", default="signoff/dac4.limits.toml",
                       help="specification (default signoff/dac4.limits.toml)")
    sheet.add_argument("--pending", default="signoff/pending", help="pending list (default signoff/pending)")
    sheet.add_argument("--layout", default="build/dac4/dac4.gds", help="layout of dac4 (default build/dac4/dac4.gds)")
    sheet.add_argument("--out", default="build/views",
                       help="folder for the datasheet and its pictures (default build/views)")
    sheet.set_defaults(run=datasheet_dac4)

    poster = commands.add_parser("bench", help="turn a bench run's printed figures into the figures of its rows")
    posts = poster.add_subparsers(dest="bench", required=True)
    static_post = posts.add_parser("static", help="INL, DNL, full-scale error and LSB from the static bench's log")
    static_post.add_argument("--log", default=None, help="ngspice log of the static bench (default $SIGNOFF_DIR/run.log)")
    static_post.set_defaults(run=bench_static)
    supply_post = posts.add_parser("supply", help="spread of the VDD current in LSB from the supply bench's log")
    supply_post.add_argument("--log", default=None, help="ngspice log of the supply bench (default $SIGNOFF_DIR/run.log)")
    supply_post.set_defaults(run=bench_supply)
    fstrack_post = posts.add_parser("fstrack", help="full-scale error and LSB at each Iref from the tracking bench's log")
    fstrack_post.add_argument("--log", default=None,
                              help="ngspice log of the tracking bench (default $SIGNOFF_DIR/run.log)")
    fstrack_post.set_defaults(run=bench_fstrack)

    reporter = commands.add_parser("report", help="write a report page from the runs of a make target")
    reports = reporter.add_subparsers(dest="report", required=True)
    mc_parser = reports.add_parser("mc-long", help="statistics of make mc-long's 500 samples, with intervals")
    mc_parser.add_argument("--runs", default="build/mc_long",
                           help="signoff sim's output folder with make mc-long's run.toml (default build/mc_long)")
    mc_parser.add_argument("--limits", default="signoff/dac4.limits.toml",
                           help="specification (default signoff/dac4.limits.toml)")
    mc_parser.add_argument("--unit", default="build/unit/unit.json",
                           help="unit file of allcal size unit, for the predicted sigma (default build/unit/unit.json)")
    mc_parser.add_argument("--corners", default=None,
                           help="corners, with commas between them (default tt_m40,tt_27,tt_125)")
    mc_parser.add_argument("--out", default="doc/mc_long.rst", help="page to write (default doc/mc_long.rst)")
    mc_parser.set_defaults(run=report_mc_long)

    verifier = commands.add_parser("verify", help="sign off once, then run the own checks on the same build")
    verifier.add_argument("target", choices=["dac4"], help="what to sign off")
    verifier.add_argument("--config", default="signoff/dac4.toml",
                          help="sign-off configuration (default signoff/dac4.toml)")
    verifier.add_argument("--build", default="build/dac4", help="folder of the built dac4 (default build/dac4)")
    verifier.add_argument("--unit", default="build/unit/unit.json",
                          help="unit file from allcal size unit (default build/unit/unit.json)")
    verifier.add_argument("--cells", default="build/cells", help="folder of the built cells (default build/cells)")
    verifier.set_defaults(run=verify_dac4)

    viewer = commands.add_parser("views", help="write the xschem symbol, LEF and behavioural Verilog of dac4")
    viewer.add_argument("target", choices=["dac4"], help="what to write the views of")
    viewer.add_argument("--build", default="build/dac4", help="folder of the built dac4 (default build/dac4)")
    viewer.add_argument("--out", default="build/views", help="folder for the views (default build/views)")
    viewer.set_defaults(run=views_dac4)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except AllcalError as error:
        print(f"allcal: error: {error}", file=sys.stderr)
        return 2
