# Cell views and corners
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from char.logic import Expression, LogicError, parse

REPO = Path(__file__).resolve().parents[1]
CONFIG = REPO / "signoff" / "ilkeep.toml"
TEMPLATE = REPO / "template" / "ilkeep_7t.toml"
PIN_KINDS = {"I": "input", "O": "output", "B": "inout"}

# A cell whose sign-off bench is this one is a pulse generator
PULSE_BENCH = "pulse"


class ViewError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    lib: str

    @property
    def library(self) -> str:
        return Path(self.lib).stem


@dataclass
class Cell:
    name: str
    ports: list[str]
    directions: dict[str, str]
    functions: dict[str, Expression] = field(default_factory=dict)
    width_um: float = 0.0
    height_um: float = 0.0
    netlist: Path | None = None
    pulse: bool = False

    @property
    def inputs(self) -> list[str]:
        return [port for port in self.ports if self.directions[port] == "input"]

    @property
    def outputs(self) -> list[str]:
        return [port for port in self.ports if self.directions[port] == "output"]

    @property
    def supplies(self) -> list[str]:
        return [port for port in self.ports if self.directions[port] == "inout"]

    @property
    def area_um2(self) -> float:
        return round(self.width_um * self.height_um, 6)


def read_toml(path: Path) -> dict:
    if not path.is_file():
        raise ViewError(f"{path}: no such file")
    try:
        with path.open("rb") as file:
            return tomllib.load(file)
    except tomllib.TOMLDecodeError as error:
        raise ViewError(f"{path}: {error}") from None


def included(config: Path = CONFIG) -> list[tuple[Path, dict]]:
    """The sign-off configuration and every file that it includes, in reading order."""
    found, queue = [], [config]
    while queue:
        path = queue.pop(0)
        data = read_toml(path)
        include = data.get("include", [])
        queue += [REPO / name for name in ([include] if isinstance(include, str) else include)]
        found.append((path, data))
    return found


def corners(config: Path = CONFIG) -> list[Corner]:
    """The corners of the sign-off configuration and the files that it includes."""
    found = []
    for path, data in included(config):
        for entry in data.get("corner", []):
            try:
                found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                    entry.get("res", "typ"), entry.get("cap", "typ"), entry["lib"][0]))
            except (KeyError, IndexError, TypeError, ValueError) as error:
                raise ViewError(f"{path}: corner {entry.get('name', '?')}: missing or bad {error}") from None
    if not found:
        raise ViewError(f"{config}: no corner")
    return found


def bench(name: str, config: Path = CONFIG) -> str:
    """The bench that stands in for a cell's logic and arcs in the sign-off, or an empty string."""
    found = ""
    for path, data in included(config):
        for entry in data.get("cell", []):
            if entry.get("name") != name:
                continue
            value = entry.get("bench", found)
            if not isinstance(value, str):
                raise ViewError(f"{path}: cell {name}: bench is not a string")
            found = value
    return found


def site_height(template: Path = TEMPLATE) -> float:
    try:
        return float(read_toml(template)["site"]["height"])
    except (KeyError, TypeError, ValueError):
        raise ViewError(f"{template}: site.height is missing or not a number") from None


def read_cdl_ports(path: Path, cell: str) -> tuple[list[str], dict[str, str]]:
    """Port order of the subcircuit and each port's direction from its PININFO line."""
    if not path.is_file():
        raise ViewError(f"{path}: no such file")
    text = path.read_text()
    header = re.search(rf"(?mi)^\.subckt\s+{re.escape(cell)}\b(.*)$", text)
    pininfo = re.search(r"(?m)^\*\.PININFO\s+(.*)$", text)
    if not header or not pininfo:
        raise ViewError(f"{path}: no .SUBCKT {cell} with a *.PININFO line")
    ports = header[1].split()
    directions = {}
    for word in pininfo[1].split():
        name, _, kind = word.partition(":")
        if kind not in PIN_KINDS:
            raise ViewError(f"{path}: pin {word} has no direction I, O or B")
        directions[name] = PIN_KINDS[kind]
    if sorted(directions) != sorted(ports):
        raise ViewError(f"{path}: PININFO names {' '.join(sorted(directions))}, the subcircuit {' '.join(sorted(ports))}")
    return ports, directions


def read_functions(path: Path) -> dict[str, Expression]:
    """Output functions of a model, from its assigns without power pins."""
    if not path.is_file():
        raise ViewError(f"{path}: no such file")
    text = path.read_text()
    plain = re.search(r"(?s)`else\n(.*?)`endif", text[text.find(");"):])
    functions = {}
    for line in (plain[1].splitlines() if plain else []):
        match = re.fullmatch(r"\s*assign\s+(\w+)\s*=\s*(.+?);\s*", line)
        if not match:
            continue
        try:
            functions[match[1]] = parse(match[2])
        except LogicError as error:
            raise ViewError(f"{path}: {match[1]}: {error}") from None
    return functions


def read_lef_size(path: Path, cell: str) -> tuple[float, float]:
    if not path.is_file():
        raise ViewError(f"{path}: no such file")
    text = path.read_text()
    macro = re.search(rf"(?s)MACRO\s+{re.escape(cell)}\b(.*?)END\s+{re.escape(cell)}\b", text)
    size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1]) if macro else None
    if not size:
        raise ViewError(f"{path}: no SIZE in MACRO {cell}")
    try:
        return float(size[1]), float(size[2])
    except ValueError:
        raise ViewError(f"{path}: SIZE {size[1]} BY {size[2]} is not a number pair") from None


def read_netlist_ports(path: Path, cell: str) -> list[str]:
    if not path.is_file():
        raise ViewError(f"{path}: no such file; run signoff extract first")
    header = re.search(rf"(?mi)^\.subckt\s+{re.escape(cell)}\b(.*)$", path.read_text())
    if not header:
        raise ViewError(f"{path}: no .subckt {cell}")
    return header[1].split()


def load_cell(name: str, build: Path, config: Path = CONFIG) -> Cell:
    """A cell's pins, functions and size from its views, and its extracted netlist."""
    ports, directions = read_cdl_ports(build / "cdl" / f"{name}.cdl", name)
    cell = Cell(name, ports, directions)
    cell.functions = read_functions(build / "verilog" / f"{name}.v")
    cell.pulse = bench(name, config) == PULSE_BENCH

    # Check the pins of a pulse generator, or the functions of any other cell
    if cell.pulse:
        if len(cell.inputs) != 1 or len(cell.outputs) != 1:
            raise ViewError(f"{name}: a pulse generator needs one input and one output, and it has "
                            f"{len(cell.inputs)} and {len(cell.outputs)}")
    else:
        for output in cell.outputs:
            if output not in cell.functions:
                raise ViewError(f"{name}: output {output} has no combinational function in its model, "
                                "and the characteriser has no sequential cells yet")
            unknown = cell.functions[output].names() - set(cell.inputs)
            if unknown:
                raise ViewError(f"{name}: function of {output} reads {', '.join(sorted(unknown))}, "
                                "which are no inputs")

    cell.width_um, cell.height_um = read_lef_size(build / "lef" / f"{name}.lef", name)
    if abs(cell.height_um - site_height()) > 1e-9:
        raise ViewError(f"{name}: LEF height {cell.height_um} um is not the site height {site_height()} um")

    netlist = (build / "extracted" / f"{name}.spice").resolve()
    extracted = read_netlist_ports(netlist, name)
    if sorted(extracted) != sorted(ports):
        raise ViewError(f"{netlist}: ports {' '.join(extracted)} differ from the schematic's {' '.join(ports)}")
    cell.ports = extracted
    cell.netlist = netlist
    return cell
