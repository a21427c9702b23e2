#!/usr/bin/env python3
# Flop sizing study
from __future__ import annotations

import argparse
import sys

from runner import CORNERS, StudyError, bisect, pool, run, schematic

CELLS = {"A": "ilkeep_rsdpffa_1", "B": "ilkeep_rsdpffb_1"}
STEPS = 8

# Alternatives to the spec's sizes, each a set of (width, length) overrides in um
ALTERNATIVES = {
    "spec": {},
    "latch PMOS W 0.30": {"MLP1": (0.30, 0.13), "MLP2": (0.30, 0.13)},
    "latch PMOS L 0.20": {"MLP1": (0.15, 0.20), "MLP2": (0.15, 0.20)},
    "latch NMOS W 0.30": {"MLN1": (0.30, 0.13), "MLN2": (0.30, 0.13)},
    "latch NMOS L 0.20": {"MLN1": (0.20, 0.20), "MLN2": (0.20, 0.20)},
    "input NMOS W 0.50": {"MDN1": (0.50, 0.13), "MDN2": (0.50, 0.13), "MSIN1": (0.50, 0.13), "MSIN2": (0.50, 0.13), "MDPN": (0.50, 0.13)},
    "pass and P1, P2 W 0.40": {"MPASS1": (0.40, 0.13), "MPASS2": (0.40, 0.13), "MP1": (0.40, 0.13), "MP2": (0.40, 0.13)},
    "reset W 0.30": {"MR1": (0.30, 0.13), "MR2": (0.30, 0.13), "MP3": (0.30, 0.13)},
}


def dut(cell: str) -> str:
    return f"x1 d 0 0 pl clr retn q sq vdd vvdd 0 {cell}\ncq q 0 10f\ncsq sq 0 10f\n"


def powered(vdd: float) -> str:
    return f"vdd vdd 0 {vdd}\nvvdd vvdd 0 {vdd}\nvretn retn 0 {vdd}\n"


def write(cell: str, sizes: dict, vdd: float, data: int, pulse: str, buffer: str) -> str:
    """A powered flop that keeps the opposite of data, with D at data and PL from a pulse through a kit buffer."""
    kept = vdd * (1 - data)
    return (schematic(cell, sizes) + dut(cell) + powered(vdd) + f"vclr clr 0 0\nvd d 0 {vdd * data}\n"
            f"vpl pl_source 0 {pulse}\nxbuffer pl pl_source vdd 0 {buffer}\n"
            f".ic v(x1.s)={kept} v(x1.sb)={vdd - kept}\n")


def captures(corner: str, cell: str, sizes: dict, data: int, width_ps: float) -> bool:
    """Whether one PL pulse of this width, through a kit 4x buffer, writes data over the opposite state."""
    vdd = CORNERS[corner][1]
    body = (write(cell, sizes, vdd, data, f"pulse(0 {vdd} 0.5n 20p 20p {width_ps}p 10n)", "sg13g2_buf_4") +
            f".tran 1p {width_ps + 2000}p\n.meas tran qend find v(q) at={width_ps + 1900}p\n")
    return (run(corner, body, ["qend"])["qend"] > vdd / 2) == bool(data)


def clears(corner: str, cell: str, sizes: dict, width_ps: float) -> bool:
    """Whether one CLR pulse of this width, through a kit 4x buffer, clears a kept 1."""
    vdd = CORNERS[corner][1]
    body = (schematic(cell, sizes) + dut(cell) + powered(vdd) + "vd d 0 0\nvpl pl 0 0\n"
            f"vclr clr_source 0 pulse(0 {vdd} 0.5n 20p 20p {width_ps}p 10n)\n"
            "xbuffer clr clr_source vdd 0 sg13g2_buf_4\n"
            f".ic v(x1.s)={vdd} v(x1.sb)=0\n"
            f".tran 1p {width_ps + 2000}p\n.meas tran qend find v(q) at={width_ps + 1900}p\n")
    return run(corner, body, ["qend"])["qend"] < vdd / 2


def clock_to_q_ps(corner: str, cell: str, sizes: dict, data: int) -> float:
    """PL rising at the pin to Q, writing data over the opposite state, with PL through a kit 2x buffer."""
    vdd = CORNERS[corner][1]
    body = (write(cell, sizes, vdd, data, f"pulse(0 {vdd} 0.5n 50p 50p 250p 10n)", "sg13g2_buf_2") +
            f".tran 1p 2n\n.meas tran delay trig v(pl) val={vdd / 2} rise=1 targ v(q) val={vdd / 2} cross=1\n")
    return 1e12 * run(corner, body, ["delay"])["delay"]


def standby_pa(corner: str, cell: str, sizes: dict, kept: int) -> float:
    """Current from VDD with VVDD and every input at 0 V, RETN at 0 and the latch holding a state."""
    vdd = CORNERS[corner][1]
    body = (schematic(cell, sizes) + f"x1 0 0 0 0 0 0 q sq vdd 0 0 {cell}\n" +
            f"vdd vdd 0 {vdd}\n.ic v(x1.s)={vdd * kept} v(x1.sb)={vdd * (1 - kept)}\n"
            ".option method=gear\n.tran 10p 10n\n.meas tran supply avg i(vdd) from=5n to=10n\n")
    return -1e12 * run(corner, body, ["supply"])["supply"]


def study(variant: str, sizes: dict, corner: str) -> dict[str, float]:
    cell = CELLS[variant]
    if variant == "B":
        sizes = {device: size for device, size in sizes.items() if device != "MP3"}
    capture = max(bisect(lambda width: captures(corner, cell, sizes, data, width), 5, 600, STEPS) for data in (0, 1))
    clear = bisect(lambda width: clears(corner, cell, sizes, width), 5, 3000, STEPS)
    delay = max(clock_to_q_ps(corner, cell, sizes, data) for data in (0, 1))
    leakage = max(standby_pa(corner, cell, sizes, kept) for kept in (0, 1))
    return {"capture_ps": capture, "clear_ps": clear, "clock_to_q_ps": delay, "standby_pa": leakage}


def main() -> int:
    parser = argparse.ArgumentParser(description="least capture and clear widths and standby current of the flops")
    parser.add_argument("--alternatives", nargs="*", default=list(ALTERNATIVES), help="names of the size sets to study")
    args = parser.parse_args()
    unknown = [name for name in args.alternatives if name not in ALTERNATIVES]
    if unknown:
        print(f"flop_sizing: error: no size set {', '.join(unknown)}", file=sys.stderr)
        return 2

    jobs = {}
    with pool() as workers:
        for variant in CELLS:
            for name in args.alternatives:
                for corner in CORNERS:
                    print(f"flop_sizing: variant {variant}, {name}, {corner}", flush=True)
                    jobs[variant, name, corner] = workers.submit(study, variant, ALTERNATIVES[name], corner)
        print("| variant | sizes | corner | least capture (ps) | least clear (ps) | PL to Q, worst edge (ps) | standby, worst state (pA) |")
        print("|---|---|---|---|---|---|---|")
        failed = False
        for (variant, name, corner), job in jobs.items():
            try:
                result = job.result()
            except StudyError as error:
                print(f"flop_sizing: error: variant {variant}, {name}, {corner}: {error}", file=sys.stderr)
                failed = True
                continue
            print(f"| {variant} | {name} | {corner} | {result['capture_ps']:.0f} | {result['clear_ps']:.0f} | {result['clock_to_q_ps']:.0f} | {result['standby_pa']:.1f} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
