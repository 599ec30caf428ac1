"""Supply drop over the extracted source array."""

import re
from pathlib import Path

from allcal import AllcalError, spice
from allcal.layout.placement import CELLS
from allcal.sizing.fit import library

# Every unit on at once, as at full scale
FULL_SCALE_UA = 85.0

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


def devices(text, cell):
    """Return (name, drain cell, source node) of every source device of the extracted array.

    Dummies, whose drain lies on VDD, are left out. A drain node is named after its port
    (D_u3 or D_u3__label...), which gives the cell.
    """
    found = SUBCKT.search(text)
    if not found or found.group(1) != cell:
        raise AllcalError(f"the extracted netlist does not define {cell} first")
    ports = found.group(2).split()
    sources = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("X") or "pfet_01v8" not in line:
            continue
        words = line.split()
        if len(words) < 6:
            raise AllcalError(f"line {number}: '{line.strip()}' is not a device line")
        drain, source = words[1], words[3]
        if drain.split("__")[0] == "VDD":
            continue
        port = drain.split("__")[0]
        if not port.startswith("D_") or port[2:] not in CELLS:
            raise AllcalError(f"line {number}: device {words[0]} has its drain on {drain}, not on a cell's drain")
        sources.append((words[0], port[2:], source))
    counts = {cell_name: sum(1 for _, owner, _ in sources if owner == cell_name) for cell_name in CELLS}
    if len(set(counts.values())) != 1 or not sources:
        raise AllcalError(f"the extracted {cell} has unequal tiles per cell: {counts}")
    return ports, sources


def deck(extracted, cell, ports, sources, vdd, vbp, drain_drop):
    """Write an operating-point deck that prints the drop from the VDD port to each source."""
    lines = [f"{cell} supply drop",
             f'.lib "{library()}" tt',
             f'.include "{Path(extracted).resolve()}"',
             ".option temp=27",
             f"vvdd VDD 0 {vdd}",
             f"vvbp VBP 0 {vbp}"]
    for port in ports:
        if port.startswith("D_"):
            lines.append(f"v{port.lower()} {port} 0 {vdd - drain_drop:.4f}")
    lines.append(f"x1 {' '.join(ports)} {cell}")
    lines += [".control", "op", "echo phase 1", "let total = -i(vvdd)", "echo total = $&total"]
    for name, _, source in sources:
        lines.append(f"let drop = v(VDD) - v(x1.{source.lower()})")
        lines.append(f"echo {name} = $&drop")
    lines += ["echo done", ".endc", ".end", ""]
    return "\n".join(lines)


def supply_drop(extracted, cell, work, vbp, vdd=1.8, drain_drop=0.4):
    """Run the extracted array with every cell on and return the drops scaled to full-scale current.

    The network is linear, so each drop is scaled by 85 uA over the total current of the run.
    Returns the total current in uA and the drop of each source in uV, with its cell.
    """
    path = Path(extracted)
    if not path.is_file():
        raise AllcalError(f"{path}: no extracted netlist; run signoff extract first")
    text = path.read_text(errors="replace")
    ports, sources = devices(text, cell)
    log = spice.run(deck(path, cell, ports, sources, vdd, vbp, drain_drop), Path(work))
    phases = spice.values(log, f"{work}/run.log")
    if len(phases) != 1 or "total" not in phases[0]:
        raise AllcalError(f"{work}/run.log: no total current printed")
    figures = phases[0]
    total = figures["total"] * 1e6
    if total <= 0:
        raise AllcalError(f"{work}/run.log: the array draws {total:g} uA; check VBP")
    scale = FULL_SCALE_UA / total
    drops = {}
    for name, owner, _ in sources:
        key = name.lower()
        if key not in figures:
            raise AllcalError(f"{work}/run.log: no drop printed for {name}")
        drops[name] = (owner, figures[key] * 1e6 * scale)
    return total, drops


def summary(drops):
    """Return the least and the worst drop in uV, and the worst's device, from supply_drop's result."""
    if not drops:
        raise AllcalError("no source drops to sum up")
    ordered = sorted(drops.items(), key=lambda item: item[1][1])
    least, worst = ordered[0], ordered[-1]
    return {"least_uv": least[1][1], "worst_uv": worst[1][1], "worst_device": worst[0],
            "worst_cell": worst[1][0], "mesh_uv": worst[1][1] - least[1][1]}
