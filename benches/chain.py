#!/usr/bin/env python3
# Scan chain figures
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from waveforms import BenchError, Table, cpu_seconds, crossings, print_figures, read_table, run_folder, supply, value_at  # noqa: E402

FLOPS = 4

# Runs of the deck by the data file that each writes
RUNS = {"generated": "chain_generated.dat", "widest": "chain_widest.dat"}

# Sample the outputs this long before the next pulse, when every output has settled
GUARD = 100e-12

PASS_SHARE = 0.1

PS = 1e12


@dataclass
class Run:
    """What one run of the chain gives: its wrong bits, hold margins, SQ lags and pin widths."""
    path: str
    wrong: set = field(default_factory=set)
    margins: dict = field(default_factory=dict)
    ratios: dict = field(default_factory=dict)
    widths: list = field(default_factory=list)


def pulses(table: Table, flop: int, vdd: float) -> list[tuple[float, float]]:
    """(rise, fall) of every PL pulse at one flop's pin."""
    edges = crossings(table.time, table[f"v(pl{flop})"], vdd / 2)
    if not edges:
        raise BenchError(f"{table.path}: PL{flop} never pulses, so no shift can be judged")
    if edges[0][1] == "fall":
        raise BenchError(f"{table.path}: PL{flop} starts high, so its first pulse has no start")
    if len(edges) % 2:
        raise BenchError(f"{table.path}: PL{flop} is still high at the end of the run, so its last shift has no end")
    return [(edges[i][0], edges[i + 1][0]) for i in range(0, len(edges), 2)]


def first_crossing(table: Table, column: str, start: float, stop: float, vdd: float) -> tuple[float, str] | None:
    """The first crossing of half the supply in a window, with its direction."""
    for moment, sense in crossings(table.time, table[column], vdd / 2):
        if start <= moment < stop:
            return moment, sense
    return None


def scan_input(flop: int) -> str:
    return "v(si0)" if flop == 0 else f"v(sq{flop - 1})"


def wrong(level: float, expected: int, vdd: float) -> bool:
    return abs(level - expected * vdd) > PASS_SHARE * vdd


def schedule(table: Table, vdd: float) -> tuple[list, list]:
    """The PL pulses of every flop and, for each pulse, the next rise or the end of the run."""
    trains = [pulses(table, flop, vdd) for flop in range(FLOPS)]
    counts = {len(train) for train in trains}
    if len(counts) != 1 or counts.pop() < FLOPS + 1:
        raise BenchError(f"{table.path}: the flops see {[len(train) for train in trains]} pulses, "
                         "not one more than the chain is long at every flop")
    ends = [[rise for rise, _ in train[1:]] + [table.time[-1] + GUARD] for train in trains]
    return trains, ends


def wrong_bits(table: Table, trains: list, ends: list, vdd: float) -> set[tuple[int, int]]:
    """(flop, shift) of every bit whose Q or SQ is off the shifted pattern, shift -1 for the cleared chain."""
    # Take the shifted pattern from SI of the first flop as PL falls there
    pattern = [int(value_at(table.time, table["v(si0)"], fall) >= vdd / 2) for _, fall in trains[0]]

    found = set()
    for flop in range(FLOPS):
        moment = trains[flop][0][0] - GUARD
        if any(wrong(value_at(table.time, table[f"v({name}{flop})"], moment), 0, vdd) for name in ("q", "sq")):
            found.add((flop, -1))
        for shift in range(len(pattern)):
            expected = pattern[shift - flop] if shift >= flop else 0
            moment = min(ends[flop][shift], table.time[-1] + GUARD) - GUARD
            if any(wrong(value_at(table.time, table[f"v({name}{flop})"], moment), expected, vdd) for name in ("q", "sq")):
                found.add((flop, shift))
    return found


def hold_margins(table: Table, trains: list, ends: list, vdd: float) -> dict[tuple[int, int], float]:
    """Time from PL falling at each later flop to its SI changing, by flop and shift, where SI changes."""
    margins = {}
    for flop in range(1, FLOPS):
        for shift, (rise, _) in enumerate(trains[flop - 1]):
            change = first_crossing(table, scan_input(flop), rise, ends[flop - 1][shift], vdd)
            if change is not None:
                margins[flop, shift] = change[0] - trains[flop][shift][1]
    return margins


def lag_ratios(table: Table, trains: list, ends: list, vdd: float) -> tuple[dict[tuple[int, int], float], set[tuple[int, int]]]:
    """Delay from Q to SQ over the pulse width at the same flop, by flop and shift, where Q changes.

    A shift in which SQ never follows Q, or first moves the other way, gives no ratio and is returned
    as a wrong bit."""
    ratios, unfollowed = {}, set()
    for flop in range(FLOPS):
        for shift, (rise, fall) in enumerate(trains[flop]):
            q_change = first_crossing(table, f"v(q{flop})", rise, ends[flop][shift], vdd)
            if q_change is None:
                continue
            sq_change = first_crossing(table, f"v(sq{flop})", q_change[0], ends[flop][shift], vdd)
            if sq_change is None or sq_change[1] != q_change[1]:
                how = "never follows" if sq_change is None else f"crosses the other way at {sq_change[0]:.4g} s"
                print(f"chain: {table.path}: Q{flop} {q_change[1]}s at {q_change[0]:.4g} s in shift {shift} "
                      f"and SQ{flop} {how}, counted as a wrong bit", flush=True)
                unfollowed.add((flop, shift))
                continue
            ratios[flop, shift] = (sq_change[0] - q_change[0]) / (fall - rise)
    return ratios, unfollowed


def measure(table: Table, vdd: float) -> Run:
    """Every figure of one run of the chain."""
    trains, ends = schedule(table, vdd)
    ratios, unfollowed = lag_ratios(table, trains, ends, vdd)
    return Run(table.path, wrong_bits(table, trains, ends, vdd) | unfollowed, hold_margins(table, trains, ends, vdd),
               ratios, [fall - rise for train in trains for rise, fall in train])


def figures(generated: Run, widest: Run) -> tuple[dict[str, list[float]], list[str]]:
    """The figures of both runs, and why any figure that the sign-off reads could not be measured.

    Errors count over both runs and the hold margin is the least over both. The SQ lag is judged on
    the generated pulse, the pulse that a user gets."""
    result = {"errors": [len(generated.wrong) + len(widest.wrong)]}
    missing = []
    for name, run in (("generated", generated), ("widest", widest)):
        if not run.margins:
            missing.append(f"{run.path}: SI of no later flop ever changes, so the {name} run gives no hold margin")
    if not missing:
        result["hold_margin_ps"] = [PS * min(min(generated.margins.values()), min(widest.margins.values()))]
    for name, run in (("generated", generated), ("widest", widest)):
        if run.margins:
            result[f"hold_{name}_ps"] = [PS * min(run.margins.values())]
    if generated.ratios:
        result["sq_lag_ratio"] = [min(generated.ratios.values()), max(generated.ratios.values())]
    else:
        missing.append(f"{generated.path}: SQ follows Q in no shift of any flop, so the generated run gives no SQ lag")
    if widest.ratios:
        result["sq_lag_widest_ratio"] = [min(widest.ratios.values()), max(widest.ratios.values())]
    for name, run in (("generated", generated), ("widest", widest)):
        result[f"width_{name}_ps"] = [PS * min(run.widths), PS * max(run.widths)]
    return result, missing


def main() -> int:
    print("chain: kit sg13g2_buf_2 cells stand in for ilkeep_buf_2 in every PL branch", flush=True)
    try:
        folder = run_folder()
        vdd = supply()
        runs = {}
        for name, data in RUNS.items():
            print(f"chain: reading {folder / data}", flush=True)
            runs[name] = measure(read_table(folder / data), vdd)
            run = runs[name]
            print(f"chain: {name} run, {len(run.wrong)} wrong bits, {len(run.margins)} hold margins, "
                  f"{len(run.ratios)} SQ lags, pin widths {PS * min(run.widths):.2f} to {PS * max(run.widths):.2f} ps", flush=True)
        result, missing = figures(runs["generated"], runs["widest"])
        result["cpu_s"] = [cpu_seconds(folder, len(RUNS))]
    except BenchError as error:
        print(f"chain: error: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    for reason in missing:
        print(f"chain: error: {reason}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
