#!/usr/bin/env python3
# Retention sequence figures
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from waveforms import BenchError, Table, crossings, extreme, report, value_at  # noqa: E402

INPUTS = ("d", "si", "se", "pl", "clr", "retn")
COPIES = ("one", "zero")
OUTPUTS = ("q", "sq")
KEPT = ("s", "sb")

# Sample the nodes this long before each input edge, when every output has settled
GUARD = 100e-12

# Judge Q and SQ only where VVDD and every input have been steady this long
SETTLE = 0.5e-9

# Let Q and SQ float from the header turning off until VVDD is back within this share of the supply
POWER_SHARE = 0.05

# Judge the kept nodes this often while Q and SQ float
SLEEP_STEP = 5e-6

# Start the sleep window this long after the bench switch closes, once VVDD has fallen, and end it
# shortly before the switch opens, where interpolating across the opening would read the rising VVDD
SLEEP_SETTLE = 1e-6
SLEEP_END = 1e-9

PASS_SHARE = 0.1


@dataclass
class Sample:
    moment: float
    node: str
    expected: int
    measured: float


def edges(table: Table, prefix: str, vdd: float) -> list[tuple[float, str, int]]:
    """Every input edge at the flop's pins, in time order, as (time, pin, new level)."""
    found = []
    for pin in INPUTS:
        for moment, sense in crossings(table.time, table[f"v({prefix}_{pin})"], vdd / 2):
            found.append((moment, pin, 1 if sense == "rise" else 0))
    return sorted(found)


def off_windows(table: Table, vdd: float) -> list[tuple[float, float]]:
    """Spans from the header turning off until VVDD is back within 5% of the supply, when Q and SQ float."""
    sleep = crossings(table.time, table["v(sleep)"], vdd / 2)
    back = [moment for moment, sense in crossings(table.time, table["v(vvdd)"], (1 - POWER_SHARE) * vdd)
            if sense == "rise"]
    offs = [moment for moment, sense in sleep if sense == "rise"]
    ons = [moment for moment, sense in sleep if sense == "fall"]
    if table["v(sleep)"][0] >= vdd / 2:
        offs.insert(0, table.time[0])
    windows = []
    for off in offs:
        on = min((moment for moment in ons if moment > off), default=None)
        recovered = min((moment for moment in back if on is not None and moment > on), default=table.time[-1])
        windows.append((off, recovered))
    return windows


def powered(windows: list[tuple[float, float]], moment: float) -> bool:
    """Whether Q and SQ are driven and settled at a moment."""
    return not any(start <= moment <= stop + SETTLE for start, stop in windows)


def next_state(state: int | None, levels: dict[str, int], supplied: bool) -> int | None:
    """The kept state after the inputs take these levels. None is unknown."""
    if levels["retn"] == 0:
        return state
    if not supplied:
        return None
    if levels["clr"] and levels["pl"]:
        return None
    if levels["clr"]:
        return 0
    if levels["pl"]:
        return levels["si"] if levels["se"] else levels["d"]
    return state


def judge(table: Table, prefix: str, vdd: float) -> tuple[list[Sample], list[tuple[float, int | None]]]:
    """Every node against the reference model before each event and at the end, and each RETN rise with the state kept then.

    The kept nodes S and SB are judged at every sample and every 5 us while the outputs float, and Q
    and SQ wherever VVDD is on and settled."""
    windows = off_windows(table, vdd)
    supplied = not windows or windows[0][0] > table.time[0]
    levels = {pin: int(table[f"v({prefix}_{pin})"][0] >= vdd / 2) for pin in INPUTS}
    events = edges(table, prefix, vdd)

    # Take the clock's edges as events too, so that no sample falls where the generator's current droops VVDD
    events += [(moment, "clk", 1 if sense == "rise" else 0) for moment, sense in crossings(table.time, table["v(clk)"], vdd / 2)]
    for start, stop in windows:
        if start > table.time[0]:
            events.append((start, "power", 0))
        if stop < table.time[-1]:
            events.append((stop, "power", 1))
        moment = start + SLEEP_STEP
        while moment < stop:
            events.append((moment, "sleep", 0))
            moment += SLEEP_STEP

    def sample(moment: float) -> None:
        steady = last is None or moment - last >= SETTLE
        if state is None or not steady or moment <= table.time[0]:
            return
        nodes = {"s": state, "sb": 1 - state}
        if powered(windows, moment):
            nodes |= {"q": state, "sq": state}
        for node, expected in nodes.items():
            column = f"v(x{prefix}.{node})" if node in KEPT else f"v({prefix}_{node})"
            samples.append(Sample(moment, node, expected, value_at(table.time, table[column], moment)))

    state = None
    samples, wakes = [], []
    sampled = last = None
    for moment, pin, level in sorted(events):
        # Sample once before the events of each moment
        if moment != sampled:
            sample(moment - GUARD)
            sampled = moment
        if pin == "sleep":
            continue
        last = moment

        # Apply the event to the model
        if pin == "clk":
            continue
        if pin == "power":
            supplied = bool(level)
        else:
            if pin == "retn" and level == 1:
                wakes.append((moment, state))
            levels[pin] = level
        state = next_state(state, levels, supplied)

    sample(table.time[-1])
    return samples, wakes


def errors(samples: list[Sample], vdd: float) -> int:
    """Samples further than 10% of the supply from the expected rail."""
    return sum(abs(sample.measured - sample.expected * vdd) > PASS_SHARE * vdd for sample in samples)


def retn_low_pulses(table: Table, prefix: str, vdd: float) -> int:
    """PL pulses at the flop's pin that rise while RETN is low and VVDD is on."""
    windows = off_windows(table, vdd)
    retn = table[f"v({prefix}_retn)"]
    return sum(1 for moment, sense in crossings(table.time, table[f"v({prefix}_pl)"], vdd / 2)
               if sense == "rise" and value_at(table.time, retn, moment) < vdd / 2 and powered(windows, moment))


def disturbance_pct(table: Table, prefix: str, wakes: list[tuple[float, int | None]], vdd: float) -> float:
    """Largest excursion of S or SB toward the other rail, from each RETN rise to the next input edge."""
    if not wakes:
        raise BenchError(f"{table.path}: RETN of copy {prefix} never rises")
    following = [moment for moment, _, _ in edges(table, prefix, vdd)] + [table.time[-1]]
    worst = 0.0
    for moment, kept in wakes:
        if kept is None:
            raise BenchError(f"{table.path}: copy {prefix} keeps no known state when RETN rises at {moment:.4g} s")
        stop = min(edge for edge in following if edge > moment)
        for node, level in ((f"v(x{prefix}.s)", kept), (f"v(x{prefix}.sb)", 1 - kept)):
            values = table[node]
            if level:
                excursion = vdd - extreme(table.time, values, moment, stop, min)
            else:
                excursion = extreme(table.time, values, moment, stop, max)
            worst = max(worst, 100 * excursion / vdd)
    return worst


def sleep_vvdd_mv(table: Table, vdd: float) -> float:
    """Highest VVDD while the bench switch holds it at VSS, after it has fallen."""
    windows = []
    start = None
    for moment, sense in crossings(table.time, table["v(pull)"], vdd / 2):
        if sense == "rise":
            start = moment
        elif start is not None:
            windows.append((start + SLEEP_SETTLE, moment - SLEEP_END))
            start = None
    windows = [(start, stop) for start, stop in windows if stop > start]
    if not windows:
        raise BenchError(f"{table.path}: no sleep longer than {SLEEP_SETTLE:g} s")
    return 1000 * max(extreme(table.time, table["v(vvdd)"], start, stop, max) for start, stop in windows)


def figures(table: Table, vdd: float, least_samples: int = 10) -> dict[str, float]:
    counts = {node: 0 for node in OUTPUTS + KEPT}
    disturb, pulses = 0.0, 0
    for prefix in COPIES:
        samples, wakes = judge(table, prefix, vdd)
        for node in counts:
            judged = [sample for sample in samples if sample.node == node]
            if len(judged) < least_samples or {sample.expected for sample in judged} != {0, 1}:
                raise BenchError(f"{table.path}: copy {prefix} gave {len(judged)} samples of {node.upper()}, "
                                 "too few to judge both levels")
            counts[node] += errors(judged, vdd)
        disturb = max(disturb, disturbance_pct(table, prefix, wakes, vdd))
        pulses += retn_low_pulses(table, prefix, vdd)
    result = {"errors": sum(counts.values())}
    result |= {f"{node}_errors": count for node, count in counts.items()}
    result |= {"disturb_pct": disturb, "vvdd_sleep_mv": sleep_vvdd_mv(table, vdd), "retn_low_pulses": pulses}
    return result


if __name__ == "__main__":
    sys.exit(report("retention", "retention.dat", figures))
