* Retention sequence of ilkeep_rsdpffa_1

xone one_d one_si one_se one_pl one_clr one_retn one_q one_sq vdd vvdd 0 ilkeep_rsdpffa_1
xzero zero_d zero_si zero_se zero_pl zero_clr zero_retn zero_q zero_sq vdd vvdd 0 ilkeep_rsdpffa_1

* Further flops on the PL branch, as load
xloadtwo 0 0 0 load_pl2 0 load_retn load_q2 load_sq2 vdd vvdd 0 ilkeep_rsdpffa_1
xloadthree 0 0 0 load_pl3 0 load_retn load_q3 load_sq3 vdd vvdd 0 ilkeep_rsdpffa_1
.include retention.inc

.end
