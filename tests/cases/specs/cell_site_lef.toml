# Inverter named like the site LEF

cell = "ilkeep_7t_site"
family = "inverter"

[devices.MN]
width = 0.48
length = 0.13
fingers = 1

[devices.MP]
width = 0.72
length = 0.13
fingers = 1
