"""Behavioural Verilog model of dac4."""


def verilog(ports, name="dac4"):
    """Return a behavioural Verilog model: each output carries the number of cells steered to it."""
    inputs = [port.name for port in ports if port.direction == "input"]
    declarations = []
    for port in ports:
        if port.direction in ("supply", "ground"):
            declarations.append(f"inout  wire       {port.name}")
        elif port.direction == "output":
            declarations.append(f"output wire [4:0] {port.name}")
        else:
            declarations.append(f"input  wire       {port.name}")
    body = ",\n".join(f"    {line}" for line in declarations)
    terms = [f"{{4'd0, {signal}}}" for signal in inputs]
    total = "\n        + ".join(" + ".join(terms[start:start + 4]) for start in range(0, len(terms), 4))
    lines = [
        f"// {name} behavioural model, written by allcal views {name}",
        "`timescale 1ns / 1ps",
        "",
        f"module {name} #(",
        "    // Unit current in A; the block copies the current drawn out of IREF into each cell",
        "    parameter real UNIT_CURRENT = 5.0e-6",
        ") (",
        body,
        ");",
        "",
        "    // Count the cells steered to IOUTP, one for each high input, thermometer code or not",
        f"    wire [4:0] high =\n          {total};",
        "",
        "    // Drive unknown counts while a supply is off",
        "    wire powered = (VDD === 1'b1) && (VDDD === 1'b1) && (VSS === 1'b0);",
        "",
        "    assign IOUTP = powered ? high : 5'bx;",
        f"    assign IOUTN = powered ? 5'd{len(inputs)} - high : 5'bx;",
        "",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"
