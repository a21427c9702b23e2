# Inverter with a two-finger PMOS, which the builder does not draw yet

cell = "ilkeep_inv_pmos_fingers"
family = "inverter"

[devices.MN]
width = 0.48
length = 0.13
fingers = 1

[devices.MP]
width = 0.72
length = 0.13
fingers = 2
