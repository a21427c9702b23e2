// ilkeep_tap
`timescale 1ns / 1ps
`celldefine
module ilkeep_tap (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VVDD,
    inout VSS
`endif
);
endmodule
`endcelldefine
