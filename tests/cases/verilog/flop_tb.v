// Retention flop testbench
`timescale 1ns / 1ps
module flop_tb;
    reg D = 1'b0;
    reg SI = 1'b0;
    reg SE = 1'b0;
    reg PL = 1'b0;
    reg CLR = 1'b0;
    reg RETN = 1'b1;
`ifdef USE_POWER_PINS
    reg vdd_level = 1'b1;
    reg vvdd_level = 1'b1;
    wire VDD = vdd_level;
    wire VVDD = vvdd_level;
    wire VSS = 1'b0;
`endif
    wire Q;
    wire SQ;
    integer passed = 0;
    integer failed = 0;

    `CELL dut (
`ifdef USE_POWER_PINS
        .VDD(VDD),
        .VVDD(VVDD),
        .VSS(VSS),
`endif
        .D(D),
        .SI(SI),
        .SE(SE),
        .PL(PL),
        .CLR(CLR),
        .RETN(RETN),
        .Q(Q),
        .SQ(SQ)
    );

    task check(input expected_q, input expected_sq, input [8 * 56 - 1:0] label);
        begin
            #1;
            if (Q === expected_q && SQ === expected_sq) begin
                passed = passed + 1;
                $display("flop_tb: pass: %0s: Q = %b, SQ = %b", label, Q, SQ);
            end else begin
                failed = failed + 1;
                $display("flop_tb: FAIL: %0s: Q = %b, SQ = %b, expected %b, %b", label, Q, SQ, expected_q, expected_sq);
            end
        end
    endtask

    task pulse;
        begin
            #1 PL = 1'b1;
            #1 PL = 1'b0;
        end
    endtask

    initial begin
        $display("flop_tb: start");

        // Capture on PL
        #1 D = 1'b1;
        pulse;
        check(1'b1, 1'b1, "D captured by a pulse");
        D = 1'b0;
        check(1'b1, 1'b1, "D ignored while PL is low");

        // Hold SQ behind T2 until PL falls
        PL = 1'b1;
        check(1'b0, 1'b1, "SQ held during the pulse");
        PL = 1'b0;
        check(1'b0, 1'b0, "SQ follows after PL falls");

        // Capture SI while SE is high
        SE = 1'b1;
        SI = 1'b1;
        pulse;
        check(1'b1, 1'b1, "SI captured while SE is high");
        SE = 1'b0;
        SI = 1'b0;

        // Clear
        CLR = 1'b1;
        check(1'b0, 1'b0, "CLR clears");
        CLR = 1'b0;
        check(1'b0, 1'b0, "state stays cleared");

        // Ignore CLR and PL while RETN is low
        D = 1'b1;
        pulse;
        check(1'b1, 1'b1, "D captured again");
        RETN = 1'b0;
        CLR = 1'b1;
        check(1'b1, 1'b1, "CLR ignored while RETN is low");
        CLR = 1'b0;
        D = 1'b0;
        pulse;
        check(1'b1, 1'b1, "PL ignored while RETN is low");
        RETN = 1'b1;
        check(1'b1, 1'b1, "state kept after RETN rises");

`ifdef USE_POWER_PINS
        // Keep the state while VVDD is off and RETN is low
        RETN = 1'b0;
        #1 vvdd_level = 1'b0;
        check(1'bx, 1'bx, "outputs unknown while VVDD is off");
        pulse;
        vvdd_level = 1'b1;
        check(1'b1, 1'b1, "state kept while VVDD was off");
        RETN = 1'b1;
        check(1'b1, 1'b1, "state kept after wake-up");

        // Lose the state when VVDD falls with RETN high
        vvdd_level = 1'b0;
        check(1'bx, 1'bx, "outputs unknown while VVDD is off");
        vvdd_level = 1'b1;
        check(1'bx, 1'bx, "state lost when RETN was high");
        pulse;
        check(1'b0, 1'b0, "D captured after the loss");

        // Lose the state when VDD falls, even while RETN is low
        RETN = 1'b0;
        #1 vdd_level = 1'b0;
        #1 vdd_level = 1'b1;
        RETN = 1'b1;
        check(1'bx, 1'bx, "state lost when VDD fell");
`endif

        $display("flop_tb: %0d checks passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
