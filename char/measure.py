# Characterisation measurements
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from waveforms import BenchError, Table, crossings, read_table, value_at  # noqa: E402,F401

# Thresholds of the library, as shares of the supply
DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# An output counts as settled within this share of the supply of its final rail
SETTLED_SHARE = 0.01

# Take the leakage as the mean power over this last share of a window. Trapezoidal integration leaves the
# supply current ringing from one sample to the next long after the cell has settled, so one sample is no measure.
STATIC_SHARE = 0.1


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    delay: float
    slew: float


@dataclass(frozen=True)
class Pulse:
    rise: Edge
    fall: Edge

    @property
    def width(self) -> float:
        return self.fall.delay - self.rise.delay


def first_crossing(table: Table, column: str, level: float, sense: str, start: float, stop: float) -> float:
    """The first time in the window at which a waveform crosses a level in the given sense."""
    try:
        found = [moment for moment, _ in crossings(table.time, table[column], level, sense) if start <= moment <= stop]
    except BenchError as error:
        raise MeasureError(str(error)) from None
    if not found:
        raise MeasureError(f"{table.path}: {column} does not {sense} through {level:.4g} V "
                           f"between {start:.4g} and {stop:.4g} s")
    return found[0]


def settled_level(table: Table, column: str, moment: float, level: float, vdd: float) -> None:
    try:
        value = value_at(table.time, table[column], moment)
    except BenchError as error:
        raise MeasureError(str(error)) from None
    if abs(value - level) > SETTLED_SHARE * vdd:
        raise MeasureError(f"{table.path}: {column} is {value:.4g} V at {moment:.4g} s, "
                           f"not within {SETTLED_SHARE:.0%} of {level:.4g} V")


def edge(table: Table, vdd: float, pin: str, output: str, start: float, stop: float,
         input_sense: str, output_sense: str) -> Edge:
    """Delay from the input's 50% point to the output's, and the output's 20 to 80% time, in one window."""
    moment_in = first_crossing(table, pin, DELAY_SHARE * vdd, input_sense, start, stop)
    moment_out = first_crossing(table, output, DELAY_SHARE * vdd, output_sense, start, stop)
    low = first_crossing(table, output, SLEW_LOW * vdd, output_sense, start, stop)
    high = first_crossing(table, output, SLEW_HIGH * vdd, output_sense, start, stop)
    slew = high - low if output_sense == "rise" else low - high
    if slew <= 0:
        raise MeasureError(f"{table.path}: {output} crosses its slew thresholds out of order")
    settled_level(table, output, stop, vdd if output_sense == "rise" else 0.0, vdd)
    return Edge(moment_out - moment_in, slew)


def peak(table: Table, column: str, start: float, stop: float) -> tuple[float, float]:
    """The first sample in a window at which a waveform is highest, as (time, value)."""
    try:
        values = table[column]
    except BenchError as error:
        raise MeasureError(str(error)) from None
    inside = [(moment, value) for moment, value in zip(table.time, values) if start <= moment <= stop]
    if not inside:
        raise MeasureError(f"{table.path}: no sample of {column} between {start:.4g} and {stop:.4g} s")
    return max(inside, key=lambda sample: sample[1])


def pulse(table: Table, vdd: float, pin: str, output: str, start: float, stop: float) -> Pulse:
    """Delay and slew of both edges of a high output pulse after the input rises, in one window.

    The rising edge is taken before the output's highest sample and the falling edge after it.
    """
    moment_in = first_crossing(table, pin, DELAY_SHARE * vdd, "rise", start, stop)
    top, _ = peak(table, output, start, stop)
    low, middle, high = (first_crossing(table, output, share * vdd, "rise", start, top)
                         for share in (SLEW_LOW, DELAY_SHARE, SLEW_HIGH))
    rise = Edge(middle - moment_in, high - low)
    high, middle, low = (first_crossing(table, output, share * vdd, "fall", top, stop)
                         for share in (SLEW_HIGH, DELAY_SHARE, SLEW_LOW))
    fall = Edge(middle - moment_in, low - high)
    if rise.slew <= 0 or fall.slew <= 0:
        raise MeasureError(f"{table.path}: {output} crosses its slew thresholds out of order")
    settled_level(table, output, stop, 0.0, vdd)
    return Pulse(rise, fall)


def quiet(table: Table, vdd: float, output: str, start: float, stop: float) -> None:
    """Check that an output stays below the lower slew threshold through a window and ends settled low."""
    level = SLEW_LOW * vdd
    try:
        found = [moment for moment, _ in crossings(table.time, table[output], level, "rise") if start <= moment <= stop]
    except BenchError as error:
        raise MeasureError(str(error)) from None
    if found:
        raise MeasureError(f"{table.path}: {output} rises through {level:.4g} V at {found[0]:.4g} s, "
                           "where it should stay low")
    settled_level(table, output, stop, 0.0, vdd)


def integral(table: Table, values: list[float], start: float, stop: float) -> float:
    """Trapezoidal integral of a waveform over a window inside the run."""
    if stop <= start:
        raise MeasureError(f"{table.path}: empty window from {start:.4g} to {stop:.4g} s")
    try:
        points = [(start, value_at(table.time, values, start))]
        points += [(moment, value) for moment, value in zip(table.time, values) if start < moment < stop]
        points.append((stop, value_at(table.time, values, stop)))
    except BenchError as error:
        raise MeasureError(str(error)) from None
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def supply_power(table: Table, supplies: dict[str, float]) -> list[float]:
    """Power delivered by the supply sources, from the current that each draws (negative into its plus node)."""
    columns = [(volts, table[column]) for column, volts in supplies.items()]
    return [-sum(volts * current[index] for volts, current in columns) for index in range(len(table.time))]


def energy(table: Table, supplies: dict[str, float], start: float, stop: float, load_farad: float,
           vdd: float, output_rises: bool) -> float:
    """Energy drawn from the supplies in a window, less leakage and, where they charge it, the load's CV2."""
    power = supply_power(table, supplies)
    span = STATIC_SHARE * (stop - start)
    static = integral(table, power, stop - span, stop) / span
    drawn = integral(table, power, start, stop) - static * (stop - start)
    return drawn - (load_farad * vdd * vdd if output_rises else 0.0)


def pin_capacitance(table: Table, source: str, start: float, stop: float, vdd: float, rises: bool) -> float:
    """Charge delivered into a pin by its driver over one edge, divided by the swing."""
    charge = -integral(table, table[source], start, stop)
    if (charge > 0) != rises:
        raise MeasureError(f"{table.path}: {source} delivers {charge:.4g} C on a {'rising' if rises else 'falling'} "
                           "edge, the wrong sign")
    return abs(charge) / vdd


def worst(tables: list[list[list[float]]]) -> list[list[float]]:
    """The greatest value at each point over several tables of one shape."""
    if not tables:
        raise MeasureError("no table to pick the worst from")
    shape = [len(row) for row in tables[0]]
    for table in tables[1:]:
        if [len(row) for row in table] != shape:
            raise MeasureError("tables of different shapes")
    return [[max(table[i][j] for table in tables) for j in range(width)] for i, width in enumerate(shape)]


def printed(text: str, names: list[str]) -> dict[str, float]:
    """Values that ngspice printed as 'name = value', each exactly once and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"(?mi)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise MeasureError(f"ngspice printed {name} {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"ngspice printed {name} = {found[0]}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"ngspice printed {name} = {found[0]}, not finite")
        values[name] = value
    return values


def highest(values: dict[str, float]) -> tuple[str, float]:
    """The key with the greatest value, the first such key on a tie."""
    if not values:
        raise MeasureError("no value to pick the highest from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]
