# Inverter with a misspelt fingers field

cell = "ilkeep_inv_1"
family = "inverter"

[devices.MN]
width = 0.64
length = 0.13
finger = 1

[devices.MP]
width = 0.96
length = 0.13
fingers = 1
