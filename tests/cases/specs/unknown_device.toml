# Inverter with a device the inverter lacks

cell = "ilkeep_inv_1"
family = "inverter"

[devices.MN]
width = 0.48
length = 0.13
fingers = 1

[devices.MP]
width = 0.72
length = 0.13
fingers = 1

[devices.MX]
width = 0.64
length = 0.13
fingers = 1
