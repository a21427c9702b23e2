* Standby leakage of variant A beside sg13g2_sdfrbpq_1

* Flop asleep: VVDD, PL and every data input at 0 V, RETN at 0, one copy keeping each state
xaone 0 0 0 0 0 0 qaone sqaone vddaone 0 0 ilkeep_rsdpffa_1
xazero 0 0 0 0 0 0 qazero sqazero vddazero 0 0 ilkeep_rsdpffa_1
vaone vddaone 0 {vdd}
vazero vddazero 0 {vdd}
.ic v(xaone.s)={vdd} v(xaone.sb)=0 v(xazero.s)=0 v(xazero.sb)={vdd}

* Kit flop powered, loaded with each state by one clock edge, then holding with CLK low and D at the kept state
xkone qkone clk vdd vdd 0 0 vddkone 0 sg13g2_sdfrbpq_1
xkzero qkzero clk 0 vdd 0 0 vddkzero 0 sg13g2_sdfrbpq_1
vdd vdd 0 {vdd}
vkone vddkone 0 {vdd}
vkzero vddkzero 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0)
cqkone qkone 0 10f
cqkzero qkzero 0 10f

* Integrate with gear, because the trapezoidal rule rings in the supply currents, which are a millionth of the switching current
.option method=gear
.tran 20p 1u 0 5n

.control
set wr_vecnames
set wr_singlescale
run
wrdata leakage.dat i(vaone) i(vazero) i(vkone) i(vkzero) v(xaone.s) v(xazero.s) v(qkone) v(qkzero)
.endc

.end
