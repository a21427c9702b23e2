# Leakage bench measurement tests
from __future__ import annotations

import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))

from bench_tables import CASES, EDGE, MV, VDD, run_script, steps, table_of, write_table  # noqa: E402
import leakage  # noqa: E402
from waveforms import BenchError, Table, report  # noqa: E402

SCRIPT = REPO / "benches" / "leakage.py"
UV = 1e-6

# VVDD reaches 0 V 1 us into the run, so that a moment counted from the start of the run reads elsewhere
SLEEP = 1e-6
TEN = SLEEP + leakage.MOMENTS["10us"]
HUNDRED = SLEEP + leakage.MOMENTS["100us"]
END = HUNDRED
KIT_PA = {"kit_one": 400.0, "kit_zero": 500.0}


def leakage_table(currents_pa: dict[str, float | list], levels: dict[str, float | list] | None = None,
                  vvdd: dict[str, list] | None = None, end: float = END) -> Table:
    """Every copy draws its current and holds its state node at the kept level unless levels gives another.

    A current or a level is a number or a waveform of (time, value) points, and VVDD falls to 0 V at
    SLEEP unless vvdd gives another waveform for its column."""
    levels = levels or {}
    vvdd = vvdd or {}
    signals = {}
    for copy, (current, node, kept, supply) in leakage.COPIES.items():
        drawn = currents_pa[copy]
        signals[current] = [(moment, -value * 1e-12) for moment, value in drawn] if isinstance(drawn, list) else [(0, -drawn * 1e-12)]
        level = levels.get(copy, kept * VDD)
        signals[node] = level if isinstance(level, list) else [(0, level)]
        signals[supply] = vvdd.get(supply, steps(VDD, [(SLEEP, 0.0)]))
    return table_of(signals, end)


def flop_currents(one_pa: float | list, zero_pa: float | list) -> dict[str, float | list]:
    return {"a_one": one_pa, "a_zero": zero_pa} | KIT_PA


def figures_of(text: str) -> dict[str, float]:
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def limit_of(row: str) -> float:
    with (REPO / "signoff" / "ilkeep.limits.toml").open("rb") as file:
        return next(spec["max"] for spec in tomllib.load(file)["spec"] if spec["name"] == row)


# Window average

def test_average_of_a_ramp_is_its_middle():
    table = table_of({"i(v)": [(0, 0.0), (1e-6, -2e-9)]}, 1e-6)
    assert leakage.average(table, "i(v)", 0.25e-6, 0.75e-6) == pytest.approx(-1e-9)


def test_average_outside_the_run_is_refused():
    table = table_of({"i(v)": [(0, 0.0)]}, 1e-6)
    with pytest.raises(BenchError):
        leakage.average(table, "i(v)", 0.5e-6, 2e-6)


# Start of the sleep

def test_sleep_starts_where_vvdd_reaches_0_v():
    table = leakage_table(flop_currents(20.0, 25.0))
    start = leakage.sleep_start(table, "v(vvddaone)", VDD)
    print(f"sleep from {start:.6g} s")
    assert start == pytest.approx(SLEEP, abs=EDGE)


def test_vvdd_that_never_reaches_0_v_is_refused():
    ramp = [(0, VDD), (SLEEP, 2 * leakage.OFF_LEVEL)]
    with pytest.raises(BenchError, match="never reaches 0 V"):
        leakage.sleep_start(leakage_table(flop_currents(20.0, 25.0), vvdd={"v(vvddazero)": ramp}), "v(vvddazero)", VDD)


@pytest.mark.parametrize("offset, accepted", [(-UV, True), (UV, False)])
def test_vvdd_either_side_of_0_v_in_the_sleep(offset, accepted):
    bump = steps(VDD, [(SLEEP, 0.0), (SLEEP + 50e-6, leakage.OFF_LEVEL + offset), (SLEEP + 51e-6, 0.0)])
    table = leakage_table(flop_currents(20.0, 25.0), vvdd={"v(vvddaone)": bump})
    print(f"VVDD rises to {1000 * (leakage.OFF_LEVEL + offset):.4f} mV in the sleep")
    if accepted:
        assert leakage.sleep_start(table, "v(vvddaone)", VDD) == pytest.approx(SLEEP, abs=EDGE)
    else:
        with pytest.raises(BenchError, match="after reaching 0 V"):
            leakage.sleep_start(table, "v(vvddaone)", VDD)


@pytest.mark.parametrize("offset, accepted", [(MV, True), (-MV, False)])
def test_vvdd_either_side_of_powered_at_the_start(offset, accepted):
    powered = (1 - leakage.PASS_SHARE) * VDD + offset
    table = leakage_table(flop_currents(20.0, 25.0), vvdd={"v(vvddazero)": steps(powered, [(SLEEP, 0.0)])})
    print(f"VVDD starts at {powered:.4f} V")
    if accepted:
        assert leakage.sleep_start(table, "v(vvddazero)", VDD) == pytest.approx(SLEEP, abs=EDGE)
    else:
        with pytest.raises(BenchError, match="never powered"):
            leakage.sleep_start(table, "v(vvddazero)", VDD)


# Moments and windows

def test_each_window_ends_at_its_moment():
    # Step the current to a level of its own just before each window and away from it just after
    window = leakage.WINDOW
    one = steps(90.0, [(TEN - window, 30.0), (TEN + EDGE, 60.0), (HUNDRED - window, 20.0)])
    zero = steps(95.0, [(TEN - window, 40.0), (TEN + EDGE, 70.0), (HUNDRED - window, 25.0)])
    result = leakage.figures(leakage_table(flop_currents(one, zero)), VDD)
    print(result)
    assert result["a_one_10us_pa"] == pytest.approx(30.0, rel=1e-5)
    assert result["a_zero_10us_pa"] == pytest.approx(40.0, rel=1e-5)
    assert result["a_one_100us_pa"] == pytest.approx(20.0, rel=1e-5)
    assert result["a_zero_100us_pa"] == pytest.approx(25.0, rel=1e-5)


def test_kit_flop_is_read_at_the_moment_of_the_ratio():
    kit = {"kit_one": steps(900.0, [(HUNDRED - leakage.WINDOW, 400.0)]),
           "kit_zero": steps(800.0, [(HUNDRED - leakage.WINDOW, 500.0)])}
    result = leakage.figures(leakage_table(flop_currents(20.0, 25.0) | kit), VDD)
    print(result)
    assert result["kit_one_pa"] == pytest.approx(400.0, rel=1e-5)
    assert result["kit_zero_pa"] == pytest.approx(500.0, rel=1e-5)


@pytest.mark.parametrize("end", [HUNDRED - 1e-9, TEN - 1e-9])
def test_moment_outside_the_run_is_refused(end):
    print(f"run ends {1e9 * (HUNDRED - end):.0f} ns before the 100 us moment")
    with pytest.raises(BenchError, match="outside the run"):
        leakage.figures(leakage_table(flop_currents(20.0, 25.0), end=end), VDD)


# Kept state

@pytest.mark.parametrize("copy", ["a_one", "a_zero", "kit_one", "kit_zero"])
@pytest.mark.parametrize("moment", [TEN, HUNDRED])
def test_state_lost_at_either_moment_is_refused(copy, moment):
    # Flip the state node across a short span around one moment alone
    kept = leakage.COPIES[copy][2]
    level = steps(kept * VDD, [(moment - 1e-6, (1 - kept) * VDD), (moment + 1e-6, kept * VDD)])
    table = leakage_table(flop_currents(20.0, 25.0), {copy: level}, end=HUNDRED + 2e-6)
    with pytest.raises(BenchError, match=f"copy {copy} should keep {kept}"):
        leakage.figures(table, VDD)


@pytest.mark.parametrize("copy", ["a_one", "a_zero", "kit_one", "kit_zero"])
@pytest.mark.parametrize("offset, accepted", [(-MV, True), (MV, False)])
def test_state_at_the_edge_of_its_band(copy, offset, accepted):
    distance = leakage.PASS_SHARE * VDD + offset
    level = VDD - distance if leakage.COPIES[copy][2] else distance
    table = leakage_table(flop_currents(20.0, 20.0), {copy: level})
    print(f"{copy} state node at {level:.4f} V")
    if accepted:
        assert leakage.supply_pa(table, copy, HUNDRED, VDD) == pytest.approx(KIT_PA.get(copy, 20.0))
    else:
        with pytest.raises(BenchError, match="should keep"):
            leakage.supply_pa(table, copy, HUNDRED, VDD)


# Currents

@pytest.mark.parametrize("current_pa", [0.0, -1e-3])
def test_copy_that_draws_nothing_is_refused(current_pa):
    with pytest.raises(BenchError, match="feeds nothing"):
        leakage.supply_pa(leakage_table(flop_currents(20.0, current_pa)), "a_zero", HUNDRED, VDD)


def test_least_current_is_read_as_drawn():
    assert leakage.supply_pa(leakage_table(flop_currents(1e-3, 20.0)), "a_one", HUNDRED, VDD) == pytest.approx(1e-3)


def test_figures_hold_variant_a_and_the_kit_flop_alone():
    result = leakage.figures(leakage_table(flop_currents(20.0, 25.0)), VDD)
    print(result)
    assert result == {"a_one_10us_pa": pytest.approx(20.0), "a_one_100us_pa": pytest.approx(20.0),
                      "a_zero_10us_pa": pytest.approx(25.0), "a_zero_100us_pa": pytest.approx(25.0),
                      "kit_one_pa": pytest.approx(400.0), "kit_zero_pa": pytest.approx(500.0),
                      "a_cell_ratio": pytest.approx(0.05)}


# Ratio

@pytest.mark.parametrize("ours, kit, worst", [({1: 10.0, 0: 30.0}, {1: 100.0, 0: 200.0}, 0.15),
                                              ({1: 30.0, 0: 10.0}, {1: 200.0, 0: 100.0}, 0.15)])
def test_worst_ratio_in_either_order(ours, kit, worst):
    assert leakage.worst_ratio(ours, kit) == pytest.approx(worst)


def test_unpaired_states_are_refused():
    with pytest.raises(BenchError):
        leakage.worst_ratio({1: 1.0}, {0: 1.0})


@pytest.mark.parametrize("one_pa, zero_pa", [(40.0, 25.0), (20.0, 50.0)])
def test_cell_ratio_takes_the_worst_state_in_either_order(one_pa, zero_pa):
    result = leakage.figures(leakage_table(flop_currents(one_pa, zero_pa)), VDD)
    assert result["a_cell_ratio"] == pytest.approx(0.1)


@pytest.mark.parametrize("one_pa, zero_pa", [(40.0, 25.0), (20.0, 50.0)])
def test_cell_ratio_reads_the_100_us_values(one_pa, zero_pa):
    # Draw ten times as much up to the 10 us moment, as a flop does while its floating nodes discharge
    one = steps(10 * one_pa, [(TEN + EDGE, one_pa)])
    zero = steps(10 * zero_pa, [(TEN + EDGE, zero_pa)])
    result = leakage.figures(leakage_table(flop_currents(one, zero)), VDD)
    print(result)
    assert result["a_one_10us_pa"] == pytest.approx(10 * one_pa)
    assert result["a_cell_ratio"] == pytest.approx(0.1)


@pytest.mark.parametrize("share, past", [(0.99, False), (1.01, True)])
def test_cell_ratio_either_side_of_its_limit(share, past):
    limit = limit_of("leakage_a_cell")
    currents = flop_currents(0.5 * limit * KIT_PA["kit_one"], share * limit * KIT_PA["kit_zero"])
    result = leakage.figures(leakage_table(currents), VDD)
    print(f"a_cell_ratio {result['a_cell_ratio']:.5f} against at most {limit}")
    assert (result["a_cell_ratio"] > limit) == past


# Missing and garbled input

@pytest.mark.parametrize("column", sorted({name for entry in leakage.COPIES.values() for name in (entry[0], entry[1], entry[3])}))
def test_table_without_a_column_is_refused(column):
    table = leakage_table(flop_currents(20.0, 25.0))
    del table.columns[column]
    with pytest.raises(BenchError, match="no column"):
        leakage.figures(table, VDD)


@pytest.mark.parametrize("case", ["not_a_number", "short_row", "leakage_cut_off"])
def test_garbled_leakage_table_fails_the_bench(monkeypatch, tmp_path, capsys, case):
    shutil.copy(CASES / f"{case}.dat", tmp_path / "leakage.dat")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 14.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert report("leakage", "leakage.dat", leakage.figures) == 1
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert captured.out == ""


def test_script_prints_every_figure_and_the_cpu_time(tmp_path):
    write_table(tmp_path / "leakage.dat", leakage_table(flop_currents(20.0, 25.0)))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 14.2\n")
    result = run_script(SCRIPT, tmp_path)
    assert result.returncode == 0
    assert figures_of(result.stdout) == {"a_one_10us_pa": pytest.approx(20.0), "a_one_100us_pa": pytest.approx(20.0),
                                         "a_zero_10us_pa": pytest.approx(25.0), "a_zero_100us_pa": pytest.approx(25.0),
                                         "kit_one_pa": pytest.approx(400.0), "kit_zero_pa": pytest.approx(500.0),
                                         "a_cell_ratio": pytest.approx(0.05), "cpu_s": 14.2}


@pytest.mark.parametrize("name", ["leakage.dat", "run.log"])
def test_missing_file_fails(tmp_path, name):
    write_table(tmp_path / "leakage.dat", leakage_table(flop_currents(20.0, 25.0)))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 14.2\n")
    (tmp_path / name).unlink()
    result = run_script(SCRIPT, tmp_path)
    assert result.returncode != 0
    assert f"{tmp_path / name}: no such file" in result.stderr
    assert not figures_of(result.stdout)


# Deck

def test_deck_writes_what_the_script_reads_for_the_cells_of_its_bench():
    deck = (REPO / "benches" / "leakage.sp").read_text().lower()
    written = re.search(r"(?m)^wrdata leakage\.dat (.*)$", deck)[1].split()
    read = {name for current, node, _, supply in leakage.COPIES.values() for name in (current, node, supply)}
    assert sorted(written) == sorted(read)

    # Check that the deck instantiates exactly the project cells that the bench names
    with (REPO / "signoff" / "ilkeep.toml").open("rb") as file:
        bench = next(bench for bench in tomllib.load(file)["bench"] if bench["name"] == "leakage")
    instantiated = set(re.findall(r"(?m)^x\S*\s.*\s(ilkeep_\w+)\s*$", deck))
    print(f"deck instantiates {sorted(instantiated)}, bench names {bench['cell']}")
    assert instantiated == set(bench["cell"]) == {"ilkeep_rsdpffa_1"}


def test_deck_caps_the_step_and_reports_its_cpu_time():
    deck = (REPO / "benches" / "leakage.sp").read_text().lower()
    tran = re.search(r"(?m)^\.tran (.*)$", deck)[1].split()
    control = re.search(r"(?ms)^\.control\n(.*?)^\.endc", deck)[1].strip().splitlines()
    print(f".tran {' '.join(tran)}, last control line '{control[-1]}'")
    assert tran[3] == "10n"
    assert re.search(r"(?m)^\.option .*\bmethod=gear\b", deck)
    assert control[-1] == "rusage"
