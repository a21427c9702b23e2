# Bench waveform tables
from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable


class BenchError(Exception):
    pass


@dataclass
class Table:
    path: str
    time: list[float]
    columns: dict[str, list[float]]

    def __getitem__(self, name: str) -> list[float]:
        key = name.lower()
        if key not in self.columns:
            raise BenchError(f"{self.path}: no column {name}; it has {', '.join(sorted(self.columns))}")
        return self.columns[key]


def read_table(path: str | Path) -> Table:
    """Read a wrdata file written with wr_vecnames and wr_singlescale set."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise BenchError(f"{path}: header must start with time and name each vector once: {' '.join(lines[0])}")

    # Parse every sample, refusing gaps and values that are not finite
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise BenchError(f"{path}:{number}: {len(words)} values where the header names {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{' '.join(words)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: a value is not finite")
        if rows and values[0] < rows[-1][0]:
            raise BenchError(f"{path}:{number}: time runs backwards")
        rows.append(values)

    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    return Table(str(path), columns["time"], columns)


def crossings(time: list[float], values: list[float], level: float, direction: str = "either") -> list[tuple[float, str]]:
    """Times at which a waveform crosses a level, linearly interpolated, each with its direction."""
    if direction not in ("rise", "fall", "either"):
        raise ValueError(f"direction {direction}")
    found = []
    for i in range(1, len(time)):
        before, after = values[i - 1] - level, values[i] - level
        if before < 0 <= after:
            sense = "rise"
        elif before >= 0 > after:
            sense = "fall"
        else:
            continue
        if direction not in ("either", sense):
            continue
        span = values[i] - values[i - 1]
        found.append((time[i - 1] + (time[i] - time[i - 1]) * (level - values[i - 1]) / span, sense))
    return found


def value_at(time: list[float], values: list[float], moment: float) -> float:
    """Linear interpolation of a waveform at one moment inside the run."""
    if not time[0] <= moment <= time[-1]:
        raise BenchError(f"{moment:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    share = (moment - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def extreme(time: list[float], values: list[float], start: float, stop: float, pick) -> float:
    """The greatest or least value (pick = max or min) over a window, its ends included."""
    if stop <= start:
        raise BenchError(f"empty window from {start:.4g} to {stop:.4g} s")
    inside = [value for moment, value in zip(time, values) if start < moment < stop]
    return pick(inside + [value_at(time, values, start), value_at(time, values, stop)])


def supply() -> float:
    """The corner's supply, which the sign-off passes to every bench script."""
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is '{text}', not a voltage") from None
    if not 0.5 < vdd < 2.0:
        raise BenchError(f"SIGNOFF_VDD is {vdd} V, outside any corner of the kit")
    return vdd


def run_folder() -> Path:
    text = os.environ.get("SIGNOFF_DIR", "")
    if not text or not Path(text).is_dir():
        raise BenchError(f"SIGNOFF_DIR is '{text}', not a folder")
    return Path(text)


def cpu_seconds(folder: Path, reports: int = 1) -> float:
    """The simulator's analysis time, summed over the rusage reports in its log.

    A deck reports once before each reset and once at the end, because reset starts the count again."""
    path = folder / "run.log"
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    found = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)\s*$", path.read_text(errors="replace"))
    if not found:
        raise BenchError(f"{path}: no rusage report of the analysis time")
    if len(found) != reports:
        raise BenchError(f"{path}: {len(found)} rusage reports of the analysis time, not {reports}")
    total = 0.0
    for text in found:
        try:
            seconds = float(text)
        except ValueError:
            raise BenchError(f"{path}: analysis time '{text}' is not a number") from None
        if not math.isfinite(seconds) or seconds < 0:
            raise BenchError(f"{path}: analysis time {seconds} s is not a duration")
        total += seconds
    return total


def print_figures(figures: dict) -> None:
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            print(f"{name} = {value:.6g}")


def report(bench: str, data: str, compute: Callable[[Table, float], dict], reports: int = 1) -> int:
    """Read the deck's table from the run folder, print each figure as 'name = value' and the CPU time, and return the exit code."""
    try:
        folder = run_folder()
        figures = compute(read_table(folder / data), supply())
        figures["cpu_s"] = cpu_seconds(folder, reports)
    except BenchError as error:
        print(f"{bench}: error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
