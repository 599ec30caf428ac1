"""Views of dac4 for its users."""

from pathlib import Path

from allcal import files
from allcal.views.lef import lef
from allcal.views.ports import subcircuit_ports, table_for
from allcal.views.symbol import symbol
from allcal.views.verilog import verilog

VIEWS = ("dac4.sym", "dac4.lef", "dac4.v")


def write(build, out, name="dac4", echo=print):
    """Write the symbol, LEF and Verilog of dac4 from its build folder; return their paths."""
    build = Path(build)
    netlist, gds = build / f"{name}.spice", build / f"{name}.gds"
    echo(f"allcal: reading the ports of {name} from {netlist}")
    ports = table_for(subcircuit_ports(netlist, name), netlist)
    files.check_folder(out, VIEWS)
    echo(f"allcal: {len(ports)} ports: {' '.join(port.name for port in ports)}")
    views = {f"{name}.sym": symbol(ports, name)}
    echo(f"allcal: reading the layout {gds} for the LEF")
    views[f"{name}.lef"] = lef(gds, ports, name)
    views[f"{name}.v"] = verilog(ports, name)
    files.write_set(out, views)
    written = [Path(out) / view for view in views]
    for path in written:
        echo(f"allcal: wrote {path} ({path.stat().st_size} bytes)")
    return written
