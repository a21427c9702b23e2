# Synthetic bench tables
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))
sys.path.insert(0, str(REPO / "study"))

from runner import KIT_CELLS, PDK  # noqa: E402
from waveforms import Table, value_at  # noqa: E402

CASES = REPO / "tests" / "cases" / "benches"
VDD = 1.2
EDGE = 10e-12
MV = 1e-3


def table_of(signals: dict[str, list[tuple[float, float]]], end: float) -> Table:
    """A table on the union of every signal's breakpoints, each signal held flat past its last point."""
    times = sorted({0.0, end} | {moment for points in signals.values() for moment, _ in points if 0 < moment < end})
    columns = {"time": times}
    for name, points in signals.items():
        points = [(0.0, points[0][1])] + [point for point in points if 0 < point[0] < end] + [(end, points[-1][1])]
        columns[name] = [value_at([t for t, _ in points], [v for _, v in points], moment) for moment in times]
    return Table("synthetic", times, columns)


def steps(start: float, changes: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """A waveform from a start level with a linear edge of EDGE ending at each change time."""
    points = [(0.0, start)]
    level = start
    for moment, new in changes:
        points += [(moment - EDGE, level), (moment, new)]
        level = new
    return points




def write_table(path: Path, table: Table) -> Path:
    """Write a table as ngspice's wrdata does with wr_vecnames and wr_singlescale set."""
    names = list(table.columns)
    lines = [" " + "  ".join(names)]
    lines += [" " + "  ".join(f"{table.columns[name][row]:.12e}" for name in names) for row in range(len(table.time))]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(script: Path, folder: Path, vdd: float = VDD) -> subprocess.CompletedProcess:
    """Run a bench script on a run folder as the sign-off does, and print its exit code and output."""
    print(f"running {script.name} on {folder}")
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)}
    result = subprocess.run([sys.executable, str(script)], cwd=REPO, env=environment, capture_output=True, text=True,
                            check=False)
    print(f"exit {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}")
    return result


def spoil_output(folder: Path, name: str, case: str | None) -> None:
    """Remove a simulator output from a run folder, or replace it with a garbled case."""
    if case is None:
        print(f"removing {name}")
        (folder / name).unlink()
    else:
        print(f"copying tests/cases/benches/{case}.dat to {name}")
        shutil.copy(CASES / f"{case}.dat", folder / name)


def require_kit() -> None:
    """Fail unless ngspice, the kit's device models and its cell netlist are there."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = PDK / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    for path in (models, KIT_CELLS):
        if not path.is_file():
            pytest.fail(f"{path}: the kit is missing; set PDK_ROOT")


def printed(text: str, name: str) -> float:
    """A value that ngspice printed as 'name = value'."""
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not match:
        pytest.fail(f"ngspice printed no {name}")
    return float(match[1])
