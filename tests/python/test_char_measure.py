# Characteriser measurement tests
from __future__ import annotations

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from char import measure  # noqa: E402
from char.measure import MeasureError, Table  # noqa: E402

VDD = 1.2
PS = 1e-12
FF = 1e-15
STOP = 200 * PS


def near(value: float) -> pytest.approx:
    """A relative match only, because approx's default absolute tolerance of 1e-12 swallows ps and fJ."""
    return pytest.approx(value, rel=1e-9, abs=0)


def ramp_table(output_end: float, output_start: float = 0.0, out_at: tuple[float, float] = (60 * PS, 80 * PS),
               current: float = 0.0) -> Table:
    """An input rising from 10 to 30 ps and an output moving linearly over out_at, both held outside."""
    times = [0.0, 10 * PS, 30 * PS, out_at[0], out_at[1], STOP]
    pin = [0.0, 0.0, VDD, VDD, VDD, VDD]
    output = [output_start, output_start, output_start, output_start, output_end, output_end]
    supply = [0.0, 0.0, 0.0, -current, 0.0, 0.0]
    return Table("synthetic", times, {"time": times, "v(a)": pin, "v(y)": output, "i(vsupply_vvdd)": supply,
                                      "i(vpin)": [0.0] * len(times)})


# Delay and slew

def test_rising_edge_gives_delay_and_slew():
    table = ramp_table(VDD)
    edge = measure.edge(table, VDD, "v(a)", "v(y)", 0.0, STOP, "rise", "rise")
    print(f"delay {edge.delay / PS:.3f} ps, slew {edge.slew / PS:.3f} ps")
    assert edge.delay == near(70 * PS - 20 * PS)
    assert edge.slew == near(0.6 * 20 * PS)


def test_falling_edge_gives_positive_slew():
    table = ramp_table(0.0, output_start=VDD)
    edge = measure.edge(table, VDD, "v(a)", "v(y)", 0.0, STOP, "rise", "fall")
    assert edge.delay == near(50 * PS)
    assert edge.slew == near(12 * PS)


def test_edge_of_the_wrong_sense_is_refused():
    with pytest.raises(MeasureError, match="does not fall"):
        measure.edge(ramp_table(VDD), VDD, "v(a)", "v(y)", 0.0, STOP, "rise", "fall")


@pytest.mark.parametrize("share, refused", [(0.49, "through 0.6 V"), (0.51, "through 0.96 V"),
                                            (0.79, "through 0.96 V"), (0.81, "not within 1%"),
                                            (0.989, "not within 1%")])
def test_output_short_of_a_threshold_is_refused(share, refused):
    # Stop the output just short of or just past each threshold, so that the next one fails
    print(f"output ends at {share:.0%} of the supply")
    with pytest.raises(MeasureError, match=refused):
        measure.edge(ramp_table(share * VDD), VDD, "v(a)", "v(y)", 0.0, STOP, "rise", "rise")


def test_output_just_inside_the_settled_band_is_measured():
    edge = measure.edge(ramp_table(0.991 * VDD), VDD, "v(a)", "v(y)", 0.0, STOP, "rise", "rise")
    assert edge.delay > 0


@pytest.mark.parametrize("stop, measured", [(70.5 * PS, False), (79.5 * PS, False), (STOP, True)])
def test_window_that_ends_before_a_crossing_is_refused(stop, measured):
    # The output crosses 50% at 70 ps and 80% at 76 ps, and settles at 80 ps
    print(f"window ends at {stop / PS:g} ps")
    if measured:
        measure.edge(ramp_table(VDD), VDD, "v(a)", "v(y)", 0.0, stop, "rise", "rise")
    else:
        with pytest.raises(MeasureError):
            measure.edge(ramp_table(VDD), VDD, "v(a)", "v(y)", 0.0, stop, "rise", "rise")


def test_crossing_before_the_window_is_not_taken():
    with pytest.raises(MeasureError, match="does not rise"):
        measure.edge(ramp_table(VDD), VDD, "v(a)", "v(y)", 81 * PS, STOP, "rise", "rise")


def test_missing_column_is_refused():
    with pytest.raises(MeasureError, match="no column"):
        measure.edge(ramp_table(VDD), VDD, "v(a)", "v(q)", 0.0, STOP, "rise", "rise")


# Energy and capacitance

def test_energy_of_a_current_pulse_less_the_load():
    # Draw a triangle of 1 mA peak from 30 to 70 ps at 1.2 V, which is 24 fJ, and take C V2 off a rising output
    table = ramp_table(VDD, current=1e-3, out_at=(50 * PS, 70 * PS))
    rising = measure.energy(table, {"i(vsupply_vvdd)": VDD}, 0.0, STOP, 1 * FF, VDD, True)
    falling = measure.energy(table, {"i(vsupply_vvdd)": VDD}, 0.0, STOP, 1 * FF, VDD, False)
    print(f"rising {rising / FF:.3f} fJ, falling {falling / FF:.3f} fJ")
    assert falling == near(VDD * 0.5 * 1e-3 * 40 * PS)
    assert rising == near(falling - 1 * FF * VDD * VDD)


def test_leakage_is_taken_off_the_energy():
    times = [0.0, STOP]
    table = Table("synthetic", times, {"time": times, "i(vsupply_vvdd)": [-1e-9, -1e-9]})
    assert abs(measure.energy(table, {"i(vsupply_vvdd)": VDD}, 0.0, STOP, 0.0, VDD, False)) < 1e-9 * FF


def test_ringing_supply_current_is_not_taken_as_leakage():
    # Alternate the current by 1 uA from one 1 ps sample to the next, as trapezoidal integration leaves it
    times = [index * PS for index in range(201)]
    current = [1e-6 * (-1) ** index for index in range(201)]
    table = Table("synthetic", times, {"time": times, "i(vsupply_vvdd)": current})
    found = measure.energy(table, {"i(vsupply_vvdd)": VDD}, 0.0, STOP, 0.0, VDD, False)
    swing = 1e-6 * VDD * STOP
    print(f"energy {found / FF:.6f} fJ against {swing / FF:.3f} fJ of one sample taken as leakage")
    assert abs(found) < 1e-3 * swing


def test_pin_capacitance_is_charge_over_swing():
    times = [0.0, 10 * PS, 30 * PS, STOP]
    table = Table("synthetic", times, {"time": times, "i(vpin)": [0.0, -2.4e-4, 0.0, 0.0]})
    capacitance = measure.pin_capacitance(table, "i(vpin)", 0.0, STOP, VDD, True)
    print(f"capacitance {capacitance / FF:.4f} fF")
    assert capacitance == near(0.5 * 2.4e-4 * 30 * PS / VDD)


def test_pin_charge_of_the_wrong_sign_is_refused():
    times = [0.0, 10 * PS, 30 * PS, STOP]
    table = Table("synthetic", times, {"time": times, "i(vpin)": [0.0, -2.4e-4, 0.0, 0.0]})
    with pytest.raises(MeasureError, match="wrong sign"):
        measure.pin_capacitance(table, "i(vpin)", 0.0, STOP, VDD, False)


def test_window_outside_the_run_is_refused():
    with pytest.raises(MeasureError, match="outside the run"):
        measure.integral(ramp_table(VDD), [0.0] * 6, 0.0, STOP + PS)


# Worst and highest picks

@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_takes_the_greater_value_in_either_order(first, second):
    tables = [[[first, 5.0], [0.0, 3.0]], [[second, 4.0], [1.0, 3.0]]]
    assert measure.worst(tables) == [[2.0, 5.0], [1.0, 3.0]]


def test_worst_of_no_table_or_of_unequal_shapes_is_refused():
    with pytest.raises(MeasureError, match="no table"):
        measure.worst([])
    with pytest.raises(MeasureError, match="different shapes"):
        measure.worst([[[1.0, 2.0]], [[1.0]]])


@pytest.mark.parametrize("values, expected", [({"!A": 22.1, "A": 51.6}, ("A", 51.6)),
                                              ({"A": 51.6, "!A": 22.1}, ("A", 51.6)),
                                              ({"!A": 51.6, "A": 22.1}, ("!A", 51.6))])
def test_highest_leakage_state_in_either_order(values, expected):
    assert measure.highest(values) == expected


def test_highest_of_nothing_is_refused():
    with pytest.raises(MeasureError):
        measure.highest({})


# Printed values

def test_printed_values_are_read():
    text = "leak_0_vpin = -1.5e-11\nother line\nleak_1_vpin = 2e-12\n"
    assert measure.printed(text, ["leak_0_vpin", "leak_1_vpin"]) == {"leak_0_vpin": -1.5e-11, "leak_1_vpin": 2e-12}


@pytest.mark.parametrize("text, refused", [("", "0 times"), ("leak_0 = 1\nleak_0 = 2\n", "2 times"),
                                           ("leak_0 = nan\n", "not finite"), ("leak_0 = failed\n", "not a number"),
                                           ("leak_0 = 1e-11 A\n", "0 times")])
def test_missing_or_garbled_print_is_refused(text, refused):
    with pytest.raises(MeasureError, match=refused):
        measure.printed(text, ["leak_0"])


# Point files

@pytest.mark.parametrize("case", ["empty", "not_a_number", "short_row"])
def test_garbled_point_file_is_refused(case):
    # Read the shared bench cases through the characteriser's reader
    print(f"reading tests/cases/benches/{case}.dat")
    with pytest.raises(measure.BenchError):
        measure.read_table(REPO / "tests" / "cases" / "benches" / f"{case}.dat")


def test_missing_point_file_is_refused(tmp_path):
    with pytest.raises(measure.BenchError, match="no such file"):
        measure.read_table(tmp_path / "point_0.dat")
