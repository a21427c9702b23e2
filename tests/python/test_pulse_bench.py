# Pulse bench measurement tests
from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))

from bench_tables import run_script  # noqa: E402
import pulse  # noqa: E402
from waveforms import BenchError, read_table  # noqa: E402

SCRIPT = REPO / "benches" / "pulse.py"
CASES = REPO / "tests" / "cases" / "benches"
VDD = 1.2
PS = 1e-12

# Sample every 5 ps with 40 ps ramps, so that every ramp starts and ends on a sample and the linear
# interpolation of a crossing is exact
STEP = 5 * PS
RAMP = 40 * PS

CLOCK_RISES = [0.5e-9, 2.5e-9, 4.5e-9]
GENERATOR_END = 6e-9
PIN_DELAY = 200 * PS

WRITE = (150 * PS, 600 * PS)
DATA_CHANGE = 850 * PS
TEST_RISE = 1.2e-9
Q_DELAY = 150 * PS
CAPTURE_END = 2.6e-9


def level(moment: float, pulses: list[tuple[float, float]], low: float = 0.0, high: float = VDD) -> float:
    """A train of trapezoids whose 50% crossings lie at each (rise, fall)."""
    share = 0.0
    for rise, fall in pulses:
        up = (moment - rise + RAMP / 2) / RAMP
        down = (fall + RAMP / 2 - moment) / RAMP
        share = max(share, min(1.0, max(0.0, min(up, down))))
    return low + share * (high - low)


def transition(moment: float, change: float, before: int, after: int) -> float:
    """A level that ramps from one rail to the other, its 50% crossing at change."""
    rising = [(change, float("inf"))]
    share = level(moment, rising, 0.0, 1.0)
    return VDD * (before + share * (after - before))


def write_table(path: Path, end: float, columns: dict) -> Path:
    """A wrdata table, sampled every STEP, with each column a function of time."""
    samples = round(end / STEP) + 1
    lines = [" time " + " ".join(columns)]
    for index in range(samples):
        moment = index * STEP
        lines.append(" ".join(f"{value:.12e}" for value in [moment] + [column(moment) for column in columns.values()]))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_generator(folder: Path, width: float, shifts: dict[int, tuple[float, float]] | None = None) -> Path:
    """pulse.dat with three CLK cycles and a pulse of this width at each pin after each CLK rise.

    shifts moves the rise and fall of every pulse at a pin."""
    shifts = shifts or {}
    clock = [(rise, rise + 1e-9) for rise in CLOCK_RISES]
    generated = [(rise + PIN_DELAY / 2, rise + PIN_DELAY / 2 + width) for rise in CLOCK_RISES]
    columns = {"v(clk)": lambda moment: level(moment, clock), "v(pl)": lambda moment: level(moment, generated)}
    for pin in range(pulse.PINS):
        early, late = shifts.get(pin, (0.0, 0.0))
        train = [(rise + PIN_DELAY + early, rise + PIN_DELAY + width + late) for rise in CLOCK_RISES]
        columns[f"v(pin{pin})"] = lambda moment, train=train: level(moment, train)
    return write_table(folder / "pulse.dat", GENERATOR_END, columns)


def write_capture(folder: Path, case: str, outcome: str, width: float, captured: bool | None = None,
                  shift: tuple[float, float] = (0.0, 0.0)) -> Path:
    """One run of a case's search: a write pulse, D changing, the test pulse, and Q taking the new data or not."""
    new = pulse.CASES[case]
    captured = outcome == "pass" if captured is None else captured
    train = [WRITE, (TEST_RISE + shift[0], TEST_RISE + width + shift[1])]
    q_after = new if captured else 1 - new
    columns = {
        f"v({case}_pl)": lambda moment: level(moment, train),
        f"v({case}_d)": lambda moment: transition(moment, DATA_CHANGE, 1 - new, new),
        f"v({case}_q)": lambda moment: transition(moment, TEST_RISE + Q_DELAY, 1 - new, q_after),
    }
    return write_table(folder / f"capture_{case}_{outcome}.dat", CAPTURE_END, columns)


def write_run(folder: Path, generator_width: float, least: dict[str, float], gap: float = 2 * PS) -> Path:
    """A whole run folder: the generator table, the simulator's log and, for each case, its least pass and greatest fail."""
    write_generator(folder, generator_width)
    (folder / "run.log").write_text("Total analysis time (seconds) = 9.0\nTotal analysis time (seconds) = 12.5\n")
    for case, width in least.items():
        write_capture(folder, case, "pass", width)
        write_capture(folder, case, "fail", width - gap)
    return folder


def figures_of(text: str) -> dict[str, list[float]]:
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        found.setdefault(name, []).append(float(value))
    return found


EVEN = {"a1": 120 * PS, "a0": 110 * PS, "b1": 115 * PS, "b0": 100 * PS}


# Width at the threshold crossings

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("steps", [-1, 1])
def test_generator_width_follows_a_crossing_moved_by_one_sample(tmp_path, edge, steps):
    width = 200 * PS
    moved = (steps * STEP, 0.0) if edge == "rise" else (0.0, steps * STEP)
    base = pulse.generator_widths(read_table(write_generator(tmp_path, width)), VDD)
    shifted = pulse.generator_widths(read_table(write_generator(tmp_path, width, {2: moved})), VDD)
    expected = -steps * STEP if edge == "rise" else steps * STEP
    print(f"{edge} moved by {steps} sample: pin 2 from {base[2]} to {shifted[2]}")
    assert base[2] == pytest.approx([width, width], abs=1e-6 * PS)
    assert [after - before for before, after in zip(base[2], shifted[2])] == pytest.approx([expected] * 2, abs=1e-6 * PS)
    assert shifted[1] == base[1]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("steps", [-1, 1])
def test_test_pulse_width_follows_a_crossing_moved_by_one_sample(tmp_path, edge, steps):
    width = 130 * PS
    moved = (steps * STEP, 0.0) if edge == "rise" else (0.0, steps * STEP)
    base, _, captured = pulse.capture_run(read_table(write_capture(tmp_path, "b1", "pass", width)), "b1", VDD)
    shifted, _, _ = pulse.capture_run(read_table(write_capture(tmp_path, "b1", "pass", width, shift=moved)), "b1", VDD)
    expected = -steps * STEP if edge == "rise" else steps * STEP
    print(f"{edge} moved by {steps} sample: test pulse from {base} to {shifted}")
    assert captured
    assert base == pytest.approx(width, abs=1e-6 * PS)
    assert shifted - base == pytest.approx(expected, abs=1e-6 * PS)


def test_width_between_samples_is_interpolated(tmp_path):
    width = 200 * PS + STEP / 2
    widths = pulse.generator_widths(read_table(write_generator(tmp_path, width)), VDD)
    assert widths[0] == pytest.approx([width, width], abs=1e-6 * PS)


def test_first_pulse_is_left_out(tmp_path):
    table = read_table(write_generator(tmp_path, 200 * PS))
    table.columns["v(pin0)"] = [level(moment, [(0.7e-9, 1.2e-9), (2.7e-9, 2.9e-9), (4.7e-9, 4.9e-9)]) for moment in table.time]
    assert pulse.generator_widths(table, VDD)[0] == pytest.approx([200 * PS, 200 * PS], abs=1e-6 * PS)


# Least capture width

@pytest.mark.parametrize("least, larger", [
    ({"a1": 130 * PS, "a0": 125 * PS, "b1": 110 * PS, "b0": 100 * PS}, "a1"),
    ({"a1": 100 * PS, "a0": 110 * PS, "b1": 125 * PS, "b0": 130 * PS}, "b0"),
])
def test_least_capture_is_the_greatest_case(tmp_path, least, larger):
    result = pulse.figures(write_run(tmp_path, 200 * PS, least), VDD)
    print(result)
    assert result["least_capture_ps"] == pytest.approx([least[larger] / PS], abs=1e-6)
    assert result["capture_margin"] == pytest.approx([200 / (least[larger] / PS)] * 2, rel=1e-9)
    for case, width in least.items():
        assert result[f"capture_{case}_ps"] == pytest.approx([width / PS], abs=1e-6)


def test_margin_is_given_for_the_narrowest_and_the_widest_pin(tmp_path):
    write_run(tmp_path, 200 * PS, EVEN)
    write_generator(tmp_path, 200 * PS, {1: (STEP, 0.0), 3: (0.0, 2 * STEP)})
    result = pulse.figures(tmp_path, VDD)
    assert result["width_ps"] == pytest.approx([195, 210], abs=1e-6)
    assert result["capture_margin"] == pytest.approx([195 / 120, 210 / 120], rel=1e-9)


def test_script_prints_every_figure(tmp_path):
    result = run_script(SCRIPT, write_run(tmp_path, 240 * PS, EVEN))
    assert result.returncode == 0
    printed = figures_of(result.stdout)
    assert printed["capture_margin"] == pytest.approx([2.0, 2.0], rel=1e-5)
    assert printed["least_capture_ps"] == pytest.approx([120], rel=1e-5)
    assert printed["width_ps"] == pytest.approx([240, 240], rel=1e-5)
    assert printed["cpu_s"] == [21.5]
    assert set(printed) == {"width_ps", "capture_a1_ps", "capture_a0_ps", "capture_b1_ps", "capture_b0_ps",
                            "least_capture_ps", "capture_margin", "cpu_s"}
    assert "stand in for ilkeep_buf_2" in result.stdout


# Missing and garbled files

@pytest.mark.parametrize("name", ["pulse.dat", "capture_a0_pass.dat", "capture_b1_fail.dat", "run.log"])
def test_missing_file_fails(tmp_path, name):
    (write_run(tmp_path, 200 * PS, EVEN) / name).unlink()
    result = run_script(SCRIPT, tmp_path)
    assert result.returncode != 0
    assert f"{tmp_path / name}: no such file" in result.stderr
    assert not figures_of(result.stdout)


@pytest.mark.parametrize("case, name, message", [("pulse_cut_off.dat", "pulse.dat", ":13: 4 values where the header names 7"),
                                                 ("pulse_not_a_number.dat", "capture_a1_pass.dat", ":9: not a number"),
                                                 ("pulse_nan.dat", "capture_b0_fail.dat", ":10: a value is not finite")])
def test_garbled_simulator_output_fails(tmp_path, case, name, message):
    write_run(tmp_path, 200 * PS, EVEN)
    print(f"replacing {name} with tests/cases/benches/{case}")
    shutil.copy(CASES / case, tmp_path / name)
    result = run_script(SCRIPT, tmp_path)
    assert result.returncode != 0
    assert f"{tmp_path / name}{message}" in result.stderr
    assert not figures_of(result.stdout)


def test_missing_column_names_the_file(tmp_path):
    table = read_table(write_generator(tmp_path, 200 * PS))
    del table.columns["v(pin2)"]
    with pytest.raises(BenchError, match=re.escape(str(tmp_path / "pulse.dat")) + ": no column v.pin2."):
        pulse.generator_widths(table, VDD)


def test_pin_without_a_crossing_is_refused(tmp_path):
    table = read_table(write_generator(tmp_path, 200 * PS))
    table.columns["v(pin3)"] = [0.4 * VDD] * len(table.time)
    with pytest.raises(BenchError, match="never crosses"):
        pulse.generator_widths(table, VDD)


def test_pin_with_a_missing_pulse_is_refused(tmp_path):
    table = read_table(write_generator(tmp_path, 200 * PS))
    table.columns["v(pin1)"] = [level(moment, [(0.7e-9, 0.9e-9), (2.7e-9, 2.9e-9)]) for moment in table.time]
    with pytest.raises(BenchError, match="2 pulses for 3 CLK rises"):
        pulse.generator_widths(table, VDD)


def test_flop_that_did_not_keep_the_opposite_state_is_refused(tmp_path):
    table = read_table(write_capture(tmp_path, "a0", "pass", 120 * PS))
    table.columns["v(a0_q)"] = [0.0] * len(table.time)
    with pytest.raises(BenchError, match="does not hold 1 when the test pulse rises"):
        pulse.capture_run(table, "a0", VDD)


# Searches whose ends do not straddle

@pytest.mark.parametrize("outcome, message", [("fail", "no run of the b1 search failed to capture"),
                                              ("pass", "no run of the b1 search captured")])
def test_search_without_one_outcome_fails(tmp_path, outcome, message):
    (write_run(tmp_path, 200 * PS, EVEN) / f"capture_b1_{outcome}.dat").unlink()
    result = run_script(SCRIPT, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert "do not straddle" in result.stderr


def test_low_end_that_captures_fails(tmp_path):
    write_run(tmp_path, 200 * PS, EVEN)
    write_capture(tmp_path, "a1", "fail", 20 * PS, captured=True)
    result = run_script(SCRIPT, tmp_path)
    assert result.returncode != 0
    assert f"{tmp_path / 'capture_a1_fail.dat'}: Q of a1 ends at 1" in result.stderr
    assert "does not straddle" in result.stderr


def test_high_end_that_does_not_capture_fails(tmp_path):
    write_run(tmp_path, 200 * PS, EVEN)
    write_capture(tmp_path, "a0", "pass", 320 * PS, captured=False)
    result = run_script(SCRIPT, tmp_path)
    assert result.returncode != 0
    assert f"{tmp_path / 'capture_a0_pass.dat'}: Q of a0 does not end at 0" in result.stderr


def test_failed_pulse_wider_than_the_captured_one_fails(tmp_path):
    write_run(tmp_path, 200 * PS, EVEN)
    write_capture(tmp_path, "b0", "fail", 150 * PS)
    result = run_script(SCRIPT, tmp_path)
    assert result.returncode != 0
    assert "not narrower than" in result.stderr
