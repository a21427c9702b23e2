# Inverter with a key the spec reader does not know

cell = "ilkeep_inv_unknown_key"
family = "inverter"
colour = "blue"

[devices.MN]
width = 0.64
length = 0.13
fingers = 1

[devices.MP]
width = 0.96
length = 0.13
fingers = 1
