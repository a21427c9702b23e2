# Inverter with no PMOS size

cell = "ilkeep_inv_1"
family = "inverter"

[devices.MN]
width = 0.48
length = 0.13
fingers = 1
