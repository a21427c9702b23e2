# Inverter with an NMOS as wide as its band

cell = "ilkeep_inv_band_full"
family = "inverter"

[devices.MN]
width = 0.67
length = 0.13
fingers = 1

[devices.MP]
width = 0.72
length = 0.13
fingers = 1
