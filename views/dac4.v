// dac4 behavioural model, written by allcal views dac4
`timescale 1ns / 1ps

module dac4 #(
    // Unit current in A; the block copies the current drawn out of IREF into each cell
    parameter real UNIT_CURRENT = 5.0e-6
) (
    inout  wire       VDD,
    inout  wire       VDDD,
    inout  wire       VSS,
    input  wire       IREF,
    output wire [4:0] IOUTP,
    output wire [4:0] IOUTN,
    input  wire       T0,
    input  wire       T1,
    input  wire       T2,
    input  wire       T3,
    input  wire       T4,
    input  wire       T5,
    input  wire       T6,
    input  wire       T7,
    input  wire       T8,
    input  wire       T9,
    input  wire       T10,
    input  wire       T11,
    input  wire       T12,
    input  wire       T13,
    input  wire       T14,
    input  wire       TSP
);

    // Count the cells steered to IOUTP, one for each high input, thermometer code or not
    wire [4:0] high =
          {4'd0, T0} + {4'd0, T1} + {4'd0, T2} + {4'd0, T3}
        + {4'd0, T4} + {4'd0, T5} + {4'd0, T6} + {4'd0, T7}
        + {4'd0, T8} + {4'd0, T9} + {4'd0, T10} + {4'd0, T11}
        + {4'd0, T12} + {4'd0, T13} + {4'd0, T14} + {4'd0, TSP};

    // Drive unknown counts while a supply is off
    wire powered = (VDD === 1'b1) && (VDDD === 1'b1) && (VSS === 1'b0);

    assign IOUTP = powered ? high : 5'bx;
    assign IOUTN = powered ? 5'd16 - high : 5'bx;

endmodule
