# Characteriser time step tests
from __future__ import annotations

import math
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from char import characterise, simulate  # noqa: E402
from char.simulate import SimulationError  # noqa: E402

PS = 1e-12


def point_with_step(step: float) -> simulate.Point:
    return simulate.Point(0.3e-9, 1e-15, 50 * PS, 550 * PS, 2e-9, 2.5e-9, 4e-9, step)


def slew_for_step(step: float) -> float:
    """The output slew whose ramp the step resolves exactly at the step share."""
    return step * simulate.SLEW_SPAN / simulate.STEP_SHARE


# Resolution of an output edge

def test_slowest_pulse_point_starts_at_the_step_ceiling():
    point = simulate.points([0.3], [0.001])[0][0]
    print(f"step {point.step / PS:g} ps")
    assert point.step == simulate.STEP_MAX


@pytest.mark.parametrize("share, resolved", [(0.999, False), (1.001, True)])
def test_step_just_past_the_share_of_the_output_ramp_is_refined(share, resolved):
    # Give an edge whose ramp is just shorter or just longer than the one that the step resolves
    point = point_with_step(10 * PS)
    slew = share * slew_for_step(point.step)
    found = simulate.refined(point, [slew])
    print(f"slew {slew / PS:.3f} ps: step {point.step / PS:g} ps becomes {found.step / PS:.4g} ps")
    assert simulate.resolves(point, [slew]) is resolved
    if resolved:
        assert found == point
    else:
        expected = simulate.REFINED_SHARE * slew / simulate.SLEW_SPAN
        assert found.step == pytest.approx(expected, rel=1e-5, abs=0) and found.step < point.step
        assert simulate.resolves(found, [slew])


def test_fall_after_a_slow_clock_is_refined_to_the_floor():
    # A fall of 17 ps after a 0.5 ns clock ramp, which a 10 ps step crosses in about three points
    point = simulate.points([0.3], [0.001])[0][0]
    found = simulate.refined(point, [30 * PS, 17 * PS])
    print(f"step {point.step / PS:g} ps becomes {found.step / PS:.4g} ps")
    assert found.step == simulate.STEP_MIN
    assert simulate.resolves(found, [30 * PS, 17 * PS])


@pytest.mark.parametrize("slews", [[60 * PS, 40 * PS], [40 * PS, 60 * PS]])
def test_fastest_edge_sets_the_step_in_either_order(slews):
    found = simulate.refined(point_with_step(10 * PS), slews)
    print(f"slews {[round(slew / PS) for slew in slews]} ps: step {found.step / PS:.4g} ps")
    assert found.step == pytest.approx(simulate.REFINED_SHARE * 40 * PS / simulate.SLEW_SPAN, rel=1e-5, abs=0)


def test_step_is_not_refined_below_its_floor():
    found = simulate.refined(point_with_step(10 * PS), [1 * PS])
    assert found.step == simulate.STEP_MIN
    assert simulate.resolves(found, [1 * PS])


def test_point_without_edges_keeps_its_step():
    point = point_with_step(10 * PS)
    assert simulate.refined(point, []) == point


@pytest.mark.parametrize("slew", [0.0, -12 * PS, math.nan, math.inf])
def test_slew_that_is_not_a_time_is_refused(slew):
    with pytest.raises(SimulationError, match="is not a time"):
        simulate.refined(point_with_step(10 * PS), [20 * PS, slew])


# Table runs

def test_table_runs_again_until_every_point_resolves(tmp_path, monkeypatch):
    # Run a one-point table whose output edge is 17 ps at any step, and count the runs
    steps = []
    monkeypatch.setattr(simulate, "run", lambda folder, deck: steps.append(deck))
    monkeypatch.setattr(characterise.measure, "read_table", lambda path: None)
    grid = simulate.points([0.3], [0.001])
    found = characterise.measured_grid(tmp_path, lambda grid: grid[0][0].step, grid,
                                       lambda i, j, point, data: ((i, j, point.step), [17 * PS]))
    print(f"steps of each run: {[step / PS for step in steps]} ps")
    assert len(steps) == 2 and steps[0] == simulate.STEP_MAX and steps[1] < 1 * PS
    assert found == [[(0, 0, steps[1])]]


def test_table_that_never_resolves_fails(tmp_path, monkeypatch):
    # Make the output edge a tenth as long as the step of each run, so that no run resolves it
    monkeypatch.setattr(simulate, "run", lambda folder, deck: None)
    monkeypatch.setattr(characterise.measure, "read_table", lambda path: None)
    monkeypatch.setattr(simulate, "STEP_MIN", 1e-18)
    grid = simulate.points([0.3], [0.001])
    with pytest.raises(characterise.CharacteriseError, match=f"after {simulate.TABLE_RUNS} runs"):
        characterise.measured_grid(tmp_path, lambda grid: "", grid,
                                   lambda i, j, point, data: (None, [0.1 * point.step]))
