# Inverter with a misspelt fingers field

cell = "ilkeep_inv_1"
family = "inverter"

[devices.MN]
width = 0.48
length = 0.13
finger = 1

[devices.MP]
width = 0.72
length = 0.13
fingers = 1
