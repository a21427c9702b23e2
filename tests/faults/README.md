# Fault patches

Each named fault of the specification, and each fault kept from the random draws of single-device mutants, is a patch in this folder. The sign-off's faults check applies it with `patch -p1` to a copy of the project and builds it with `make cells ONLY=CELL`, which draws every cell and extracts only the cells that the patch touches. A patch of the circuit also changes the variant A plan, so that the layout follows the schematic and extraction matches. The layout fault latch_on_vvdd_layout is built with `make layouts`, because extraction stops on the mismatch that the sign-off's lvs check must find. The first lines of every patch say that it is a deliberate test bug. A fault that no row catches stands in `signoff/pending` with its measured values.

| Patch | Fault | Row that must fail |
|---|---|---|
| delete_p3.patch | P3 deleted in variant A | retention_a_errors |
| latch_on_vvdd_circuit.patch | latch PMOS sources on VVDD, circuit and plan | retention_a_errors |
| latch_on_vvdd_layout.patch | latch supply shorted to VVDD in the layout only | lvs of ilkeep_rsdpffa_1 |
| bypass_t2.patch | T2 held on in both variants | chain_a_hold, chain_b_hold |
| msip1_gate_n1.patch | MSIP1 gated by N1 in variant A | compare_a_idle |
| msqp_half.patch | MSQP at half width in variant A | chain_a_sq_lag |
| mln1_source_n4.patch | MLN1's source on N4 in variant B | leakage_b_cell |
