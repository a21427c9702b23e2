# Inverter with a wider NMOS

cell = "ilkeep_inv_1"
family = "inverter"

[devices.MN]
width = 0.50
length = 0.13
fingers = 1

[devices.MP]
width = 0.72
length = 0.13
fingers = 1
