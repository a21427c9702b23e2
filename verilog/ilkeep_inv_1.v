// ilkeep_inv_1
`timescale 1ns / 1ps
`celldefine
module ilkeep_inv_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VVDD,
    inout VSS,
`endif
    input A,
    output Y
);

`ifdef USE_POWER_PINS
    wire powered = VVDD === 1'b1 && VSS === 1'b0;
    assign Y = powered ? ~A : 1'bx;
`else
    assign Y = ~A;
`endif
endmodule
`endcelldefine
