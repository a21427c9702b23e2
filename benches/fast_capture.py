#!/usr/bin/env python3
# Capture in mismatch samples on a slow clock edge
from __future__ import annotations

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
sys.path.insert(0, str(REPO))

from waveforms import BenchError, Table, crossings, print_figures, read_table, run_folder, supply, value_at  # noqa: E402
from char import liberty  # noqa: E402
from char import simulate as ngspice  # noqa: E402

GENERATOR = "ilkeep_pgen_1"
LIBERTY = REPO / "lib" / "ilkeep_tt_1p20V_25C.lib"
INCLUDE = REPO / "benches" / "fast_capture.inc"

# Transistors with mismatch, and the resistors and capacitors that go with them, by process. The sign-off
# runs fast transistors, and the other processes serve runs outside it.
RESISTORS = {"ff": "bcs", "tt": "typ", "ss": "wcs"}
PROCESS = "ff"
SAMPLES = 30

# Clock period and first rise, and D at each of the three pulses
PERIOD = 3e-9
FIRST = 1e-9
DATA = (0, 1, 0)

# Judge Q and SQ this long before the next CLK rise, within this share of the supply of the written rail
JUDGE_LEAD = 0.2e-9
PASS_SHARE = 0.1

PS = 1e12


@dataclass(frozen=True)
class Sample:
    seed: int
    widths: list[float]
    wrong: list[list[str]]
    cpu_s: float


def temperature() -> float:
    text = os.environ.get("SIGNOFF_TEMP", "")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is '{text}', not a temperature") from None


def netlist() -> Path:
    text = os.environ.get("SIGNOFF_NETLIST", "")
    if not text or not Path(text).is_file():
        raise BenchError(f"SIGNOFF_NETLIST is '{text}', not a file")
    return Path(text)


def kit() -> Path:
    folder = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    if not folder.is_dir():
        raise BenchError(f"{folder}: no such folder; set PDK_ROOT to the folder that holds ihp-sg13g2")
    return folder


def clock_slew(path: Path = LIBERTY) -> float:
    """The max_transition of the generator's CLK in the typical Liberty, in seconds."""
    try:
        pin = liberty.read(path).child("cell", GENERATOR).child("pin", "CLK")
        return float(pin.value("max_transition")) * 1e-9
    except (OSError, KeyError, ValueError, liberty.LibertyError) as error:
        raise BenchError(f"{path}: no max_transition of {GENERATOR} CLK: {error}") from None


def sections(process: str) -> list[tuple[str, str]]:
    if process not in RESISTORS:
        raise BenchError(f"process {process} is not one of {', '.join(RESISTORS)}")
    return [("cornerMOSlv.lib", f"mos_{process}_mismatch"), ("cornerRES.lib", f"res_{RESISTORS[process]}"),
            ("cornerCAP.lib", f"cap_{RESISTORS[process]}")]


def deck(seed: int, process: str, vdd: float, temp: float, cells: list[Path], slew: float, models: Path,
         kit_cells: Path) -> str:
    lines = [f"* capture of variant A with {process} transistors, sample {seed}"]
    lines += [f".lib {models / library} {section}" for library, section in sections(process)]
    lines += [f".option seed={seed}", f".temp {temp:g}",
              f".param vdd={vdd:g} period={PERIOD:g} first={FIRST:g} slew={slew:g}",
              f".include {kit_cells}"] + [f".include {path}" for path in cells] + [f".include {INCLUDE}", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder: Path, text: str) -> float:
    """Run one deck in its own folder with the characteriser's runner and return ngspice's analysis time."""
    try:
        log = ngspice.run(folder, text)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    found = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"{folder}/ngspice.log: {len(found)} reports of the analysis time, not one")
    return float(found[0])


def pulse_widths(table: Table, vdd: float) -> list[float]:
    """Width at half the supply of each PL pulse at the flop's pin, one for each CLK rise."""
    clock = [moment for moment, sense in crossings(table.time, table["v(clk)"], vdd / 2) if sense == "rise"]
    edges = crossings(table.time, table["v(pl0)"], vdd / 2)
    if len(clock) != len(DATA):
        raise BenchError(f"{table.path}: CLK rises {len(clock)} times, not {len(DATA)}")
    if len(edges) != 2 * len(DATA) or any(sense != ("rise", "fall")[i % 2] for i, (_, sense) in enumerate(edges)):
        raise BenchError(f"{table.path}: PL at the pin does not give one pulse for each CLK rise")
    return [edges[i + 1][0] - edges[i][0] for i in range(0, len(edges), 2)]


def wrong_outputs(table: Table, vdd: float) -> list[list[str]]:
    """For each pulse, the outputs that do not hold D's level of that pulse just before the next CLK rise."""
    found = []
    for index, data in enumerate(DATA):
        moment = FIRST + (index + 1) * PERIOD - JUDGE_LEAD
        given = value_at(table.time, table["v(d)"], FIRST + index * PERIOD)
        if abs(given - data * vdd) > PASS_SHARE * vdd:
            raise BenchError(f"{table.path}: D is {given:.3g} V at pulse {index + 1}, not {data}")
        found.append([output for output in ("Q", "SQ")
                      if abs(value_at(table.time, table[f"v({output.lower()})"], moment) - data * vdd) > PASS_SHARE * vdd])
    return found


@dataclass(frozen=True)
class Setting:
    process: str
    vdd: float
    temp: float
    cells: list[Path]
    slew: float
    kit: Path
    base: Path


def run_sample(seed: int, setting: Setting) -> Sample:
    folder = setting.base / f"sample_{seed}"
    models = setting.kit / "libs.tech" / "ngspice" / "models"
    kit_cells = setting.kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    text = deck(seed, setting.process, setting.vdd, setting.temp, setting.cells, setting.slew, models, kit_cells)
    cpu = simulate(folder, text)
    vdd = setting.vdd
    table = read_table(folder / "capture.dat")
    sample = Sample(seed, pulse_widths(table, vdd), wrong_outputs(table, vdd), cpu)
    misses = "; ".join(f"pulse {index + 1} {', '.join(outputs)}" for index, outputs in enumerate(sample.wrong) if outputs)
    print(f"fast_capture: sample {seed} PL {', '.join(f'{width * PS:.1f}' for width in sample.widths)} ps at the pin, "
          f"wrong: {misses or 'none'}", flush=True)
    return sample


def figures(samples: list[Sample]) -> dict[str, float]:
    if not samples:
        raise BenchError("no sample ran")
    widths = [width for sample in samples for width in sample.widths]
    return {
        "failed_writes": sum(1 for sample in samples for outputs in sample.wrong if outputs),
        "errors": sum(len(outputs) for sample in samples for outputs in sample.wrong),
        "writes": sum(len(sample.wrong) for sample in samples),
        "least_width_ps": min(widths) * PS,
        "greatest_width_ps": max(widths) * PS,
        "cpu_s": sum(sample.cpu_s for sample in samples),
    }


def setting(arguments: list[str]) -> Setting:
    """The run's process, supply, temperature, netlists and folder, from the sign-off or the command line."""
    parser = argparse.ArgumentParser(description="Capture of variant A on a slow clock edge, in mismatch samples")
    parser.add_argument("--process", choices=sorted(RESISTORS), default=PROCESS)
    parser.add_argument("--vdd", type=float, help="supply in V; default SIGNOFF_VDD")
    parser.add_argument("--temp", type=float, help="temperature in C; default SIGNOFF_TEMP")
    parser.add_argument("--netlist", type=Path, action="append",
                        help="extracted netlist, given once for each; default SIGNOFF_NETLIST")
    parser.add_argument("--out", type=Path, help="run folder; default SIGNOFF_DIR")
    options = parser.parse_args(arguments)
    for path in options.netlist or []:
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    if options.out:
        options.out.mkdir(parents=True, exist_ok=True)
    return Setting(options.process, options.vdd if options.vdd is not None else supply(),
                   options.temp if options.temp is not None else temperature(),
                   [path.resolve() for path in options.netlist] if options.netlist else [netlist()],
                   clock_slew(), kit(), options.out.resolve() if options.out else run_folder())


def main(arguments: list[str]) -> int:
    try:
        chosen = setting(arguments)
        workers = len(os.sched_getaffinity(0))
        print(f"fast_capture: {SAMPLES} samples with {chosen.process} transistors at {chosen.vdd:g} V and "
              f"{chosen.temp:g} C, CLK slew {chosen.slew * PS:g} ps, on {workers} workers", flush=True)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            samples = list(pool.map(lambda seed: run_sample(seed, chosen), range(1, SAMPLES + 1)))
        result = figures(samples)
    except BenchError as error:
        print(f"fast_capture: error: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
