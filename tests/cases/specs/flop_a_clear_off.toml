# Variant A with clear off and every device of clear still sized

cell = "ilkeep_rsdpffa_1"
family = "retention_flop"
variant = "A"

[options]
scan = 1
clear = 0

[devices.MSEN]
width = 0.30
length = 0.13
fingers = 1

[devices.MSEP]
width = 0.42
length = 0.13
fingers = 1

[devices.MDP1]
width = 0.72
length = 0.13
fingers = 1

[devices.MDP2]
width = 0.72
length = 0.13
fingers = 1

[devices.MDN2]
width = 0.67
length = 0.13
fingers = 1

[devices.MDN1]
width = 0.67
length = 0.13
fingers = 1

[devices.MSIP1]
width = 0.72
length = 0.13
fingers = 1

[devices.MSIP2]
width = 0.72
length = 0.13
fingers = 1

[devices.MSIN2]
width = 0.67
length = 0.13
fingers = 1

[devices.MSIN1]
width = 0.67
length = 0.13
fingers = 1

[devices.MDPN]
width = 0.67
length = 0.13
fingers = 1

[devices.MDPP]
width = 0.72
length = 0.13
fingers = 1

[devices.MPASS1]
width = 0.56
length = 0.13
fingers = 1

[devices.MP1]
width = 0.56
length = 0.13
fingers = 1

[devices.MPASS2]
width = 0.56
length = 0.13
fingers = 1

[devices.MP2]
width = 0.56
length = 0.13
fingers = 1

[devices.MLN1]
width = 0.20
length = 0.13
fingers = 1

[devices.MLP1]
width = 0.15
length = 0.13
fingers = 1

[devices.MLN2]
width = 0.20
length = 0.13
fingers = 1

[devices.MLP2]
width = 0.15
length = 0.13
fingers = 1

[devices.MP3]
width = 0.50
length = 0.13
fingers = 1

[devices.MR1]
width = 0.50
length = 0.13
fingers = 1

[devices.MR2]
width = 0.50
length = 0.13
fingers = 1

[devices.MPLBN]
width = 0.30
length = 0.13
fingers = 1

[devices.MPLBP]
width = 0.45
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

[devices.MFN]
width = 0.20
length = 0.13
fingers = 1

[devices.MFP]
width = 0.30
length = 0.13
fingers = 1

[devices.MT2N]
width = 0.20
length = 0.13
fingers = 1

[devices.MT2P]
width = 0.30
length = 0.13
fingers = 1

[devices.MSQN]
width = 0.30
length = 0.25
fingers = 1

[devices.MSQP]
width = 0.72
length = 0.25
fingers = 1
