#!/usr/bin/env python3
# Pulse width and capture margin
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from waveforms import BenchError, Table, cpu_seconds, crossings, print_figures, read_table, run_folder, supply, value_at  # noqa: E402

PINS = 4

# Capture cases by the new data that each flop takes
CASES = {"a1": 1, "a0": 0, "b1": 1, "b0": 0}

PASS_SHARE = 0.1

PS = 1e12


def pulses(table: Table, column: str, vdd: float) -> list[tuple[float, float]]:
    """(rise, fall) of every high pulse at half the supply, each rise paired with the next fall."""
    edges = crossings(table.time, table[column], vdd / 2)
    if not edges:
        raise BenchError(f"{table.path}: {column} never crosses {vdd / 2:g} V")
    if edges[0][1] == "fall":
        raise BenchError(f"{table.path}: {column} starts high")
    if len(edges) % 2:
        raise BenchError(f"{table.path}: {column} is still high at the end of the run")
    return [(edges[i][0], edges[i + 1][0]) for i in range(0, len(edges), 2)]


def generator_widths(table: Table, vdd: float) -> dict[int, list[float]]:
    """Width of every pulse after the first at each flop pin of branch 0, by pin."""
    clock = [moment for moment, sense in crossings(table.time, table["v(clk)"], vdd / 2) if sense == "rise"]
    if len(clock) < 2:
        raise BenchError(f"{table.path}: CLK rises {len(clock)} times, too few to measure a pulse after start-up")
    widths = {}
    for pin in range(PINS):
        train = pulses(table, f"v(pin{pin})", vdd)
        if len(train) != len(clock):
            raise BenchError(f"{table.path}: pin {pin} has {len(train)} pulses for {len(clock)} CLK rises")
        widths[pin] = [fall - rise for rise, fall in train[1:]]
    return widths


def near(level: float, data: int, vdd: float) -> bool:
    return abs(level - data * vdd) < PASS_SHARE * vdd


def capture_run(table: Table, case: str, vdd: float) -> tuple[float, float, bool]:
    """Width of the test pulse at the case's pin, the end of the run, and whether Q took the new data.

    The run must hold the write pulse and then the test pulse, D must end at the new data, and Q must
    hold the opposite state when the test pulse rises."""
    new = CASES[case]
    train = pulses(table, f"v({case}_pl)", vdd)
    if len(train) != 2:
        raise BenchError(f"{table.path}: the pin of {case} has {len(train)} pulses, not a write pulse and a test pulse")
    rise, fall = train[1]
    data = table[f"v({case}_d)"][-1]
    if not near(data, new, vdd):
        raise BenchError(f"{table.path}: D of {case} ends at {data:.3g} V, not at {new}")
    q = table[f"v({case}_q)"]
    if not near(value_at(table.time, q, rise), 1 - new, vdd):
        raise BenchError(f"{table.path}: Q of {case} does not hold {1 - new} when the test pulse rises at {rise:.4g} s")
    return fall - rise, table.time[-1], near(q[-1], new, vdd)


def capture_width(folder: Path, case: str, vdd: float) -> float:
    """The least test pulse width at the pin that captured, checked against the greatest that did not."""
    runs = {}
    for outcome, missing in (("pass", "captured"), ("fail", "failed to capture")):
        path = folder / f"capture_{case}_{outcome}.dat"
        if not path.is_file():
            raise BenchError(f"{path}: no such file, so no run of the {case} search {missing} and its ends do not straddle")
        print(f"pulse: reading {path}", flush=True)
        runs[outcome] = (path, *capture_run(read_table(path), case, vdd))

    path, width, end, captured = runs["pass"]
    if not captured:
        raise BenchError(f"{path}: Q of {case} does not end at {CASES[case]} at {end:.4g} s, so this run did not capture")
    path, below, end, captured = runs["fail"]
    if captured:
        raise BenchError(f"{path}: Q of {case} ends at {CASES[case]} at {end:.4g} s, so the search does not straddle")
    if below >= width:
        raise BenchError(f"{path}: the pulse of {case} that failed is {below * PS:.2f} ps wide, "
                         f"not narrower than the {width * PS:.2f} ps that captured")
    print(f"pulse: {case} captures at {width * PS:.2f} ps at its pin and not at {below * PS:.2f} ps", flush=True)
    return width


def least_capture(widths: dict[str, float]) -> float:
    """The least width that both flops capture in both directions: the greatest of the cases' least widths."""
    return max(widths.values())


def figures(folder: Path, vdd: float) -> dict[str, list[float]]:
    path = folder / "pulse.dat"
    print(f"pulse: reading {path}", flush=True)
    by_pin = generator_widths(read_table(path), vdd)
    for pin, widths in by_pin.items():
        print(f"pulse: pin {pin} pulses after start-up {', '.join(f'{width * PS:.2f}' for width in widths)} ps", flush=True)
    narrowest = min(min(widths) for widths in by_pin.values())
    widest = max(max(widths) for widths in by_pin.values())

    cases = {case: capture_width(folder, case, vdd) for case in CASES}
    least = least_capture(cases)
    result = {"width_ps": [narrowest * PS, widest * PS]}
    result |= {f"capture_{case}_ps": [width * PS] for case, width in cases.items()}
    result |= {"least_capture_ps": [least * PS], "capture_margin": [narrowest / least, widest / least]}
    return result


def main() -> int:
    print("pulse: kit sg13g2_buf_2 cells stand in for ilkeep_buf_2 in every branch", flush=True)
    try:
        folder = run_folder()
        result = figures(folder, supply())
        result["cpu_s"] = cpu_seconds(folder, 2)
    except BenchError as error:
        print(f"pulse: error: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
