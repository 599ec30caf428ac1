"""Port table of dac4 and the ports of its netlist."""

from dataclasses import dataclass
from pathlib import Path

from allcal import AllcalError


@dataclass(frozen=True)
class Port:
    """One port of dac4 as the port table gives it."""
    name: str
    direction: str
    symbol_side: str
    layer: str
    function: str


INPUT_FUNCTION = "input of a switch tile: high steers its cell to IOUTP, low to IOUTN"

PORT_TABLE = (
    Port("VDD", "supply", "top", "met3", "supply of the sources, cascodes and bias, 1.8 V"),
    Port("VDDD", "supply", "top", "met1", "supply of the switch drivers, 1.8 V"),
    Port("VSS", "ground", "bottom", "met1", "the only ground"),
    Port("IREF", "reference", "left", "met3",
         "reference current, 2.5 to 7.5 uA (5 uA nominal), drawn out of the pin, which sits at 0.39 to 0.75 V"),
    Port("IOUTP", "output", "right", "met3", "sum of the cells steered high, held by the load between 0.3 and 1.1 V"),
    Port("IOUTN", "output", "right", "met3", "sum of the cells steered low, held by the load between 0.3 and 1.1 V"),
) + tuple(Port(f"T{k}", "input", "left", "met2", INPUT_FUNCTION) for k in range(15)) + (
    Port("TSP", "input", "left", "met2", "input of the spare cell's switch tile"),
)


def subcircuit_ports(netlist, name="dac4"):
    """Return the ports of a subcircuit, in order, from a SPICE netlist with its continuation lines."""
    path = Path(netlist)
    if not path.is_file():
        raise AllcalError(f"{path}: no such netlist; run allcal build dac4 first")
    lines = path.read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            ports = [port for port in ports if "=" not in port]
            if not ports:
                raise AllcalError(f"{path}: .subckt {name} has no ports")
            return ports
    raise AllcalError(f"{path}: no .subckt {name}")


def table_for(ports, source):
    """Return the port table's entry of every port, in the subcircuit's order."""
    known = {port.name: port for port in PORT_TABLE}
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise AllcalError(f"{source}: port {', '.join(unknown)} of dac4 is not in the port table of the views")
    missing = [name for name in known if name not in ports]
    if missing:
        raise AllcalError(f"{source}: dac4 has no port {', '.join(missing)}, which the port table holds")
    return [known[port] for port in ports]
