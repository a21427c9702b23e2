# Pulse generator with a chain NMOS wider than its plan fits

cell = "ilkeep_pgen_1"
family = "pulse_generator"

[devices.MC1N]
width = 0.35
length = 0.22
fingers = 1

[devices.MC1P]
width = 0.30
length = 0.22
fingers = 1

[devices.MC2N]
width = 0.30
length = 0.22
fingers = 1

[devices.MC2P]
width = 0.30
length = 0.22
fingers = 1

[devices.MC3N]
width = 0.30
length = 0.22
fingers = 1

[devices.MC3P]
width = 0.30
length = 0.22
fingers = 1

[devices.MC4N]
width = 0.30
length = 0.22
fingers = 1

[devices.MC4P]
width = 0.30
length = 0.22
fingers = 1

[devices.MC5N]
width = 0.30
length = 0.22
fingers = 1

[devices.MC5P]
width = 0.30
length = 0.22
fingers = 1

[devices.MNC]
width = 0.48
length = 0.13
fingers = 1

[devices.MND]
width = 0.48
length = 0.13
fingers = 1

[devices.MPD]
width = 0.72
length = 0.13
fingers = 1

[devices.MPC]
width = 0.72
length = 0.13
fingers = 1

[devices.MON]
width = 0.96
length = 0.13
fingers = 2

[devices.MOP]
width = 1.44
length = 0.13
fingers = 2
