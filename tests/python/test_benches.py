# Bench measurement tests
from __future__ import annotations

import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))

import chain  # noqa: E402
import leakage  # noqa: E402
import retention  # noqa: E402
from waveforms import BenchError, Table, crossings, read_table, report, supply, value_at  # noqa: E402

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


# Table reader

@pytest.mark.parametrize("case", ["empty", "one_sample", "no_time_first", "repeated_name", "short_row",
                                  "not_a_number", "not_finite", "time_backwards"])
def test_garbled_table_is_refused(case):
    print(f"reading tests/cases/benches/{case}.dat")
    with pytest.raises(BenchError):
        read_table(CASES / f"{case}.dat")


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        read_table(tmp_path / "absent.dat")


def test_missing_column_is_refused():
    table = table_of({"v(a)": [(0, 0)]}, 1e-9)
    with pytest.raises(BenchError, match="no column"):
        table["v(b)"]


@pytest.mark.parametrize("text", ["", "1.2x", "nan", "12"])
def test_garbled_supply_is_refused(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(BenchError):
        supply()


def test_crossing_is_interpolated_in_both_senses():
    time, values = [0.0, 1e-9, 2e-9], [0.0, 1.2, 0.0]
    assert crossings(time, values, 0.6) == [(pytest.approx(0.5e-9), "rise"), (pytest.approx(1.5e-9), "fall")]
    assert crossings(time, values, 0.6, "fall") == [(pytest.approx(1.5e-9), "fall")]


def test_value_outside_the_run_is_refused():
    with pytest.raises(BenchError):
        value_at([0.0, 1e-9], [0.0, 1.0], 2e-9)


# Retention: Q samples against the 10% band

@pytest.mark.parametrize("expected", [0, 1])
@pytest.mark.parametrize("offset, errors", [(-MV, 0), (MV, 1)])
def test_q_sample_at_the_band_edge(expected, offset, errors):
    distance = 0.1 * VDD + offset
    measured = expected * VDD + (distance if expected == 0 else -distance)
    samples = [retention.Sample(1e-9, expected, measured)]
    print(f"expected {expected}, Q at {measured:.4f} V")
    assert retention.errors(samples, VDD) == errors


def retention_copy(prefix: str, q_wrong: bool = False) -> dict[str, list[tuple[float, float]]]:
    """One copy captures D = 1 at 1 ns and is cleared at 5 ns, with VVDD on throughout."""
    q_after_clear = VDD if q_wrong else 0.0
    return {
        f"v({prefix}_d)": [(0, VDD)],
        f"v({prefix}_si)": [(0, 0.0)],
        f"v({prefix}_se)": [(0, 0.0)],
        f"v({prefix}_pl)": steps(0.0, [(1e-9, VDD), (1.3e-9, 0.0)]),
        f"v({prefix}_clr)": steps(0.0, [(5e-9, VDD), (6e-9, 0.0)]),
        f"v({prefix}_retn)": [(0, VDD)],
        f"v({prefix}_vvdd)": [(0, VDD)],
        f"v({prefix}_q)": steps(0.0, [(1.2e-9, VDD), (5.2e-9, q_after_clear)]),
    }


def test_reference_model_samples_before_each_edge_and_at_the_end():
    table = table_of(retention_copy("one"), 9e-9)
    samples, wakes = retention.judge(table, "one", VDD)
    print([(round(sample.moment * 1e9, 2), sample.expected) for sample in samples])
    assert [sample.expected for sample in samples] == [1, 0, 0]
    assert retention.errors(samples, VDD) == 0
    assert wakes == []


def test_reference_model_finds_a_failed_clear():
    table = table_of(retention_copy("one", q_wrong=True), 9e-9)
    samples, _ = retention.judge(table, "one", VDD)
    assert retention.errors(samples, VDD) == 2


def test_clear_is_ignored_while_retn_is_low():
    copy = retention_copy("one")
    copy["v(one_retn)"] = steps(VDD, [(4e-9, 0.0), (7e-9, VDD)])
    copy["v(one_q)"] = steps(0.0, [(1.2e-9, VDD)])
    samples, wakes = retention.judge(table_of(copy, 9e-9), "one", VDD)
    assert [sample.expected for sample in samples] == [1, 1, 1, 1, 1]
    assert wakes == [(pytest.approx(7e-9 - EDGE / 2), 1)]


def test_state_is_lost_when_vvdd_falls_with_retn_high():
    copy = retention_copy("one")
    copy["v(one_clr)"] = [(0, 0.0)]
    copy["v(one_vvdd)"] = steps(VDD, [(3e-9, 0.0), (4e-9, VDD)])
    copy["v(one_d)"] = steps(VDD, [(2.5e-9, 0.0), (6e-9, VDD)])
    samples, _ = retention.judge(table_of(copy, 9e-9), "one", VDD)
    print([(round(sample.moment * 1e9, 2), sample.expected) for sample in samples])
    assert [(round(sample.moment * 1e9, 1), sample.expected) for sample in samples] == [(2.4, 1)]


def wake_table(dips: list[float]) -> Table:
    """S keeps 1 and SB keeps 0 through RETN rising at 2, 4, ... ns, with S dipping by each share of VDD."""
    s_points, retn_changes = [(0.0, VDD)], []
    for index, dip in enumerate(dips):
        rise = 2e-9 * (index + 1)
        retn_changes += [(rise - 1e-9, 0.0), (rise, VDD)]
        s_points += [(rise, VDD), (rise + 50e-12, VDD * (1 - dip)), (rise + 300e-12, VDD)]
    signals = retention_copy("one")
    signals["v(one_clr)"] = [(0, 0.0)]
    signals["v(one_retn)"] = steps(VDD, retn_changes)
    signals["v(one_q)"] = steps(0.0, [(1.2e-9, VDD)])
    signals["v(xone.s)"] = s_points
    signals["v(xone.sb)"] = [(0, 0.0)]
    return table_of(signals, 2e-9 * (len(dips) + 1))


@pytest.mark.parametrize("dips", [[0.05, 0.08], [0.08, 0.05]])
def test_disturbance_takes_the_worst_wake_in_either_order(dips):
    table = wake_table(dips)
    _, wakes = retention.judge(table, "one", VDD)
    assert len(wakes) == 2
    assert retention.disturbance_pct(table, "one", wakes, VDD) == pytest.approx(8.0, abs=0.01)


def test_disturbance_of_a_kept_zero_is_measured_toward_vdd():
    table = wake_table([0.0])
    table.columns["v(xone.s)"] = [VDD * 0.06 if 2e-9 < moment < 2.3e-9 else 0.0 for moment in table.time]
    table.columns["v(xone.sb)"] = [VDD] * len(table.time)
    assert retention.disturbance_pct(table, "one", [(2e-9, 0)], VDD) == pytest.approx(6.0, abs=0.01)


def test_disturbance_without_a_wake_is_refused():
    with pytest.raises(BenchError, match="never rises"):
        retention.disturbance_pct(wake_table([0.05]), "one", [], VDD)


def test_disturbance_of_an_unknown_state_is_refused():
    with pytest.raises(BenchError, match="no known state"):
        retention.disturbance_pct(wake_table([0.05]), "one", [(2e-9, None)], VDD)


def sleep_table(bump_at: float, bump_mv: float) -> Table:
    vvdd = [(0, VDD), (9e-9, VDD), (10e-9, 0.0), (bump_at - 1e-9, 0.0), (bump_at, bump_mv * MV), (bump_at + 1e-9, 0.0),
            (8e-6, 0.0), (9e-6, VDD)]
    return table_of({"v(pull)": steps(0.0, [(10e-9, VDD), (7e-6, 0.0)]), "v(one_vvdd)": vvdd}, 10e-6)


def test_sleep_vvdd_counts_a_bump_inside_the_sleep():
    assert retention.sleep_vvdd_mv(sleep_table(3e-6, 49.0), "one", VDD) == pytest.approx(49.0, abs=0.01)
    assert retention.sleep_vvdd_mv(sleep_table(3e-6, 51.0), "one", VDD) == pytest.approx(51.0, abs=0.01)


def test_sleep_vvdd_leaves_out_the_fall_after_the_switch_closes():
    assert retention.sleep_vvdd_mv(sleep_table(3e-6, 20.0), "one", VDD) == pytest.approx(20.0, abs=0.01)
    assert retention.sleep_vvdd_mv(sleep_table(0.5e-6, 20.0), "one", VDD) < 1e-6


def test_sleep_without_a_switch_window_is_refused():
    table = table_of({"v(pull)": [(0, 0.0)], "v(one_vvdd)": [(0, VDD)]}, 1e-6)
    with pytest.raises(BenchError, match="no sleep"):
        retention.sleep_vvdd_mv(table, "one", VDD)


# Chain: hold margin, SQ lag and wrong bits

def chain_table(hold_offset: float = 0.0, slow_shift: int | None = None, lag: float = 100e-12,
                broken_bit: bool = False) -> Table:
    """Four flops shifting 1, 0, 1, 0, 1 with 20 ps of PL skew per flop and Q 80 ps after PL rises.

    SI of each later flop changes hold_offset after PL falls at that flop, and slow_shift, if given,
    makes that one shift 30 ps later still."""
    period, width, skew, shifts = 2e-9, 200e-12, 20e-12, 5
    pattern = [1, 0, 1, 0, 1]
    signals = {}
    si_changes = [(1e-9 + period * shift, VDD * pattern[shift]) for shift in range(shifts)]
    signals["v(si0)"] = steps(0.0, [change for change in si_changes if change[1] != 0 or change[0] > 1e-9])
    for flop in range(4):
        start = 2e-9 + flop * skew
        rises = [start + period * shift for shift in range(shifts)]
        signals[f"v(pl{flop})"] = steps(0.0, [edge for rise in rises for edge in ((rise, VDD), (rise + width, 0.0))])
        q_changes, sq_changes = [], []
        state = 0
        for shift, rise in enumerate(rises):
            new = pattern[shift - flop] if shift >= flop else 0
            if broken_bit and flop == 3 and shift == shifts - 1:
                new = state
            if new != state:
                q_changes.append((rise + 80e-12, VDD * new))
                extra = 30e-12 if shift == slow_shift else 0.0
                # SQ of this flop is SI of the next, which must change hold_offset after the next flop's PL falls
                sq_changes.append((rise + skew + width + hold_offset + extra if flop < 3 else rise + 80e-12 + lag, VDD * new))
            state = new
        signals[f"v(q{flop})"] = steps(0.0, q_changes)
        signals[f"v(sq{flop})"] = steps(0.0, sq_changes)
    return table_of(signals, 2e-9 + period * shifts)


@pytest.mark.parametrize("offset_ps", [-1, 1])
def test_hold_margin_either_side_of_zero(offset_ps):
    result = chain.figures(chain_table(hold_offset=offset_ps * 1e-12), VDD)
    print(result)
    assert result["hold_margin_ps"][0] == pytest.approx(offset_ps, abs=0.05)


@pytest.mark.parametrize("slow_shift", [1, 3])
def test_hold_margin_is_the_least_over_shifts(slow_shift):
    result = chain.figures(chain_table(hold_offset=10e-12, slow_shift=slow_shift), VDD)
    assert result["hold_margin_ps"][0] == pytest.approx(10.0, abs=0.05)


def test_sq_lag_gives_least_and_greatest_ratio():
    result = chain.figures(chain_table(hold_offset=50e-12, lag=100e-12), VDD)
    low, high = result["sq_lag_ratio"]
    print(result)
    # Flops 0 to 2 lag by 20 + 200 + 50 - 80 ps, flop 3 by 100 ps, over a 200 ps pulse
    assert low == pytest.approx(0.5, abs=0.001)
    assert high == pytest.approx(0.95, abs=0.001)


def test_chain_counts_a_wrong_bit():
    assert chain.figures(chain_table(hold_offset=50e-12), VDD)["errors"] == [0]
    assert chain.figures(chain_table(hold_offset=50e-12, broken_bit=True), VDD)["errors"] == [1]


def test_chain_with_a_missing_pulse_is_refused():
    table = chain_table(hold_offset=50e-12)
    table.columns["v(pl3)"] = [0.0] * len(table.time)
    with pytest.raises(BenchError, match="pulses"):
        chain.figures(table, VDD)


def test_chain_ending_inside_a_pulse_is_refused():
    table = chain_table(hold_offset=50e-12)
    table.columns["v(pl0)"][-1] = VDD
    with pytest.raises(BenchError):
        chain.figures(table, VDD)


# Leakage: averages, state checks and the worst state

def test_average_of_a_ramp_is_its_middle():
    table = table_of({"i(v)": [(0, 0.0), (1e-6, -2e-9)]}, 1e-6)
    assert leakage.average(table, "i(v)", 0.25e-6, 0.75e-6) == pytest.approx(-1e-9)


def test_average_outside_the_run_is_refused():
    table = table_of({"i(v)": [(0, 0.0)]}, 1e-6)
    with pytest.raises(BenchError):
        leakage.average(table, "i(v)", 0.5e-6, 2e-6)


@pytest.mark.parametrize("ours, kit, worst", [({1: 10.0, 0: 30.0}, {1: 100.0, 0: 200.0}, 0.15),
                                              ({1: 30.0, 0: 10.0}, {1: 200.0, 0: 100.0}, 0.15)])
def test_worst_ratio_in_either_order(ours, kit, worst):
    assert leakage.worst_ratio(ours, kit) == pytest.approx(worst)


def test_unpaired_states_are_refused():
    with pytest.raises(BenchError):
        leakage.worst_ratio({1: 1.0}, {0: 1.0})


KIT_PA = {"kit_one": 400.0, "kit_zero": 500.0}


def leakage_table(currents_pa: dict[str, float], levels: dict[str, float] | None = None, end: float = 1e-6) -> Table:
    """Every copy draws a flat current, its state node held at the kept level unless levels gives another."""
    levels = levels or {}
    signals = {}
    for copy, (current, node, kept) in leakage.COPIES.items():
        signals[current] = [(0, -currents_pa[copy] * 1e-12)]
        signals[node] = [(0, levels.get(copy, kept * VDD))]
    return table_of(signals, end)


def flop_currents(one_pa: float, zero_pa: float) -> dict[str, float]:
    return {"a_one": one_pa, "a_zero": zero_pa} | KIT_PA


def test_copy_that_lost_its_state_is_refused():
    with pytest.raises(BenchError, match="should keep 1"):
        leakage.supply_pa(leakage_table(flop_currents(20.0, 20.0), {"a_one": 0.0}), "a_one", VDD)


@pytest.mark.parametrize("copy", ["a_one", "a_zero", "kit_one", "kit_zero"])
@pytest.mark.parametrize("offset, accepted", [(-MV, True), (MV, False)])
def test_state_at_the_edge_of_its_band(copy, offset, accepted):
    distance = leakage.PASS_SHARE * VDD + offset
    level = VDD - distance if leakage.COPIES[copy][2] else distance
    table = leakage_table(flop_currents(20.0, 20.0), {copy: level})
    print(f"{copy} state node at {level:.4f} V")
    if accepted:
        assert leakage.supply_pa(table, copy, VDD) == pytest.approx(KIT_PA.get(copy, 20.0))
    else:
        with pytest.raises(BenchError, match="should keep"):
            leakage.supply_pa(table, copy, VDD)


@pytest.mark.parametrize("current_pa", [0.0, -1e-3])
def test_copy_that_draws_nothing_is_refused(current_pa):
    with pytest.raises(BenchError, match="feeds nothing"):
        leakage.supply_pa(leakage_table(flop_currents(20.0, current_pa)), "a_zero", VDD)


def test_least_current_is_read_as_drawn():
    assert leakage.supply_pa(leakage_table(flop_currents(1e-3, 20.0)), "a_one", VDD) == pytest.approx(1e-3)


def test_figures_hold_variant_a_and_the_kit_flop_alone():
    result = leakage.figures(leakage_table(flop_currents(20.0, 25.0)), VDD)
    print(result)
    assert result == {"a_one_pa": pytest.approx(20.0), "a_zero_pa": pytest.approx(25.0),
                      "kit_one_pa": pytest.approx(400.0), "kit_zero_pa": pytest.approx(500.0),
                      "a_cell_ratio": pytest.approx(0.05)}


@pytest.mark.parametrize("one_pa, zero_pa", [(40.0, 25.0), (20.0, 50.0)])
def test_cell_ratio_takes_the_worst_state_in_either_order(one_pa, zero_pa):
    result = leakage.figures(leakage_table(flop_currents(one_pa, zero_pa)), VDD)
    assert result["a_cell_ratio"] == pytest.approx(0.1)


@pytest.mark.parametrize("share, past", [(0.99, False), (1.01, True)])
def test_cell_ratio_either_side_of_its_limit(share, past):
    with (REPO / "signoff" / "ilkeep.limits.toml").open("rb") as file:
        limit = next(row["max"] for row in tomllib.load(file)["spec"] if row["name"] == "leakage_a_cell")
    currents = flop_currents(0.5 * limit * KIT_PA["kit_one"], share * limit * KIT_PA["kit_zero"])
    result = leakage.figures(leakage_table(currents), VDD)
    print(f"a_cell_ratio {result['a_cell_ratio']:.5f} against at most {limit}")
    assert (result["a_cell_ratio"] > limit) == past


def test_table_without_a_copy_is_refused():
    table = leakage_table(flop_currents(20.0, 25.0))
    del table.columns["i(vazero)"]
    with pytest.raises(BenchError, match="no column"):
        leakage.figures(table, VDD)


def test_run_that_ends_before_the_window_is_refused():
    with pytest.raises(BenchError, match="outside the run"):
        leakage.figures(leakage_table(flop_currents(20.0, 25.0), end=0.9e-6), VDD)


@pytest.mark.parametrize("case", ["not_a_number", "short_row"])
def test_garbled_leakage_table_fails_the_bench(monkeypatch, tmp_path, capsys, case):
    shutil.copy(CASES / f"{case}.dat", tmp_path / "leakage.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert report("leakage", "leakage.dat", leakage.figures) == 1
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert captured.out == ""


def test_deck_writes_what_the_script_reads_for_the_cells_of_its_bench():
    deck = (REPO / "benches" / "leakage.sp").read_text().lower()
    written = re.search(r"(?m)^wrdata leakage\.dat (.*)$", deck)[1].split()
    read = [name for current, node, _ in leakage.COPIES.values() for name in (current, node)]
    assert sorted(written) == sorted(read)

    # Check that the deck instantiates exactly the project cells that the bench names
    with (REPO / "signoff" / "ilkeep.toml").open("rb") as file:
        bench = next(bench for bench in tomllib.load(file)["bench"] if bench["name"] == "leakage")
    instantiated = set(re.findall(r"(?m)^x\S*\s.*\s(ilkeep_\w+)\s*$", deck))
    print(f"deck instantiates {sorted(instantiated)}, bench names {bench['cell']}")
    assert instantiated == set(bench["cell"]) == {"ilkeep_rsdpffa_1"}


# Printing the figures

def test_report_prints_every_value_of_a_figure(monkeypatch, tmp_path, capsys):
    (tmp_path / "bench.dat").write_text(" time v(a)\n 0 0\n 1e-9 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert report("bench", "bench.dat", lambda table, vdd: {"ratio": [0.5, 1.25], "errors": 0}) == 0
    assert capsys.readouterr().out.splitlines() == ["ratio = 0.5", "ratio = 1.25", "errors = 0"]


def test_report_fails_without_its_table(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert report("bench", "bench.dat", lambda table, vdd: {"errors": 0}) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


def test_report_fails_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert report("bench", "bench.dat", lambda table, vdd: {"errors": 0}) == 1
