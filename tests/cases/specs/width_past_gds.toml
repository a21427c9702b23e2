# Inverter with an NMOS width past the GDS coordinate range

cell = "ilkeep_inv_1"
family = "inverter"

[devices.MN]
width = 1e300
length = 0.13
fingers = 1

[devices.MP]
width = 0.72
length = 0.13
fingers = 1
