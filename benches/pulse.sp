* Generated pulse width against the least width that both flops capture

.include pulse.inc

* Capture branch, a copy of branch 0 driven by ideal pulses. A long pulse first writes each flop with
* the opposite of its case's data, D then changes, and the test pulse follows. Flop 0 of the branch
* is case a1 (variant A capturing 1), flop 1 a0, flop 2 b1 and flop 3 b0.
.param write_rise=50p write_width=400p data_change=800p test_rise=1.1n test_edge=50p settle=1.2n
.param low_width=1p high_width=321p
.if (generating == 0)
vwrite write 0 pwl(0 0 {write_rise} 0 {write_rise+test_edge} {vdd}
+ {write_rise+test_edge+write_width} {vdd} {write_rise+2*test_edge+write_width} 0)
vtest test_source write pulse(0 {vdd} {test_rise} {test_edge} {test_edge} {high_width} 10n 1)
va1 a1_d 0 pwl(0 0 {data_change} 0 {data_change+edge} {vdd})
va0 a0_d 0 pwl(0 {vdd} {data_change} {vdd} {data_change+edge} 0)
vb1 b1_d 0 pwl(0 0 {data_change} 0 {data_change+edge} {vdd})
vb0 b0_d 0 pwl(0 {vdd} {data_change} {vdd} {data_change+edge} 0)
xtest test_source a1_pl a0_pl b1_pl b0_pl a1_d a0_d b1_d b0_d a1_q a0_q b1_q b0_q vdd pl_branch
.endif

* Values that the search reads
.csparam supply={vdd}
.csparam test_rise={test_rise}
.csparam test_edge={test_edge}
.csparam test_end={test_rise+2*test_edge+settle}
.csparam generator_end={3*period}
.csparam low_width={low_width}
.csparam high_width={high_width}

.control
set wr_vecnames
set wr_singlescale

* Search settings
set low = "$&low_width"
set high = "$&high_width"
set steps = 8

* Generator run. Every run steps by at most 10 ps rather than by the 5 ps print step, which halves
* the run time and moves the widths by less than 1 ps against runs at 1 ps.
tran 5p $&generator_end 0 10p
wrdata pulse.dat v(clk) v(pl) v(pin0) v(pin1) v(pin2) v(pin3)
destroy all
rusage

* Swap the generator for the capture branch. Reset reads the deck again, so the search simulates
* the capture branch alone.
alterparam generating = 0
reset

* Run the high end, the width that the capture branch starts with
let stop = test_end + $high
tran 5p $&stop 0 10p
set capturing = ( )
foreach case a1 a0 b1 b0
  let miss = abs(v({$case}_q)[length(time)-1] - v({$case}_d)[length(time)-1])
  if miss < 0.1 * supply
    wrdata capture_{$case}_pass.dat v({$case}_pl) v({$case}_d) v({$case}_q)
    set capturing = ( $capturing $case )
  else
    echo capture {$case}: the high end of $high s does not capture and the search does not straddle
    wrdata capture_{$case}_fail.dat v({$case}_pl) v({$case}_d) v({$case}_q)
  end
end
destroy all

* Run the low end for the cases that captured at the high end
alter @vtest[pulse] = [ 0 $&supply $&test_rise $&test_edge $&test_edge $low 10n 1 ]
let stop = test_end + $low
tran 5p $&stop 0 10p
set straddled = ( )
foreach case $capturing
  let miss = abs(v({$case}_q)[length(time)-1] - v({$case}_d)[length(time)-1])
  if miss < 0.1 * supply
    echo capture {$case}: the low end of $low s captures already and the search does not straddle
    wrdata capture_{$case}_pass.dat v({$case}_pl) v({$case}_d) v({$case}_q)
  else
    wrdata capture_{$case}_fail.dat v({$case}_pl) v({$case}_d) v({$case}_q)
    set straddled = ( $straddled $case )
  end
end
destroy all

* Bisect each case on its own. Each run writes its case's pass or fail file, so the files left hold
* the least width that captured and the greatest that did not.
foreach case $straddled
  set below = $low
  set above = $high
  repeat $steps
    let middle = ($below + $above) / 2
    set width = "$&middle"
    alter @vtest[pulse] = [ 0 $&supply $&test_rise $&test_edge $&test_edge $width 10n 1 ]
    let stop = test_end + $width
    tran 5p $&stop 0 10p
    let miss = abs(v({$case}_q)[length(time)-1] - v({$case}_d)[length(time)-1])
    if miss < 0.1 * supply
      wrdata capture_{$case}_pass.dat v({$case}_pl) v({$case}_d) v({$case}_q)
      set above = $width
    else
      wrdata capture_{$case}_fail.dat v({$case}_pl) v({$case}_d) v({$case}_q)
      set below = $width
    end
    destroy all
  end
  echo capture {$case}: the source pulse captures at $above s and not at $below s
end

* Run time of the capture branch
rusage
.endc
