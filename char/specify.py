# Verilog specify blocks from Liberty
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from char.liberty import Group, LibertyError, lookup, read
from char.views import REPO, ViewError, corners

# Take each delay at the second slew and the second load of its table
SPECIFY_POINT = (1, 1)


class SpecifyError(Exception):
    pass


def is_pulse(pin: Group) -> bool:
    return any(key == "pulse_clock" for key, _ in pin.attributes)


def pulse_delays(cell: Group, pin: Group) -> tuple[str, str, float, float, float, float]:
    """The arc of a pulse output, whose rise and fall delays come from two timing groups of one related pin."""
    i, j = SPECIFY_POINT
    tables = {}
    for edge in ("rise", "fall"):
        found = [timing for timing in pin.children("timing") if timing.children(f"cell_{edge}")]
        if len(found) != 1:
            raise SpecifyError(f"{cell.name}: the pulse {pin.name} has {len(found)} timing groups with a "
                               f"cell_{edge}, not one")
        tables[edge] = (found[0].value("related_pin"), *lookup(found[0].child(f"cell_{edge}")))
    (related, slews, loads, rise), (fall_related, fall_slews, fall_loads, fall) = tables["rise"], tables["fall"]
    if fall_related != related or (fall_slews, fall_loads) != (slews, loads):
        raise SpecifyError(f"{cell.name}: the rise and fall of the pulse {pin.name} differ in related pin or indices")
    return related, pin.name, slews[i], loads[j], rise[i][j], fall[i][j]


def delays(cell: Group) -> list[tuple[str, str, float, float, float, float]]:
    """Each combinational arc of a cell as (related pin, output, slew, load, rise delay, fall delay) in ns and pF."""
    i, j = SPECIFY_POINT
    found = []
    for pin in cell.children("pin"):
        if is_pulse(pin):
            found.append(pulse_delays(cell, pin))
            continue
        for timing in pin.children("timing"):
            slews, loads, rise = lookup(timing.child("cell_rise"))
            fall_slews, fall_loads, fall = lookup(timing.child("cell_fall"))
            if (fall_slews, fall_loads) != (slews, loads):
                raise SpecifyError(f"{cell.name}: cell_rise and cell_fall of {pin.name} have different indices")
            found.append((timing.value("related_pin"), pin.name, slews[i], loads[j], rise[i][j], fall[i][j]))
    return found


def block(cell: Group, library: Path) -> str:
    """The specify block of a cell, or an empty string when it has no arc."""
    arcs = delays(cell)
    if not arcs:
        return ""
    lines = ["", "    specify"]
    for related, output, slew, load, rise, fall in arcs:
        lines.append(f"        // {library.name} at {slew:g} ns slew and {load:g} pF load, written by char/specify.py")
        lines.append(f"        ({related} => {output}) = ({rise:.3f}, {fall:.3f});")
    lines.append("    endspecify")
    return "\n".join(lines) + "\n"


def pulse_width(cell: Group) -> tuple[str, float] | None:
    """The pulse output of a cell and its width in ns as the specify block writes it, or None for no pulse."""
    pins = [pin for pin in cell.children("pin") if is_pulse(pin)]
    if not pins:
        return None
    if len(pins) != 1:
        raise SpecifyError(f"{cell.name}: {len(pins)} pins have a pulse_clock, and a model has one pulse_width")

    # Take the width from the rounded delays, so that the model's three figures agree
    _, output, _, _, rise, fall = pulse_delays(cell, pins[0])
    return output, round(round(fall, 3) - round(rise, 3), 3)


def add_specify(verilog: Path, cell: Group, library: Path) -> bool:
    """Insert the cell's specify block before endmodule and set its pulse width; False when the cell has no arc."""
    text = verilog.read_text()
    if re.search(r"(?m)^\s*specify\b", text):
        raise SpecifyError(f"{verilog}: already has a specify block")
    if len(re.findall(r"(?m)^endmodule\b", text)) != 1:
        raise SpecifyError(f"{verilog}: needs exactly one endmodule")
    specify = block(cell, library)
    if not specify:
        return False
    pulse = pulse_width(cell)
    if pulse:
        output, width = pulse
        line = re.compile(r"(?m)^(\s*specparam\s+pulse_width\s*=\s*)0\s*;$")
        if len(line.findall(text)) != 1:
            raise SpecifyError(f"{verilog}: needs exactly one line 'specparam pulse_width = 0;' for {output}")
        if width <= 0:
            raise SpecifyError(f"{cell.name}: {output} falls no later than it rises, so its pulse width is {width} ns")
        text = line.sub(lambda match: f"{match[1]}{width:.3f};  // fall less rise delay to {output}", text)
    verilog.write_text(re.sub(r"(?m)^endmodule\b", lambda _: specify + "endmodule", text, count=1))
    return True


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m char.specify",
                                     description="Write Verilog specify delays from a Liberty file.")
    parser.add_argument("--corner", default="tt", help="corner whose Liberty file gives the delays (tt)")
    parser.add_argument("models", type=Path, nargs="+", help="Verilog models to complete, one cell each")
    arguments = parser.parse_args(argv)
    try:
        named = [corner for corner in corners() if corner.name == arguments.corner]
        if not named:
            raise SpecifyError(f"the sign-off configuration has no corner {arguments.corner}")
        arguments.liberty = REPO / named[0].lib
        library = read(arguments.liberty)
        shown = arguments.liberty.relative_to(REPO)
        cells = {cell.name: cell for cell in library.children("cell")}
        models = {path.stem: path for path in arguments.models}
        missing = sorted(set(cells) - set(models))
        if missing:
            raise SpecifyError(f"{shown} has cells with no model: {', '.join(missing)}")
        for name, path in sorted(models.items()):
            if name not in cells:
                print(f"specify: {name} is not in {shown}, so its model has no specify block")
            elif add_specify(path, cells[name], arguments.liberty):
                print(f"specify: {path} takes its delays from {shown}")
            else:
                print(f"specify: {name} has no timing arc")
    except (LibertyError, SpecifyError, ViewError, OSError) as error:
        print(f"specify: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
