# ngspice decks and runs
from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

from char.views import Cell, Corner

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
KIT_SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
GROUNDS = ("VSS",)

# Share of the supply between the slew thresholds, which turns a slew index into a straight ramp
SLEW_SPAN = 0.6

# Let each edge settle for a fixed time plus a time per load, and start the first edge after a lead
LEAD = 50e-12
SETTLE = 1.5e-9
SETTLE_PER_FARAD = 60e-9 / 1e-12

# Bound the time step by a share of the input ramp, within fixed limits
STEP_SHARE = 1 / 40
STEP_MIN = 0.5e-12
STEP_MAX = 10e-12

# Run a point again with a step of this share of its fastest output ramp wherever the step was above STEP_SHARE
# of that ramp, and give up after this many runs of a table. The finer share leaves room for an edge that the
# finer step shows faster than the coarse one did.
REFINED_SHARE = 1 / 80
TABLE_RUNS = 3

# Round every time as ngspice substitutes it into a command, so that the deck and the measurements agree
SUBSTITUTED_DIGITS = 6

# Kill a hung ngspice after this long, which fails the run
RUN_LIMIT = 900

ERROR_LINE = re.compile(r"error|aborted|timestep too small|singular matrix|no convergence|cannot|not found", re.I)


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    slew: float
    load: float
    rise_start: float
    rise_end: float
    fall_start: float
    fall_end: float
    stop: float
    step: float


def substituted(value: float) -> float:
    """A value as ngspice writes it into a command, which keeps six significant digits."""
    return float(f"{value:.{SUBSTITUTED_DIGITS}g}")


def points(slews_ns: list[float], loads_pf: list[float]) -> list[list[Point]]:
    """Edge times of every table point: the input rises from rise_start and falls from fall_start."""
    grid = []
    for slew_ns in slews_ns:
        row = []
        for load_pf in loads_pf:
            slew, load = slew_ns * 1e-9, load_pf * 1e-12
            ramp = slew / SLEW_SPAN
            window = ramp + SETTLE + SETTLE_PER_FARAD * load
            step = min(STEP_MAX, max(STEP_MIN, ramp * STEP_SHARE))
            times = [LEAD, LEAD + ramp, LEAD + window, LEAD + window + ramp, LEAD + 2 * window, step]
            row.append(Point(slew, load, *(substituted(value) for value in times)))
        grid.append(row)
    return grid


def resolves(point: Point, slews: list[float]) -> bool:
    """Whether a point's step is within the step share of each output ramp, given by its 20 to 80% time."""
    for slew in slews:
        if not (math.isfinite(slew) and slew > 0):
            raise SimulationError(f"output slew {slew!r} s at {point.slew:g} s and {point.load:g} F is not a time")
    return all(point.step <= max(STEP_MIN, STEP_SHARE * slew / SLEW_SPAN) for slew in slews)


def refined(point: Point, slews: list[float]) -> Point:
    """The point with a step fine enough for its fastest output edge, or the point itself where it is already."""
    if resolves(point, slews):
        return point
    step = max(STEP_MIN, REFINED_SHARE * min(slews) / SLEW_SPAN)
    return replace(point, step=substituted(step))


def number(value: float) -> str:
    return f"{value:.12g}"


def header(corner: Corner) -> str:
    """Model sections of the corner, as the kit's corner libraries name them."""
    return (f".lib {MODELS}/cornerMOSlv.lib mos_{corner.process}\n"
            f".lib {MODELS}/cornerRES.lib res_{corner.res}\n"
            f".lib {MODELS}/cornerCAP.lib cap_{corner.cap}\n"
            f".temp {number(corner.temp)}\n")


def node(port: str) -> str:
    return "0" if port in GROUNDS else port.lower()


def supplies(cell: Cell, corner: Corner) -> dict[str, float]:
    """The source column of each supply pin other than ground, with its voltage."""
    return {f"i(vsupply_{port.lower()})": corner.vdd for port in cell.supplies if port not in GROUNDS}


def instance(cell: Cell, corner: Corner) -> str:
    lines = [f"xdut {' '.join(node(port) for port in cell.ports)} {cell.name}"]
    lines += [f"vsupply_{port.lower()} {port.lower()} 0 {number(corner.vdd)}"
              for port in cell.supplies if port not in GROUNDS]
    return "\n".join(lines) + "\n"


def table_deck(cell: Cell, corner: Corner, pin: str, output: str, side: dict[str, int],
               grid: list[list[Point]]) -> str:
    """One ngspice run per table point, each with a rising and a falling edge on the pin."""
    flat = [point for row in grid for point in row]
    vdd = number(corner.vdd)
    lines = [f"* {cell.name} {pin} to {output} at {corner.name}", header(corner).rstrip(),
             f".include {cell.netlist}", instance(cell, corner).rstrip()]
    lines += [f"vside_{name.lower()} {name.lower()} 0 {number(level * corner.vdd)}" for name, level in side.items()]
    lines.append(f"vpin {pin.lower()} 0 pwl(0 0 1 0 2 0 3 0 4 0)")
    lines += [f"cload_{name.lower()} {name.lower()} 0 {number(flat[0].load)}" for name in cell.outputs]

    # Sweep every point inside one process, so that the models load once
    columns = " ".join([f"v({pin.lower()})", f"v({output.lower()})", "i(vpin)"] + list(supplies(cell, corner)))
    lines += [".control", "set wr_vecnames", "set wr_singlescale"]
    names = ("rise_start", "rise_end", "fall_start", "fall_end", "stop", "step", "load")
    for name in names:
        lines.append(f"compose {name}s values {' '.join(number(getattr(point, name)) for point in flat)}")
    lines += ["let k = 0", f"while k < {len(flat)}"]
    lines += [f"  let {name} = {name}s[k]" for name in names]
    lines += [
        f"  alter @vpin[pwl] = [ 0 0 $&rise_start 0 $&rise_end {vdd} $&fall_start {vdd} $&fall_end 0 ]",
        f"  alter cload_{output.lower()} $&load",
        "  tran $&step $&stop 0 $&step",
        f"  wrdata point_{{$&k}}.dat {columns}",
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def leakage_sources(cell: Cell, corner: Corner, state: dict[str, int]) -> dict[str, float]:
    """Every source that feeds the cell in a leakage run, with its voltage: the supplies, then the inputs."""
    sources = {f"vsupply_{port.lower()}": corner.vdd for port in cell.supplies if port not in GROUNDS}
    return sources | {f"vin_{pin.lower()}": state[pin] * corner.vdd for pin in cell.inputs}


def leakage_deck(cell: Cell, corner: Corner, states: list[dict[str, int]]) -> str:
    """An operating point for each input state, printing the current of each source."""
    lines = [f"* {cell.name} leakage at {corner.name}", header(corner).rstrip(),
             f".include {cell.netlist}", instance(cell, corner).rstrip()]
    lines += [f"vin_{name.lower()} {name.lower()} 0 0" for name in cell.inputs]
    lines += [".control"]
    for index, state in enumerate(states):
        lines += [f"alter vin_{name.lower()} dc = {number(level * corner.vdd)}" for name, level in state.items()]
        lines.append("op")
        for source in leakage_sources(cell, corner, state):
            lines.append(f"let leak_{index}_{source} = i({source})")
            lines.append(f"print leak_{index}_{source}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def version() -> str:
    """The simulator's name and version, such as ngspice-45."""
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise SimulationError("ngspice is not on PATH or does not answer -v") from None
    found = re.search(r"\b(ngspice-\S+)", text)
    if not found:
        raise SimulationError(f"ngspice -v printed no version: {text.strip()[:80]}")
    return found[1]


def spiceinit() -> str:
    if not KIT_SPICEINIT.is_file():
        raise SimulationError(f"{KIT_SPICEINIT}: no such file; set PDK_ROOT to the folder that holds ihp-sg13g2")
    return "set num_threads=1\n" + KIT_SPICEINIT.read_text()


def run(folder: Path, deck: str) -> str:
    """Run a deck in its own folder with the kit's set-up, and return the log, failing on any error."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.dat"):
        old.unlink()
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    environment = os.environ | {"PDK_ROOT": str(PDK_ROOT), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1",
                                "SPICE_USERINIT_DIR": str(folder)}
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=RUN_LIMIT)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice ran past {RUN_LIMIT} s") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    problems = [line.strip() for line in log.splitlines()
                if ERROR_LINE.search(line) and not line.startswith("Circuit:")]
    if done.returncode != 0 or problems:
        raise SimulationError(f"{folder}: ngspice exit {done.returncode}: " + "; ".join(problems[:5]))
    return log
