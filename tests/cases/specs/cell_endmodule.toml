# Inverter named after a Verilog keyword

cell = "endmodule"
family = "inverter"

[devices.MN]
width = 0.48
length = 0.13
fingers = 1

[devices.MP]
width = 0.72
length = 0.13
fingers = 1
