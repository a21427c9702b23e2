# Inverter with a finger count past 32 bits, which wraps to 0 when narrowed to int

cell = "ilkeep_inv_1"
family = "inverter"

[devices.MN]
width = 0.48
length = 0.13
fingers = 4294967296

[devices.MP]
width = 0.72
length = 0.13
fingers = 1
