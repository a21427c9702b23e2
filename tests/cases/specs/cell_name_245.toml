# Inverter with a cell name of 245 characters

cell = "ccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccccc"
family = "inverter"

[devices.MN]
width = 0.48
length = 0.13
fingers = 1

[devices.MP]
width = 0.72
length = 0.13
fingers = 1
