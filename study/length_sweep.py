#!/usr/bin/env python3
# Off current against channel length
from __future__ import annotations

import sys

from runner import CORNERS, StudyError, pool, run

LENGTHS = (0.13, 0.15, 0.20, 0.30, 0.50)
WIDTH = 0.15


def off_pa(corner: str, model: str, length: float) -> float:
    """Drain current of an off device, gate on its source, with the full supply across it."""
    vdd = CORNERS[corner][1]
    if model == "sg13_lv_nmos":
        body = f"vd d 0 {vdd}\nxm d 0 0 0 {model} w={WIDTH}u l={length}u ng=1\n"
    else:
        body = f"vs s 0 {vdd}\nvd d 0 0\nxm d s s s {model} w={WIDTH}u l={length}u ng=1\n"
    body += ".control\nop\nlet off = abs(i(vd))\nprint off\n.endc\n"
    return 1e12 * run(corner, body, ["off"])["off"]


def main() -> int:
    models = ("sg13_lv_nmos", "sg13_lv_pmos")
    with pool() as workers:
        jobs = {}
        for model in models:
            for corner in CORNERS:
                print(f"length_sweep: {model} at {corner}", flush=True)
                for length in LENGTHS:
                    jobs[model, corner, length] = workers.submit(off_pa, corner, model, length)
        print(f"| device, W = {WIDTH} um | corner | " + " | ".join(f"L = {length:.2f} um" for length in LENGTHS) + " |")
        print("|---|---|" + "---|" * len(LENGTHS))
        try:
            for model in models:
                for corner in CORNERS:
                    values = [jobs[model, corner, length].result() for length in LENGTHS]
                    print(f"| {model} | {corner} | " + " | ".join(f"{value:.3g} pA" for value in values) + " |")
        except StudyError as error:
            print(f"length_sweep: error: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
