# Fault patches

Each named fault of the specification is a patch in this folder, applied with `patch -p1` to a copy of the project by the sign-off's faults check and built with `make cells`. A patch of the circuit also changes the variant A plan, so that the layout follows the schematic and extraction matches. The layout fault latch_on_vvdd_layout is built with `make layouts`, because extraction stops on the mismatch that the sign-off's lvs check must find. The first lines of every patch say that it is a deliberate test bug. A fault that the sign-off does not catch stands in `signoff/pending` with its measured values.
