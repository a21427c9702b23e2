# Inverter, drive 1, with an NMOS wider than the NMOS band

cell = "ilkeep_inv_1"
family = "inverter"

[options]
drive = 1

[devices.MN]
width = 0.70
length = 0.13
fingers = 1

[devices.MP]
width = 0.96
length = 0.13
fingers = 1
