"""Views of dac4 for its users."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Port:
    """One port of dac4 as the port table gives it."""
    name: str
    direction: str
    side: str
    layer: str
    function: str


INPUT_FUNCTION = "input of a switch tile: high steers its cell to IOUTP, low to IOUTN"

PORT_TABLE = (
    Port("VDD", "supply", "top", "met3", "supply of the sources, cascodes and bias, 1.8 V"),
    Port("VDDD", "supply", "top", "met1", "supply of the switch drivers, 1.8 V"),
    Port("VSS", "ground", "bottom", "met1", "the only ground"),
    Port("IREF", "input", "left", "met3",
         "reference current, 2.5 to 7.5 uA (5 uA nominal), drawn out of the pin, which sits at 0.39 to 0.75 V"),
    Port("IOUTP", "output", "right", "met3", "sum of the cells steered high, held by the load between 0.3 and 1.1 V"),
    Port("IOUTN", "output", "right", "met3", "sum of the cells steered low, held by the load between 0.3 and 1.1 V"),
) + tuple(Port(f"T{k}", "input", "left", "met2", INPUT_FUNCTION) for k in range(15)) + (
    Port("TSP", "input", "left", "met2", "input of the spare cell's switch tile"),
)
