# Generator fixtures
from __future__ import annotations

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
TEMPLATE = REPO / "template" / "ilkeep_7t.toml"
SPECS = [REPO / "specs" / "ilkeep_inv_1.toml", REPO / "specs" / "ilkeep_tap.toml"]
GRID_NM = 5
NM_PER_UM = 1000


def nm(value_um: float) -> int:
    return round(value_um * NM_PER_UM)


def copy_views(target: Path, cells: list[str]) -> Path:
    """The built views of some cells, copied into a build folder of the test's own."""
    for cell in cells:
        for folder, suffix in (("cdl", "cdl"), ("verilog", "v"), ("lef", "lef"), ("extracted", "spice")):
            source = REPO / "build" / folder / f"{cell}.{suffix}"
            if not source.is_file():
                pytest.fail(f"{source} is missing; run make first")
            (target / folder).mkdir(parents=True, exist_ok=True)
            shutil.copy(source, target / folder)
    return target


def files_under(folder: Path) -> list[Path]:
    return sorted(path for path in folder.rglob("*") if path.is_file())


def contents(folder: Path) -> dict[str, bytes]:
    """Every file under a folder, by its path inside the folder."""
    return {str(path.relative_to(folder)): path.read_bytes() for path in files_under(folder)}


def generator_command(generator: Path, out: Path, specs: list[Path]) -> list[str]:
    return [str(generator), "--template", str(TEMPLATE), "--out", str(out)] + [str(spec) for spec in specs]


@pytest.fixture(scope="session")
def generator() -> Path:
    binary = Path(os.environ.get("ILKEEP_BIN", REPO / "build" / "cmake" / "ilkeep")).resolve()
    if not binary.is_file() or not os.access(binary, os.X_OK):
        pytest.fail(f"generator {binary} is missing; build it or set ILKEEP_BIN")
    print(f"generator: {binary}")
    return binary


def run_logged(command: list[str]) -> subprocess.CompletedProcess:
    """Run a command and print it, its exit code and its output."""
    print("running " + " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    print(f"exit {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}")
    return result


@pytest.fixture(scope="session")
def run_generator(generator):
    def run(out: Path, specs=SPECS, template: Path = TEMPLATE) -> subprocess.CompletedProcess:
        return run_logged([str(generator), "--template", str(template), "--out", str(out)] + [str(spec) for spec in specs])

    return run


@pytest.fixture(scope="session")
def views(run_generator, tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("views")
    print(f"generating views into {out}")
    result = run_generator(out)
    if result.returncode != 0:
        pytest.fail(f"generator failed with exit {result.returncode}: {result.stderr.strip()}")
    return out


@pytest.fixture(scope="session")
def template() -> dict:
    print(f"loading template {TEMPLATE}")
    with TEMPLATE.open("rb") as file:
        return tomllib.load(file)
