# Inverter with the longest gate

cell = "ilkeep_inv_long"
family = "inverter"

[devices.MN]
width = 0.48
length = 100
fingers = 1

[devices.MP]
width = 0.72
length = 100
fingers = 1
