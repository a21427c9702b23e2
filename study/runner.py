# Study runner
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
KIT_CELLS = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# Corners of the specification: model section, supply, temperature
CORNERS = {"tt": ("tt", 1.2, 25), "slow_hot": ("ss", 1.08, 125)}


class StudyError(Exception):
    pass


def spice_init() -> str:
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in sorted((PDK / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def schematic(cell: str, sizes: dict[str, tuple[float, float]] | None = None) -> str:
    """The cell's committed CDL as an ngspice netlist, with some devices resized (width, length in um)."""
    path = REPO / "cdl" / f"{cell}.cdl"
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    sizes = dict(sizes or {})
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("M"):
            name = line.split()[0]
            if name in sizes:
                width, length = sizes.pop(name)
                line = re.sub(r"\bw=\S+", f"w={width:g}u", line)
                line = re.sub(r"\bl=\S+", f"l={length:g}u", line)
            line = "X" + line
        lines.append(line)
    if sizes:
        raise StudyError(f"{cell} has no device {', '.join(sorted(sizes))}")
    return "\n".join(lines) + "\n"


def bench_body(deck: Path) -> str:
    """A bench deck without its title and .end, with the project's includes written out."""
    lines = []
    for line in deck.read_text().splitlines()[1:]:
        include = re.match(r"\.include\s+(\S+)", line, re.I)
        if include:
            lines.append((deck.parent / include[1]).read_text())
        elif line.strip().lower() != ".end":
            lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(folder: Path, corner: str, body: str) -> str:
    """Run a deck body at a corner in the given folder and return the log, failing on any error."""
    process, vdd, temperature = CORNERS[corner]
    deck = (f"* study at {corner}\n"
            f".lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}\n"
            f".include {KIT_CELLS}\n.temp {temperature}\n.param vdd={vdd}\n{body}\n.end\n")
    Path(folder, ".spiceinit").write_text(spice_init())
    Path(folder, "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}, timeout=600)
    text = done.stdout + done.stderr
    problems = [line.strip() for line in text.splitlines() if re.search(r"rror|too small|aborted", line)]
    if done.returncode != 0 or problems:
        raise StudyError(f"ngspice failed at {corner} with exit {done.returncode}: " + "; ".join(problems)[:300])
    return text


def run(corner: str, body: str, measures: list[str]) -> dict[str, float]:
    """Run one deck body at a corner in a folder of its own and return the named measures."""
    with tempfile.TemporaryDirectory(prefix="ilkeep_study_") as folder:
        text = simulate(Path(folder), corner, body)
    values = {}
    for name in measures:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not match or match[1] == "failed":
            raise StudyError(f"measure {name} failed at {corner}")
        values[name] = float(match[1])
    return values


def bisect(passes, low: float, high: float, steps: int) -> float:
    """The least value that passes, to (high - low) / 2**steps, after checking that the ends straddle."""
    if passes(low):
        raise StudyError(f"{low:g} already passes, so the search has no lower end")
    if not passes(high):
        raise StudyError(f"{high:g} does not pass, so the search has no upper end")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def pool():
    return ThreadPoolExecutor(max_workers=os.cpu_count() or 1)
