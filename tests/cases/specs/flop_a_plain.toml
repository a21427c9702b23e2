# Retention pulsed flop, variant A, without scan or clear

cell = "ilkeep_dpffa_1"
family = "retention_flop"
variant = "A"

[options]
scan = 0
clear = 0

[devices.MDP1]
width = 0.72
length = 0.13
fingers = 1

[devices.MDN1]
width = 0.50
length = 0.13
fingers = 1

[devices.MDPN]
width = 0.50
length = 0.13
fingers = 1

[devices.MDPP]
width = 0.72
length = 0.13
fingers = 1

[devices.MPASS1]
width = 0.60
length = 0.13
fingers = 1

[devices.MP1]
width = 0.60
length = 0.13
fingers = 1

[devices.MPASS2]
width = 0.60
length = 0.13
fingers = 1

[devices.MP2]
width = 0.60
length = 0.13
fingers = 1

[devices.MLN1]
width = 0.30
length = 0.13
fingers = 1

[devices.MLP1]
width = 0.15
length = 0.13
fingers = 1

[devices.MLN2]
width = 0.30
length = 0.13
fingers = 1

[devices.MLP2]
width = 0.15
length = 0.13
fingers = 1

[devices.MQN]
width = 0.50
length = 0.13
fingers = 1

[devices.MQP]
width = 0.72
length = 0.13
fingers = 1
