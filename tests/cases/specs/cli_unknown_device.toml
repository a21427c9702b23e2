# Inverter with a device the circuit does not have

cell = "ilkeep_inv_unknown_device"
family = "inverter"

[devices.MN]
width = 0.64
length = 0.13
fingers = 1

[devices.MP]
width = 0.96
length = 0.13
fingers = 1

[devices.MX]
width = 0.64
length = 0.13
fingers = 1
