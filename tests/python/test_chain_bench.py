# Chain bench measurement tests
from __future__ import annotations

import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))

from bench_tables import CASES, VDD, run_script, spoil_output, steps, table_of, write_table  # noqa: E402
import chain  # noqa: E402
from waveforms import BenchError, Table  # noqa: E402

SCRIPT = REPO / "benches" / "chain.py"


def chain_table(hold_offset: float = 50e-12, slow_shift: int | None = None, lag: float = 100e-12,
                width: float = 200e-12, width_step: float = 0.0, broken_bit: bool = False,
                stuck_sq: bool = False, early_dip: bool = False) -> Table:
    """Four flops shifting 1, 0, 1, 0, 1 with 20 ps of PL skew per flop and Q 80 ps after PL rises.

    SI of each later flop changes hold_offset after PL falls at that flop, and slow_shift, if given,
    makes that one shift 30 ps later still. SQ of the last flop follows Q by lag. Each further flop's
    pulse is width_step wider than the one before. The faults act on the
    last flop in the last shift, where Q falls: broken_bit keeps Q and SQ high, stuck_sq keeps SQ high,
    and early_dip drops SQ before Q falls and raises it again after."""
    period, skew, shifts = 2e-9, 20e-12, 5
    pattern = [1, 0, 1, 0, 1]
    signals = {}
    si_changes = [(1e-9 + period * shift, VDD * pattern[shift]) for shift in range(shifts)]
    signals["v(si0)"] = steps(0.0, [change for change in si_changes if change[1] != 0 or change[0] > 1e-9])
    for flop in range(4):
        start = 2e-9 + flop * skew
        rises = [start + period * shift for shift in range(shifts)]
        pin_width = width + flop * width_step
        signals[f"v(pl{flop})"] = steps(0.0, [edge for rise in rises for edge in ((rise, VDD), (rise + pin_width, 0.0))])
        q_changes, sq_changes = [], []
        state = 0
        for shift, rise in enumerate(rises):
            new = pattern[shift - flop] if shift >= flop else 0
            last = flop == 3 and shift == shifts - 1
            if broken_bit and last:
                new = state
            if new != state:
                q_changes.append((rise + 80e-12, VDD * new))
                extra = 30e-12 if shift == slow_shift else 0.0
                # SQ of this flop is SI of the next, which must change hold_offset after the next flop's PL falls
                follow = rise + skew + pin_width + width_step + hold_offset + extra if flop < 3 else rise + 80e-12 + lag
                if early_dip and last:
                    sq_changes += [(rise + 50e-12, VDD * new), (rise + 150e-12, VDD * state)]
                elif not (stuck_sq and last):
                    sq_changes.append((follow, VDD * new))
            state = new
        signals[f"v(q{flop})"] = steps(0.0, q_changes)
        signals[f"v(sq{flop})"] = steps(0.0, sq_changes)
    return table_of(signals, 2e-9 + period * shifts)


def both(generated: Table, widest: Table | None = None) -> tuple[dict, list[str]]:
    """The figures of a generated run and a widest run, the same table for both unless given."""
    result, missing = chain.figures(chain.measure(generated, VDD), chain.measure(widest or generated, VDD))
    print(result, missing)
    return result, missing


# Hold margin

@pytest.mark.parametrize("offset_ps", [-1, 1])
def test_hold_margin_either_side_of_zero(offset_ps):
    result, missing = both(chain_table(hold_offset=offset_ps * 1e-12), chain_table(hold_offset=40e-12, width=400e-12))
    assert result["hold_margin_ps"][0] == pytest.approx(offset_ps, abs=0.05)
    assert missing == []


@pytest.mark.parametrize("slow_shift", [1, 3])
def test_hold_margin_is_the_least_over_shifts(slow_shift):
    result, _ = both(chain_table(hold_offset=10e-12, slow_shift=slow_shift))
    assert result["hold_margin_ps"][0] == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("generated_ps, widest_ps", [(10, 30), (30, 10)])
def test_hold_margin_is_the_least_over_both_runs(generated_ps, widest_ps):
    result, _ = both(chain_table(hold_offset=generated_ps * 1e-12),
                     chain_table(hold_offset=widest_ps * 1e-12, width=400e-12))
    assert result["hold_margin_ps"][0] == pytest.approx(10.0, abs=0.05)
    assert result["hold_generated_ps"][0] == pytest.approx(generated_ps, abs=0.05)
    assert result["hold_widest_ps"][0] == pytest.approx(widest_ps, abs=0.05)


# SQ lag

@pytest.mark.parametrize("lag_ps, low, high", [(99, 0.495, 0.95), (101, 0.505, 0.95), (299, 0.95, 1.495), (301, 0.95, 1.505)])
def test_sq_lag_gives_least_and_greatest_ratio(lag_ps, low, high):
    # Flops 0 to 2 lag by 20 + 200 + 50 - 80 ps, flop 3 by lag_ps, over a 200 ps pulse
    result, _ = both(chain_table(lag=lag_ps * 1e-12))
    assert result["sq_lag_ratio"] == pytest.approx([low, high], abs=0.001)


def test_sq_lag_is_judged_on_the_generated_run():
    result, _ = both(chain_table(lag=100e-12), chain_table(lag=500e-12, width=400e-12))
    assert result["sq_lag_ratio"] == pytest.approx([0.5, 0.95], abs=0.001)
    # Flops 0 to 2 lag by 20 + 400 + 50 - 80 ps, flop 3 by 500 ps, over a 400 ps pulse
    assert result["sq_lag_widest_ratio"] == pytest.approx([0.975, 1.25], abs=0.001)


# Wrong bits

def test_chain_counts_a_wrong_bit():
    assert both(chain_table())[0]["errors"] == [0]
    assert both(chain_table(broken_bit=True), chain_table())[0]["errors"] == [1]
    assert both(chain_table(), chain_table(broken_bit=True))[0]["errors"] == [1]


def test_wrong_bits_add_over_both_runs():
    assert both(chain_table(broken_bit=True), chain_table(broken_bit=True))[0]["errors"] == [2]


@pytest.mark.parametrize("fault", ["stuck_sq", "early_dip"])
def test_sq_that_does_not_follow_is_a_wrong_bit_and_the_figures_are_still_given(fault):
    result, missing = both(chain_table(**{fault: True}), chain_table(width=400e-12))
    assert result["errors"] == [1]
    assert missing == []
    assert result["hold_margin_ps"][0] == pytest.approx(50.0, abs=0.05)

    # Leave the last flop's last shift out of the lag, so that only its first change of Q remains
    table = chain_table(**{fault: True})
    trains, ends = chain.schedule(table, VDD)
    ratios, unfollowed = chain.lag_ratios(table, trains, ends, VDD)
    assert unfollowed == {(3, 4)}
    assert (3, 4) not in ratios and (3, 3) in ratios
    assert result["sq_lag_ratio"] == pytest.approx([0.5, 0.95], abs=0.001)


def test_figure_that_cannot_be_measured_is_named_and_the_others_are_given():
    widest = chain_table(width=400e-12)
    for name in ("q", "sq"):
        for flop in range(4):
            widest.columns[f"v({name}{flop})"] = [0.0] * len(widest.time)
    result, missing = both(chain_table(), widest)
    assert "hold_margin_ps" not in result and "sq_lag_widest_ratio" not in result
    assert result["hold_generated_ps"][0] == pytest.approx(50.0, abs=0.05)
    assert result["errors"][0] > 0
    assert len(missing) == 1 and "widest run gives no hold margin" in missing[0]


# Pulse trains

def test_pin_widths_of_both_runs_are_given():
    result, _ = both(chain_table(), chain_table(width=400e-12))
    assert result["width_generated_ps"] == pytest.approx([200.0, 200.0], abs=0.05)
    assert result["width_widest_ps"] == pytest.approx([400.0, 400.0], abs=0.05)


@pytest.mark.parametrize("step_ps, generated, widest", [(10, [200, 230], [370, 400]), (-10, [170, 200], [400, 430])])
def test_pin_widths_give_the_narrowest_and_the_widest_pin(step_ps, generated, widest):
    result, missing = both(chain_table(width_step=step_ps * 1e-12), chain_table(width=400e-12, width_step=-step_ps * 1e-12))
    assert result["width_generated_ps"] == pytest.approx(generated, abs=0.05)
    assert result["width_widest_ps"] == pytest.approx(widest, abs=0.05)
    assert result["hold_margin_ps"][0] == pytest.approx(50.0, abs=0.05)
    assert missing == []


def test_chain_with_a_pl_that_never_pulses_is_refused():
    table = chain_table()
    table.columns["v(pl3)"] = [0.0] * len(table.time)
    with pytest.raises(BenchError, match="PL3 never pulses"):
        chain.measure(table, VDD)


def test_chain_with_a_missing_pulse_is_refused():
    table = chain_table()
    pl = table.columns["v(pl2)"]
    table.columns["v(pl2)"] = [0.0 if moment > 9.5e-9 else level for moment, level in zip(table.time, pl)]
    with pytest.raises(BenchError, match=r"\[5, 5, 4, 5\] pulses"):
        chain.measure(table, VDD)


def test_chain_ending_inside_a_pulse_is_refused():
    table = chain_table()
    table.columns["v(pl0)"][-1] = VDD
    with pytest.raises(BenchError, match="still high at the end"):
        chain.measure(table, VDD)


# The script on files

def write_run(folder: Path, generated: Table | None = None, widest: Table | None = None,
              log: str = "Total analysis time (seconds) = 10.5\nTotal analysis time (seconds) = 11.25\n") -> Path:
    write_table(folder / "chain_generated.dat", generated or chain_table())
    write_table(folder / "chain_widest.dat", widest or chain_table(width=400e-12, hold_offset=30e-12))
    (folder / "run.log").write_text(log)
    return folder


def printed(text: str) -> dict[str, list[float]]:
    values = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        values.setdefault(name, []).append(float(value))
    return values


def test_script_prints_every_figure_of_both_runs(tmp_path):
    done = run_script(SCRIPT, write_run(tmp_path))
    assert done.returncode == 0
    values = printed(done.stdout)
    assert list(values) == ["errors", "hold_margin_ps", "hold_generated_ps", "hold_widest_ps", "sq_lag_ratio",
                            "sq_lag_widest_ratio", "width_generated_ps", "width_widest_ps", "cpu_s"]
    assert values["errors"] == [0]
    assert values["hold_margin_ps"] == pytest.approx([30.0], abs=0.05)
    assert values["cpu_s"] == [21.75]
    assert "sg13g2_buf_2" in done.stdout


def test_script_prints_what_it_measured_and_fails_on_what_it_could_not(tmp_path):
    widest = chain_table(width=400e-12)
    for flop in range(3):
        widest.columns[f"v(sq{flop})"] = [0.0] * len(widest.time)
    done = run_script(SCRIPT, write_run(tmp_path, widest=widest))
    assert done.returncode == 1
    values = printed(done.stdout)
    assert values["errors"][0] > 0 and "hold_generated_ps" in values and "hold_margin_ps" not in values
    assert "widest run gives no hold margin" in done.stderr


@pytest.mark.parametrize("name", ["chain_generated.dat", "chain_widest.dat"])
@pytest.mark.parametrize("case", [None, "empty", "short_row", "not_a_number", "chain_cut_off", "chain_nan"])
def test_garbled_or_missing_table_of_either_run_fails(tmp_path, name, case):
    write_run(tmp_path)
    spoil_output(tmp_path, name, case)
    done = run_script(SCRIPT, tmp_path)
    assert done.returncode == 1
    assert printed(done.stdout) == {}
    assert name in done.stderr


@pytest.mark.parametrize("case, message", [("chain_cut_off", ":13: 7 values where the header names 16"),
                                           ("chain_nan", ":10: a value is not finite")])
def test_garbled_simulator_output_names_the_line(tmp_path, case, message):
    shutil.copy(CASES / f"{case}.dat", tmp_path / "chain_widest.dat")
    with pytest.raises(BenchError, match=re.escape(message)):
        chain.read_table(tmp_path / "chain_widest.dat")


def test_table_without_a_column_fails(tmp_path):
    generated = chain_table()
    del generated.columns["v(sq2)"]
    done = run_script(SCRIPT, write_run(tmp_path, generated=generated))
    assert done.returncode == 1
    assert "no column v(sq2)" in done.stderr


@pytest.mark.parametrize("log", ["", "Total analysis time (seconds) = 11.25\n",
                                 "Total analysis time (seconds) = 10.5\nTotal analysis time (seconds) = 1x\n"])
def test_run_time_without_a_report_of_each_run_fails(tmp_path, log):
    done = run_script(SCRIPT, write_run(tmp_path, log=log))
    assert done.returncode == 1
    assert printed(done.stdout) == {}
    assert "run.log" in done.stderr


# The deck

def test_deck_writes_what_the_script_reads():
    deck = (REPO / "benches" / "chain.inc").read_text().lower()
    read = {"v(pl)", "v(si0)", "v(clr)"} | {f"v({name}{flop})" for name in ("pl", "q", "sq") for flop in range(4)}
    written = dict(re.findall(r"(?m)^wrdata (\S+) (.*)$", deck))
    print(f"deck writes {sorted(written)}")
    assert sorted(written) == sorted(chain.RUNS.values())
    for columns in written.values():
        assert set(columns.split()) == read
    assert deck.rstrip().splitlines()[-2:] == ["rusage", ".endc"]


@pytest.mark.parametrize("variant, flop", [("a", "ilkeep_rsdpffa_1"), ("b", "ilkeep_rsdpffb_1")])
def test_deck_instantiates_the_flops_and_the_generator(variant, flop):
    text = (REPO / "benches" / f"chain_{variant}.sp").read_text() + (REPO / "benches" / "chain.inc").read_text()
    instantiated = re.findall(r"(?m)^x\S*\s.*\s(ilkeep_\w+)\s*$", text.lower())
    print(f"chain_{variant} instantiates {instantiated}")
    assert sorted(instantiated) == sorted([flop] * 4 + ["ilkeep_pgen_1"])


@pytest.mark.parametrize("variant, flop", [("a", "ilkeep_rsdpffa_1"), ("b", "ilkeep_rsdpffb_1")])
def test_sign_off_names_the_cells_that_the_deck_instantiates(variant, flop):
    with (REPO / "signoff" / "ilkeep.toml").open("rb") as file:
        bench = next(bench for bench in tomllib.load(file)["bench"] if bench["name"] == f"chain_{variant}")
    print(f"chain_{variant} names {bench['cell']}")
    assert sorted(bench["cell"]) == sorted([flop, "ilkeep_pgen_1"])
