// dac4 behavioural model testbench
`timescale 1ns / 1ps

module dac4_views_tb;

    // Drive the supply pins through wires, because the model declares them inout
    reg vdd_level, vddd_level, vss_level;
    wire VDD = vdd_level;
    wire VDDD = vddd_level;
    wire VSS = vss_level;
    reg IREF;
    reg [14:0] T;
    reg TSP;
    wire [4:0] IOUTP, IOUTN;
    integer checks, mismatches, code;

    dac4 #(.UNIT_CURRENT(5.0e-6)) dut (
        .VDD(VDD), .VDDD(VDDD), .VSS(VSS), .IREF(IREF), .IOUTP(IOUTP), .IOUTN(IOUTN),
        .T0(T[0]), .T1(T[1]), .T2(T[2]), .T3(T[3]), .T4(T[4]), .T5(T[5]), .T6(T[6]), .T7(T[7]),
        .T8(T[8]), .T9(T[9]), .T10(T[10]), .T11(T[11]), .T12(T[12]), .T13(T[13]), .T14(T[14]), .TSP(TSP)
    );

    // Compare both outputs with the expected counts and print one line
    task compare(input [8*24-1:0] what, input integer positive, input integer negative);
        begin
            #1;
            checks = checks + 1;
            if (IOUTP === positive[4:0] && IOUTN === negative[4:0])
                $display("tb: %0s T=%b TSP=%b IOUTP=%0d IOUTN=%0d ok", what, T, TSP, IOUTP, IOUTN);
            else begin
                mismatches = mismatches + 1;
                $display("tb: %0s T=%b TSP=%b IOUTP=%0d IOUTN=%0d MISMATCH, expected %0d and %0d",
                         what, T, TSP, IOUTP, IOUTN, positive, negative);
            end
        end
    endtask

    initial begin
        checks = 0;
        mismatches = 0;
        vdd_level = 1'b1;
        vddd_level = 1'b1;
        vss_level = 1'b0;
        IREF = 1'b0;

        // Step every thermometer code with the spare low, then high
        TSP = 1'b0;
        for (code = 0; code <= 15; code = code + 1) begin
            T = (15'd1 << code) - 15'd1;
            compare("code", code, 16 - code);
        end
        TSP = 1'b1;
        for (code = 0; code <= 15; code = code + 1) begin
            T = (15'd1 << code) - 15'd1;
            compare("code and spare", code + 1, 15 - code);
        end

        // Count high inputs where the pattern is no thermometer code
        TSP = 1'b0;
        T = 15'b000000000001000;
        compare("T3 high, T2 low", 1, 15);
        T = 15'b100000000001011;
        compare("T0 T1 T3 T14", 4, 12);

        // Turn the counts into current at full scale
        T = 15'h7fff;
        #1;
        $display("tb: full scale %0.3f uA", dut.UNIT_CURRENT * IOUTP * 1e6);

        // Drop a supply
        vdd_level = 1'b0;
        #1;
        checks = checks + 1;
        if (IOUTP !== 5'bx || IOUTN !== 5'bx) begin
            mismatches = mismatches + 1;
            $display("tb: VDD low IOUTP=%b IOUTN=%b MISMATCH, expected x", IOUTP, IOUTN);
        end else
            $display("tb: VDD low IOUTP=%b IOUTN=%b ok", IOUTP, IOUTN);

        $display("tb: %0d checks, %0d mismatches", checks, mismatches);
        $finish;
    end

endmodule
