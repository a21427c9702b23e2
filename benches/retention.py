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

# Sample Q this long before each input edge, when every output has settled
GUARD = 100e-12

# Judge Q only where VVDD and every input have been steady this long
SETTLE = 0.5e-9

# Start the sleep window this long after the bench switch closes, once VVDD has fallen, and end it
# shortly before the switch opens, where interpolating across the opening would read the rising VVDD
SLEEP_SETTLE = 1e-6
SLEEP_END = 1e-9

PASS_SHARE = 0.1


@dataclass
class Sample:
    moment: float
    expected: int
    measured: float


def edges(table: Table, prefix: str, vdd: float) -> list[tuple[float, str, int]]:
    """Every input edge at the flop's pins, in time order, as (time, pin, new level)."""
    found = []
    for pin in INPUTS:
        for moment, sense in crossings(table.time, table[f"v({prefix}_{pin})"], vdd / 2):
            found.append((moment, pin, 1 if sense == "rise" else 0))
    return sorted(found)


def powered_spans(table: Table, prefix: str, vdd: float) -> list[tuple[float, float]]:
    """Spans in which VVDD lies within 10% of the supply."""
    level = (1 - PASS_SHARE) * vdd
    vvdd = table[f"v({prefix}_vvdd)"]
    spans, start = [], table.time[0] if vvdd[0] >= level else None
    for moment, sense in crossings(table.time, vvdd, level):
        if sense == "rise":
            start = moment
        elif start is not None:
            spans.append((start, moment))
            start = None
    if start is not None:
        spans.append((start, table.time[-1]))
    return spans


def settled(spans: list[tuple[float, float]], moment: float) -> bool:
    return any(start + SETTLE <= moment <= stop for start, stop in spans)


def next_state(state: int | None, levels: dict[str, int], powered: bool) -> int | None:
    """The kept state after the inputs take these levels. None is unknown."""
    if levels["retn"] == 0:
        return state
    if not powered:
        return None
    if levels["clr"] and levels["pl"]:
        return None
    if levels["clr"]:
        return 0
    if levels["pl"]:
        return levels["si"] if levels["se"] else levels["d"]
    return state


def judge(table: Table, prefix: str, vdd: float) -> tuple[list[Sample], list[tuple[float, int | None]]]:
    """Q against the reference model before every input edge and at the end, and each RETN rise with the state kept then."""
    spans = powered_spans(table, prefix, vdd)
    powered = bool(spans) and spans[0][0] == table.time[0]
    levels = {pin: int(table[f"v({prefix}_{pin})"][0] >= vdd / 2) for pin in INPUTS}
    events = edges(table, prefix, vdd)
    events += [(start, "power", 1) for start, _ in spans if start > table.time[0]]
    events += [(stop, "power", 0) for _, stop in spans if stop < table.time[-1]]
    q = table[f"v({prefix}_q)"]

    def sample(moment: float) -> None:
        steady = last is None or moment - last >= SETTLE
        if state is not None and steady and settled(spans, moment) and moment > table.time[0]:
            samples.append(Sample(moment, state, value_at(table.time, q, moment)))

    state = None
    samples, wakes = [], []
    sampled = last = None
    for moment, pin, level in sorted(events):
        # Sample Q once before the edges of each moment
        if pin != "power" and moment != sampled:
            sample(moment - GUARD)
            sampled = moment
        last = moment

        # Apply the edge to the model
        if pin == "power":
            powered = bool(level)
        else:
            if pin == "retn" and level == 1:
                wakes.append((moment, state))
            levels[pin] = level
        state = next_state(state, levels, powered)

    sample(table.time[-1])
    return samples, wakes


def errors(samples: list[Sample], vdd: float) -> int:
    """Samples of Q further than 10% of the supply from the expected rail."""
    return sum(abs(sample.measured - sample.expected * vdd) > PASS_SHARE * vdd for sample in samples)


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


def sleep_vvdd_mv(table: Table, prefix: str, vdd: float) -> float:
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
        raise BenchError(f"{table.path}: copy {prefix} has no sleep longer than {SLEEP_SETTLE:g} s")
    return 1000 * max(extreme(table.time, table[f"v({prefix}_vvdd)"], start, stop, max) for start, stop in windows)


def figures(table: Table, vdd: float, least_samples: int = 10) -> dict[str, float]:
    total, disturb, vvdd = 0, 0.0, 0.0
    for prefix in COPIES:
        samples, wakes = judge(table, prefix, vdd)
        if len(samples) < least_samples or {sample.expected for sample in samples} != {0, 1}:
            raise BenchError(f"{table.path}: copy {prefix} gave {len(samples)} samples of Q, too few to judge both levels")
        total += errors(samples, vdd)
        disturb = max(disturb, disturbance_pct(table, prefix, wakes, vdd))
        vvdd = max(vvdd, sleep_vvdd_mv(table, prefix, vdd))
    return {"errors": total, "disturb_pct": disturb, "vvdd_sleep_mv": vvdd}


if __name__ == "__main__":
    sys.exit(report("retention", "retention.dat", figures))
