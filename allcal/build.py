"""Build flow of the cells and of dac4."""

from functools import partial
from pathlib import Path

from allcal import AllcalError, files, params
from allcal.layout import array, netlist, placement, top
from allcal.layout.bias import bias_cell
from allcal.layout.cells import source_tile, switch_tile, tiled, unit_cell
from allcal.layout.geometry import Canvas
from allcal.sizing import size

KINDS = ("src", "dummy", "sw", "unit", "src_2x2", "dummy_2x2", "mix_2x2", "sw_2x2", "bias")

ARRAY_NAMES = {"common-centroid": "dac4_array", "row": "dac4_array_row"}
TABLE_NAMES = {"common-centroid": "placement.csv", "row": "placement_row.csv"}


def draw_cell_set(canvas, params, prefix="dac4"):
    """Draw every cell of one size set; return them by kind."""
    src = source_tile(canvas, f"{prefix}_src", params.src.w_sub, params.src.l)
    dummy = source_tile(canvas, f"{prefix}_dummy", params.src.w_sub, params.src.l, dummy=True)
    switch = switch_tile(canvas, f"{prefix}_sw", params.cas, params.sw, params.drv)
    unit = unit_cell(canvas, f"{prefix}_unit", src, switch, params.src.n_sub)
    drawn = {"src": src, "dummy": dummy, "sw": switch, "unit": unit,
             "src_2x2": tiled(canvas, f"{prefix}_src_2x2", [[src, src], [src, src]]),
             "dummy_2x2": tiled(canvas, f"{prefix}_dummy_2x2", [[dummy, dummy], [dummy, dummy]]),
             "mix_2x2": tiled(canvas, f"{prefix}_mix_2x2", [[src, dummy], [dummy, src]]),
             "sw_2x2": tiled(canvas, f"{prefix}_sw_2x2", [[switch, switch], [switch, switch]])}
    drawn["bias"] = bias_cell(canvas, f"{prefix}_bias", params)
    return drawn


def cell_set(params, folder, prefix="dac4"):
    """Draw one size set and write the GDS and schematic of every cell as one set."""
    folder = Path(folder)
    targets = [f"{prefix}_{kind}.{suffix}" for kind in KINDS for suffix in ("gds", "spice")]
    files.check_folder(folder, targets)
    canvas = Canvas()
    try:
        drawn = draw_cell_set(canvas, params, prefix)
    except AllcalError as error:
        raise AllcalError(f"{params.path}: {error}") from None
    writers = {f"{cell.name}.gds": partial(canvas.write, cell) for cell in drawn.values()}
    deck = netlist.render_cells(list(drawn.values()), params.path)
    writers.update({f"{name}.spice": text for name, text in netlist.cell_files(deck).items()})
    files.write_set(folder, writers)
    return {cell.name: (folder / f"{cell.name}.gds", folder / f"{cell.name}.spice") for cell in drawn.values()}


def unit_source(unit_path, source):
    """Parameters of the unit source's size, which the substrate bench gives its nfet."""
    return (f"* Unit source size of dac4, written by allcal build dac4 from {Path(unit_path).name}\n"
            f".param unit_w_sub={source.w_sub:g} unit_l={source.l:g} unit_n_sub={source.n_sub}\n")


def dac4(unit_path, scheme, folder, params_path, report=print):
    """Plan and draw one scheme and write its table, GDS and schematics as one set.

    The common-centroid scheme also gets the top cell dac4; the row scheme is drawn as an array
    alone, for comparison.
    """
    if scheme not in ARRAY_NAMES:
        raise AllcalError(f"--scheme {scheme!r} is not one of {', '.join(ARRAY_NAMES)}")
    name, table = ARRAY_NAMES[scheme], TABLE_NAMES[scheme]
    top_names = ["dac4.gds", "dac4.spice", "unit_source.spice"]
    names = [table, f"{name}.gds", f"{name}.spice"] + (top_names if scheme == "common-centroid" else [])
    files.check_folder(folder, names)
    unit = size.load_unit(unit_path)
    sizes = params.with_unit(params.load(params_path), unit)
    source = sizes.src
    report(f"allcal: source W={source.w} L={source.l} in {source.n_sub} sub-devices of W={source.w_sub}")

    # Plan from the tile's pitch, then draw from the table alone
    pitch_x, pitch_y = array.tile_pitch(source)
    report(f"allcal: planning the {scheme} placement of {len(placement.CELLS)} cells x {source.n_sub} tiles")
    plan = placement.plan(source.n_sub, scheme, pitch_x, pitch_y)
    command = f"allcal build dac4 --scheme {scheme}"
    canvas, drawn_array = array.draw(plan, source, name)
    writers = {table: placement.to_csv(plan), f"{name}.gds": lambda path: canvas.write(drawn_array, path),
               f"{name}.spice": netlist.cell_files(netlist.render_cells([drawn_array], unit_path, command=command))[name]}
    written = {"table": f"{folder}/{table}", "gds": f"{folder}/{name}.gds", "spice": f"{folder}/{name}.spice"}
    drawn = {"array": drawn_array}

    # Top cell on a canvas of its own, because it holds its own copy of the array
    if scheme == "common-centroid":
        top_canvas = Canvas()
        try:
            block, _ = top.draw_top(top_canvas, plan, sizes, report=report)
        except AllcalError as error:
            if str(error).startswith("[vbc_capacitor]"):
                raise AllcalError(f"{params_path}: {error}") from None
            raise
        deck = netlist.render_cells([block], unit_path, command=command)
        writers.update({"dac4.gds": lambda path: top_canvas.write(block, path),
                        "dac4.spice": netlist.cell_files(deck)["dac4"],
                        "unit_source.spice": unit_source(unit_path, source)})
        written.update({"top_gds": f"{folder}/dac4.gds", "top_spice": f"{folder}/dac4.spice",
                        "unit_source": f"{folder}/unit_source.spice"})
        drawn["top"] = block
    report(f"allcal: writing {', '.join(names)} into {folder}")
    files.write_set(folder, writers)
    return plan, drawn, written
