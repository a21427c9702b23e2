* ilkeep_inv_1
.SUBCKT ilkeep_inv_1 A Y VDD VVDD VSS
*.PININFO A:I Y:O VDD:B VVDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP Y A VVDD VVDD sg13_lv_pmos w=0.96u l=0.13u ng=1
.ENDS
