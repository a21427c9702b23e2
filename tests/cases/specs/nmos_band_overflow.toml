# Inverter with an NMOS one grid step wider than its band

cell = "ilkeep_inv_band_overflow"
family = "inverter"

[devices.MN]
width = 0.675
length = 0.13
fingers = 1

[devices.MP]
width = 0.72
length = 0.13
fingers = 1
