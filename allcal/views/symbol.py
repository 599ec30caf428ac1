"""xschem symbol of dac4."""

XSCHEM_HEADER = "v {xschem version=3.4.7 file_version=1.2\n* dac4 symbol, written by allcal views dac4 from the build\n}"

# Symbol grid in xschem units: pin pitch, stub length and body edges
PITCH = 20
STUB = 20
HALF_WIDTH = 120


def symbol(ports, name="dac4"):
    """Return an xschem symbol whose pins follow the subcircuit's order."""
    sides = {side: [port for port in ports if port.symbol_side == side] for side in ("left", "right", "top", "bottom")}
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    half_height = (rows + 1) * PITCH // 2
    lines = [
        XSCHEM_HEADER,
        "G {}",
        "K {type=primitive",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # Body
    left, right, top, bottom = -HALF_WIDTH, HALF_WIDTH, -half_height, half_height
    lines += [f"L 4 {left} {top} {right} {top} {{}}", f"L 4 {left} {bottom} {right} {bottom} {{}}",
              f"L 4 {left} {top} {left} {bottom} {{}}", f"L 4 {right} {top} {right} {bottom} {{}}"]

    # Pin places, spread along each side about its centre
    places = {}
    for side, members in sides.items():
        for index, port in enumerate(members):
            offset = (index - (len(members) - 1) / 2) * (PITCH if side in ("left", "right") else 4 * PITCH)
            offset = int(offset)
            places[port.name] = {
                "left": (left - STUB, offset, left, offset),
                "right": (right + STUB, offset, right, offset),
                "top": (offset, top - STUB, offset, top),
                "bottom": (offset, bottom + STUB, offset, bottom),
            }[side]

    # Pins in the subcircuit's order, which xschem keeps for @pinlist
    direction = {"input": "in", "reference": "in", "output": "out", "supply": "inout", "ground": "inout"}
    for port in ports:
        x, y, inner_x, inner_y = places[port.name]
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                     f"{{name={port.name} dir={direction[port.direction]}}}")
        lines.append(f"L 4 {x} {y} {inner_x} {inner_y} {{}}")

    # Pin names inside the body
    for port in ports:
        x, y, inner_x, inner_y = places[port.name]
        if port.symbol_side == "left":
            lines.append(f"T {{{port.name}}} {inner_x + 5} {inner_y - 6} 0 0 0.2 0.2 {{}}")
        elif port.symbol_side == "right":
            lines.append(f"T {{{port.name}}} {inner_x - 5} {inner_y - 6} 0 1 0.2 0.2 {{}}")
        elif port.symbol_side == "top":
            lines.append(f"T {{{port.name}}} {inner_x - 10} {inner_y + 5} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{port.name}}} {inner_x - 10} {inner_y - 17} 0 0 0.2 0.2 {{}}")

    # Cell and instance names
    lines.append("T {@symname} -30 -20 0 0 0.3 0.3 {}")
    lines.append(f"T {{@name}} {right - 30} {top - 25} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n"
