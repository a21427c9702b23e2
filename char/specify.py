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


def delays(cell: Group) -> list[tuple[str, str, float, float, float, float]]:
    """Each combinational arc of a cell as (related pin, output, slew, load, rise delay, fall delay) in ns and pF."""
    i, j = SPECIFY_POINT
    found = []
    for pin in cell.children("pin"):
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


def add_specify(verilog: Path, cell: Group, library: Path) -> bool:
    """Insert the cell's specify block before endmodule; False when the cell has no arc."""
    text = verilog.read_text()
    if re.search(r"(?m)^\s*specify\b", text):
        raise SpecifyError(f"{verilog}: already has a specify block")
    if len(re.findall(r"(?m)^endmodule\b", text)) != 1:
        raise SpecifyError(f"{verilog}: needs exactly one endmodule")
    specify = block(cell, library)
    if not specify:
        return False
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
