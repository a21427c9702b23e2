# Inverter with a drive option

cell = "ilkeep_inv_1"
family = "inverter"

[options]
drive = 8

[devices.MN]
width = 0.48
length = 0.13
fingers = 1

[devices.MP]
width = 0.72
length = 0.13
fingers = 1
