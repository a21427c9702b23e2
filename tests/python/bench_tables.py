# Synthetic bench tables
from __future__ import annotations

import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))

from waveforms import Table, value_at  # noqa: E402

CASES = REPO / "tests" / "cases" / "benches"
VDD = 1.2
EDGE = 10e-12
MV = 1e-3


def table_of(signals: dict[str, list[tuple[float, float]]], end: float) -> Table:
    """A table on the union of every signal's breakpoints, each signal held flat past its last point."""
    times = sorted({0.0, end} | {moment for points in signals.values() for moment, _ in points if 0 < moment < end})
    columns = {"time": times}
    for name, points in signals.items():
        points = [(0.0, points[0][1])] + [point for point in points if 0 < point[0] < end] + [(end, points[-1][1])]
        columns[name] = [value_at([t for t, _ in points], [v for _, v in points], moment) for moment in times]
    return Table("synthetic", times, columns)


def steps(start: float, changes: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """A waveform from a start level with a linear edge of EDGE ending at each change time."""
    points = [(0.0, start)]
    level = start
    for moment, new in changes:
        points += [(moment - EDGE, level), (moment, new)]
        level = new
    return points


