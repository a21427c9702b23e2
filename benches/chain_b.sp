* Scan chain of four ilkeep_rsdpffb_1

x0 d si0 se pl0 clr retn q0 sq0 vdd vdd 0 ilkeep_rsdpffb_1
x1 d sq0 se pl1 clr retn q1 sq1 vdd vdd 0 ilkeep_rsdpffb_1
x2 d sq1 se pl2 clr retn q2 sq2 vdd vdd 0 ilkeep_rsdpffb_1
x3 d sq2 se pl3 clr retn q3 sq3 vdd vdd 0 ilkeep_rsdpffb_1
.include chain.inc

.end
