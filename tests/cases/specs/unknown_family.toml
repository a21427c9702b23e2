# Inverter with an unknown family

cell = "ilkeep_inv_1"
family = "buffer"

[devices.MN]
width = 0.64
length = 0.13
fingers = 1

[devices.MP]
width = 0.96
length = 0.13
fingers = 1
