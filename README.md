# ilkeep

ilkeep generates state-retention standard cells for the IHP SG13G2 kit. A cell keeps its state on an always-on latch while the virtual supply (VVDD) of its block is off, and one active-low pin (RETN) controls retention. The core cell is the single-control retention pulsed flop of the paper "Area and Power-Delay Efficient State Retention Pulse-triggered Flip-flops with Scan and Reset Capabilities" (K. Shi).

You give the generator a cell spec and it draws the layout and writes the schematic, the abstract and the Verilog model. The project's characteriser then builds the Liberty files from ngspice runs on the extracted cells. Every cell sits in one 7-track template of 2.94 um, described in `template/ilkeep_7t.toml`.

## Cells

This release draws the cells below, with the sizes of the LEF that `make` writes. The other cells of the first release are listed with their reasons in `signoff/pending`.

| Cell | Function | Size (um) |
|---|---|---|
| ilkeep_inv_1 | Y = !A | 1.44 x 2.94 |
| ilkeep_pgen_1 | PL pulses high on each rising CLK | 9.12 x 2.94 |
| ilkeep_rsdpffa_1 | retention pulsed flop, scan and clear, variant A | 20.16 x 2.94 |
| ilkeep_tap | ties the NWell strip to VVDD and the substrate to VSS | 1.44 x 2.94 |

The inverter, the pulse generator and the tap have Liberty at tt and slow_hot and a datasheet in `doc/datasheets`. The pulse generator makes PL = CLK AND NOT(CLK delayed through five inverters), and `doc/flop_study.rst` gives the width of its pulse at the flops' pins. The retention flop `ilkeep_rsdpffa_1` (variant A) has a layout, a LEF and an extracted netlist, and its Liberty comes with variant B, so `make` does not characterise it yet. `ilkeep_rsdpffb_1` (variant B, whose reset path has no retention device P3) has a schematic and a Verilog model but no layout yet. Keep CLR low while PL is high. With CLR held high over a PL pulse the flop passes D to Q for the width of the pulse before it clears, while the Verilog models of both variants hold Q at 0, because R2 opens the clear path only while PL is low. In a one-off run of the extracted variant A, not in the repository, with an ideal 240 ps pulse, D at 1 and a kept 0, Q rose to the rail at tt and at slow_hot and SQ to about half the supply at tt, and both fell back to 0 after the pulse. Variant B's schematic has the same R2 and has not been run in this case. The flops' specs give the `variant` and the options `scan` and `clear`, each 0 or 1, and the variant A plan draws only scan and clear both 1. `doc/flop_study.rst` gives their circuit, their sizes, variant A's layout and the runs behind them.

Every cell has the supply pins below.

| Pin | Layer | Meaning |
|---|---|---|
| VSS | Metal1 rail at y = 0 | ground |
| VVDD | Metal1 rail at y = 2.94 um | switched supply, which also biases the NWell strip |
| VDD | Metal2 line at y = 1.68 um | always-on supply, joined by abutment |

Cells are tapless. Place `ilkeep_tap` in every row at most 36 um apart, so that every device lies within LU.b of a substrate tie. The tap cuts the pSD strip only inside its own width, so the taps of neighbouring rows may stand at any offset to each other.

## Building

You need the tools below. `make` installs the system and Python packages that are missing (it must run as root for the system packages) and expects the others on PATH.

| Tool | Used for |
|---|---|
| cmake, g++, toml++, GoogleTest | the generator and its unit tests |
| Python 3.11 | the characteriser, and the Verilog delays and datasheets that it completes |
| pytest, gdstk, klayout (Python packages) | tests that read the views back, and the rule extractor |
| Icarus Verilog | the test of the flop models |
| signoff | the sign-off of the library (DRC, LVS, extraction, LEF, models, benches) |
| KLayout, Magic, Netgen, ngspice | run by the sign-off |
| OpenROAD | runs the pin access test of the block flow |
| IHP SG13G2 under `$PDK_ROOT` | rules, layers and device models |

Set `PDK_ROOT` to the folder that holds `ihp-sg13g2` before you run `make`. When `PDK_ROOT` is unset, the install stage stops with "PDK_ROOT is not set", and when it names a folder without the kit, the message gives the path `$PDK_ROOT/ihp-sg13g2` that it checked.

Two commands cover normal use:

```
make          # install what is missing, build the generator, draw, extract and characterise every cell
make check    # run the unit tests, the Python tests and the sign-off
```

`make` makes the Python environment `.venv` in the checkout, which holds pytest, gdstk and the klayout module, so you run a Python test with `.venv/bin/python -m pytest tests/python/test_views.py`. `JOBS` sets the parallel compile jobs of the generator, the unit tests that run at once and the characteriser's ngspice workers, and is the machine's core count unless you give it, as in `make JOBS=2`. In the run of `.ci/run` on a clean clone of commit a04b1e5 on 8 cores, `make` took about 45 s and `make check` about 12 minutes, of which the unit tests took 4 s, the Python tests 230 s, the pin access test 3 s and the sign-off 455 s.

`make check` ends with the sign-off's summary. A cell of the release that has no layout yet stands in it as open items, each line ending with the reason from `signoff/pending` in brackets, such as `error ilkeep_buf_2/tt/run: ... [open: not drawn yet, ...]`, and the run ends in `SIGNOFF OPEN`. The sign-off prints the first of these items for each check and writes every item, with its figures, to `build/signoff/ilkeep/report.json`.

`make layouts` configures a fresh generator build, draws every cell and copies the rebuilt views over the committed ones, and `make cells` then extracts every drawn cell, without characterisation. With `ONLY="CELL ..."`, `make cells` still draws every cell, which takes under a second, but extracts only the named ones, as the build of each fault does for the cells that its patch touches. Extraction compares each layout with its committed schematic and stops on a mismatch. `make views` copies the rebuilt LEF, CDL, Verilog and datasheet views over the committed ones after a change to a spec or the generator. `make libs` characterises every drawn cell but the flops, copies the rebuilt Liberty over the committed files in `lib/`, and then does what `make views` does, so that the Verilog delays and datasheets follow the new Liberty.

## Generator

The generator is `build/cmake/ilkeep`, which `make` builds. From the project's root, this command writes the inverter's and the tap's views into a folder `views` of their own:

```
build/cmake/ilkeep --template template/ilkeep_7t.toml --out views specs/ilkeep_inv_1.toml specs/ilkeep_tap.toml
```

Keep your own runs out of `build/`, because the sign-off reads the views that `make` writes there. The generator writes the views of every spec under the output folder, as below. A family without a layout plan gets no GDS or LEF.

| Folder | View |
|---|---|
| `gds/CELL.gds` | layout |
| `lef/CELL.lef`, `lef/ilkeep_7t_site.lef` | abstract and site |
| `cdl/CELL.cdl` | schematic |
| `verilog/CELL.v` | model, to which the draw stage of `make` adds the specify delays of the committed Liberty |

| Option | Meaning |
|---|---|
| `--template FILE` | the row template, given once |
| `--out FOLDER` | the output folder, given once, made with its parents when missing |
| `--help` | print the options and exit 0 |
| `--` | take every later argument as a spec |

An option's value may also follow an equals sign, as in `--out=views`. Only regular files are read as specs and templates, so a FIFO or a device is refused at once. The exit code is 0 on success, and 1 when an option or an input is refused or a view cannot be written. A refused command line is named in the message, such as "--out given twice", with the usage line below it, and every refusal of an input names the file and the key.

### All or nothing

A run writes all of its views or none. It first builds every view in memory, so a refused spec or template stops it before any file is made. It then writes each view under a hidden temporary name in its folder. Once all are written, it keeps a hard link to each earlier view under a second hidden name and renames the temporary file over the view, one view after another. When every view is in place, it removes the kept links and prints "built CELL from SPEC" for each cell.

While it writes, the generator holds SIGINT, SIGTERM and SIGHUP. It looks for a held signal after each file and each rename. When one has arrived, or when a write, a link or a rename fails (a full disk, a read-only folder, an immutable view), it renames each kept link back over its view, removes every new view that had no earlier one, every temporary file and every folder that it made, and stops. A signal then ends the run with the signal's own status, 130 for SIGINT, after the message "stopped by SIGINT while writing views; every earlier view is as it was". A signal that arrives while the kept links are removed finds every new view in place and ends the run the same way. A stop signal that the run was started with ignored, as a shell does with SIGINT for a job in the background, stays ignored and does not stop the run. Nothing can undo a SIGKILL, which may leave hidden files beside the views.

### Specs

A spec gives the cell name, the family and the size of each device of the family's circuit. A cell name starts with a letter and holds letters, digits and underscores, and it is at most 32 characters long, the GDSII format's limit for a structure name. It may not be a Verilog or SystemVerilog keyword, the template's site name, the site's LEF name (`ilkeep_7t_site`) or, for a family other than tap, the template's tap name. Each device has a `width` in um on the 5 nm grid, a `length` of at least Gat.a, both at most 100 um, and a whole number of `fingers`, each at least Act.a wide.

| Family | Variant | Options | Devices |
|---|---|---|---|
| inverter | none | none | MN, MP |
| tap | none | none | none |
| pulse_generator | none | none | MC1N to MC5N and MC1P to MC5P (delay chain), MNC, MND, MPC, MPD (NAND2), MON, MOP (output inverter) |
| retention_flop | A or B | `scan` and `clear`, each 0 or 1 | those of `specs/ilkeep_rsdpffa_1.toml` that the variant and options keep |

Every family refuses a key that it does not use, a device that its circuit lacks and a second spec of the same cell in one run. Each family's plan refuses what it cannot draw, as below, naming the device's or the option's key.

| Family | The plan also refuses |
|---|---|
| inverter | more than one finger, and MN and MP of different lengths |
| tap | a cell name other than the template's tap name |
| pulse_generator | MON and MOP with other than two fingers, and the other devices with more than one |
| retention_flop | variant A with `scan` or `clear` at 0, more than one finger, and any cell of variant B, which gets its schematic and model only |

A spec that sizes a device which its options leave out is refused naming the option, so a copy of `specs/ilkeep_rsdpffa_1.toml` with `scan = 0` is refused at `options.scan`. The output drive option is refused until a family draws more than one drive. A width that a plan cannot draw is refused with the device's key and the range that the plan fits. Each plan draws every NMOS from 0.15 to 0.67 um and every PMOS from 0.15 to 0.72 um per finger, the heights of the template's bands, except for the devices below. `doc/cell_plans.rst` lists every range.

| Family | Devices | Widths (um) |
|---|---|---|
| pulse_generator | MC1N, MC2N | 0.15 to 0.345 |
| pulse_generator | MON, MOP (two fingers) | 0.30 to 1.34, 0.30 to 1.44 |
| retention_flop A | MPASS1, MP1, MPASS2, MP2 | 0.15 to 0.56 |
| retention_flop A | MLN1, MLN2 | 0.15 to 0.32, and only one of them above 0.30 |
| retention_flop A | MLP1, MLP2 | 0.15 |

Every layout is drawn from a plan of its family by one drawer, which places the devices in columns at the pitches that the rules give and wires them as the plan says. The drawer checks every plan against the circuit before it draws, and refuses a plan that breaks a rule, naming the cell and the column or net. `doc/cell_plans.rst` describes plans and what the drawer checks.

## Liberty

The Liberty files hold every drawn cell at the corners of the specification, with the kit's units and thresholds.

| Corner | File |
|---|---|
| tt (1.20 V, 25 C) | `lib/ilkeep_tt_1p20V_25C.lib` |
| slow_hot (ss, 1.08 V, 125 C) | `lib/ilkeep_ss_1p08V_125C.lib` |

The cells are characterised at these two corners only, and the sign-off runs its benches there, except that the fast_capture row runs fast transistors at 25 C at the supply of each corner. At the kit's fast corner (ff, 1.32 V, -40 C), variant A behind ilkeep_pgen_1 captured every write of the fast_capture bench, with CLK at 0.3 ns, in 30 mismatch samples, in a run of `python3 benches/fast_capture.py --process ff --vdd 1.32 --temp -40` on the extracted netlists of commit 8816eae. No other bench has been run there.

`make` characterises into `build/lib`, and the sign-off holds the committed files to those within 1%. The Verilog models take each delay from the committed typical Liberty at 0.04 ns slew and 0.005 pF load, and every datasheet in `doc/datasheets` is generated from both committed files and the template. `doc/characterisation.rst` gives the characteriser's method, its tables and its cost.

## Sign-off

The library is signed off by the command `signoff`, configured in `signoff/ilkeep.toml`. The specification's limits are in `signoff/ilkeep.limits.toml`, which is locked and never edited here. When a folder `../shared/lock` lies beside the project, the sign-off compares the locked file with it, and `rsync -rl --exclude pending ../shared/lock/ .` brings the project's copy up to date.

Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items of `signoff/pending`, where each open item stands with its reason. `make check` passes on `SIGNOFF OPEN`, so it stays green while items are open, and fails on `SIGNOFF FAIL` or a run that ends without a verdict. CI prints `signoff/pending` before it builds, and the sign-off prints each open item with its result.

## Benches

The benches of the specification are ngspice decks in `benches/`, each with a Python script that reads the waveforms the deck writes and prints the figures that the specification's rows name. The sign-off runs them at tt and slow_hot, on the extracted netlists when every cell of a bench has a layout, and on the schematics until then. The retention rows also run in 30 mismatch samples at tt. Every script also prints `cpu_s`, the simulator's analysis time of the run.

| Bench | Deck | Figures |
|---|---|---|
| retention_a, retention_b | `benches/retention_a.sp`, `benches/retention_b.sp` | errors (with q_errors, sq_errors, s_errors and sb_errors), disturb_pct, vvdd_sleep_mv, retn_low_pulses |
| chain_a, chain_b | `benches/chain_a.sp`, `benches/chain_b.sp` | errors, hold_margin_ps (with the margin of each run), sq_lag_ratio, and the pin widths of the generated and the widest pulse |
| leakage | `benches/leakage.sp` | a_cell_ratio, and each copy's current in pA 10 us and 100 us into the sleep |
| compare | `benches/compare.sp` | a_delay_ratio, a_energy_ratio, a_pdp_ratio, a_idle_ratio, and the delays, energies and idle currents behind them |
| pulse | `benches/pulse.sp` | capture_margin, and the pulse and capture widths in ps |
| fast_capture | `benches/fast_capture.inc`, run by `benches/fast_capture.py` | failed_writes, with errors, writes, and the least and greatest PL width at the flop's pin in ps |

The retention, chain and compare benches take PL from the extracted ilkeep_pgen_1 through kit sg13g2_buf_2 branches, which stand in for ilkeep_buf_2 until that cell exists, and a kit PMOS of 4.2 um stands in for ilkeep_hdrsw_4. The leakage and compare benches hold variant A alone until variant B is drawn, so that they run on A's extracted netlist. The fast_capture bench writes 0, 1 and 0 into variant A behind the extracted generator, whose CLK is a straight ramp with the generator's max_transition from the typical Liberty. Its script sets fast transistors with mismatch and fast resistors and capacitors itself, and runs 30 mismatch samples at the corner's supply and 25 C, where the write speeds up less than the pulse narrows. To run it at another process, supply or temperature, use `python3 benches/fast_capture.py --process tt --vdd 1.08 --temp 125 --netlist build/extracted/ilkeep_pgen_1.spice --netlist build/extracted/ilkeep_rsdpffa_1.spice --out DIR`.

To run one bench while you design, use `signoff sim signoff/ilkeep.toml retention_a`. The sizing study's scripts are in `study/` and are described in `doc/flop_study.rst`.

### Budget

The sign-off's simulations are counted below as runs times the analysis time of one run, as each bench prints it in `cpu_s`, from `signoff run signoff/ilkeep.toml` on commit 3527f9a. Each ngspice run uses one thread, so on 2 cores the benches need about half their CPU time in wall time.

| Bench | Runs | CPU s per run | CPU s |
|---|---|---|---|
| retention_a | 32 (two corners and 30 mismatch samples) | 21 | 666 |
| retention_b | 32 | 18 | 591 |
| chain_a, chain_b | 2 each | 22 to 23 | 90 |
| compare | 2 | 53 | 107 |
| pulse | 2 | 35 | 69 |
| leakage | 2 | 14 | 27 |
| faults, each row at both corners | 14 | 30 on average | 414 |
| total | 86 | | 1964 |

The fast_capture bench, which came later, took 397 s of ngspice analysis time for its 30 samples at slow_hot and 407 s at tt in `signoff run signoff/ilkeep.toml` on commit 8816eae on 8 cores, where its samples shared the cores with the other benches. Each fault's build also configures the generator, builds it alone (about 25 CPU s) and extracts the cells that its patch touches. On 2 cores the whole sign-off took 1,335 s of wall time and 2,488 s of CPU time, and the whole of `.ci/run` 1,641 s, in a run of `.ci/run` on a clean clone of commit 3625707, limited to 2 cores with taskset.

## Pin access

The pin access test places one instance of a cell in a small block and asks OpenROAD's detailed router where it can reach each signal pin, so that a pin that the router cannot reach fails here and not in a routed block. `make check` runs it as the stage `pin-access` on the LEF that `make` writes for every drawn cell. To run it on the committed LEFs of some cells, use `make -C block pin-access CELLS="ilkeep_inv_1 ilkeep_pgen_1"`. You need `openroad` on PATH and `PDK_ROOT` set.

For each cell, `block/pin_access.py` writes a netlist that puts every signal pin on a net and a port of its own, and runs `block/pin_access.tcl` in OpenROAD twice, once with the cell in R0 and once in MX. Each run reads the kit's tech LEF, the cell's LEF and the site LEF `ilkeep_7t_site.lef` from the same folder, floorplans two rows of the site ilkeep_7t, and makes Metal1 tracks at the template's `track_pitch` and Metal2 tracks at its `metal2_pitch` and `metal2_x_offset`. It routes signals on Metal2, so that every access point of a Metal1 pin is a Via1 landing, and then runs `pin_access`. The router stops at the first pin that has no access point, so the script counts that pin as 0 and runs again with the pin unconnected. Each run keeps its netlist and log in `build/block/pin_access/CELL/ORIENTATION/run_N`.

The script prints each signal pin's access points in both orientations and ends with `pin_access: PASS`, or with a line `pin_access: FAIL` for each reason below. The router searches each pin only until it has found two points at one cost level, so a count above two shows what that level gave and not every place where the pin can be reached. Supply pins (USE POWER or GROUND, which are VDD, VVDD and VSS) are not judged.

| The test fails when | The message names |
|---|---|
| a signal pin has fewer than two access points in R0 or in MX | the cell, the orientation, the pin and its count |
| every signal pin has access points, but no pattern of them fits all pins together (the router's DRT-0085) | the cell, the orientation and the log |
| a cell has no signal pin and its class is neither CORE WELLTAP nor CORE SPACER | the cell |
| openroad is not on PATH, `PDK_ROOT` is not set, or a LEF or the template is missing or unreadable | the file |
| OpenROAD reports an error, crashes or runs longer than `--timeout` (600 s) | the log |
| the log has a line that the script cannot parse or a warning that it does not expect | the log and the line |

The cases in `tests/cases/pin_access` and `tests/python/test_pin_access.py` hold the test to these rules. They include the LEF of the first drawing of ilkeep_rsdpffa_1, whose SI and PL lie wholly under the cell's own Metal2 and have no access point, and the LEF of its sized second drawing with R1 0.48 um from P3, whose RETN and CLR have no access pattern together.

## Rules and template

`src/rules/sg13g2_rules.hpp` is generated by `tools/extract_rules.py` from the kit's KLayout rule values and layer table, with each constant named after its rule. Run the script again when the kit changes. The template gives each value with the rule that fixes it, and the generator refuses a template or spec that breaks a rule, naming the file and key. The library is drawn on this one template, so the generator also refuses a template whose track count, layers or nets differ from what it draws. It refuses rails narrower than M1.a, a rail or VDD line whose edges would leave the 5 nm grid, side margins below those that each reason in the template's `devices` group gives, and Metal2 tracks that do not lie at the same places in a cell and in its mirror image (the pitch must divide the site width, and the offset must be half the pitch). The band of the always-on islands follows from the NWell strips of the rows above and below, which are mirrored about the shared rails, so the generator also refuses a typed band that differs from the one that those strips and NW.b1 give.
