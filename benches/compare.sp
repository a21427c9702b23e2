* Variant A against sg13g2_sdfrbpq_1 in the paper's bench set-up

* Our flop takes PL from ilkeep_pgen_1 through the first of four PL branches, each a kit sg13g2_buf_2
* standing in for ilkeep_buf_2, which does not exist yet. The kit flop takes CLK through a kit 4x
* buffer at the same edge as the generator. The script charges each bit a sixteenth of the generator
* and of all four branches, because one generator and its branches serve a 16-bit bank. That is more
* than a sixteenth of the generator and one branch.
.include compare.inc

.control
set wr_vecnames
set wr_singlescale

* Timing run, with every step at most 10 ps. Against a run at 1 ps this moves every delay by less
* than 1 ps and every energy by less than 0.2%, at half the cost of 5 ps.
tran 10p $&timing_end 0 10p
wrdata compare.dat v(clk) v(pl0) v(d) v(si) v(se) v(clr) v(retn) v(q) v(sq)
+ v(kit_clk) v(kit_d) v(kit_scd) v(kit_sce) v(kit_reset) v(kit_q)
+ i(vpin) i(vavdd) i(vavvdd) i(vgenerator) i(vbranch0) i(vkit)
destroy all

* Report the run time before the reset, because reset starts the simulator's count again
rusage

* Swap the timing stimulus for the idle states. Reset reads the deck again.
alterparam idling = 1
reset

* Idle run. Gear integration keeps the trapezoidal rule from ringing in supply currents of a
* millionth of the switching current, and steps of up to 50 ns keep every idle current within 0.5%
* of a run at 10 ns.
option method=gear
tran 50n $&idle_end 0 50n
wrdata idle.dat v(clk) v(pl0) v(d) v(si) v(se) v(clr) v(retn) v(q) v(sq)
+ v(kit_clk) v(kit_d) v(kit_scd) v(kit_sce) v(kit_reset) v(kit_q) i(vavdd) i(vavvdd) i(vkit)

* Run time of the idle run
rusage
.endc

.end
