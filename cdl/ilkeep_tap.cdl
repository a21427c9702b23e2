* ilkeep_tap
.SUBCKT ilkeep_tap VDD VVDD VSS
*.PININFO VDD:B VVDD:B VSS:B
.ENDS
