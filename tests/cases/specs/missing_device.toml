# Inverter, drive 1, with no PMOS size

cell = "ilkeep_inv_1"
family = "inverter"

[options]
drive = 1

[devices.MN]
width = 0.64
length = 0.13
fingers = 1
