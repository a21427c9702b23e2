#!/usr/bin/env python3
# Scan chain figures
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from waveforms import BenchError, Table, crossings, report, value_at  # noqa: E402

FLOPS = 4

# Sample the outputs this long before the next pulse, when every output has settled
GUARD = 100e-12

PASS_SHARE = 0.1


def pulses(table: Table, flop: int, vdd: float) -> list[tuple[float, float]]:
    """(rise, fall) of every PL pulse at one flop's pin."""
    edges = crossings(table.time, table[f"v(pl{flop})"], vdd / 2)
    if edges and edges[0][1] == "fall":
        raise BenchError(f"{table.path}: PL{flop} starts high")
    if len(edges) % 2:
        raise BenchError(f"{table.path}: PL{flop} is still high at the end of the run")
    return [(edges[i][0], edges[i + 1][0]) for i in range(0, len(edges), 2)]


def first_crossing(table: Table, column: str, start: float, stop: float, vdd: float) -> float | None:
    for moment, _ in crossings(table.time, table[column], vdd / 2):
        if start <= moment < stop:
            return moment
    return None


def scan_input(flop: int) -> str:
    return "v(si0)" if flop == 0 else f"v(sq{flop - 1})"


def wrong(level: float, expected: int, vdd: float) -> bool:
    return abs(level - expected * vdd) > PASS_SHARE * vdd


def hold_margins(table: Table, trains: list, ends: list, vdd: float) -> dict[tuple[int, int], float]:
    """Time from PL falling at each later flop to its SI changing, by flop and shift, where SI changes."""
    margins = {}
    for flop in range(1, FLOPS):
        for shift, (rise, _) in enumerate(trains[flop - 1]):
            change = first_crossing(table, scan_input(flop), rise, ends[flop - 1][shift], vdd)
            if change is not None:
                margins[flop, shift] = change - trains[flop][shift][1]
    if not margins:
        raise BenchError(f"{table.path}: SI of no later flop ever changes, so no hold margin was measured")
    return margins


def lag_ratios(table: Table, trains: list, ends: list, vdd: float) -> dict[tuple[int, int], float]:
    """Delay from Q to SQ over the pulse width at the same flop, by flop and shift, where Q changes."""
    ratios = {}
    for flop in range(FLOPS):
        for shift, (rise, fall) in enumerate(trains[flop]):
            q_change = first_crossing(table, f"v(q{flop})", rise, ends[flop][shift], vdd)
            if q_change is None:
                continue
            sq_change = first_crossing(table, f"v(sq{flop})", q_change, ends[flop][shift], vdd)
            if sq_change is None:
                raise BenchError(f"{table.path}: Q{flop} changes at {q_change:.4g} s and SQ{flop} never follows")
            ratios[flop, shift] = (sq_change - q_change) / (fall - rise)
    if not ratios:
        raise BenchError(f"{table.path}: Q of no flop ever changes")
    return ratios


def schedule(table: Table, vdd: float) -> tuple[list, list]:
    """The PL pulses of every flop and, for each pulse, the next rise or the end of the run."""
    trains = [pulses(table, flop, vdd) for flop in range(FLOPS)]
    counts = {len(train) for train in trains}
    if len(counts) != 1 or counts.pop() < FLOPS + 1:
        raise BenchError(f"{table.path}: the flops see {[len(train) for train in trains]} pulses, not one more than the chain is long")
    ends = [[rise for rise, _ in train[1:]] + [table.time[-1] + GUARD] for train in trains]
    return trains, ends


def figures(table: Table, vdd: float) -> dict[str, list[float]]:
    trains, ends = schedule(table, vdd)
    shifts = len(trains[0])

    # Take the shifted pattern from SI of the first flop as PL falls there
    pattern = [int(value_at(table.time, table["v(si0)"], fall) >= vdd / 2) for _, fall in trains[0]]

    # Count wrong bits, the cleared chain before the first pulse included
    errors = 0
    for flop in range(FLOPS):
        moment = trains[flop][0][0] - GUARD
        errors += any(wrong(value_at(table.time, table[f"v({name}{flop})"], moment), 0, vdd) for name in ("q", "sq"))
        for shift in range(shifts):
            expected = pattern[shift - flop] if shift >= flop else 0
            moment = min(ends[flop][shift], table.time[-1] + GUARD) - GUARD
            errors += any(wrong(value_at(table.time, table[f"v({name}{flop})"], moment), expected, vdd) for name in ("q", "sq"))

    margins = hold_margins(table, trains, ends, vdd)
    ratios = lag_ratios(table, trains, ends, vdd)
    return {"errors": [errors], "hold_margin_ps": [1e12 * min(margins.values())],
            "sq_lag_ratio": [min(ratios.values()), max(ratios.values())]}


if __name__ == "__main__":
    sys.exit(report("chain", "chain.dat", figures))
