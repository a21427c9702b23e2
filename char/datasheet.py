# Cell datasheets from Liberty
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from char.liberty import Group, LibertyError, lookup, read
from char.measure import MeasureError, highest
from char.specify import SPECIFY_POINT, is_pulse
from char.views import REPO, TEMPLATE, ViewError, corners, read_toml

# Give timing at the slew of the Verilog delays
SLEW_INDEX = SPECIFY_POINT[0]

SUPPLY_MEANING = {"primary_power": "switched supply", "backup_power": "always-on supply",
                  "primary_ground": "ground"}
PULSE_MEANING = {"rise_triggered_high_pulse": "a high pulse on {output} after each rise of {related}"}
FEMTO_PER_PICO = 1000
PICO_PER_NANO = 1000

# Tables of a timing arc, and the headings of their columns with the width of a pulse between its delays
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
HEADINGS = {"cell_rise": "Rise delay", "cell_fall": "Fall delay", "width": "Width", "rise_transition": "Rise slew",
            "fall_transition": "Fall slew"}


class DatasheetError(Exception):
    pass


def pins_table(cells: list[tuple[str, Group]]) -> list[str]:
    first = cells[0][1]
    names = [name for name, _ in cells]
    lines = ["| Pin | Direction | Function or use | " + " | ".join(f"Capacitance at {name} (fF)" for name in names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    for pin in first.children("pin"):
        direction = pin.value("direction")
        use = output_use(pin) if direction == "output" else ""
        capacitance = []
        for _, cell in cells:
            same = cell.child("pin", pin.name)
            capacitance.append(f"{FEMTO_PER_PICO * float(same.value('capacitance')):.2f}"
                               if direction == "input" else "")
        lines.append(f"| {pin.name} | {direction} | {use} | " + " | ".join(capacitance) + " |")
    for pg in first.children("pg_pin"):
        meaning = SUPPLY_MEANING.get(pg.value("pg_type"))
        if meaning is None:
            raise DatasheetError(f"{first.name}: pg_pin {pg.name} has an unknown pg_type {pg.value('pg_type')}")
        lines.append(f"| {pg.name} | supply | {meaning} | " + " | ".join("" for _ in names) + " |")
    return lines


def related_tables(pin: Group) -> dict[str, dict[str, list[list[float]]]]:
    """The delay and slew tables of an output for each related pin, gathered over its timing groups."""
    found = {}
    for timing in pin.children("timing"):
        tables = found.setdefault(timing.value("related_pin"), {})
        for kind in KINDS:
            for group in timing.children(kind):
                if kind in tables:
                    raise DatasheetError(f"{pin.name} has two {kind} tables for {timing.value('related_pin')}")
                tables[kind] = lookup(group)
    for related, tables in found.items():
        if sorted(tables) != sorted(KINDS):
            raise DatasheetError(f"{pin.name} has no {', '.join(sorted(set(KINDS) - set(tables)))} "
                                 f"for {related}")
    return found


def output_use(pin: Group) -> str:
    """An output's function, or for a pulse the edge that starts it."""
    if not is_pulse(pin):
        return pin.value("function")
    style = pin.value("pulse_clock")
    if style not in PULSE_MEANING:
        raise DatasheetError(f"{pin.name} has a pulse_clock of {style}, which the datasheet cannot describe")
    related = " and ".join(related_tables(pin))
    return PULSE_MEANING[style].format(output=pin.name, related=related)


def timing_tables(cells: list[tuple[str, Group]]) -> list[str]:
    lines = []
    first = cells[0][1]
    for pin in first.children("pin"):
        pulse = is_pulse(pin)
        columns = ["cell_rise", "cell_fall"] + (["width"] if pulse else []) + ["rise_transition", "fall_transition"]
        for related, tables in related_tables(pin).items():
            slews, loads, _ = tables["cell_rise"]
            figures = "delay, pulse width and output slew" if pulse else "delay and output slew"
            lines += ["", f"{figures.capitalize()} from {related} to {pin.name} at an input slew of "
                          f"{PICO_PER_NANO * slews[SLEW_INDEX]:g} ps, in ps.", ""]
            lines += ["| Load (fF) |" + "".join(f" {HEADINGS[column]} {name} |" for name, _ in cells
                                                for column in columns),
                      "|---|" + "---|" * len(cells) * len(columns)]
            corner_tables = [related_tables(cell.child("pin", pin.name))[related] for _, cell in cells]
            for j, load in enumerate(loads):
                row = f"| {FEMTO_PER_PICO * load:g} |"
                for same in corner_tables:
                    values = {kind: same[kind][2][SLEW_INDEX][j] for kind in KINDS}
                    values["width"] = values["cell_fall"] - values["cell_rise"]
                    row += "".join(f" {PICO_PER_NANO * values[column]:.1f} |" for column in columns)
                lines.append(row)
    return lines


def leakage_table(cells: list[tuple[str, Group]]) -> list[str]:
    names = [name for name, _ in cells]
    lines = ["| Input state | " + " | ".join(f"{name} (pW)" for name in names) + " |",
             "|---|" + "---|" * len(names)]
    states = [entry.value("when") if any(key == "when" for key, _ in entry.attributes) else "any"
              for entry in cells[0][1].children("leakage_power")]
    for index, state in enumerate(states):
        values = [float(cell.children("leakage_power")[index].value("value")) for _, cell in cells]
        lines.append(f"| {state} | " + " | ".join(f"{value:.1f}" for value in values) + " |")

    # Name the worst state of each corner
    lines.append("")
    for name, cell in cells:
        values = {state: float(entry.value("value")) for state, entry in zip(states, cell.children("leakage_power"))}
        state, value = highest(values)
        lines.append(f"The highest leakage at {name} is {value:.1f} pW, in the state {state}.")
    return lines


def datasheet(cell_name: str, libraries: list[tuple[str, Path, Group]], site: dict) -> str:
    """One page for a cell from its groups in every corner's library."""
    cells = []
    for corner, path, library in libraries:
        found = library.children("cell", cell_name)
        if len(found) != 1:
            raise DatasheetError(f"{path} has {len(found)} cells named {cell_name}, not one")
        cells.append((corner, found[0]))
    first = cells[0][1]
    area = float(first.value("area"))
    sources = " and ".join(f"`{path.relative_to(REPO)}`" for _, path, _ in libraries)
    provenance = libraries[0][2].value("comment")
    outputs = [pin for pin in first.children("pin") if pin.value("direction") == "output"]
    function = ", ".join(output_use(pin) if is_pulse(pin) else f"{pin.name} = {pin.value('function')}"
                         for pin in outputs) or "no logic function"

    lines = [f"# {cell_name}", "",
             f"This page is generated by `char/datasheet.py` from {sources}. The characteriser (`char`) wrote "
             "those files in the characterise stage of `make`, and the typical one says: "
             f"\"{provenance}\" Edit the cell or the characteriser, never this page.", "",
             "## Function", "", f"The cell gives {function}.", "",
             "## Pins", ""]
    lines += pins_table(cells)
    width = area / site["height"]
    lines += ["", "## Size", "", f"| Width (um) | Height (um) | Area (um2) | Sites of {site['name']} |",
              "|---|---|---|---|", f"| {width:.2f} | {site['height']:g} | {area:g} | {round(width / site['width'])} |"]
    timing = timing_tables(cells)
    if timing:
        lines += ["", "## Timing"] + timing
    lines += ["", "## Leakage", "", "The leakage is the power that the supplies and the input drivers deliver "
              "with the inputs held.", ""]
    lines += leakage_table(cells)
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m char.datasheet",
                                     description="Write a datasheet for every cell of the committed Liberty files.")
    parser.add_argument("--out", type=Path, required=True, help="folder of the datasheets")
    arguments = parser.parse_args(argv)
    try:
        libraries = [(corner.name, REPO / corner.lib, read(REPO / corner.lib)) for corner in corners()]
        site = read_toml(TEMPLATE)["site"]
        arguments.out.mkdir(parents=True, exist_ok=True)

        # Remove the pages of cells that have left the Liberty
        for old in arguments.out.glob("*.md"):
            old.unlink()
        for cell in libraries[0][2].children("cell"):
            path = arguments.out / f"{cell.name}.md"
            path.write_text(datasheet(cell.name, libraries, site))
            print(f"datasheet: wrote {path}")
    except (DatasheetError, LibertyError, MeasureError, ViewError, KeyError, ValueError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
