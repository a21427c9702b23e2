#!/usr/bin/env python3
# Standby leakage figures
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from waveforms import BenchError, Table, report, value_at  # noqa: E402

# Average over the last quarter of the run, long after the kit flop's clock edge
WINDOW = (750e-9, 1000e-9)

PASS_SHARE = 0.1

# Supply source, state node and kept state of each copy
COPIES = {
    "a_one": ("i(vaone)", "v(xaone.s)", 1),
    "a_zero": ("i(vazero)", "v(xazero.s)", 0),
    "kit_one": ("i(vkone)", "v(qkone)", 1),
    "kit_zero": ("i(vkzero)", "v(qkzero)", 0),
}


def average(table: Table, column: str, start: float, stop: float) -> float:
    """Time average of a waveform over a window, by the trapezoidal rule."""
    if not table.time[0] <= start < stop <= table.time[-1]:
        raise BenchError(f"{table.path}: window {start:.4g} to {stop:.4g} s lies outside the run")
    points = [(start, value_at(table.time, table[column], start))]
    points += [(moment, value) for moment, value in zip(table.time, table[column]) if start < moment < stop]
    points.append((stop, value_at(table.time, table[column], stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def supply_pa(table: Table, copy: str, vdd: float) -> float:
    """Current drawn from one copy's supply, after checking that the copy keeps its state."""
    current, node, kept = COPIES[copy]
    level = value_at(table.time, table[node], WINDOW[1])
    if abs(level - kept * vdd) > PASS_SHARE * vdd:
        raise BenchError(f"{table.path}: copy {copy} should keep {kept}, but {node} is at {level:.3f} V")
    drawn = -1e12 * average(table, current, *WINDOW)
    if drawn <= 0:
        raise BenchError(f"{table.path}: copy {copy} draws {drawn:.3g} pA, so its supply feeds nothing")
    return drawn


def worst_ratio(ours: dict[int, float], kit: dict[int, float]) -> float:
    """The greatest ratio of our current to the kit flop's, taken state by state."""
    if set(ours) != set(kit) or not ours:
        raise BenchError(f"states {sorted(ours)} and {sorted(kit)} do not pair up")
    return max(ours[state] / kit[state] for state in ours)


def figures(table: Table, vdd: float) -> dict[str, float]:
    currents = {copy: supply_pa(table, copy, vdd) for copy in COPIES}
    kit = {1: currents["kit_one"], 0: currents["kit_zero"]}
    result = {f"{copy}_pa": value for copy, value in currents.items()}
    result["a_cell_ratio"] = worst_ratio({1: currents["a_one"], 0: currents["a_zero"]}, kit)
    return result


if __name__ == "__main__":
    sys.exit(report("leakage", "leakage.dat", figures))
