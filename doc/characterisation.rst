Characterisation
================

The library's Liberty files are built by the project's own characteriser, ``char``, from ngspice runs on the netlists that ``signoff extract`` writes. Every drawn cell is characterised at each corner of the sign-off configuration, and the sign-off then simulates the same netlists again to hold the tables to ngspice. You run it through ``make``, which calls it in the characterise stage after extraction.

Running it
----------

``make`` characterises every drawn cell into ``build/lib``. ``make libs`` does the same and then copies the files over the committed ones in ``lib/``, together with the Verilog models and datasheets that follow from them. You can also call it directly from the project's root.

::

   python3 -m char --build build ilkeep_inv_1 ilkeep_tap

It reads each cell's pins from its CDL, its function from the assigns of its Verilog model, its size from its LEF and its extracted netlist from ``build/extracted``. The corners, with their supply, temperature, model sections and file names, come from the locked limits that ``signoff/ilkeep.toml`` includes. It writes both corners' files or neither, and it exits 1 with a message that names the file when a view is missing or garbled, when a simulation prints an error, or when a measurement cannot be made.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - Supply
     - Temperature
     - File
   * - tt
     - mos_tt, res_typ, cap_typ
     - 1.20 V
     - 25 C
     - lib/ilkeep_tt_1p20V_25C.lib
   * - slow_hot
     - mos_ss, res_wcs, cap_wcs
     - 1.08 V
     - 125 C
     - lib/ilkeep_ss_1p08V_125C.lib

Simulation
----------

Each table is one ngspice process that runs the kit's ``.spiceinit`` with one thread and sweeps the 25 points of the table in a ``.control`` loop, so that the models load once. Every process has its own run folder under ``build/char``, and the pool has as many workers as the machine has cores. The input is a straight ramp whose 20 to 80% time is the table's slew, which is the driver that the sign-off assumes. The time step is at most a fortieth of the input's ramp, within 0.5 and 10 ps. An output edge can be far faster than a slow input, so after each run every point whose step is above a fortieth of the ramp of one of its output edges (the edge's 20 to 80% time over 0.6) runs again with a step of an eightieth of its fastest output ramp. A table that still has such a point after three runs fails. Each point has a rising and a falling input edge, each followed by a settling window of 1.5 ns plus 60 ns per pF of load, and the output must lie within 1% of its rail at the end of the window.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - Delay
     - from the input's 50% crossing to the output's, in the edge's window
   * - Slew
     - the output's 20 to 80% time
   * - Internal energy
     - energy from the supplies over the window, less the leakage and, for a rising output, the load's C V\ :sup:`2`. The leakage is the mean power over the last tenth of the window, because the supply current of a settled cell still rings from one time step to the next.
   * - Pin capacitance
     - charge that the input driver delivers over an edge, divided by the swing, at 150 ps slew and 1 fF load
   * - Leakage
     - power that the supplies and the input drivers deliver at an operating point, for every input state

A cell with side inputs gets a table for each side state that lets the arc through, and the Liberty takes the greatest value at each point, so a delay is that of the slowest side state.

.. list-table::
   :header-rows: 1

   * - Table index
     - Values
   * - input slew (ns)
     - 0.01, 0.04, 0.15, 0.5, 1.5
   * - output load (pF)
     - 0.001, 0.005, 0.02, 0.06, 0.15

The units and thresholds are the kit's: delays from 50% to 50%, slews from 20% to 80%, times in ns, capacitance in pF, energy in pJ and leakage in pW. Each cell declares VDD, VVDD and VSS as ``pg_pin`` groups.

Pulse generators
----------------

A cell whose ``[[cell]]`` entry in ``signoff/ilkeep.toml`` has ``bench = "pulse"`` is characterised as a pulse generator, which today is ilkeep_pgen_1. Such a cell needs one input and one output, and its model needs no function. Every point of its table must give a full high pulse after the input rises. The output has to rise through 20, 50 and 80% of the supply, fall back through 80, 50 and 20%, and end within 1% of ground. After the input falls, the output has to stay below 20% and end within 1% of ground. If any point gives no full pulse, for example because the output stage cannot charge the load within the pulse, the characteriser names each such point with the highest level that the output reached and writes no file.

A pulse generator has its own grid, with input slews of 0.01, 0.04, 0.1, 0.2 and 0.3 ns and loads of 1, 5, 10, 15 and 20 fF, and its Liberty gives those ends as the input's ``max_transition`` and the output's ``max_capacitance``. Drive its clock with a slew of 0.3 ns or less and load it with four buffer branches or fewer, because the tables hold nothing beyond. The chain's first inverter of ilkeep_pgen_1 switches at a higher level of CLK than its NAND, so a slower clock edge widens the pulse. In runs of the characteriser's pulse table on grids widened past the Liberty's, on the extracted netlist of commit 8816eae, at 0.3, 0.5 and 1.5 ns of slew with 20 fF and at 0.5 ns with 1 and 40 fF, it gave a full pulse at every point at both corners. At tt the pulse was 245 ps wide at 0.3 ns and 20 fF, 251 ps at 0.5 ns and 20 fF, 316 ps at 1.5 ns and 20 fF, and 230 ps at 0.5 ns and 40 fF.

The Liberty marks the output with ``pulse_clock : rise_triggered_high_pulse`` and gives it no function. Its timing is two groups related to the input. A ``combinational_rise`` group with ``positive_unate`` holds the delay and slew of the output rising, and a ``combinational_fall`` group with ``negative_unate`` holds those of the output falling, both measured from the input's rise. The pulse width is the fall delay less the rise delay, and the Liberty gives it nowhere else. You need the two groups because no single group does both jobs. A ``non_unate`` group also lets OpenSTA time the output from the falling input, and without a generated clock on the output it then clocks a flop on the output from the falling edge of the input's clock. A ``rising_edge`` group makes the output the start of a data path, and OpenSTA then reports the flops on the output as unclocked. With the two groups, OpenSTA carries the clock through the cell, both with and without a generated clock on the output.

The internal power gives ``rise_power`` the energy of the pulse, less the load's C V\ :sup:`2`, and ``fall_power`` the energy of the falling input, which moves only the delay chain. A power tool that counts one rise and one fall of the output for each cycle of the input then has the energy of the whole cycle. The leakage has one state for each level of the input.

``char/specify.py`` writes the rise and fall delays of the pulse as one path, ``(CLK => PL)``, and sets the model's ``specparam pulse_width`` to the fall delay less the rise delay at the same table point. Icarus applies the path delays only when you compile with ``-gspecify``, and the model then pulses at the Liberty's times. Without it, the output rises with no delay and stays high for the width. The datasheet gives the rise delay, the fall delay and the width at both corners.

The sign-off does not simulate these tables again, because the pulse bench stands in for the cell's logic and arcs. The comparison with a plain ngspice run in ``tests/python/test_char_pulse.py`` is therefore the only second measurement of them.

Verilog and datasheets
----------------------

The draw stage completes each Verilog model from the committed typical Liberty with ``char/specify.py``, which writes the delay of each arc at the second slew and the second load of its table (0.04 ns and 0.005 pF). It also writes one datasheet per cell with ``char/datasheet.py`` from both committed Liberty files and the template. Because both come from the committed Liberty, a rebuild gives the same bytes, and the sign-off's rebuilt check holds the committed Liberty to the rebuilt one within 1%.

Cost
----

In the characterise stage of a ``make libs`` of commit 8816eae on an 8-core machine, the inverter, the pulse generator and the tap took 10 simulations, 48 s of wall time and 104 s of ngspice CPU time at both corners. Each of the pulse generator's two tables took 39 to 48 s, because 16 to 18 of its 25 points ran again with a finer step, each of the inverter's two tables about 13 s, and each leakage run about 0.2 s.

A transient of the schematic flop (ilkeep_rsdpffa_1) over 5 ns at a 1 ps step takes 1.5 s of CPU time at tt, measured over ten runs in one ngspice process by a one-off script that is not in the repository. At that rate the flops' first Liberty, with about 9 delay arcs of 25 points and 11 constraint tables of 9 points each found in 10 bisection steps, would take about 120 CPU-minutes for both flops at both corners, and more on the extracted netlists, against a budget of 30. The flop characterisation therefore has to shorten its transients, lengthen its time step where the edges allow it, and start each bisection from its neighbour with fewer steps.

Checks
------

The sign-off simulates every table again at one grid point and at its sharpest bends, and compares capacitance, leakage and energy. The characteriser's own tests in ``tests/python`` hold its measurements to cases just past each threshold, its worst-value picks to unequal values in both orders, and its readers to missing and garbled inputs. The pulse generator's tests also read OpenSTA's and Yosys's view of a written pulse, and run its Verilog model in Icarus. Some figures are also compared with a second measurement. The inverter's rise delay at 150 ps and 20 fF is compared with a plain ngspice ``.meas`` in a deck of the study runner, within 2%, and the input capacitance is compared with the gate oxide capacitance of both gates plus the extracted wiring of the pin. The input capacitance comes to about 0.72 of that hand figure, because each channel exists over only part of the swing, and the test accepts 0.55 to 1.1. The pulse generator's rise delay, fall delay and width at 40 ps and 5 fF are compared with a plain ngspice ``.meas`` at tt, within 2%. Its committed rise and fall transitions at the slowest slew and the least load, 0.3 ns and 1 fF, are compared at both corners with a run at a 0.1 ps step, within 5% or 2 ps, whichever is larger.
