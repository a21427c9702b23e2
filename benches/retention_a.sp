* Retention sequence of ilkeep_rsdpffa_1

xone one_d one_si one_se one_pl one_clr one_retn one_q one_sq vdd one_vvdd 0 ilkeep_rsdpffa_1
xzero zero_d zero_si zero_se zero_pl zero_clr zero_retn zero_q zero_sq vdd zero_vvdd 0 ilkeep_rsdpffa_1
.include retention.inc

.end
