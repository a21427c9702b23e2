# Inverter with an unknown top-level key

cell = "ilkeep_inv_1"
family = "inverter"
library = "ilkeep"

[devices.MN]
width = 0.48
length = 0.13
fingers = 1

[devices.MP]
width = 0.72
length = 0.13
fingers = 1
