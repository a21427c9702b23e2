Design review
=============

The plan of the library went through a design review before any cell was designed, and the fixes are part of the plan. Each row gives the case that would have failed, its severity, the fix or the reason for none, and the test or run that covers it. When you change a part, the rows that name it tell you which runs must still pass, and "not built yet" means that the covering row or check comes with that part. The figures in the findings are estimates from the first review's netlists of about 33 devices, written from the paper's prose, simulated in ngspice with the kit's models and no parasitics, and are not results of the cells.

Findings
--------

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With every PMOS body on VDD, each PMOS diffusion on VVDD leaks into the always-on well in sleep, about 200 pA per um of width at slow_hot. One flop then draws about 1.83 nA from VDD, 0.57 of the kit flop while powered.
     - high
     - The row's NWell strip is tied to VVDD. Only the latch PMOS and the header PMOS sit in VDD islands, each with its own ntap and 1.8 um (NW.b1) of PWell to the strip. The estimate falls to 0.19 nA at slow_hot.
     - leakage_a_cell, met on variant A's extracted netlist 100 us into a sleep entered through the sequence in ``signoff run signoff/ilkeep.toml`` on commit 3527f9a: 80.4 pA from VDD at slow_hot, 0.028 of the kit flop, and 22.3 pA (0.048) at tt. leakage_b_cell was met on the schematic (0.028 and 0.053) with the earlier bench and waits for variant B's layout
   * - DR2
     - R2 keeps the clear path shut while PL is 1, so CLR = 1, PL = 1 and D = 1 write Q = 1, whereas a Liberty clear of CLR & RETN predicts Q = 0. The logic walk fails at both corners.
     - high
     - Asserting CLR during the pulse is a condition of use, stated in the datasheet and kept out of the logic walk by ``legal = "(RETN | !PL) & !(PL & CLR)"``. Recovery and removal of CLR to PL are characterised.
     - logic and arcs checks of both flops, not built yet
   * - DR3
     - A single latch group lets SQ follow the state during the pulse, but T2 holds SQ until PL falls, so the logic walk fails on SQ and the PL falling arc contradicts the function. The arcs SE to Q, RETN to Q and SQ, and CLR to SQ were missing.
     - high
     - A second latch group, enabled by !PL and fed by the kept state, drives SQ. The missing arcs are characterised.
     - logic and liberty checks of both flops, not built yet
   * - DR4
     - The pulse generator settles to PL = 0 for every input, so no Liberty function passes the logic walk and its arcs have no static function.
     - high
     - The cell runs with ``bench = "pulse"`` and a written reason. The binding pulse rows at both corners stand in for logic and arcs, and Liberty marks PL as a pulse clock for STA.
     - pulse_margin, met at 1.59 at tt and at slow_hot with the extracted generator, variant A extracted and variant B on its schematic in ``signoff run signoff/ilkeep.toml`` on commit 3527f9a, and pending until variant B is drawn
   * - DR5
     - With only the header off, VVDD stays at 0.8 to 1.0 V under one flop, and even 200 ns at 0 V leaves a latch on VVDD enough charge to recover. The retention bench would pass a latch wired to VVDD.
     - high
     - After the header turns off, a bench switch pulls VVDD to VSS for a sleep of 50 us, and the bench reports the highest VVDD during that sleep.
     - retention_a_vvdd_off, met on variant A's extracted netlist (VVDD at most 30 nV in sleep), and retention_b_vvdd_off, met on the schematic. The fault latch_on_vvdd_circuit is caught by retention_a_errors on the extracted netlist at both corners (23 errors at tt, 48 at slow_hot) in ``signoff run signoff/ilkeep.toml`` on commit 3527f9a, because the bench judges S and SB every 5 us of the sleep. At tt the latch nodes still come back in their state after wake
   * - DR6
     - A fault patch in the circuit description changes schematic and layout alike, so LVS stays clean. A patch of the wiring alone breaks LVS and leaves the bench without a matched netlist, which crashes the run instead of catching the fault.
     - high
     - The fault comes as two patches. The layout wiring patch must fail lvs, and the circuit patch must fail retention_a_errors.
     - faults latch_on_vvdd_layout, which fails lvs of ilkeep_rsdpffa_1 and is built with ``make layouts`` because extraction stops on the mismatch, and latch_on_vvdd_circuit, which fails retention_a_errors at slow_hot on the extracted netlist
   * - DR7
     - With T2 bypassed the chain still shifts correctly, because a race through a second flop needs more than twice the capture width. None appeared at slow_hot with up to 200 ps of skew.
     - high
     - The chain bench measures, at each flop's own pin, the time from PL falling to its SI changing. Without T2 this margin turns negative by about one pulse width.
     - chain_a_hold, met at 123 ps at tt and 201 ps at slow_hot on variant A's extracted netlist, and chain_b_hold, met on the schematic (109 and 173 ps), the least over a run with PL from the generator and a run at 2.5 times the least capture width in ``signoff run signoff/ilkeep.toml`` on commit 3527f9a. With T2 held on, the margin falls to -120 and -186 ps in variant A and to -178 and -289 ps in variant B, so the faults bypass_t2_a and bypass_t2_b are both caught
   * - DR8
     - Characterisation with 4 x 4 constraint grids and 10 to 12 bisection steps takes about 130 CPU-minutes, or about 107 minutes of CI on 2 cores. Fault builds through ``make`` would characterise again, and a copied CMake build folder rebuilds the original source.
     - high
     - Delay tables are 5 x 5 and constraint tables 3 x 3, one ngspice process sweeps each table, and bisection starts from the neighbouring point. The budget is 30 CPU-minutes and 60 minutes of CI on 2 cores, with each stage's time printed. Every fault builds with ``make cells`` in a fresh build folder.
     - stage times that CI prints on every change, the characterise stage included. Only the inverter and the tap are characterised so far, and the projection for the flops is over budget (Characterisation, Cost)
   * - DR9
     - Sixteen flops capturing at once droop VVDD by 0.40 V behind one header and 0.13 V behind eight, while each header off draws 176 pA at tt and 1.6 nA at slow_hot from VDD. A leakage figure for the flop alone hides the header's share.
     - medium
     - A droop limit at every corner sets the flops per header. The leakage of a bit includes its header share, the bank's sleep state is reported, and decoupling on VVDD settles a conflict between the two bounds.
     - header_droop, leakage_a_bit and leakage_b_bit, not built yet
   * - DR10
     - In this kit a longer NMOS leaks more, from 2.9 pA at L = 0.13 um to 32 pA at 0.5 um for a 0.15 um wide device at tt. A long latch PMOS kept the pass devices from writing the latch at slow_hot.
     - medium
     - The sizing study sweeps length for each device type and shows the write at slow_hot with the chosen latch.
     - the length sweep and the sizing alternatives of the retention flop sizing study, which also give the least capture width at slow_hot with the chosen latch, and pulse_margin, which the pulse bench meets at slow_hot with the flops' schematics
   * - DR11
     - The sign-off simulates neither RETN recovery and removal to PL nor a min_pulse_width given as an attribute. A fixed bisection whose ends do not straddle returns an end point without any error.
     - medium
     - min_pulse_width is written as a timing group, the project checks RETN recovery and removal itself, and a bisection stops with an error unless its ends straddle pass and fail.
     - the characteriser's own tests cover its delay, slew, energy and leakage measurements. Its constraint bisection, min_pulse_width and RETN recovery and removal come with the flops' Liberty, not built yet
   * - DR12
     - The chain accepts even a 3 ns pulse at tt, so bounding the pulse by what the chain accepts limits nothing, and every Q path inherits the pulse width as hold time.
     - low
     - The pulse width lies between 1.3 and 2.5 times the least width that both flops capture.
     - pulse_margin, met at 1.59 at tt and at slow_hot with the extracted generator, variant A extracted and variant B on its schematic in ``signoff run signoff/ilkeep.toml`` on commit 3527f9a, and pending until variant B is drawn
   * - DR13
     - The platform's power grid draws 0.44 um Metal1 rails at a 7.56 um pitch, which break M1.b and M1.e beside the first signal track of this template.
     - medium
     - The block gets its own power grid, with 0.30 um Metal1 rails at the 2.94 um row pitch of the template.
     - the rail width in the template now, and the routed check once the block exists (not built yet)
   * - DR14
     - A Metal2 VDD line wider than 0.22 um leaves no room for a Via1 landing on the pin tracks next to it, since the landing and M2.b spacing must fit within the track pitch.
     - medium
     - The template draws the line 0.20 um wide on the pin track at 1.68 um and allows at most 0.22 um. A landing on a neighbouring track runs along the line, so that only its 0.10 um half height faces it.
     - ``tests/python/test_template.py::test_vdd_line_leaves_via1_landing``
   * - DR15
     - Gates forced onto the 0.48 um site grid make the flop about 17.8 um wide, 0.82 of the kit flop's area, where about 11 um would do.
     - low
     - The template and the generator place gates at rule spacing on the 5 nm grid.
     - the area goals of both flops, not built yet

Cases from the second review
----------------------------

These four cases were found by reading the plan and the specification and were not simulated. Each holds for the plan by its reasoning, so each has a fix below.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - Flipped rows share the VVDD rail, so the facing row's VVDD strip starts at the shared rail. A VDD island at the usual PMOS height lies within NW.b1 of that strip and shorts the always-on well to VVDD in a bank, although each cell is clean alone.
     - high
     - The template records the island band, which the generator derives from the strips of both facing rows. The first band, 0.31 to 1.14 um, was itself wrong, and DR16 and DR17 replace it.
     - the template tests of DR16 and DR17, and the abutment of ilkeep_rsdpffa_1 above and below itself and the other drawn cells. The abutment of variant B and the header is not built yet
   * - SR2
     - An island cuts the row's VVDD strip. With two flops side by side between two taps, the strip piece between their islands carries PMOS of both flops but reaches no tap, so those bodies float. A single flop between taps passes.
     - high
     - The template records that every strip piece an island cuts off gets its own VVDD ntap inside the cell.
     - the drawer, which refuses a strip piece that holds PMOS and no VVDD tie when an island cuts the strip, and the abutment of ilkeep_rsdpffa_1 beside itself in every flip. Variant B and the header are not drawn yet
   * - SR3
     - With a kept 1, VVDD back on, PL = 0, RETN = 0 and CLR = 1, a controller may lower CLR and raise RETN on one edge. If RETN rises first, R1, R2 and P3 (P2 in variant B) conduct together and discharge the kept node. CLR rising as RETN falls at sleep entry does the same, and nothing limits the time between the two edges.
     - high
     - Non-sequential constraints between CLR falling and RETN rising, and between RETN falling and CLR rising, are characterised and given in Liberty and the datasheet.
     - retention_a_errors and retention_b_errors with the retention bench run at those limits, not built yet
   * - SR4
     - The measured CLK to PL fall arc already contains the pulse width, and an edge shift on the SDC's generated clock would add it again. PL then appears to fall a pulse width late, so setup passes for data that arrives after the latch has closed, and the pulse width check sees too wide a pulse.
     - high
     - The width is given once, in the measured PL fall arc, and the generated clock in the SDC carries no edge shift.
     - PL edge times that OpenSTA reports at one flop pin, compared with an ngspice run, not built yet

Review of the cell layout and the template
------------------------------------------

A further design review read the plan's cell layout and the template after the inverter and the tap were built. It routed a probe block of 216 inverters with OpenROAD and checked it with the kit's KLayout deck. DR16 and DR17 changed the template, so the inverter and the tap were drawn again.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR16
     - The row below is mirrored about VSS, so its VVDD strip ends 1.29 um under the rail. An island that starts 0.31 um above the rail stands 1.60 um from that strip against NW.b1 (1.8 um), so a block fails DRC wherever a flop or a header sits above a cell with a strip.
     - high
     - Islands start at 0.51 um. The generator derives the island band from the strips of the rows below and above and refuses a template whose band disagrees.
     - ``tests/unit/template_limits_test.cpp``, which accepts the band of the template and refuses its edges one grid step further out, and checks that the island keeps NW.b1 to both facing strips, and the abutment of ilkeep_rsdpffa_1 with itself and the other drawn cells in every flip. The abutment of variant B and the header is not built yet
   * - DR17
     - With the strip reaching the VVDD edge, the facing row's strip starts at 2.94 um, so an island ends at 1.14 um. The band from 0.51 to 1.14 um leaves 0.01 um for a PMOS after NW.c on both sides, while a contacted PMOS needs 0.30 um of Activ.
     - high
     - The strip ends at 2.63 um, so the strips of two rows that share a VVDD rail stand NW.b apart and islands reach 1.45 um, which holds a contacted PMOS of 0.32 um. The PMOS band shrinks from 1.03 to 0.72 um, and ilkeep_inv_1 is drawn again with a 0.72 um PMOS.
     - ``tests/unit/template_limits_test.cpp`` (facing strips keep NW.b, the island band holds a contacted PMOS, each refused one grid step past its limit), and drc, abutment and lvs of ilkeep_inv_1, ilkeep_tap and ilkeep_rsdpffa_1, whose 0.15 um latch PMOS sit in the island with their diffusion widened to 0.30 um around each contact. The drc and lvs of variant B and the header are not built yet
   * - DR18
     - The flop width of 23 sites in the first plan is below what the PMOS row alone needs, about 11.2 um with the strip cut and its NW.b1 margins, before the island.
     - medium
     - The estimate is 28 to 30 sites, 0.62 to 0.67 of the kit flop. The area goal of 47.6 um2 stays, and 38 um2 needs two bits that share one island.
     - the area goal of variant A, missed: the second drawing of ilkeep_rsdpffa_1 is 42 sites, 59.27 um2 and 0.93 of the kit flop, because its strip cut is 6.4 um wide and the cell has two strip ties (flop study, layout of variant A, read from the GDS drawn at commit e83275d). It stands in the pending list, and variant B's goal waits for its layout
   * - DR19
     - At the uncontacted pitch of L + 0.18 um, a gate beside a Metal1 strap that crosses the gap between the bands cannot take a contact, because its Metal1 comes 0.095 um from the strap. Two poly pads on neighbouring tracks in one column are 0.12 um apart against Gat.b.
     - medium
     - The cell drawer computes each pitch from the rules, about 0.48 um where a gate contact sits beside such a strap, and gate contacts may sit off the pin tracks.
     - drc of ilkeep_inv_1, ilkeep_tap, ilkeep_pgen_1 and ilkeep_rsdpffa_1, which the drawer draws from plans, and the drawer's unit tests. In the test of a gate between a diffusion without a contact and a crossing strap, the drawer gives 0.615 um of pitch, because the neighbour's gate contact stands at the same height, and it refuses the uncontacted pitch and one grid step less than its own
   * - DR20
     - Fixed gate pitches hold only for L = 0.13 um. A 0.20 um latch PMOS on a 0.51 um pitch leaves 0.31 um for a contact that needs 0.38 um, and a column with unequal NMOS and PMOS lengths cannot share one rectangular gate.
     - low
     - The pitch is L + 0.38 um where contacted and L + 0.18 um where not, for each column, and unequal lengths split the poly.
     - drc of ilkeep_pgen_1, whose delay chain has 0.19 um gates at their own pitch, and of ilkeep_rsdpffa_1, whose SQ inverter has 0.25 um gates. No drawn cell has a split gate yet: variant A draws T2's NMOS and PMOS, whose gates differ, in columns of their own
   * - DR21
     - The platform's track file gives Metal1 a 0.48 um pitch and Metal2 0.42 um, the reverse of the technology LEF, so Via1 pads land off the site centres and three M1.b errors remain at cell sides after 64 router passes.
     - medium
     - The block's tracks come from the template, Metal1 at 0.42 um and Metal2 at 0.48 um offset by 0.24 um.
     - routed, not built yet
   * - DR22
     - The tap had no pSD over its width of the strip. When tapcell placed a tap one tap width from a tap of the row that shares its VVDD rail, the two pSD cuts met corner to corner (pSD.a, pSD.b).
     - medium
     - The tap cuts the pSD strip only around its well tie and keeps a piece of at least pSD.a at each side, so the cut stays inside the cell and taps of rows that share either rail abut at any offset.
     - abutment of ilkeep_tap in the sign-off, and ``tests/python/test_views.py``, which checks that the cut reaches neither side. The tap probe of the template repair, run once outside CI, placed two rows facing a middle row across each rail with the taps offset by -4 to +4 sites and found no violation in the kit's deck, while the earlier tap gave two pSD.a and two pSD.b errors at one tap width. The routed check is not built yet
   * - DR23
     - Gaps left in the rows break NW.a, NW.b, NW.b1, pSD.a, LU.a and the VDD line, with 31 to 103 errors of each in the probe block.
     - medium
     - Every gap is filled with ilkeep_fill_1 and ilkeep_fill_2, and the block's script joins the VDD lines to Metal4 straps, since pdn draws no shape on them.
     - routed, not built yet

Review of the drawn flop and the revised benches
------------------------------------------------

After variant A was drawn, a further review measured it against the kit flop on the paper's bench, routed a 16-bit bank of it with OpenROAD, ran its retention bench in 30 mismatch samples and drew random single-device faults. The floorplan, bench and sign-off parts of the plan were then revised and read again against the specification and the locked limits.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR24
     - A fault patch of the circuit alone fails its own build, because the generator refuses a spec that sizes a device the circuit lacks and a plan whose nets differ from the circuit's. Such a fault is a crash and no catch.
     - medium
     - A circuit fault patch changes the circuit, the spec and the plan together, so that schematic and layout follow each other and LVS stays clean.
     - the [[fault]] entries, each built in a copy of the project by the sign-off's faults check. delete_p3, latch_on_vvdd_circuit, bypass_t2, msqp_half and msip1_gate_n1 each change the circuit, the spec or the plan in one patch, and every one built and drew a matching layout in ``signoff run signoff/ilkeep.toml`` on commit 3527f9a. mln1_source_n4 changes variant B's circuit alone, because variant B has no plan yet
   * - DR25
     - A bank of 16 flops needs about 15.6 um of header width for 10% droop, and that width leaks about 0.37 nA a bit at slow_hot against the 0.43 nA that the bit row allows, so the droop and bit leakage rows can hardly both hold.
     - high
     - The header study measures both rows, with the header's width and length and the VVDD wiring's capacitance as free choices, and a decap fill cell joins the first release where no width meets both.
     - header_droop, leakage_a_bit and leakage_b_bit, not built yet (ilkeep_hdrsw_4 is not drawn)
   * - DR26
     - Thirty mismatch samples of both flops' retention bench with a 50 us sleep each, resistive netlists and five fault copies that redraw every cell could exceed the sign-off's 30 minutes on 2 cores, and ngspice's default step ceiling would make one sleep cost hours.
     - high
     - The sleep is simulated with a 10 ns step ceiling and breakpoints at the source edges, each bench prints its CPU time, the README keeps the sign-off's budget as runs times seconds, and each fault's build draws and extracts only the cells that its patch touches.
     - the CPU time that every bench prints, and the budget table of the README. In a run of ``.ci/run`` on a clean clone of commit 3625707 limited to 2 cores, the sign-off took 1,335 s (22 minutes) and the whole run 1,641 s
   * - DR27
     - The benches judged every output in every mode, while Q and SQ float in sleep, so a correct flop failed in sleep. The model, if it kept the state on its outputs there, would show a Q that the silicon does not drive.
     - medium
     - Q and SQ are judged wherever VVDD is on, and not from the header turning off until VVDD is back within 5% of the supply, where S and SB are judged instead. The model with power pins drives X on Q and SQ while VVDD is off and shows the kept state again after wake.
     - retention_a_errors and retention_a_mismatch on variant A's extracted netlist and retention_b_errors on variant B's schematic, with the script's tests in ``tests/python/test_retention_bench.py``, and ``tests/python/test_flop_model.py`` for the model
   * - DR28
     - The routed check needs a block that uses every row cell, but the block's fill cells and ilkeep_buf_2 were to be drawn only after the central cells, which would leave gaps in the rows and the PL branches without buffers.
     - medium
     - The fill cells are drawn with the first block, as the tap was with the first cell, and the first block drives PL through pairs of ilkeep_inv_1 until ilkeep_buf_2 exists.
     - routed, not built yet
   * - DR29
     - The first flop's long Metal2 wires on the 1.26 um track covered SI and PL, so OpenROAD's detailed router found no access point for either pin in any of 16 flops and stopped.
     - high
     - Internal wiring runs on poly and Metal1, Metal2 never crosses a signal pin, and OpenROAD's pin access on the template's tracks is a test of every drawn cell.
     - the pin access test of the block flow, not built yet, and the redrawn variant A
   * - DR30
     - The retention bench's ideal 120 ps pulse was 1.06 times the least capture width of the extracted flop, and one of 30 mismatch samples at tt failed to capture, while the drawn generator gives about 240 ps at the pins.
     - high
     - The retention bench takes PL from the drawn generator through a bank's buffer branch, and its rows run in 30 mismatch samples at tt.
     - retention_a_mismatch, met with no wrong sample in any of 30 mismatch samples at tt on variant A's extracted netlist, with PL from the extracted generator (whose pulse the pulse bench measures at 239.7 ps at the pins, 1.59 times the least capture width), in ``signoff run signoff/ilkeep.toml`` on commit 3527f9a. retention_b_mismatch is met on variant B's schematic and waits for its layout

Faults found in the built cells
-------------------------------

Each row is a fault found after the cells that it names had been built and signed off.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR31
     - At a 0.3 ns clock edge the characteriser's step followed the input ramp, and the 17 ps fall of PL read 19.1 ps.
     - medium
     - A point runs again with a step that resolves its output edges.
     - ``tests/python/test_char_pulse.py``, ``tests/python/test_char_step.py``
   * - DR32
     - At fast corners with a 0.3 ns CLK edge, the chain started before the NAND, the pulse shrank to 128 ps and 3 of 180 writes failed.
     - high
     - MC1 now switches above the NAND.
     - fast_capture_a_writes
   * - DR33
     - The model clears at once with CLR high over a PL pulse, while the extracted flop passes D to Q first. No document gave the cells' corners.
     - medium
     - The README and the pending row say so.
     - no test
