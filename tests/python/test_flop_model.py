# Retention flop model tests
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest
from conftest import run_logged

REPO = Path(__file__).resolve().parents[2]
TESTBENCH = REPO / "tests" / "cases" / "verilog" / "flop_tb.v"
FLOPS = ["ilkeep_rsdpffa_1", "ilkeep_rsdpffb_1"]
SPECS = [REPO / "specs" / f"{cell}.toml" for cell in FLOPS]
CHECKS = {False: 11, True: 18}
SUMMARY = re.compile(r"flop_tb: (\d+) checks passed, (\d+) failed")


@pytest.fixture(scope="module")
def simulator() -> dict[str, str]:
    # Fail rather than skip, because an untested model must never pass
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        pytest.fail(f"{', '.join(missing)} not on PATH; tools/install_deps.sh installs iverilog")
    print(f"simulator: {tools}")
    return tools


@pytest.fixture(scope="module")
def flop_views(run_generator, tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("flops")
    print(f"generating the flop views into {out}")
    result = run_generator(out, specs=SPECS)
    if result.returncode != 0:
        pytest.fail(f"generator failed with exit {result.returncode}: {result.stderr.strip()}")
    return out


def test_variant_a_gets_every_view_and_variant_b_schematic_and_model_only(flop_views):
    written = sorted(str(path.relative_to(flop_views)) for path in flop_views.rglob("*") if path.is_file())
    print(f"files in {flop_views}: {written}")
    expected = sorted([f"cdl/{cell}.cdl" for cell in FLOPS] + [f"verilog/{cell}.v" for cell in FLOPS]
                      + ["lef/ilkeep_7t_site.lef", "gds/ilkeep_rsdpffa_1.gds", "lef/ilkeep_rsdpffa_1.lef"])
    assert written == expected


@pytest.mark.parametrize("power_pins", [False, True], ids=["logic", "power_pins"])
@pytest.mark.parametrize("cell", FLOPS)
def test_model_passes_testbench(simulator, flop_views, tmp_path, cell, power_pins):
    if not TESTBENCH.is_file():
        pytest.fail(f"{TESTBENCH} is missing")
    model = flop_views / "verilog" / f"{cell}.v"
    binary = tmp_path / "flop_tb.vvp"

    # Compile the testbench with the model as Verilog-2005
    command = [simulator["iverilog"], "-g2005", "-Wall", f"-DCELL={cell}", "-o", str(binary)]
    if power_pins:
        command.append("-DUSE_POWER_PINS")
    compiled = run_logged(command + [str(TESTBENCH), str(model)])
    assert compiled.returncode == 0, compiled.stderr
    assert str(model) not in compiled.stderr, f"iverilog warns about {model}"

    # Run it and read the summary
    simulated = run_logged([simulator["vvp"], "-n", str(binary)])
    assert simulated.returncode == 0, simulated.stderr
    failures = [line for line in simulated.stdout.splitlines() if "FAIL" in line]
    assert failures == []
    summaries = SUMMARY.findall(simulated.stdout)
    assert len(summaries) == 1, "the testbench printed no summary"
    passed, failed = (int(count) for count in summaries[0])
    assert (passed, failed) == (CHECKS[power_pins], 0)
