Retention flop sizing study
===========================

The two retention flops, ilkeep_rsdpffa_1 (variant A) and ilkeep_rsdpffb_1 (variant B), are the single-control retention pulsed flops of "Area and Power-Delay Efficient State Retention Pulse-triggered Flip-flops with Scan and Reset Capabilities" (K. Shi), Section III (Fig. 2) and Section V (Fig. 5), rebuilt from the prose because the text copy has no figures. This study sizes every device for the SG13G2 1.2 V devices and proves on the schematic that both flops keep their state through the paper's sequence, shift back to back through SQ, and leak a small fraction of the kit flop. Every figure here comes from ngspice with the kit's models on the committed CDL, with no layout parasitics, and names the run that made it.

Circuit
-------

Both flops have the same input and output zones. The latch is a cross-coupled pair on the always-on VDD, with its two PMOS bodies on VDD. Two NMOS pass devices gated by PL write it differentially from DN and DP, each through a retention device gated by RETN (P1 on the SB side, P2 on the S side). The reset pair R1 (CLR) and R2 (PLB) reaches S through P3 in variant A, and joins the node N2 between the pass device and P2 in variant B, which has no P3. Q is an inverter on SB. SQ follows the inverter on S through the transmission gate T2, which is off while PL is high. No VVDD diffusion touches S or SB except through a device gated by RETN, and a unit test of the generator holds every spec to that rule.

The sizes below are the specs' (specs/ilkeep_rsdpffa_1.toml and specs/ilkeep_rsdpffb_1.toml). Where a row gives two sets, the first is variant A's, sized again on its second drawing (Sizing on the second drawing), and the second is variant B's. Every device has one finger.

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
     - W (um)
     - L (um)
   * - MSEN, MSEP
     - SE inverter (SEB)
     - 0.30, 0.42
     - 0.13
   * - MDP1, MDP2, MSIP1, MSIP2
     - PMOS stacks of the D and SI tri-state inverters
     - 0.72
     - 0.13
   * - MDN1, MDN2, MSIN1, MSIN2
     - NMOS stacks of the D and SI tri-state inverters
     - 0.67
     - 0.13
   * - MDPN, MDPP
     - DP inverter
     - 0.67, 0.72
     - 0.13
   * - MPASS1, MPASS2, MP1, MP2
     - pass devices and retention devices P1, P2
     - 0.56
     - 0.13
   * - MLN1, MLN2
     - latch NMOS
     - A 0.15, B 0.20
     - 0.13
   * - MLP1, MLP2
     - latch PMOS, in the VDD island
     - 0.15
     - 0.13
   * - MP3 (A only), MR1, MR2
     - P3 and the reset pair
     - 0.50
     - 0.13
   * - MPLBN, MPLBP
     - PLB inverter
     - A 0.15, 0.22; B 0.30, 0.45
     - 0.13
   * - MQN, MQP
     - Q inverter
     - A 0.67, 0.72; B 0.50, 0.72
     - 0.13
   * - MFN, MFP
     - inverter on S that feeds T2
     - A 0.15, 0.20; B 0.20, 0.30
     - 0.13
   * - MT2N, MT2P
     - T2
     - 0.20, 0.30
     - 0.13
   * - MSQN, MSQP
     - SQ inverter
     - 0.30, 0.72
     - 0.25

Every PMOS of the strip is at most 0.72 um and every latch PMOS at most 0.32 um, so the sizes fit the bands of the repaired template.

Running the study
-----------------

The study scripts read the committed CDL, so run ``make draw`` and ``make views`` after a change to a spec. Each script runs ngspice in batch mode with one thread per run, in a pool as large as the machine's cores, and prints a table.

.. list-table::
   :header-rows: 1

   * - Command
     - What it prints
   * - ``python3 study/length_sweep.py``
     - off current of a 0.15 um device against channel length at tt and slow_hot
   * - ``python3 study/flop_sizing.py``
     - least capture width, least clear width, PL to Q and standby current of both flops, for the specs' sizes and for each alternative
   * - ``signoff sim signoff/ilkeep.toml BENCH --schematic``
     - the figures of one bench at both corners (retention_a, retention_b, chain_a, chain_b, leakage, compare, pulse)

Channel length
--------------

In this kit a longer NMOS leaks more, eleven times as much at 0.50 um as at 0.13 um, while a PMOS leaks most at 0.15 to 0.20 um and less only from 0.30 um on. The table gives the off current in pA, with the gate on the source and the full supply across the device, from ``python3 study/length_sweep.py``:

.. list-table::
   :header-rows: 1

   * - Device, W = 0.15 um
     - Corner
     - L = 0.13 um
     - 0.15 um
     - 0.20 um
     - 0.30 um
     - 0.50 um
   * - sg13_lv_nmos
     - tt
     - 3.1
     - 3.72
     - 7.42
     - 17.3
     - 32.5
   * - sg13_lv_nmos
     - slow_hot
     - 22.9
     - 31.8
     - 69
     - 152
     - 255
   * - sg13_lv_pmos
     - tt
     - 2.04
     - 2.82
     - 2.8
     - 1.7
     - 0.84
   * - sg13_lv_pmos
     - slow_hot
     - 28.1
     - 35
     - 38.4
     - 31.9
     - 23.8

Every NMOS therefore stays at the minimum length. A longer latch PMOS would lower the tt leakage a little, but in the flop it raised the slow_hot standby current and slowed PL to Q (the alternative "latch PMOS L 0.20" below), so the latch PMOS stays at 0.13 um too. Only the SQ inverter is longer, at 0.25 um, to give SQ its lag (see "Scan chain").

Sizing
------

The least capture width is the narrowest PL pulse, driven through a kit 4x buffer, that writes the opposite state, taken over both states. The least clear width is the narrowest CLR pulse, through the same buffer, that clears a kept 1. PL to Q is measured at 50% from PL at the flop's pin, driven by a kit 2x buffer, to Q with 10 fF, for the slower of the two edges. Standby is the current from VDD with VVDD and every input at 0 V and RETN at 0, for the worse kept state. Each search bisects 8 times between ends that are first checked to straddle the result. Run ``python3 study/flop_sizing.py``:

.. list-table::
   :header-rows: 1

   * - Variant
     - Sizes
     - Corner
     - Least capture (ps)
     - Least clear (ps)
     - PL to Q, slower edge (ps)
     - Standby, worse state (pA)
   * - A
     - spec
     - tt
     - 77
     - 169
     - 196
     - 24.3
   * - A
     - spec
     - slow_hot
     - 135
     - 297
     - 334
     - 80.9
   * - A
     - latch PMOS W 0.30
     - tt
     - 86
     - 262
     - 201
     - 38.2
   * - A
     - latch PMOS W 0.30
     - slow_hot
     - 154
     - 520
     - 331
     - 152.0
   * - A
     - latch PMOS L 0.20
     - tt
     - 75
     - 145
     - 231
     - 25.6
   * - A
     - latch PMOS L 0.20
     - slow_hot
     - 133
     - 251
     - 400
     - 91.4
   * - A
     - latch NMOS W 0.30
     - tt
     - 84
     - 180
     - 210
     - 29.1
   * - A
     - latch NMOS W 0.30
     - slow_hot
     - 144
     - 321
     - 359
     - 93.5
   * - A
     - latch NMOS L 0.20
     - tt
     - 79
     - 180
     - 202
     - 42.1
   * - A
     - latch NMOS L 0.20
     - slow_hot
     - 137
     - 309
     - 342
     - 153.7
   * - A
     - input NMOS W 0.50
     - tt
     - 89
     - 169
     - 209
     - 24.3
   * - A
     - input NMOS W 0.50
     - slow_hot
     - 151
     - 297
     - 357
     - 80.8
   * - A
     - pass and P1, P2 W 0.40
     - tt
     - 96
     - 157
     - 213
     - 23.5
   * - A
     - pass and P1, P2 W 0.40
     - slow_hot
     - 165
     - 274
     - 364
     - 75.3
   * - A
     - reset W 0.30
     - tt
     - 75
     - 1292
     - 190
     - 24.3
   * - A
     - reset W 0.30
     - slow_hot
     - 131
     - 1502
     - 321
     - 76.3
   * - B
     - spec
     - tt
     - 70
     - 134
     - 183
     - 24.3
   * - B
     - spec
     - slow_hot
     - 124
     - 227
     - 308
     - 76.6
   * - B
     - latch PMOS W 0.30
     - tt
     - 79
     - 204
     - 187
     - 38.2
   * - B
     - latch PMOS W 0.30
     - slow_hot
     - 142
     - 391
     - 305
     - 147.7
   * - B
     - latch PMOS L 0.20
     - tt
     - 70
     - 122
     - 219
     - 25.6
   * - B
     - latch PMOS L 0.20
     - slow_hot
     - 124
     - 216
     - 375
     - 87.1
   * - B
     - latch NMOS W 0.30
     - tt
     - 77
     - 145
     - 196
     - 29.1
   * - B
     - latch NMOS W 0.30
     - slow_hot
     - 135
     - 251
     - 332
     - 89.2
   * - B
     - latch NMOS L 0.20
     - tt
     - 75
     - 134
     - 188
     - 42.1
   * - B
     - latch NMOS L 0.20
     - slow_hot
     - 128
     - 239
     - 316
     - 149.3
   * - B
     - input NMOS W 0.50
     - tt
     - 82
     - 134
     - 194
     - 24.3
   * - B
     - input NMOS W 0.50
     - slow_hot
     - 140
     - 227
     - 328
     - 76.5
   * - B
     - pass and P1, P2 W 0.40
     - tt
     - 86
     - 145
     - 195
     - 23.5
   * - B
     - pass and P1, P2 W 0.40
     - slow_hot
     - 149
     - 251
     - 328
     - 70.3
   * - B
     - reset W 0.30
     - tt
     - 70
     - 309
     - 181
     - 24.3
   * - B
     - reset W 0.30
     - slow_hot
     - 124
     - 520
     - 306
     - 74.1

These runs set the first sizes of both specs, and variant B keeps them.

- The latch NMOS is 0.20 um. At 0.30 um it raises the capture width by 7 to 9% and the standby current by 16 to 20%.
- The latch PMOS is the minimum, 0.15 by 0.13 um. A 0.30 um PMOS, which the island would hold, fights the write and the clear: the clear width grows by 55 to 75% and the standby current by 57 to 88%.
- The input NMOS stacks are 0.67 um, the most that the NMOS band holds. The node that a write pulls low discharges through the pass device, P1 or P2, and this stack, so a narrower stack slows both the capture and PL to Q.
- The pass devices and P1, P2 are 0.56 um, the widest NMOS that fits above the island. At 0.40 um the capture width grows by 22 to 25%.
- The reset pair and P3 are 0.50 um. At 0.30 um the three-device path of variant A needs 1.3 ns at tt and 1.5 ns at slow_hot to overcome the latch PMOS, longer than the 1 ns clear of the retention sequence. Variant B clears within 0.6 ns even at 0.30 um, and keeps 0.50 um like variant A.
- The pass devices write the chosen latch at slow_hot with a least capture width of 135 ps (A) and 124 ps (B).

Sizing on the second drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Variant A was sized again on its second drawing, for the compare bench's PL to Q. Each candidate below was drawn by the generator in a copy of commit f7f3180 with only the spec's sizes changed, extracted with ``signoff extract`` (resistance on the flop), and run with ``signoff sim signoff/ilkeep.toml compare --corner tt`` and ``--corner slow_hot``. The first line is the run of the committed sizes of that commit in ``signoff run`` (Results on the extracted netlist).

.. list-table::
   :header-rows: 1

   * - Sizes changed from commit f7f3180
     - Sites
     - PL to Q rise, fall at tt (ps)
     - ratio at tt
     - PL to Q rise, fall at slow_hot (ps)
     - ratio at slow_hot
     - energy ratio, tt and slow_hot
   * - none
     - 41
     - 214.3, 274.2
     - 1.28
     - 337.6, 465.5
     - 1.34
     - 1.10, 1.08
   * - latch NMOS 0.15, Q inverter 0.67 and 0.72
     - 41
     - 217.9, 260.9
     - 1.22
     - 343.3, 441.5
     - 1.27
     - 1.10, 1.09
   * - the same, with the PLB inverter at 0.15 and 0.22 and the F inverter at 0.15 and 0.20
     - 42
     - 214.2, 254.1
     - 1.18
     - 338.3, 430.8
     - 1.24
     - 1.08, 1.07
   * - the same, with MPASS1 and MP1 at 0.72
     - 42
     - 202.2, 252.7
     - 1.18
     - 319.5, 429.0
     - 1.23
     - 1.09, 1.08

The third line is the committed sizing. The fall of Q limits every line: SB rises through the 0.15 um latch PMOS MLP2 once S has fallen, and a smaller F inverter and PLB inverter take load off S and PL. MPASS1 and MP1 at 0.72 um, which the copy's width table was opened for and which passed drc and lvs in a scratch ``signoff run --only drc,lvs``, speed only the rise, which is not the worse edge, so they stay at 0.56 um. The smaller F inverter also lengthens the SQ lag. With the third line's sizes the extracted flop gave an SQ lag of 0.69 to 1.18 at tt and 0.65 to 1.22 at slow_hot, and no wrong sample in the retention sequence at either corner or in 30 mismatch samples at each corner, in ``signoff sim`` runs of chain_a and retention_a in the same copy.

A wider MLP2 is the remaining lever for the fall, but the plan cannot draw it: the RETN bar under the island keeps Gat.b from the latch PMOS gates only while they are 0.15 um wide, and the PL bar beneath it leaves no room to move it down.

``python3 study/output_sizing.py`` sweeps the same devices on the schematic, with lumped wiring on S and SB (``--wiring``) and with the compare bench's first PL branch (``--branch``), and prints each step between the PL edge and Q. It was run on the CDL of commit 38b44d8, before these sizes, and the compare bench was run on the schematic in copies with each set written into the CDL. The fastest set there has the pass devices and P1, P2 at 0.72 um, MLP2 at 0.32 um, a Q inverter of two 0.50 um fingers in each type and P3 at 0.30 um. It gave a delay ratio of 0.885 at tt and 0.878 at slow_hot on the schematic, against 1.08 and 1.14 for the sizes of commit 38b44d8, and it needs an MLP2, pass devices and fingers that the plan does not draw. The same sets reach 0.78 to 0.79 when PL has the kit's CLK edge at the pin. Through the bank's branch PL rises in 94 ps (10 to 90%) at tt and 139 ps at slow_hot, against 29 and 42 ps for the kit flop's CLK, so the PL edge at the pin costs 21 to 24 ps at tt and 34 to 36 ps at slow_hot, mostly in the write through the pass devices.

Bench results
-------------

The sign-off runs the project's benches at tt and slow_hot, on the schematic until a flop has a layout. The figures below are the schematics' figures, from ``signoff run signoff/ilkeep.toml`` at commit 26ac769 (items ROW/schematic), before variant A had a layout and before the benches took PL from ilkeep_pgen_1. At that commit an ideal pulse stood in for the generator in the retention and chain benches, and the leakage bench started its sleep from initial conditions. Variant A's figures on its extracted netlist, with the benches as they are now, are given in Layout of variant A.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - A, tt
     - A, slow_hot
     - B, tt
     - B, slow_hot
   * - retention errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - retention disturb (% of VDD)
     - 25
     - 9.97
     - 8.72
     - 6.58
     - 6.49
   * - highest VVDD in sleep (mV)
     - 50
     - 9.3e-6
     - 2.0e-5
     - 9.1e-6
     - 2.0e-5
   * - chain errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - chain hold margin (ps)
     - at least 0
     - 109
     - 174
     - 108
     - 173
   * - SQ lag over pulse width, least and greatest
     - 0.5 to 1.5
     - 0.65 to 1.17
     - 0.65 to 1.15
     - 0.73 to 1.18
     - 0.72 to 1.16
   * - standby current from VDD over the kit flop's, worst state
     - 0.1
     - 0.053
     - 0.028
     - 0.053
     - 0.028

The standby currents behind the last row are, for a kept 1 and a kept 0, 15.6 and 24.3 pA (A) and 14.7 and 24.3 pA (B) at tt, and 80.9 and 72.5 pA (A) and 76.6 and 72.5 pA (B) at slow_hot. The kit's sg13g2_sdfrbpq_1, powered with CLK low and D at the kept state, draws 489 and 462 pA at tt and 2890 and 2611 pA at slow_hot. The sequence, the chain and the leakage set-up are described below. At that commit a test of the project compared the leakage of variant A keeping 1 at tt with a sum of the currents that its two latch PMOS draw from VDD, each simulated alone at the node voltages of the same run, and they agreed within 0.1%.

Retention sequence
~~~~~~~~~~~~~~~~~~

The retention bench runs the sequence of Section IV of the paper on two flops at once, one that keeps 1 and one that keeps 0. Three functional cycles capture D, with SI toggling against it. RETN falls, and D and SI both take the level opposite to the kept state. A clock edge then sends a pulse while RETN is low and VVDD is on, CLR is pulsed, and the header turns off. A bench switch pulls VVDD to VSS for the 50 us sleep. The switch opens, the header turns on, a second clock edge sends a pulse with RETN still low, CLR is pulsed again, RETN rises, SE rises, three shift cycles load SI, and a final CLR clears the flop. Each clear lasts 2 ns, because SQ of the extracted variant A settles about 0.9 ns after CLR rises at slow_hot, and with a 1 ns clear, in a run of ``signoff sim signoff/ilkeep.toml retention_a --corner slow_hot`` before this bench was committed, SQ of the copy keeping 0 was still at 0.22 V when it was judged.

PL comes from the extracted ilkeep_pgen_1 on VVDD. The generator drives the four buffer branches of a bank, with kit sg13g2_buf_2 cells standing in for ilkeep_buf_2. The first branch carries 10 fF of wire in four pieces and the PL pins of both copies and of two more flops of the same variant, and the other three branches carry their wire alone. The clock and every other input come through a kit 4x buffer on VDD, Q and SQ have 10 fF each, and D toggles every cycle. A kit PMOS of 4.2 um (14 fingers) stands in for ilkeep_hdrsw_4. Behind it, the generator's current at the clock edges droops VVDD to 0.96 V at tt and 0.87 V at slow_hot, in ``signoff run signoff/ilkeep.toml`` on commit 3527f9a, so the bench samples before clock edges too.

The bench script judges every output against a reference model of the flop. It samples 100 ps before every edge of CLK and of the flop's inputs that follows 0.5 ns of steady inputs, and at the end. S and SB are judged at every sample and every 5 us while the header is off. Q and SQ are judged at every sample except from the header turning off until VVDD is back within 5% of the supply, where they float. A sample counts as an error when the node lies more than 10% of the supply from the expected rail, and the script prints the errors of each node beside their sum. The disturbance is the largest excursion of S or SB toward the other rail from RETN rising to the next input edge. The highest VVDD in sleep is taken from 1 us after the switch closes to 1 ns before it opens. The script also prints the number of pulses that reach the copies' PL pins while RETN is low and VVDD is on, which is 4 for a correct run.

The disturbance is larger in variant A. At wake its clear discharges N3, between P3 and R1, and N3 shares charge with S when RETN rises. In variant B the clear discharges N2 behind P2 instead.

The sign-off runs the sequence at tt and slow_hot and in 30 mismatch samples at tt (retention_a_mismatch and retention_b_mismatch). In the same run, one run of the extracted variant A took 26 s of CPU time at tt and 22 s at slow_hot, and 21 s on average over its 32 runs.

Scan chain
~~~~~~~~~~

The chain bench shifts a toggling pattern through four flops joined from SQ to SI, after a clear, and runs the chain twice in one deck. In the first run ilkeep_pgen_1, with CLK through a kit 4x buffer, drives one kit sg13g2_buf_2 per flop, which stands in for ilkeep_buf_2. Each further flop's buffer carries 10 fF more of wire, so that PL reaches every flop later than the flop that feeds its SI. In the second run an ideal pulse drives the same buffers. A short run first measures the pins, and the deck then corrects the source so that the widest pin sees 2.5 times the least capture width of the pulse bench, the widest pulse that the pulse rule allows and the worst case for hold. That least width was 151.1 ps at tt and 244.5 ps at slow_hot in ``signoff sim signoff/ilkeep.toml pulse`` with variant A extracted, so the pins see about 378 and 611 ps.

A bit is wrong when Q or SQ lies more than 10% of the supply from the shifted pattern, or when SQ does not follow a change of Q, and wrong bits are counted over both runs. The hold margin is the time from PL falling at a flop's own pin to its SI changing, and the bench takes the least over every later flop, every shift and both runs. The SQ lag is the delay from Q to SQ over the pulse width at the same flop. It is judged on the generated run, because that is the pulse that you get in a block. Q changes about 200 ps after PL rises at tt, near the end of the pulse, because the latch resolves only after the pass devices have pulled one side low. The SQ inverter is therefore 0.25 um long, which delays SQ enough to keep the lag near one pulse width and adds hold margin. Its NMOS is the weaker side, so that SQ falls later after Q, which falls later than it rises, and the lag is alike for both edges.

The margin hardly changes with the width of the pulse, because T2 keeps SQ from following until PL falls at the flop that drives it, so the PL skew and the delay from T2 to SQ set it. With T2 held on (faults bypass_t2_a and bypass_t2_b), SQ follows S during the pulse. The least margin then falls to -120 ps at tt and -186 ps at slow_hot on variant A's extracted netlist, and to -178 and -289 ps on variant B's schematic, in the faults check of ``signoff run signoff/ilkeep.toml`` on commit 3527f9a. A run of variant B's patched schematic outside the sign-off gave -43 and -69 ps at the generated pulse alone, so the widest pulse is the harder case. No bit goes wrong, because the later flop does not take the early SI in what remains of its pulse, so the hold row is the one that catches the fault.

Faults
~~~~~~

The sign-off plants each fault in a copy of the project, builds it with ``make cells ONLY=CELL``, which draws every cell and extracts those that the patch touches, and runs the row that must fail. A patch of the circuit also changes the variant A plan, so that the layout follows the schematic and the row runs on the extracted netlist. The layout fault is built with ``make layouts``, which draws without extracting, because extraction stops on the mismatch that lvs must find. Three faults come from random draws of single-device mutants: msip1_gate_n1, msqp_half and mln1_source_n4. The results below are from ``signoff run signoff/ilkeep.toml`` on commit 3527f9a.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row that must fail
     - Result
   * - P3 deleted in variant A (delete_p3)
     - retention_a_errors
     - caught, 54 errors at tt and slow_hot
   * - latch sources on VVDD in the circuit and the plan (latch_on_vvdd_circuit)
     - retention_a_errors
     - caught, 23 errors at tt and 48 at slow_hot. At tt only S and SB are wrong, judged in the sleep, because the latch nodes come back in their state on charge alone after wake
   * - latch supply on VVDD in the layout only (latch_on_vvdd_layout)
     - lvs of ilkeep_rsdpffa_1
     - caught
   * - T2 held on (bypass_t2_a, bypass_t2_b)
     - chain_a_hold, chain_b_hold
     - caught in both variants: -120 ps at tt and -186 ps at slow_hot on variant A's extracted netlist, -178 and -289 ps on variant B's schematic
   * - MSIP1 gated by N1 in variant A (msip1_gate_n1)
     - compare_a_idle, the project's row
     - caught, the idle ratio rises from 0.48 to 131,831 at tt. With SE and SI high and a kept 1, about 70 uA flow from VVDD to VSS
   * - MSQP at half width in variant A (msqp_half)
     - chain_a_sq_lag
     - not counted, because the row misses at slow_hot without the fault. The least lag falls from 0.55 to 0.43 at tt and from 0.49 to 0.38 at slow_hot. It stands in the pending list
   * - MLN1's source on N4 in variant B (mln1_source_n4)
     - leakage_b_cell
     - not counted, because the leakage bench holds variant A alone until variant B is drawn. It stands in the pending list

The circuit fault of the latch supply keeps the latch PMOS bodies in the VDD island and moves only their sources to VVDD, because the island band holds PMOS with a VDD body. The plan cannot draw the layout fault by itself, since the drawer refuses a wire of one supply that touches the other. The patch therefore also lets the drawer's Metal1 spacing check pass VDD against VVDD, and the short that it draws is left for LVS to find.

MSIP1 and MSIN1 share one gate column in the plan, and a split of that column leaves no room for two gate contacts between the neighbouring actives. The patch msip1_gate_n1 therefore gives each of them a column of its own, contacts N1 and runs it to MSIP1's gate on Metal2, so the faulty cell of the first drawing was 23.04 um wide instead of 22.08 um, and that of the second is 21.60 um instead of 20.16 um. No device changes size.

Fault draw
^^^^^^^^^^

Before the benches judged SQ and the supply current, a draw of twelve single-device mutants of each flop's CDL, with seed 20261222, was run through ``signoff run signoff/ilkeep.toml --only spec`` on the schematics. Its record gives the totals and the one real survivor below, but not the device of every mutant, so the next draw can be compared with it by count and by kind. The draw has not been run again on the present benches.

.. list-table::
   :header-rows: 1

   * - Variant
     - Mutants
     - Caught
     - Survivors
   * - A
     - 12
     - 6
     - 6
   * - B
     - 12
     - 7
     - 5

Of the eleven survivors, three swap a device's drain and source, which changes nothing in a symmetric MOSFET, and seven halve a width that has margin. The eleventh, MSIP1 of variant A gated by N1 instead of SI, is a real fault, since the scan pull-up then follows the stored state and fights the pull-down. With SI held at 1, 1, 0, 0 in a shift it drew 133 uA against 55 uA at tt and 95 against 51 uA at slow_hot, and no row measured the powered supply current. It is now the fault msip1_gate_n1, which compare_a_idle catches. Two mutants of variant B on the SQ path passed retention_b and failed only in the chain bench, because the retention bench then judged Q alone. It now judges SQ as well.

Pulse generator
---------------

ilkeep_pgen_1 makes PL = CLK AND NOT(DLY), where DLY is CLK delayed and inverted by a chain of five inverters, with a NAND2 and an output inverter. Every device is on VVDD. The chain sets the width, so its inverters are long, and the output inverter has two fingers, so that the pulse reaches the rail into the four buffer branches of a bank.

On a slow CLK ramp the pulse starts when the NAND switches and the chain starts when its first inverter switches, so the NAND must switch at the lower level of CLK, or the pulse shrinks by the time that CLK takes between the two levels. MC1 is therefore skewed high, with a wide PMOS over a narrow NMOS, and the NAND is skewed low, with its NMOS stack at the plan's greatest width over a narrow MPC. MPC only holds PLN high while CLK is low and DLY rises, so it can be narrow. In a DC sweep of MC1 and of the NAND with DLY high, at nine points of the models tt, ss, ff, sf and fs between 1.08 and 1.32 V and between -40 and 125 C, MC1 switched 0.07 to 0.11 V of CLK above the NAND, so a slow edge widens the pulse a little instead. The sweep was a one-off deck of the schematic devices and is not in the repository.

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
     - W (um)
     - L (um)
   * - MC1N, MC1P
     - first inverter of the chain, skewed high
     - 0.15, 0.72
     - 0.13
   * - MC2N to MC5N, MC2P to MC5P
     - delay chain
     - 0.30
     - 0.19
   * - MNC, MND
     - NAND2 NMOS stack
     - 0.67
     - 0.13
   * - MPC
     - NAND2 PMOS of CLK
     - 0.15
     - 0.13
   * - MPD
     - NAND2 PMOS of DLY
     - 0.72
     - 0.13
   * - MON, MOP
     - output inverter, two fingers each
     - 0.96, 1.44
     - 0.13

The pulse bench (``benches/pulse.sp``) drives CLK through a kit 4x buffer into the extracted generator, whose PL drives four kit sg13g2_buf_2 that stand in for ilkeep_buf_2. Each buffer drives 10 fF of wire in four pieces and the PL pins of two flops of each variant. The width is taken at half the supply at each pin of the first branch, after the first pulse. The least capture width is found on a copy of the branch driven by an ideal pulse, with each flop written first to the opposite state. Each of the four cases (each variant capturing 1 and 0) is bisected 8 times after both ends are checked to straddle, and its width is taken at the pin in the same way. The margin is the pin width over the greatest of the four least widths.

These least widths are larger than those of the sizing study above, because the study gives the flat top of an ideal pulse behind a 4x buffer, and the bench gives the width at half the supply behind a loaded 2x buffer. The figures below are from ``signoff run signoff/ilkeep.toml`` on commit 8816eae, with the generator and variant A extracted and variant B on its schematic. Variant A's extracted netlist needs about 15% more width than its schematic did (132.0 ps at tt on the commit that added the generator).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
   * - pulse width at the flop pins (ps)
     - 241.9
     - 394.2
   * - least capture width, A capturing 1 (ps)
     - 155.8
     - 246.6
   * - least capture width, A capturing 0 (ps)
     - 139.9
     - 222.3
   * - least capture width, B capturing 1 (ps)
     - 125.8
     - 195.9
   * - least capture width, B capturing 0 (ps)
     - 112.2
     - 171.9
   * - capture margin (1.3 to 2.5)
     - 1.55
     - 1.60

The generator is 9.12 by 2.94 um (26.8 um2). A test of the project (``tests/python/test_pulse_crosscheck.py``) compares the width that the bench's script reads with ngspice's own measure in a plain run of the same branch at tt, within 2%.

Capture on a slow clock edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fast_capture bench drives CLK into the extracted generator as a straight ramp with the Liberty's max_transition of 0.3 ns, and the extracted variant A at the first pin of the bank's first branch writes 0, 1 and 0 in each of 30 mismatch samples. Q and SQ are judged before each next CLK rise. The sign-off runs it with fast transistors at 25 C at the supply of each corner, where the write speeds up less than the pulse narrows, and the row fast_capture_a_writes allows no failed write. The table gives that run and runs of ``python3 benches/fast_capture.py --process P --vdd V --temp T`` outside the sign-off at the other settings, all on the extracted netlists of commit 8816eae. Each setting has 90 writes.

.. list-table::
   :header-rows: 1

   * - Transistors
     - Supply (V)
     - Temperature (C)
     - Failed writes
     - PL at the pin, least to greatest (ps)
   * - ff
     - 1.20
     - 25
     - 0
     - 175.2 to 215.5
   * - ff
     - 1.08
     - 25
     - 0
     - 202.5 to 254.6
   * - ff
     - 1.20
     - 125
     - 0
     - 209.0 to 246.4
   * - ff
     - 1.08
     - 125
     - 0
     - 232.5 to 280.2
   * - ff (the kit's fast corner)
     - 1.32
     - -40
     - 0
     - 138.1 to 171.5
   * - tt
     - 1.20
     - 25
     - 0
     - 218.8 to 266.7
   * - tt
     - 1.08
     - 25
     - 0
     - 264.3 to 326.5
   * - tt
     - 1.20
     - 125
     - 0
     - 249.4 to 294.4
   * - tt
     - 1.08
     - 125
     - 0
     - 288.7 to 346.7
   * - ss
     - 1.20
     - 25
     - 0
     - 276.9 to 333.4
   * - ss
     - 1.08
     - 25
     - 0
     - 346.7 to 419.7
   * - ss
     - 1.20
     - 125
     - 0
     - 306.3 to 359.9
   * - ss
     - 1.08
     - 125
     - 0
     - 367.8 to 436.9

With the generator of that commit, the fault msqp_half gives a largest SQ lag ratio of 1.498 at slow_hot, just inside the upper limit of 1.5, so chain_a_sq_lag no longer catches it, and it stands in the pending list.

Layout of variant A
-------------------

ilkeep_rsdpffa_1 is drawn from the plan ``retention_flop_plan`` in src/cells/plans.cpp, in the three zones of the floorplan. This is its second drawing. The first drawing could not be routed, because its Metal2 covered the pins SI and PL, and OpenROAD's pin access found no access point for either.

.. list-table::
   :header-rows: 1

   * - Zone
     - Columns
     - Bands
     - From (um)
     - To (um)
   * - input
     - SE inverter, the gates D, SE, SEB and SI of the two tri-state inverters, Q inverter, DP inverter, VVDD tie
     - NMOS below, PMOS on the strip above. The NMOS band breaks at D2 and SI2, so that each column holds one gate net in both bands, and Metal2 joins the two pieces of each node
     - 0
     - 7.275
   * - latch
     - the pass device and P1 of SB, the island's VDD tie, the latch NMOS, P2 and the pass device of S over the strip cut, the latch PMOS in the island below, and P3, R1 and R2 in the lower band right of the island
     - NMOS in the upper band over the cut, PMOS and the tie in the island, NMOS in the lower band beside the island
     - 7.275
     - 13.71
   * - output
     - PLB inverter, F inverter, T2's NMOS and its PMOS in columns of their own, SQ inverter, VVDD tie
     - NMOS below, PMOS above
     - 13.71
     - 20.16

The latch zone is the strip cut, and the island inside it runs from 9.075 to 11.91 um. The island holds only its VDD tie and the two latch PMOS, and the tie stands between P1 and the latch NMOS, which share SB over it on Metal1 above the VDD line. The pass device and P1 of SB sit over the cut left of the island, where they are 1.76 um or more from it in x and may be as wide as the band. The Q inverter now stands beside the DP inverter at the end of the input zone, so the poly bar that carries SB to it is 6 um shorter than in the first drawing.

Metal2 stays off every signal pin and off the access stubs of the pins. DN reaches the pass device on Metal2 at 2.50 um, over the Q inverter, and comes back to the DP inverter's gate on Metal1 in the gap between the bands. DP runs on Metal2 at 2.09 um to the pass device of S, the latch's VSS rises to Metal2 at 2.50 um and drops to the rail between the pass device and P1, and S still reaches the F inverter on Metal2 at 1.26 um across the reset stack. The PL pin is a gate contact on T2's PMOS, clear of that wire.

R1 stands 0.72 um from P3, so that the reset stack ends inside the strip cut and OpenROAD finds an access pattern for the RETN and CLR pins together. At 0.48 um, as first drawn, each of the two pins had two access points in the sized cell but no pair fitted together, and the pin access test failed. The cell is 20.16 by 2.94 um (42 sites), 59.27 um2, against 22.08 um (46 sites) and 64.92 um2 for the first drawing. It was 41 sites before the sizing of Sizing on the second drawing, whose smaller PLB and F inverters move contacts closer to T2's NMOS gate and cost one site. The kit's sg13g2_sdfrbpq_1 is 16.80 by 3.78 um, 63.50 um2, so the ratio is 0.93. The area goal of 47.6 um2 (33 sites) is missed by 1.25 times. The strip cut is 6.4 um wide, because the island with its tie is 2.8 um and NW.b1 adds 1.8 um on each side, and the two strip ties and their spacing take about 1.3 um. The zone widths were read from the GDS drawn at commit e83275d.

A Metal1 path for S exists once the F inverter comes first in the output zone, over the reset stack at 2.50 um and down beside the F inverter's VVDD strap. Drawn that way with the sizes of commit f7f3180, in a trial outside the repository, the cell grew from 41 to 42 sites and RETN kept only one access point in R0 and in MX, so S stays on Metal2.

OpenROAD's pin access, run by ``make pin-access`` on the drawing of commit a639621, found at least two access points for every signal pin in R0 and in MX (2 for D, SI, SE, CLR, RETN and SQ, 3 for Q and 4 for PL), and the run of ``.ci/run`` named in the README judges every drawn cell the same way.

Results on the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of the second drawing come from ``signoff run signoff/ilkeep.toml --only spec,pex,faults`` on commit e83275d, with the sizes of Sizing on the second drawing, which simulates the netlist that ``signoff extract`` writes for this layout with wire resistance (``parasitics = "rc"``). The first drawing's figures come from ``signoff run signoff/ilkeep.toml`` on commit 3527f9a, extracted with capacitance only. The leakage and compare benches simulate variant A alone beside the kit flop, because the sign-off runs a bench on extracted netlists only when every cell that it names has a layout.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - first drawing, tt
     - first drawing, slow_hot
   * - retention_a_errors, wrong samples of Q, SQ, S and SB
     - 0
     - 0
     - 0
     - 0
     - 0
   * - retention_a_mismatch, the same in 30 mismatch samples at tt
     - 0
     - 0 in every sample
     - not run
     - 0 in every sample
     - not run
   * - retention_a_disturb, kept node's excursion when RETN rises after the clear at wake (% of VDD)
     - 25
     - 9.33
     - 8.29
     - 8.99
     - 8.03
   * - retention_a_vvdd_off (mV)
     - 50
     - 2.7e-05
     - 3.0e-05
     - 2.7e-05
     - 3.0e-05
   * - chain_a_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - chain_a_hold, least of both runs (ps)
     - at least 0
     - 143.6
     - 237.7
     - 123.4
     - 200.8
   * - chain_a_sq_lag, generated run, least and greatest
     - 0.5 to 1.5
     - 0.68 to 1.18
     - 0.65 to 1.22
     - 0.55 to 1.15
     - 0.49 to 1.19
   * - leakage_a_cell, worst kept state 100 us into the sleep
     - 0.1
     - 0.055
     - 0.028
     - 0.048
     - 0.028
   * - compare_a_delay
     - 0.8
     - 1.19
     - 1.25
     - 1.25
     - 1.32
   * - compare_a_energy
     - 1.0
     - 1.08
     - 1.07
     - 1.09
     - 1.08
   * - compare_a_idle, the project's row
     - 1.0
     - 0.46
     - 0.43
     - 0.48
     - 0.43
   * - pulse_margin, with variant B on its schematic
     - 1.3 to 2.5
     - 1.54
     - 1.58
     - 1.59
     - 1.59

The sized second drawing is faster than the first (1.19 against 1.25 at tt), but the fall of Q behind the 0.15 um latch PMOS stays the slow edge (255 ps at tt against the kit flop's 215 ps), and S still runs on Metal2 across the cut. The smaller F inverter lengthens the SQ lag, which now keeps its lower limit at both corners. The 0.15 um latch NMOS leak more than the 0.20 um ones, so a kept 0 draws 25.6 pA at tt against 22.3 pA in the first drawing. The least capture width of the extracted flop is 155.8 ps at tt and 246.6 ps at slow_hot, from the copy that captures 1, so the generator's pulse keeps a margin of 1.54 and 1.58.

Every fault of the variant A flop was caught in the same run, by the row that its [[fault]] entry in signoff/ilkeep.toml names. bypass_t2_a gave a hold margin of -128 ps at slow_hot, msqp_half an SQ lag of 1.51 (above the upper limit of 1.5), msip1_gate_n1 an idle ratio of 1.3e5 at tt, delete_p3 and latch_on_vvdd_circuit 54 and 48 wrong samples, and latch_on_vvdd_layout an lvs failure with VDD shorted to VVDD.

The leakage bench takes each copy of variant A into standby through the sequence. The copy starts powered, with SE and CLR low and RETN high. A first PL pulse writes the opposite state and a second writes the kept state. RETN then falls, and a source on the copy's VVDD ramps it to 0 V over 10 ns while VDD stays on. Ideal sources stand in for the input drivers on VVDD, so a high D falls with VVDD. The kit's sg13g2_sdfrbpq_1 stays powered, loaded with each state by one clock edge. The run holds 100 us of sleep with gear integration and a 10 ns step ceiling, and takes about 14 s of CPU time at either corner. Each current is the average over the 200 ns that end 10 us and 100 us after VVDD reaches 0 V. The bench fails when S of a copy, or Q of the kit flop, lies more than 10% of the supply from the kept rail at either moment. The row leakage_a_cell takes the worst state at 100 us.

.. list-table::
   :header-rows: 1

   * - Kept state
     - A, 10 us, tt (pA)
     - A, 100 us, tt (pA)
     - kit flop, tt (pA)
     - A, 10 us, slow_hot (pA)
     - A, 100 us, slow_hot (pA)
     - kit flop, slow_hot (pA)
   * - 1
     - 11.68
     - 10.11
     - 477.3
     - 63.02
     - 80.32
     - 2912.4
   * - 0
     - 29.09
     - 25.63
     - 462.2
     - 58.15
     - 73.31
     - 2618.1

The table gives the second drawing's currents, from the run named above. The worst state gives 25.63 / 462.2 = 0.055 at tt and 80.32 / 2912.4 = 0.028 at slow_hot. While RETN is high, N3 and N2 charge through P3 and P2 to about VDD less a threshold, and after RETN falls they discharge only through devices that are off. In the first drawing at tt, N3 still held about 0.35 V at 100 us, so the current of a kept 1 lay 12% below its settled 14.41 pA and came within 1% only after about 370 us, in a 3 ms run of the same sequence outside the sign-off. The settling has not been run again on the second drawing. A kept 0, the worst state, lay 2.5% below its settled 22.86 pA, so the row read about 2.4% low at tt. At slow_hot every node had settled by 100 us.

A test of the project (``tests/python/test_leakage_crosscheck.py``) checks the figure at one point. It takes the node voltages of the extracted flop keeping 1 at the end of the bench's run at tt, simulates each extracted device that has a terminal on VDD alone at those voltages, and sums their currents from VDD. The sum must agree with the bench within 2%, and did within 0.1% in the run of that test. A second test compares the bench's 12.72 pA with the same sum at the flop's operating point, 14.41 pA. It fails for the reason above and stays in as an expected failure, listed in the pending list.

Comparison with the kit flop
----------------------------

The compare bench (``benches/compare.sp`` and ``benches/compare.inc``) sets variant A beside the kit's sg13g2_sdfrbpq_1 in the paper's bench set-up. Every data and control input of both flops comes through a kit sg13g2_buf_4 of its own on a supply that is not counted, and Q and SQ of our flop and Q of the kit flop carry 10 fF each. The clock runs at 500 MHz, and D toggles every cycle. Our flop takes PL from the extracted ilkeep_pgen_1 at the first pin of the first of four PL branches. Each branch is a kit sg13g2_buf_2, which stands in for ilkeep_buf_2, and drives 10 fF of wire in four pieces and four PL pins. The other pins of branch 0 carry three more ilkeep_rsdpffa_1. Branches 1 to 3 carry a lumped 4.4 fF for each pin, and every run measures a real pin as charge over swing and fails when the two differ by more than 10%. The kit flop takes CLK through a buf_4 at the same edge as the generator, with RESET_B high and SCE low. Our flop runs with SE and CLR low and RETN high. Our flop's VDD and VVDD, the generator, each branch buffer and the kit flop have supplies of their own.

The timing run holds eight steady cycles and then two sweeps of D's arrival, one for each D edge. Each sweep has eight test cycles, each preceded by a cycle in which D changes at mid-cycle, so that every test starts from the same state. The idle run holds each flop in eight states, one in each 6 us slot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Method
   * - PL to Q, CLK to Q
     - 50% of PL at our pin (CLK at the kit flop's pin) to 50% of Q, the greatest over steady cycles 2 to 7, for each Q edge
   * - delay ratio
     - the worse of rise over the kit's rise and fall over the kit's fall
   * - CLK to Q of variant A
     - 50% of CLK at the generator's pin to 50% of our Q
   * - least D to Q
     - D edge at the pin to the last Q edge of the cycle, least over the tests in which every output takes the new D, for each D edge. The worse edge is the figure
   * - energy per cycle
     - supply current integrated over cycles 2 to 5 (two periods of D's pattern), times the supply, over four
   * - energy ratio
     - our flop plus a sixteenth of the generator and of all four branch buffers, over the kit flop, because one generator and its four branches serve a 16-bit bank. This charges each bit more than a sixteenth of the generator and one branch
   * - PDP ratio
     - the energy above times the worse PL to Q, over the kit flop's energy times its worse CLK to Q
   * - idle current
     - supply current averaged from 4 to 5.98 us after a capture, with CLK and PL low, in each kept state and scan enable, with D and SI opposite to the kept state and equal to it. The two halves of the window must agree within 10%
   * - errors
     - Q and SQ, and the kit flop's Q, 50 ps before the next trigger of every cycle and at both ends of every idle window, outside 10% of the expected rail

The results below are the second drawing's, from the run named in Results on the extracted netlist, on the extracted netlists with the kit cells extracted by the sign-off. One run takes about 63 s of CPU time at tt and 65 s at slow_hot, against 49 and 55 s on the first drawing's capacitance-only netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
   * - PL to Q of variant A, rise and fall (ps)
     - 214.5, 255.4
     - 338.7, 433.3
   * - CLK to Q of the kit flop, rise and fall (ps)
     - 202.3, 214.6
     - 329.6, 347.5
   * - delay ratio (at most 0.8, stretch 0.6)
     - 1.19
     - 1.25
   * - CLK at the generator to Q of variant A, rise and fall (ps)
     - 433.1, 473.6
     - 692.1, 786.2
   * - least D to Q of variant A, rise and fall (ps)
     - 296.6, 428.1
     - 471.6, 708.0
   * - least D to Q of the kit flop, rise and fall (ps)
     - 455.6, 472.0
     - 752.6, 768.2
   * - energy per cycle: flop, generator, branch buffer, kit flop (fJ)
     - 50.9, 54.7, 60.2, 64.0
     - 40.5, 43.4, 48.2, 51.6
   * - energy ratio (at most 1.0)
     - 1.08
     - 1.07
   * - PDP ratio (stretch 0.75)
     - 1.29
     - 1.33
   * - PL pin, charge over swing (fF)
     - 4.46
     - 4.40
   * - idle current of variant A, least to greatest over eight states (nA)
     - 0.186 to 0.243
     - 1.06 to 1.53
   * - idle current of the kit flop, least to greatest over eight states (nA)
     - 0.445 to 0.528
     - 2.60 to 3.56
   * - idle ratio, worst states (the project's row, at most 1.0)
     - 0.46
     - 0.43
   * - errors
     - 0
     - 0

Both rows of the specification miss. On the first drawing the same bench gave 204.2 and 269.2 ps PL to Q at tt (1.25) and 321.8 and 458.7 ps at slow_hot (1.32), and an energy ratio of 1.09 and 1.08. Their first review ran this set-up with a generator that drove one buf_2 and only our flop's pin, and reported 175 and 237 ps PL to Q at tt, a 41 fJ generator and a 26 fJ buf_2. The same reduced set-up, run again outside the sign-off on the first drawing, gave 174.7 and 237.6 ps, 41.3 fJ and 26.1 fJ. The bank's four branches slow the PL edges at the pin and each charges about 29 fF, so this bench gives 14 to 17% more delay and more than twice the branch energy. With a sixteenth of the generator and one branch only, the energy ratio would have been 0.91 at tt on the first drawing, while the bank's share of all four branches gave 1.09. Variant A's D to Q is shorter than the kit flop's at both corners, because its capture window closes later.

The idle states with SE and SI high include the state in which a scan PMOS gated by N1 draws current from VVDD to VSS, so the project's row compare_a_idle catches the fault msip1_gate_n1. A test of the project (``tests/python/test_compare_crosscheck.py``) compares the flop's and the kit flop's energy and both PL to Q edges with ngspice's own measures within 2% at tt, with the kit cells taken from the kit's SPICE netlist, since ``build/extracted`` holds no kit cells. On those cells the kit flop is faster and cheaper (203 ps, 56.3 fJ) than on the sign-off's extracted ones, so the ratios depend on extracting the kit cells too.

Open points
-----------

- PL to Q of the extracted variant A is 1.19 times the kit flop's CLK to Q at tt and 1.25 at slow_hot on the sized second drawing (Comparison with the kit flop), against at most 0.8. The latch resolves only after the pass devices have pulled one side low, and the 0.15 um latch PMOS raises the other side slowly. S still reaches the F inverter on Metal2 across the reset stack and SB reaches the Q inverter on a poly bar, and the plan cannot widen MLP2 (Sizing on the second drawing).
- The cell is 42 sites wide, against the goal's 33.
- The energy per cycle with the bank's share of the PL tree is 1.08 times the kit flop's at tt. The flop alone draws 0.79 of the kit flop's, and the four branch buffers, each charging about 28 fF of wire and pins, take the rest.
- The pulse bench finds the least capture width behind a loaded kit buf_2 branch driven by an ideal pulse, whose edges at the flop pins are about 8 ps faster at tt than those of the generator's branch, so the least widths may read a little small and the margin a little high.
- At tt the leakage of a kept 1 had not settled 100 us into the sleep on the first drawing (Results on the extracted netlist), so leakage_a_cell read about 2.4% low there. The second drawing has not been run to settling.
- The header's share of the standby current, and the leakage rows per bit, come with ilkeep_hdrsw_4.
