#!/usr/bin/env python3
# Standby leakage figures
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from waveforms import BenchError, Table, crossings, report, value_at  # noqa: E402

# Read every current this long after VVDD reaches 0 V, as its average over the window that ends there
MOMENTS = {"10us": 10e-6, "100us": 100e-6}
WINDOW = 200e-9
RATIO_MOMENT = "100us"

# VVDD counts as 0 V at or below this level
OFF_LEVEL = 1e-3

PASS_SHARE = 0.1

# Supply source, state node, kept state and the VVDD that times the sleep of each copy. The kit flop is
# powered throughout, and is read at the moments of the copy of variant A that keeps its state.
COPIES = {
    "a_one": ("i(vaone)", "v(xaone.s)", 1, "v(vvddaone)"),
    "a_zero": ("i(vazero)", "v(xazero.s)", 0, "v(vvddazero)"),
    "kit_one": ("i(vkone)", "v(qkone)", 1, "v(vvddaone)"),
    "kit_zero": ("i(vkzero)", "v(qkzero)", 0, "v(vvddazero)"),
}
OURS = ("a_one", "a_zero")
KIT = ("kit_one", "kit_zero")


def average(table: Table, column: str, start: float, stop: float) -> float:
    """Time average of a waveform over a window, by the trapezoidal rule."""
    if not table.time[0] <= start < stop <= table.time[-1]:
        raise BenchError(f"{table.path}: window {start:.4g} to {stop:.4g} s lies outside the run")
    points = [(start, value_at(table.time, table[column], start))]
    points += [(moment, value) for moment, value in zip(table.time, table[column]) if start < moment < stop]
    points.append((stop, value_at(table.time, table[column], stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def sleep_start(table: Table, column: str, vdd: float) -> float:
    """The moment VVDD reaches 0 V, after checking that it starts powered and stays at 0 V to the end."""
    vvdd = table[column]
    if vvdd[0] < (1 - PASS_SHARE) * vdd:
        raise BenchError(f"{table.path}: {column} starts at {vvdd[0]:.3f} V, so the copy was never powered")
    falls = crossings(table.time, vvdd, OFF_LEVEL, "fall")
    if not falls:
        raise BenchError(f"{table.path}: {column} never reaches 0 V")
    start = falls[0][0]
    highest = max((value for moment, value in zip(table.time, vvdd) if moment > start), default=0.0)
    if highest > OFF_LEVEL:
        raise BenchError(f"{table.path}: {column} rises to {1000 * highest:.4g} mV after reaching 0 V")
    return start


def check_state(table: Table, copy: str, moment: float, vdd: float) -> None:
    _, node, kept, _ = COPIES[copy]
    level = value_at(table.time, table[node], moment)
    if abs(level - kept * vdd) > PASS_SHARE * vdd:
        raise BenchError(f"{table.path}: copy {copy} should keep {kept} at {moment:.4g} s, but {node} is at {level:.3f} V")


def supply_pa(table: Table, copy: str, moment: float, vdd: float) -> float:
    """Current drawn from one copy's supply over the window that ends at a moment, after checking that the copy keeps its state."""
    check_state(table, copy, moment, vdd)
    drawn = -1e12 * average(table, COPIES[copy][0], moment - WINDOW, moment)
    if drawn <= 0:
        raise BenchError(f"{table.path}: copy {copy} draws {drawn:.3g} pA, so its supply feeds nothing")
    return drawn


def worst_ratio(ours: dict[int, float], kit: dict[int, float]) -> float:
    """The greatest ratio of our current to the kit flop's, taken state by state."""
    if set(ours) != set(kit) or not ours:
        raise BenchError(f"states {sorted(ours)} and {sorted(kit)} do not pair up")
    return max(ours[state] / kit[state] for state in ours)


def figures(table: Table, vdd: float) -> dict[str, float]:
    starts = {copy: sleep_start(table, COPIES[copy][3], vdd) for copy in COPIES}
    for copy, start in starts.items():
        print(f"{copy}: sleep from {start:.4g} s, read at " + ", ".join(f"{start + delay:.4g}" for delay in MOMENTS.values()) + " s")

    # Check every copy's state at every moment
    for copy, start in starts.items():
        for delay in MOMENTS.values():
            check_state(table, copy, start + delay, vdd)

    # Read variant A at every moment and the kit flop at the moment of the ratio
    result = {}
    for copy in OURS:
        for label, delay in MOMENTS.items():
            result[f"{copy}_{label}_pa"] = supply_pa(table, copy, starts[copy] + delay, vdd)
    for copy in KIT:
        result[f"{copy}_pa"] = supply_pa(table, copy, starts[copy] + MOMENTS[RATIO_MOMENT], vdd)

    ours = {COPIES[copy][2]: result[f"{copy}_{RATIO_MOMENT}_pa"] for copy in OURS}
    kit = {COPIES[copy][2]: result[f"{copy}_pa"] for copy in KIT}
    result["a_cell_ratio"] = worst_ratio(ours, kit)
    return result


if __name__ == "__main__":
    sys.exit(report("leakage", "leakage.dat", figures))
