# Fault patches

Each named fault of the specification is a patch in this folder, applied with `patch -p1` to a copy of the project by the sign-off's faults check and built with `make cells`. The first lines of every patch say that it is a deliberate test bug. No fault is built yet, and each one stands in `signoff/pending` until the part that it tests exists.
