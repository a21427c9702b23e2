# Cell characterisation
from __future__ import annotations

import os
import resource
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from char import logic, measure, simulate
from char.liberty import Group, table
from char.views import Cell, Corner

# Table indices of the library, input slew in ns and output load in pF
SLEWS_NS = [0.01, 0.04, 0.15, 0.5, 1.5]
LOADS_PF = [0.001, 0.005, 0.02, 0.06, 0.15]

# Grid of a pulse generator, whose ends are its input's max_transition and its output's max_capacitance
PULSE_SLEWS_NS = [0.01, 0.04, 0.1, 0.2, 0.3]
PULSE_LOADS_PF = [0.001, 0.005, 0.01, 0.015, 0.02]

# Measure pin capacitance at the middle slew and the least load
CAPACITANCE_POINT = (2, 0)

DELAY_TEMPLATE = "delay_template_5x5"
POWER_TEMPLATE = "power_template_5x5"
PULSE_CLOCK = "rise_triggered_high_pulse"
PICO = 1e12
NANO = 1e9


class CharacteriseError(Exception):
    pass


@dataclass
class ArcModel:
    arc: logic.Arc
    tables: dict[str, list[list[float]]] = field(default_factory=dict)


@dataclass
class CellModel:
    cell: Cell
    arcs: list[ArcModel] = field(default_factory=list)
    capacitance: dict[str, dict[str, float]] = field(default_factory=dict)
    leakage: dict[str, float] = field(default_factory=dict)


@dataclass(frozen=True)
class Job:
    label: str
    function: Callable
    arguments: tuple
    target: ArcModel | CellModel


def run_folder(build: Path, corner: Corner, cell: Cell, job: str) -> Path:
    return build / "char" / corner.name / cell.name / job


def side_label(side: tuple) -> str:
    return logic.condition(dict(side)) or "no side input"


TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def measured_grid(folder: Path, deck: Callable, grid: list[list[simulate.Point]], measure_point: Callable) -> list:
    """Run a table and measure every point, again with a finer step at each point whose output edges it did not
    resolve. measure_point gives a point's result and the 20 to 80% times of its output edges."""
    for run in range(1, simulate.TABLE_RUNS + 1):
        simulate.run(folder, deck(grid))
        found = [[measure_point(i, j, point, measure.read_table(folder / f"point_{i * len(row) + j}.dat"))
                  for j, point in enumerate(row)] for i, row in enumerate(grid)]
        finer = [[simulate.refined(point, slews) for point, (_, slews) in zip(row, results)]
                 for row, results in zip(grid, found)]
        changed = sum(old != new for row, new_row in zip(grid, finer) for old, new in zip(row, new_row))
        if not changed:
            return [[result for result, _ in results] for results in found]
        print(f"char: {' '.join(folder.parts[-3:])}: run {run} left {changed} points with a step above "
              f"{simulate.STEP_SHARE:.3g} of an output ramp, so they run again")
        grid = finer
    raise CharacteriseError(f"{folder}: {changed} points still have a step above {simulate.STEP_SHARE:.3g} of an "
                            f"output ramp after {simulate.TABLE_RUNS} runs")


def arc_tables(build: Path, corner: Corner, cell: Cell, arc: logic.Arc, side: tuple) -> dict:
    """Delay, slew and energy tables of one arc with one side state, and the pin's capacitance."""
    levels = dict(side)
    function = cell.functions[arc.output]
    output_after_rise = function.evaluate(levels | {arc.related: 1})
    folder = run_folder(build, corner, cell, f"{arc.related}_{arc.output}_{logic.condition(levels) or 'all'}"
                        .replace(" & ", "_").replace("!", "n"))
    supplies = simulate.supplies(cell, corner)
    pin, output = f"v({arc.related.lower()})", f"v({arc.output.lower()})"

    # Read each point's two edges: the input rises, then falls
    def measure_point(i: int, j: int, point: simulate.Point, data) -> tuple:
        values, capacitance, slews = {}, {}, []
        for start, stop, input_sense in ((point.rise_start, point.fall_start, "rise"),
                                         (point.fall_start, point.stop, "fall")):
            output_rises = (input_sense == "rise") == bool(output_after_rise)
            output_sense = "rise" if output_rises else "fall"
            edge = measure.edge(data, corner.vdd, pin, output, start, stop, input_sense, output_sense)
            energy = measure.energy(data, supplies, start, stop, point.load, corner.vdd, output_rises)
            values[f"cell_{output_sense}"] = edge.delay * NANO
            values[f"{output_sense}_transition"] = edge.slew * NANO
            values[f"{output_sense}_power"] = energy * PICO
            slews.append(edge.slew)
            if (i, j) == CAPACITANCE_POINT:
                capacitance[input_sense] = PICO * measure.pin_capacitance(
                    data, "i(vpin)", start, stop, corner.vdd, input_sense == "rise")
        return (values, capacitance), slews

    found = measured_grid(folder, lambda grid: simulate.table_deck(cell, corner, arc.related, arc.output, levels,
                                                                   grid),
                          simulate.points(SLEWS_NS, LOADS_PF), measure_point)
    tables = {name: [[values[name] for values, _ in row] for row in found] for name in TABLE_NAMES}
    return {"tables": tables, "capacitance": {sense: value for row in found for _, capacitance in row
                                              for sense, value in capacitance.items()}}


def pulse_tables(build: Path, corner: Corner, cell: Cell) -> dict:
    """Delay, slew and energy tables of a pulse generator's arc, and its input's capacitance.

    Each point must give a full pulse after the input rises and leave the output low after it falls.
    """
    pin, output = cell.inputs[0], cell.outputs[0]
    slews, loads = grid_of(cell)
    folder = run_folder(build, corner, cell, f"{pin}_{output}_pulse")
    supplies = simulate.supplies(cell, corner)
    probe, pulsed = f"v({pin.lower()})", f"v({output.lower()})"

    # Read each point's pulse, or the reason and the peak of a point that gives none
    def measure_point(i: int, j: int, point: simulate.Point, data) -> tuple:
        try:
            found = measure.pulse(data, corner.vdd, probe, pulsed, point.rise_start, point.fall_start)
        except measure.MeasureError as error:
            _, top = measure.peak(data, pulsed, point.rise_start, point.fall_start)
            return (None, (point, top / corner.vdd, str(error))), []
        measure.quiet(data, corner.vdd, pulsed, point.fall_start, point.stop)
        values = {"cell_rise": found.rise.delay * NANO, "rise_transition": found.rise.slew * NANO,
                  "cell_fall": found.fall.delay * NANO, "fall_transition": found.fall.slew * NANO}

        # Give rise_power the pulse less the load's C V2, and fall_power the falling input, which moves only
        # the chain. A power tool that counts one rise and one fall of the output per input cycle then has both.
        values["rise_power"] = PICO * measure.energy(data, supplies, point.rise_start, point.fall_start,
                                                     point.load, corner.vdd, True)
        values["fall_power"] = PICO * measure.energy(data, supplies, point.fall_start, point.stop,
                                                     point.load, corner.vdd, False)
        capacitance = {}
        if (i, j) == CAPACITANCE_POINT:
            for sense, start, stop in (("rise", point.rise_start, point.fall_start),
                                       ("fall", point.fall_start, point.stop)):
                capacitance[sense] = PICO * measure.pin_capacitance(data, "i(vpin)", start, stop, corner.vdd,
                                                                    sense == "rise")
        return (values, capacitance), [found.rise.slew, found.fall.slew]

    found = measured_grid(folder, lambda grid: simulate.table_deck(cell, corner, pin, output, {}, grid),
                          simulate.points(slews, loads), measure_point)
    failed = [detail for row in found for values, detail in row if values is None]
    if failed:
        shown = ", ".join(f"{point.slew * NANO:g} ns and {point.load * PICO:g} pF (peak {share:.0%})"
                          for point, share, _ in failed[:6])
        raise measure.MeasureError(f"{cell.name} at {corner.name}: {output} gives no full pulse at {len(failed)} of "
                                   f"{len(slews) * len(loads)} points, {shown}"
                                   f"{' and more' if len(failed) > 6 else ''}; first: {failed[0][2]}")
    tables = {name: [[values[name] for values, _ in row] for row in found] for name in TABLE_NAMES}
    return {"tables": tables, "capacitance": {sense: value for row in found for _, capacitance in row
                                              for sense, value in capacitance.items()}}


def leakage(build: Path, corner: Corner, cell: Cell) -> dict[str, float]:
    """Power that every source delivers into the cell in each input state, in pW, keyed by its when condition.

    The input drivers count too, because gate leakage draws from them while an input is high.
    """
    states = logic.states(cell.inputs)
    folder = run_folder(build, corner, cell, "leakage")
    text = simulate.run(folder, simulate.leakage_deck(cell, corner, states))
    sources = [simulate.leakage_sources(cell, corner, state) for state in states]
    values = measure.printed(text, [f"leak_{index}_{name}" for index, named in enumerate(sources) for name in named])
    found = {}
    for index, state in enumerate(states):
        found[logic.condition(state)] = -PICO * sum(volts * values[f"leak_{index}_{name}"]
                                                    for name, volts in sources[index].items())
    return found


def jobs_of(build: Path, corner: Corner, cell: Cell, model: CellModel) -> list[Job]:
    """Simulations of one cell at one corner, each filling its part of the model."""
    jobs = []
    if cell.pulse:
        arc_model = ArcModel(logic.Arc(cell.inputs[0], cell.outputs[0], PULSE_CLOCK, ((),)))
        model.arcs.append(arc_model)
        jobs.append(Job(f"{corner.name} {cell.name} {cell.inputs[0]} to {cell.outputs[0]} (pulse)",
                        pulse_tables, (build, corner, cell), arc_model))
    else:
        for output in cell.outputs:
            for arc in logic.arcs(output, cell.functions[output], cell.inputs):
                arc_model = ArcModel(arc)
                model.arcs.append(arc_model)
                for side in arc.side_states:
                    jobs.append(Job(f"{corner.name} {cell.name} {arc.related} to {output} ({side_label(side)})",
                                    arc_tables, (build, corner, cell, arc, side), arc_model))
    jobs.append(Job(f"{corner.name} {cell.name} leakage", leakage, (build, corner, cell), model))
    return jobs


def characterise(build: Path, corners: list[Corner], cells: list[Cell], workers: int) -> dict[str, list[CellModel]]:
    """Run every simulation in a pool and gather one model per cell and corner."""
    models = {corner.name: [CellModel(cell) for cell in cells] for corner in corners}
    jobs = [job for corner in corners for model in models[corner.name]
            for job in jobs_of(build, corner, model.cell, model)]
    for model in (model for group in models.values() for model in group):
        unused = set(model.cell.inputs) - {arc.arc.related for arc in model.arcs}
        if unused:
            raise CharacteriseError(f"{model.cell.name}: input {', '.join(sorted(unused))} drives no output")
    print(f"char: {len(jobs)} simulations of {len(cells)} cells at {len(corners)} corners on {workers} workers")

    start = time.monotonic()
    done = 0

    def perform(job: Job):
        began = time.monotonic()
        result = job.function(*job.arguments)
        return job, result, time.monotonic() - began

    # Report each job as it ends, then collect each model part's results in job order
    finished = [None] * len(jobs)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(perform, job): index for index, job in enumerate(jobs)}
        for future in as_completed(futures):
            job, result, seconds = future.result()
            done += 1
            print(f"char: [{done}/{len(jobs)}] {job.label}: {seconds:.1f} s")
            finished[futures[future]] = result
    results = {}
    for job, result in zip(jobs, finished):
        results.setdefault(id(job.target), []).append(result)

    # Fold side states into the worst of each table
    for group in models.values():
        for model in group:
            for arc_model in model.arcs:
                found = results[id(arc_model)]
                for name in found[0]["tables"]:
                    arc_model.tables[name] = measure.worst([result["tables"][name] for result in found])
                for sense in ("rise", "fall"):
                    value = max(result["capacitance"][sense] for result in found)
                    pin = model.capacitance.setdefault(arc_model.arc.related, {})
                    pin[sense] = max(pin.get(sense, 0.0), value)
            model.leakage = results[id(model)][0]

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"char: {len(jobs)} simulations in {time.monotonic() - start:.1f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.1f} s ngspice CPU")
    return models


def library(corner: Corner, models: list[CellModel], simulator: str) -> Group:
    """The Liberty library of one corner, with the kit's units and thresholds."""
    root = Group("library", corner.library)
    root.set("comment", f'"Generated by char (python3 -m char) with {simulator} from the netlists of '
                        f'signoff extract at corner {corner.name}; do not edit."')
    for key, value in (("delay_model", "table_lookup"), ("capacitive_load_unit", None), ("current_unit", '"1uA"'),
                       ("leakage_power_unit", '"1pW"'), ("pulling_resistance_unit", '"1kohm"'),
                       ("time_unit", '"1ns"'), ("voltage_unit", '"1V"')):
        if value is None:
            root.attributes.append((key, "(1, pf)"))
        else:
            root.set(key, value)
    for key, value in (("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
                       ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
                       ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
                       ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80),
                       ("slew_derate_from_library", 1), ("nom_process", 1), ("nom_temperature", corner.temp),
                       ("nom_voltage", corner.vdd), ("default_max_transition", SLEWS_NS[-1]),
                       ("default_max_capacitance", LOADS_PF[-1]), ("default_cell_leakage_power", 0),
                       ("default_input_pin_cap", 0), ("default_output_pin_cap", 0), ("default_inout_pin_cap", 0),
                       ("default_fanout_load", 1), ("default_leakage_power_density", 0)):
        root.set(key, float(value) if isinstance(value, float) else value)
    for supply, volts in (("VDD", corner.vdd), ("VVDD", corner.vdd), ("VSS", 0.0)):
        root.attributes.append(("voltage_map", f"({supply}, {volts:g})"))
    conditions = root.add(Group("operating_conditions", corner.library))
    conditions.set("process", 1).set("temperature", float(corner.temp)).set("voltage", corner.vdd)
    root.set("default_operating_conditions", corner.library)

    # Name the table templates by size, as the kit does
    delay = root.add(Group("lu_table_template", DELAY_TEMPLATE))
    delay.set("variable_1", "input_net_transition").set("variable_2", "total_output_net_capacitance")
    power = root.add(Group("power_lut_template", POWER_TEMPLATE))
    power.set("variable_1", "input_transition_time").set("variable_2", "total_output_net_capacitance")
    for group in (delay, power):
        group.attributes.append(("index_1", f'("{", ".join(f"{v:g}" for v in SLEWS_NS)}")'))
        group.attributes.append(("index_2", f'("{", ".join(f"{v:g}" for v in LOADS_PF)}")'))

    for model in models:
        root.add(cell_group(model))
    return root


def grid_of(cell: Cell) -> tuple[list[float], list[float]]:
    """Input slews in ns and loads in pF of a cell's tables."""
    return (PULSE_SLEWS_NS, PULSE_LOADS_PF) if cell.pulse else (SLEWS_NS, LOADS_PF)


def cell_group(model: CellModel) -> Group:
    cell = model.cell
    slews, loads = grid_of(cell)
    group = Group("cell", cell.name)
    group.set("area", cell.area_um2)
    group.set("cell_leakage_power", sum(model.leakage.values()) / len(model.leakage))
    if not cell.inputs and not cell.outputs:
        group.set("dont_touch", "true").set("dont_use", "true")
    for when, value in model.leakage.items():
        entry = group.add(Group("leakage_power"))
        entry.set("value", value)
        if when:
            entry.set("when", f'"{when}"')

    # Declare the supplies: VVDD and VSS feed the logic, VDD passes through
    for port in cell.supplies:
        pg = group.add(Group("pg_pin", port))
        pg.set("voltage_name", port)
        pg.set("pg_type", {"VSS": "primary_ground", "VVDD": "primary_power"}.get(port, "backup_power"))

    for pin in cell.inputs:
        entry = group.add(Group("pin", pin))
        entry.set("direction", "input")
        entry.set("related_power_pin", "VVDD").set("related_ground_pin", "VSS")
        rise, fall = model.capacitance[pin]["rise"], model.capacitance[pin]["fall"]
        entry.set("capacitance", (rise + fall) / 2).set("rise_capacitance", rise).set("fall_capacitance", fall)
        entry.set("max_transition", slews[-1])

    for output in cell.outputs:
        entry = group.add(Group("pin", output))
        entry.set("direction", "output")
        entry.set("related_power_pin", "VVDD").set("related_ground_pin", "VSS")
        if not cell.pulse:
            entry.set("function", f'"{cell.functions[output].liberty()}"')
        entry.set("max_capacitance", loads[-1])
        for arc_model in (arc for arc in model.arcs if arc.arc.output == output):
            if cell.pulse:
                entry.set("pulse_clock", arc_model.arc.sense)
                pulse_timing(entry, arc_model, slews, loads)
            else:
                timing = entry.add(Group("timing"))
                timing.set("related_pin", f'"{arc_model.arc.related}"')
                timing.set("timing_sense", arc_model.arc.sense).set("timing_type", "combinational")
                for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    timing.add(table(name, DELAY_TEMPLATE, SLEWS_NS, LOADS_PF, arc_model.tables[name]))
            power = entry.add(Group("internal_power"))
            power.set("related_pin", f'"{arc_model.arc.related}"')
            for name in ("rise_power", "fall_power"):
                power.add(table(name, POWER_TEMPLATE, slews, loads, arc_model.tables[name]))
    return group


def pulse_timing(pin: Group, arc_model: ArcModel, slews: list[float], loads: list[float]) -> None:
    """The arcs of a pulse that both follow the input's rise, one group for each output edge.

    No single timing group gives both edges from the rising input alone and keeps a clock going through the
    cell. A combinational non_unate group also times the output from the falling input, and a rising_edge group
    makes the output the start of a data path, so that the latches on it have no clock.
    """
    for timing_type, sense, edge in (("combinational_rise", "positive_unate", "rise"),
                                     ("combinational_fall", "negative_unate", "fall")):
        timing = pin.add(Group("timing"))
        timing.set("related_pin", f'"{arc_model.arc.related}"')
        timing.set("timing_sense", sense).set("timing_type", timing_type)
        for name in (f"cell_{edge}", f"{edge}_transition"):
            timing.add(table(name, DELAY_TEMPLATE, slews, loads, arc_model.tables[name]))


def workers() -> int:
    return len(os.sched_getaffinity(0))
