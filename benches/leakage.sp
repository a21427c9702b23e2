* Standby leakage of variant A beside sg13g2_sdfrbpq_1

* Sequence times. PL pulses are 500 ps wide, well over the least capture width at either corner, and VVDD's
* 10 ns ramp ends on the 20 ns print step, so that the stored waveforms hold its end.
.param edge=50p width=500p
.param tretn=10n toff=30n ramp=10n tzero={toff+ramp} tend={tzero+100u}

* Variant A, one copy keeping each state, each with a VDD source and a VVDD source of its own
xaone daone 0 0 pl 0 retn qaone sqaone vddaone vvddaone 0 ilkeep_rsdpffa_1
xazero dazero 0 0 pl 0 retn qazero sqazero vddazero vvddazero 0 ilkeep_rsdpffa_1
vaone vddaone 0 {vdd}
vazero vddazero 0 {vdd}
vvaone vvddaone 0 pwl(0 {vdd} {toff} {vdd} {tzero} 0)
vvazero vvddazero 0 pwl(0 {vdd} {toff} {vdd} {tzero} 0)
cqaone qaone 0 10f
csqaone sqaone 0 10f
cqazero qazero 0 10f
csqazero sqazero 0 10f

* Inputs from ideal sources that stand in for drivers on VVDD, so that a high D falls with VVDD. SI, SE and
* CLR stay at 0 V, and PL and RETN are low before VVDD falls. D holds the opposite value at the first PL
* pulse, so that the second pulse writes the kept state into a latch that held the other one.
vdaone daone 0 pwl(0 0 4n 0 {4n+edge} {vdd} {toff} {vdd} {tzero} 0)
vdazero dazero 0 pwl(0 {vdd} 4n {vdd} {4n+edge} 0)
vpl pl 0 pwl(0 0 2n 0 {2n+edge} {vdd} {2n+width} {vdd} {2n+width+edge} 0
+ 6n 0 {6n+edge} {vdd} {6n+width} {vdd} {6n+width+edge} 0)
vretn retn 0 pwl(0 {vdd} {tretn} {vdd} {tretn+edge} 0)

* Kit flop powered, loaded with each state by one clock edge, then holding with CLK low and D at the kept state
xkone qkone clk vdd vdd 0 0 vddkone 0 sg13g2_sdfrbpq_1
xkzero qkzero clk 0 vdd 0 0 vddkzero 0 sg13g2_sdfrbpq_1
vdd vdd 0 {vdd}
vkone vddkone 0 {vdd}
vkzero vddkzero 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 {1n+edge} {vdd} 2n {vdd} {2n+edge} 0)
cqkone qkone 0 10f
cqkzero qkzero 0 10f

* Integrate with gear, because the trapezoidal rule rings in the supply currents, which are a millionth of
* the switching current. Cap the step at 10 ns, which keeps every current within 1% of a run capped at
* 2 ns, and store the waveforms on the print step alone (interp), 5000 points for the 100 us of sleep.
.option method=gear interp
.tran 20n {tend} 0 10n

.control
set wr_vecnames
set wr_singlescale
run
wrdata leakage.dat i(vaone) i(vazero) i(vkone) i(vkzero) v(xaone.s) v(xazero.s) v(qkone) v(qkzero) v(vvddaone) v(vvddazero)
rusage
.endc

.end
