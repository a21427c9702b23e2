# Retention bench measurement tests
from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))

from bench_tables import CASES, EDGE, MV, VDD, steps, table_of  # noqa: E402
import retention  # noqa: E402
from waveforms import BenchError, Table, cpu_seconds, crossings, read_table, report, supply, value_at  # noqa: E402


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


# Retention: samples against the 10% band

@pytest.mark.parametrize("expected", [0, 1])
@pytest.mark.parametrize("offset, errors", [(-MV, 0), (MV, 1)])
def test_sample_at_the_band_edge(expected, offset, errors):
    distance = 0.1 * VDD + offset
    measured = expected * VDD + (distance if expected == 0 else -distance)
    samples = [retention.Sample(1e-9, "q", expected, measured)]
    print(f"expected {expected}, Q at {measured:.4f} V")
    assert retention.errors(samples, VDD) == errors


def retention_copy(prefix: str, q_wrong: bool = False, sq_wrong: bool = False) -> dict[str, list[tuple[float, float]]]:
    """One copy captures D = 1 at 1 ns and is cleared at 5 ns, with VVDD on throughout.

    The clock rises 0.1 ns before PL and falls at 1.5 ns. SQ follows after PL falls, and S and SB
    follow the state."""
    q_after_clear = VDD if q_wrong else 0.0
    sq_after_clear = VDD if sq_wrong else 0.0
    return {
        "v(clk)": steps(0.0, [(0.9e-9, VDD), (1.5e-9, 0.0)]),
        "v(sleep)": [(0, 0.0)],
        "v(vvdd)": [(0, VDD)],
        f"v({prefix}_d)": [(0, VDD)],
        f"v({prefix}_si)": [(0, 0.0)],
        f"v({prefix}_se)": [(0, 0.0)],
        f"v({prefix}_pl)": steps(0.0, [(1e-9, VDD), (1.3e-9, 0.0)]),
        f"v({prefix}_clr)": steps(0.0, [(5e-9, VDD), (6e-9, 0.0)]),
        f"v({prefix}_retn)": [(0, VDD)],
        f"v({prefix}_q)": steps(0.0, [(1.2e-9, VDD), (5.2e-9, q_after_clear)]),
        f"v({prefix}_sq)": steps(0.0, [(1.4e-9, VDD), (5.2e-9, sq_after_clear)]),
        f"v(x{prefix}.s)": steps(0.0, [(1.2e-9, VDD), (5.1e-9, 0.0)]),
        f"v(x{prefix}.sb)": steps(VDD, [(1.2e-9, 0.0), (5.1e-9, VDD)]),
    }


def expected_by_node(samples: list) -> dict[str, list[int]]:
    nodes = {}
    for sample in samples:
        nodes.setdefault(sample.node, []).append(sample.expected)
    return nodes


def test_reference_model_samples_every_node_before_each_edge_and_at_the_end():
    table = table_of(retention_copy("one"), 9e-9)
    samples, wakes = retention.judge(table, "one", VDD)
    print([(round(sample.moment * 1e9, 2), sample.node, sample.expected) for sample in samples])
    assert expected_by_node(samples) == {"s": [1, 0, 0], "sb": [0, 1, 1], "q": [1, 0, 0], "sq": [1, 0, 0]}
    assert retention.errors(samples, VDD) == 0
    assert wakes == []


def test_no_sample_falls_between_the_clock_and_the_pulse():
    table = table_of(retention_copy("one"), 9e-9)
    samples, _ = retention.judge(table, "one", VDD)
    assert not [sample for sample in samples if 0.9e-9 <= sample.moment <= 1.5e-9 + retention.SETTLE]


@pytest.mark.parametrize("wrong, node", [("q_wrong", "q"), ("sq_wrong", "sq")])
def test_reference_model_finds_a_failed_clear_on_each_output(wrong, node):
    table = table_of(retention_copy("one", **{wrong: True}), 9e-9)
    samples, _ = retention.judge(table, "one", VDD)
    missed = [sample for sample in samples if abs(sample.measured - sample.expected * VDD) > 0.1 * VDD]
    print([(round(sample.moment * 1e9, 2), sample.node) for sample in missed])
    assert [sample.node for sample in missed] == [node, node]


def test_clear_is_ignored_while_retn_is_low():
    copy = retention_copy("one")
    copy["v(one_retn)"] = steps(VDD, [(4e-9, 0.0), (7e-9, VDD)])
    copy["v(one_q)"] = steps(0.0, [(1.2e-9, VDD)])
    copy["v(one_sq)"] = steps(0.0, [(1.4e-9, VDD)])
    copy["v(xone.s)"] = steps(0.0, [(1.2e-9, VDD)])
    copy["v(xone.sb)"] = steps(VDD, [(1.2e-9, 0.0)])
    samples, wakes = retention.judge(table_of(copy, 9e-9), "one", VDD)
    assert expected_by_node(samples)["q"] == [1, 1, 1, 1, 1]
    assert retention.errors(samples, VDD) == 0
    assert wakes == [(pytest.approx(7e-9 - EDGE / 2), 1)]


def test_pulse_with_retn_low_keeps_the_state_and_is_counted():
    copy = retention_copy("one")
    copy["v(clk)"] = steps(0.0, [(0.9e-9, VDD), (1.5e-9, 0.0), (3.9e-9, VDD), (4.5e-9, 0.0)])
    copy["v(one_retn)"] = steps(VDD, [(2.5e-9, 0.0), (7e-9, VDD)])
    copy["v(one_d)"] = steps(VDD, [(2.2e-9, 0.0)])
    copy["v(one_pl)"] = steps(0.0, [(1e-9, VDD), (1.3e-9, 0.0), (4e-9, VDD), (4.3e-9, 0.0)])
    copy["v(one_clr)"] = [(0, 0.0)]
    copy["v(one_q)"] = steps(0.0, [(1.2e-9, VDD)])
    copy["v(one_sq)"] = steps(0.0, [(1.4e-9, VDD)])
    copy["v(xone.s)"] = steps(0.0, [(1.2e-9, VDD)])
    copy["v(xone.sb)"] = steps(VDD, [(1.2e-9, 0.0)])
    table = table_of(copy, 9e-9)
    samples, _ = retention.judge(table, "one", VDD)
    print([(round(sample.moment * 1e9, 2), sample.node, sample.expected) for sample in samples])
    assert set(expected_by_node(samples)["q"]) == {1}
    assert retention.retn_low_pulses(table, "one", VDD) == 1

    # Let Q follow the pulse, as a flop whose retention devices leak would
    copy["v(one_q)"] = steps(0.0, [(1.2e-9, VDD), (4.2e-9, 0.0)])
    samples, _ = retention.judge(table_of(copy, 9e-9), "one", VDD)
    assert retention.errors(samples, VDD) == 2


def test_state_is_lost_when_vvdd_falls_with_retn_high():
    copy = retention_copy("one")
    copy["v(one_clr)"] = [(0, 0.0)]
    copy["v(sleep)"] = steps(0.0, [(3e-9, VDD), (3.5e-9, 0.0)])
    copy["v(vvdd)"] = steps(VDD, [(3e-9, 0.0), (4e-9, VDD)])
    copy["v(one_d)"] = steps(VDD, [(2.5e-9, 0.0), (6e-9, VDD)])
    samples, _ = retention.judge(table_of(copy, 9e-9), "one", VDD)
    print([(round(sample.moment * 1e9, 2), sample.node, sample.expected) for sample in samples])
    assert {round(sample.moment * 1e9, 1) for sample in samples} == {2.4}
    assert retention.errors(samples, VDD) == 0


def sleep_copy(vvdd_back: float, retn: bool = True) -> dict[str, list[tuple[float, float]]]:
    """A copy keeping 1 with RETN low from 2 to 30 us and the header off from 3 to 20 us.

    VVDD falls at 3 us and rises from 20 us, reaching the supply at vvdd_back. Q and SQ fall to 0 V
    while VVDD is off and the kept nodes hold."""
    copy = retention_copy("one")
    copy["v(one_clr)"] = [(0, 0.0)]
    copy["v(one_retn)"] = steps(VDD, [(2e-6, 0.0), (30e-6, VDD)]) if retn else [(0, VDD)]
    copy["v(sleep)"] = steps(0.0, [(3e-6, VDD), (20e-6, 0.0)])
    copy["v(vvdd)"] = steps(VDD, [(3.001e-6, 0.0)]) + [(20e-6, 0.0), (vvdd_back, VDD)]
    floating = steps(VDD, [(1.2e-9, VDD), (3.01e-6, 0.0)]) + [(20e-6, 0.0), (vvdd_back, VDD)]
    copy["v(one_q)"] = floating
    copy["v(one_sq)"] = floating
    copy["v(xone.s)"] = steps(0.0, [(1.2e-9, VDD)])
    copy["v(xone.sb)"] = steps(VDD, [(1.2e-9, 0.0)])
    return copy


def test_outputs_float_until_vvdd_is_back_and_kept_nodes_are_judged_meanwhile():
    table = table_of(sleep_copy(20.5e-6), 32e-6)
    print(retention.off_windows(table, VDD))
    assert retention.off_windows(table, VDD) == [(pytest.approx(3e-6 - EDGE / 2), pytest.approx(20e-6 + 0.475e-6))]
    samples, _ = retention.judge(table, "one", VDD)
    asleep = [sample for sample in samples if 3e-6 < sample.moment < 20.5e-6]
    print([(round(sample.moment * 1e6, 3), sample.node) for sample in asleep])
    assert {sample.node for sample in asleep} == {"s", "sb"}
    assert len(asleep) >= 2 * 3
    assert retention.errors(samples, VDD) == 0


def test_kept_node_lost_in_sleep_is_counted():
    copy = sleep_copy(20.5e-6)
    copy["v(xone.s)"] = steps(0.0, [(1.2e-9, VDD), (10e-6, 0.0), (21e-6, VDD)])
    samples, _ = retention.judge(table_of(copy, 32e-6), "one", VDD)
    missed = [sample for sample in samples if abs(sample.measured - sample.expected * VDD) > 0.1 * VDD]
    print([(round(sample.moment * 1e6, 3), sample.node) for sample in missed])
    assert missed and {sample.node for sample in missed} == {"s"}
    assert all(10e-6 < sample.moment < 21e-6 for sample in missed)


@pytest.mark.parametrize("share, judged", [(0.951, True), (0.949, False)])
def test_outputs_are_judged_again_once_vvdd_is_within_five_percent(share, judged):
    copy = sleep_copy(20.5e-6)
    copy["v(vvdd)"] = copy["v(vvdd)"][:-1] + [(20.5e-6, share * VDD)]
    copy["v(one_d)"] = steps(VDD, [(25e-6, 0.0)])
    table = table_of(copy, 32e-6)
    samples, _ = retention.judge(table, "one", VDD)
    woken = [sample.node for sample in samples if 20.5e-6 < sample.moment < 25e-6]
    print(f"VVDD back at {share} of the supply, samples {woken}")
    assert ("q" in woken) == judged


def test_state_is_unknown_after_a_sleep_without_retention():
    samples, _ = retention.judge(table_of(sleep_copy(20.5e-6, retn=False), 32e-6), "one", VDD)
    assert all(sample.moment < 3e-6 for sample in samples)


def wake_table(dips: list[float]) -> Table:
    """S keeps 1 and SB keeps 0 through RETN rising at 2, 4, ... ns, with S dipping by each share of VDD."""
    s_points, retn_changes = [(0.0, 0.0), (1.19e-9, 0.0), (1.2e-9, VDD)], []
    for index, dip in enumerate(dips):
        rise = 2e-9 * (index + 1)
        retn_changes += [(rise - 1e-9, 0.0), (rise, VDD)]
        s_points += [(rise, VDD), (rise + 50e-12, VDD * (1 - dip)), (rise + 300e-12, VDD)]
    signals = retention_copy("one")
    signals["v(one_clr)"] = [(0, 0.0)]
    signals["v(one_retn)"] = steps(VDD, retn_changes)
    signals["v(one_q)"] = steps(0.0, [(1.2e-9, VDD)])
    signals["v(xone.s)"] = s_points
    signals["v(xone.sb)"] = steps(VDD, [(1.2e-9, 0.0)])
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
    return table_of({"v(pull)": steps(0.0, [(10e-9, VDD), (7e-6, 0.0)]), "v(vvdd)": vvdd}, 10e-6)


def test_sleep_vvdd_counts_a_bump_inside_the_sleep():
    assert retention.sleep_vvdd_mv(sleep_table(3e-6, 49.0), VDD) == pytest.approx(49.0, abs=0.01)
    assert retention.sleep_vvdd_mv(sleep_table(3e-6, 51.0), VDD) == pytest.approx(51.0, abs=0.01)


def test_sleep_vvdd_leaves_out_the_fall_after_the_switch_closes():
    assert retention.sleep_vvdd_mv(sleep_table(3e-6, 20.0), VDD) == pytest.approx(20.0, abs=0.01)
    assert retention.sleep_vvdd_mv(sleep_table(0.5e-6, 20.0), VDD) < 1e-6


def test_sleep_without_a_switch_window_is_refused():
    table = table_of({"v(pull)": [(0, 0.0)], "v(vvdd)": [(0, VDD)]}, 1e-6)
    with pytest.raises(BenchError, match="no sleep"):
        retention.sleep_vvdd_mv(table, VDD)


def test_table_without_the_clock_is_refused():
    table = table_of(retention_copy("one"), 9e-9)
    del table.columns["v(clk)"]
    with pytest.raises(BenchError, match="no column"):
        retention.judge(table, "one", VDD)


def test_deck_writes_what_the_script_reads():
    deck = (REPO / "benches" / "retention.inc").read_text().lower()
    written = set(" ".join(re.findall(r"(?m)^(?:wrdata retention\.dat|\+) (.*)$", deck)).split())
    read = {"v(vvdd)", "v(sleep)", "v(pull)", "v(clk)"}
    read |= {f"v({prefix}_{pin})" for prefix in retention.COPIES for pin in retention.INPUTS + retention.OUTPUTS}
    read |= {f"v(x{prefix}.{node})" for prefix in retention.COPIES for node in retention.KEPT}
    print(f"written {sorted(written)}")
    assert read <= written


# Printing the figures

RUSAGE = "Total analysis time (seconds) = 12.5\n\nTotal elapsed time (seconds) = 13.0 \n"


def test_report_prints_every_value_of_a_figure_and_the_cpu_time(monkeypatch, tmp_path, capsys):
    (tmp_path / "bench.dat").write_text(" time v(a)\n 0 0\n 1e-9 1.2\n")
    (tmp_path / "run.log").write_text(RUSAGE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert report("bench", "bench.dat", lambda table, vdd: {"ratio": [0.5, 1.25], "errors": 0}) == 0
    assert capsys.readouterr().out.splitlines() == ["ratio = 0.5", "ratio = 1.25", "errors = 0", "cpu_s = 12.5"]


@pytest.mark.parametrize("log, message", [(None, "no such file"), ("Total elapsed time (seconds) = 13.0\n", "no rusage"),
                                          ("Total analysis time (seconds) = soon\n", "not a number"),
                                          ("Total analysis time (seconds) = -1\n", "not a duration")])
def test_report_fails_without_a_cpu_time(monkeypatch, tmp_path, capsys, log, message):
    (tmp_path / "bench.dat").write_text(" time v(a)\n 0 0\n 1e-9 1.2\n")
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert report("bench", "bench.dat", lambda table, vdd: {"errors": 0}) == 1
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert captured.out == ""
    assert message in captured.err


@pytest.mark.parametrize("reports, accepted", [(2, True), (1, False), (3, False)])
def test_cpu_time_sums_one_report_for_each_run(tmp_path, reports, accepted):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1.5\n" + RUSAGE)
    if accepted:
        assert cpu_seconds(tmp_path, reports) == pytest.approx(14.0)
    else:
        with pytest.raises(BenchError, match="2 rusage reports"):
            cpu_seconds(tmp_path, reports)


def test_report_fails_without_its_table(monkeypatch, tmp_path, capsys):
    (tmp_path / "run.log").write_text(RUSAGE)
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
