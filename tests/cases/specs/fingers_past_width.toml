# Inverter with more NMOS fingers than its width holds at Act.a each

cell = "ilkeep_inv_1"
family = "inverter"

[devices.MN]
width = 0.64
length = 0.13
fingers = 5

[devices.MP]
width = 0.72
length = 0.13
fingers = 1
