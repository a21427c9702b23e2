# Pulse generator characterisation tests
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "study"))

from conftest import copy_views  # noqa: E402
from char import characterise, datasheet, liberty, logic, measure, simulate, specify, views  # noqa: E402
from char.characterise import ArcModel, CellModel  # noqa: E402
from char.measure import MeasureError, Table  # noqa: E402
from runner import run  # noqa: E402

VDD = 1.2
PS = 1e-12
STOP = 400 * PS
CELL = "ilkeep_pgen_1"
BUILD = REPO / "build"
PORTS = ["CLK", "PL", "VDD", "VVDD", "VSS"]
DIRECTIONS = {"CLK": "input", "PL": "output", "VDD": "inout", "VVDD": "inout", "VSS": "inout"}


def near(value: float) -> pytest.approx:
    """A relative match only, because approx's default absolute tolerance of 1e-12 swallows ps and fJ."""
    return pytest.approx(value, rel=1e-9, abs=0)


def tool(name: str) -> str:
    found = shutil.which(name)
    if not found:
        pytest.fail(f"{name} is not on PATH")
    return found


def pulse_table(top: float = 1.0, end: float = 0.0, bump: float = 0.0) -> Table:
    """An input rising from 10 to 30 ps and an output pulse that rises from 60 to 80 ps to top and falls from
    200 to 220 ps to end, as shares of the supply, then bumps to bump at 300 ps."""
    times = [0.0, 10 * PS, 30 * PS, 60 * PS, 80 * PS, 200 * PS, 220 * PS, 290 * PS, 300 * PS, 310 * PS, STOP]
    pin = [0.0, 0.0] + [VDD] * 9
    output = [share * VDD for share in (0, 0, 0, 0, top, top, end, end, end + bump, end, end)]
    return Table("synthetic", times, {"time": times, "v(a)": pin, "v(y)": output})


def expected(top: float, end: float) -> tuple[float, float, float, float]:
    """Rise delay, rise slew, fall delay and fall slew of the synthetic pulse, from its straight edges."""
    def rising(share: float) -> float:
        return 60 * PS + 20 * PS * share / top

    def falling(share: float) -> float:
        return 200 * PS + 20 * PS * (top - share) / (top - end)

    return (rising(0.5) - 20 * PS, rising(0.8) - rising(0.2), falling(0.5) - 20 * PS, falling(0.2) - falling(0.8))


def pulse_cell(netlist: Path = Path("/nonexistent/ilkeep_pgen_1.spice")) -> views.Cell:
    cell = views.Cell(CELL, list(PORTS), dict(DIRECTIONS), width_um=5.76, height_um=2.94, netlist=netlist)
    cell.pulse = True
    return cell


def typical() -> views.Corner:
    return next(corner for corner in views.corners() if corner.name == "tt")


# Pulse measurement

def test_full_pulse_gives_both_edges_and_the_width():
    found = measure.pulse(pulse_table(), VDD, "v(a)", "v(y)", 0.0, STOP)
    print(f"rise {found.rise.delay / PS:.3f} ps, fall {found.fall.delay / PS:.3f} ps, width {found.width / PS:.3f} ps")
    assert found.rise.delay == near(50 * PS) and found.rise.slew == near(12 * PS)
    assert found.fall.delay == near(190 * PS) and found.fall.slew == near(12 * PS)
    assert found.width == near(140 * PS)


@pytest.mark.parametrize("top, end, refused", [
    (0.19, 0.0, "rise through 0.24 V"), (0.21, 0.0, "rise through 0.6 V"), (0.49, 0.0, "rise through 0.6 V"),
    (0.51, 0.0, "rise through 0.96 V"), (0.79, 0.0, "rise through 0.96 V"), (0.81, 0.0, None),
    (1.0, 0.81, "fall through 0.96 V"), (1.0, 0.79, "fall through 0.6 V"), (1.0, 0.51, "fall through 0.6 V"),
    (1.0, 0.49, "fall through 0.24 V"), (1.0, 0.21, "fall through 0.24 V"), (1.0, 0.19, "not within 1%"),
    (1.0, 0.011, "not within 1%"), (1.0, 0.009, None),
])
def test_pulse_short_of_a_threshold_is_refused(top, end, refused):
    # Stop the pulse's top or its end just short of or just past each threshold, so that the next one fails
    print(f"pulse rises to {top:.1%} and falls to {end:.1%} of the supply")
    if refused:
        with pytest.raises(MeasureError, match=refused):
            measure.pulse(pulse_table(top, end), VDD, "v(a)", "v(y)", 0.0, STOP)
        return
    found = measure.pulse(pulse_table(top, end), VDD, "v(a)", "v(y)", 0.0, STOP)
    rise, rise_slew, fall, fall_slew = expected(top, end)
    print(f"rise {found.rise.delay / PS:.3f} ps, fall {found.fall.delay / PS:.3f} ps")
    assert found.rise.delay == near(rise) and found.rise.slew == near(rise_slew)
    assert found.fall.delay == near(fall) and found.fall.slew == near(fall_slew)
    assert found.width == near(fall - rise)


@pytest.mark.parametrize("stop, refused", [(209.5 * PS, "fall through 0.6 V"), (215.5 * PS, "fall through 0.24 V"),
                                           (219 * PS, "not within 1%"), (221 * PS, None)])
def test_window_that_ends_inside_the_fall_is_refused(stop, refused):
    # The output falls through 80% at 204 ps, 50% at 210 ps and 20% at 216 ps, and reaches 0 at 220 ps
    print(f"window ends at {stop / PS:g} ps")
    if refused:
        with pytest.raises(MeasureError, match=refused):
            measure.pulse(pulse_table(), VDD, "v(a)", "v(y)", 0.0, stop)
    else:
        assert measure.pulse(pulse_table(), VDD, "v(a)", "v(y)", 0.0, stop).width == near(140 * PS)


@pytest.mark.parametrize("bump, end, refused", [(0.19, 0.0, None), (0.21, 0.0, "should stay low"),
                                                (0.0, 0.011, "not within 1%"), (0.0, 0.009, None)])
def test_falling_input_must_leave_the_output_low(bump, end, refused):
    # Judge only the part after the pulse, where the output bumps at 300 ps
    print(f"output bumps to {bump:.0%} and ends at {end:.1%} of the supply")
    table = pulse_table(end=end, bump=bump)
    if refused:
        with pytest.raises(MeasureError, match=refused):
            measure.quiet(table, VDD, "v(y)", 250 * PS, STOP)
    else:
        measure.quiet(table, VDD, "v(y)", 250 * PS, STOP)


def test_missing_output_column_is_refused():
    with pytest.raises(MeasureError, match="no column"):
        measure.pulse(pulse_table(), VDD, "v(a)", "v(q)", 0.0, STOP)


# Simulator output

def point_file(path: Path, point: simulate.Point, top: float) -> None:
    """A point file of the characteriser's columns with a straight input edge each way and an output pulse
    that rises over 20 ps from 60 ps after the input's 50% crossing to top, as a share of the supply, and falls
    over 20 ps from 200 ps after it."""
    middle = (point.rise_start + point.rise_end) / 2
    rows = [(0.0, 0.0, 0.0), (point.rise_start, 0.0, 0.0), (point.rise_end, VDD, 0.0),
            (middle + 60 * PS, VDD, 0.0), (middle + 80 * PS, VDD, top * VDD), (middle + 200 * PS, VDD, top * VDD),
            (middle + 220 * PS, VDD, 0.0), (point.fall_start, VDD, 0.0), (point.fall_end, 0.0, 0.0),
            (point.stop, 0.0, 0.0)]
    lines = ["time v(clk) v(pl) i(vpin) i(vsupply_vdd) i(vsupply_vvdd)"]
    lines += [f"{moment:.12g} {pin:.6g} {output:.6g} 0 0 0" for moment, pin, output in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def one_point(monkeypatch):
    """Characterise a single point, 40 ps and 5 fF, and return it."""
    monkeypatch.setattr(characterise, "PULSE_SLEWS_NS", [0.04])
    monkeypatch.setattr(characterise, "PULSE_LOADS_PF", [0.005])
    return simulate.points([0.04], [0.005])[0][0]


def fake_run(write):
    """A stand-in for ngspice that writes the run's point files with the given function, or none."""
    def run_deck(folder: Path, deck: str) -> str:
        folder.mkdir(parents=True, exist_ok=True)
        print(f"deck of {len(deck.splitlines())} lines, point files written by the test")
        if write:
            write(folder)
        return ""
    return run_deck


def test_pulse_tables_put_each_edge_in_its_own_table(tmp_path, monkeypatch, one_point):
    monkeypatch.setattr(simulate, "run", fake_run(lambda folder: point_file(folder / "point_0.dat", one_point, 1.0)))
    found = characterise.pulse_tables(tmp_path, typical(), pulse_cell())["tables"]
    print({name: values[0][0] for name, values in found.items()})
    assert found["cell_rise"][0][0] == near(70e-3) and found["cell_fall"][0][0] == near(210e-3)
    assert found["rise_transition"][0][0] == near(12e-3) and found["fall_transition"][0][0] == near(12e-3)


def test_runt_pulse_is_refused_with_its_peak(tmp_path, monkeypatch, one_point):
    monkeypatch.setattr(simulate, "run", fake_run(lambda folder: point_file(folder / "point_0.dat", one_point, 0.4)))
    with pytest.raises(MeasureError, match=r"no full pulse at 1 of 1 points, 0.04 ns and 0.005 pF \(peak 40%\)"):
        characterise.pulse_tables(tmp_path, typical(), pulse_cell())


def test_missing_point_file_fails_the_table(tmp_path, monkeypatch, one_point):
    monkeypatch.setattr(simulate, "run", fake_run(None))
    with pytest.raises(measure.BenchError, match="no such file"):
        characterise.pulse_tables(tmp_path, typical(), pulse_cell())


@pytest.mark.parametrize("case", ["short_row", "not_a_number", "empty"])
def test_garbled_point_file_fails_the_table(tmp_path, monkeypatch, one_point, case):
    # Hand the characteriser the shared bench cases as its point file
    source = REPO / "tests" / "cases" / "benches" / f"{case}.dat"
    print(f"point file from {source.name}")
    monkeypatch.setattr(simulate, "run", fake_run(lambda folder: shutil.copy(source, folder / "point_0.dat")))
    with pytest.raises(measure.BenchError):
        characterise.pulse_tables(tmp_path, typical(), pulse_cell())


def test_point_file_without_the_pulse_fails_the_table(tmp_path, monkeypatch, one_point):
    def write(folder: Path) -> None:
        point_file(folder / "point_0.dat", one_point, 1.0)
        text = (folder / "point_0.dat").read_text()
        (folder / "point_0.dat").write_text(text.replace("v(pl)", "v(pln)", 1))

    monkeypatch.setattr(simulate, "run", fake_run(write))
    with pytest.raises(MeasureError, match="no column v\\(pl\\)"):
        characterise.pulse_tables(tmp_path, typical(), pulse_cell())


# Second measurement

def test_pulse_matches_a_plain_ngspice_measure(tmp_path, monkeypatch, one_point):
    # Characterise 40 ps and 5 fF at tt, then time both edges with ngspice's own measure in a deck of the study runner
    netlist = BUILD / "extracted" / f"{CELL}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")

    # Sweep a second load, because the deck indexes its point lists and ngspice makes one value a scalar
    monkeypatch.setattr(characterise, "PULSE_LOADS_PF", [0.005, 0.02])
    cell = pulse_cell(netlist.resolve())
    cell.ports = views.read_netlist_ports(netlist, CELL)
    found = characterise.pulse_tables(tmp_path, typical(), cell)["tables"]
    rise, fall = found["cell_rise"][0][0], found["cell_fall"][0][0]

    ramp = one_point.slew / simulate.SLEW_SPAN
    nodes = " ".join("0" if port == "VSS" else port.lower() for port in cell.ports)
    body = (f".include {netlist.resolve()}\nxdut {nodes} {CELL}\nvvdd vvdd 0 1.2\nvdd vdd 0 1.2\n"
            f"vclk clk 0 pwl(0 0 1n 0 {1e-9 + ramp:.6g} 1.2)\ncpl pl 0 5f\n.tran 0.5p 3n\n"
            ".meas tran rise_delay trig v(clk) val=0.6 rise=1 targ v(pl) val=0.6 rise=1\n"
            ".meas tran fall_delay trig v(clk) val=0.6 rise=1 targ v(pl) val=0.6 fall=1\n")
    measured = {name: value * 1e9 for name, value in run("tt", body, ["rise_delay", "fall_delay"]).items()}
    print(f"characterised rise {rise:.5f} ns, fall {fall:.5f} ns, width {fall - rise:.5f} ns; ngspice measure "
          f"rise {measured['rise_delay']:.5f} ns, fall {measured['fall_delay']:.5f} ns, "
          f"width {measured['fall_delay'] - measured['rise_delay']:.5f} ns")
    assert rise == pytest.approx(measured["rise_delay"], rel=0.02, abs=0)
    assert fall == pytest.approx(measured["fall_delay"], rel=0.02, abs=0)
    assert fall - rise == pytest.approx(measured["fall_delay"] - measured["rise_delay"], rel=0.02, abs=0)
    assert rise != pytest.approx(measured["fall_delay"], rel=0.02, abs=0)


# Tolerance of a re-simulated Liberty figure, 5% or 2 ps, whichever is larger
RESIMULATED_SHARE = 0.05
RESIMULATED_NS = 0.002


@pytest.mark.parametrize("corner", ["tt", "slow_hot"])
def test_committed_transitions_at_the_slowest_clock_match_a_fine_step(corner):
    # Time both edges of PL at the table's slowest slew and least load with a 0.1 ps step, which resolves the
    # fall of PL whatever the clock's ramp, and compare with the committed Liberty
    netlist = BUILD / "extracted" / f"{CELL}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    library = next(path for name, path in ((c.name, REPO / c.lib) for c in views.corners()) if name == corner)
    timing = {group.value("timing_type"): group
              for group in liberty.read(library).child("cell", CELL).child("pin", "PL").children("timing")}
    slews, loads, rises = liberty.lookup(timing["combinational_rise"].child("rise_transition"))
    _, _, falls = liberty.lookup(timing["combinational_fall"].child("fall_transition"))
    slew, load = slews[-1], loads[0]
    committed = {"rise": rises[-1][0], "fall": falls[-1][0]}

    ramp = slew * 1e-9 / simulate.SLEW_SPAN
    nodes = " ".join("0" if port == "VSS" else port.lower() for port in views.read_netlist_ports(netlist, CELL))
    body = (f".include {netlist.resolve()}\nxdut {nodes} {CELL}\nvvdd vvdd 0 {{vdd}}\nvdd vdd 0 {{vdd}}\n"
            f"vclk clk 0 pwl(0 0 1n 0 {1e-9 + ramp:.6g} {{vdd}})\ncpl pl 0 {load:g}p\n.tran 0.1p 3n 0 0.1p\n"
            ".meas tran rise_transition trig v(pl) val={0.2*vdd} rise=1 targ v(pl) val={0.8*vdd} rise=1\n"
            ".meas tran fall_transition trig v(pl) val={0.8*vdd} fall=1 targ v(pl) val={0.2*vdd} fall=1\n")
    measured = {name.split("_")[0]: value * 1e9
                for name, value in run(corner, body, ["rise_transition", "fall_transition"]).items()}
    print(f"{corner} at {slew:g} ns and {load:g} pF: committed rise {committed['rise']:.5f} ns, "
          f"fall {committed['fall']:.5f} ns; fine step rise {measured['rise']:.5f} ns, fall {measured['fall']:.5f} ns")
    tolerance = {edge: max(RESIMULATED_SHARE * measured[edge], RESIMULATED_NS) for edge in measured}

    # Check that the two edges differ by more than the tolerance, so that a swapped pair would fail
    assert abs(measured["rise"] - measured["fall"]) > max(tolerance.values())
    for edge in ("rise", "fall"):
        assert committed[edge] == pytest.approx(measured[edge], rel=0, abs=tolerance[edge]), edge


# Liberty and the views that follow from it

def synthetic_model(offset: float) -> CellModel:
    """A pulse generator's model with distinct made-up tables, the fall delays well after the rise delays."""
    def grid(base: float) -> list[list[float]]:
        return [[base + offset + 0.01 * i + 0.002 * j for j in range(5)] for i in range(5)]

    tables = {"cell_rise": grid(0.1), "rise_transition": grid(0.02), "cell_fall": grid(0.3),
              "fall_transition": grid(0.015), "rise_power": grid(0.017), "fall_power": grid(0.012)}
    arc = ArcModel(logic.Arc("CLK", "PL", characterise.PULSE_CLOCK, ((),)), tables)
    return CellModel(pulse_cell(), [arc], {"CLK": {"rise": 0.0039, "fall": 0.0038}}, {"!CLK": 260.0, "CLK": 290.0})


def write_libraries(folder: Path) -> list[tuple[str, Path, liberty.Group]]:
    written = []
    for index, corner in enumerate(views.corners()):
        path = folder / Path(corner.lib).name
        path.write_text(liberty.write(characterise.library(corner, [synthetic_model(0.1 * index)], "ngspice-45")))
        written.append((corner.name, path, liberty.read(path)))
    return written


def test_pulse_liberty_has_two_rising_input_arcs(tmp_path):
    _, path, library = write_libraries(tmp_path)[0]
    pin = library.child("cell", CELL).child("pin", "PL")
    groups = [(timing.value("timing_type"), timing.value("timing_sense"), [group.kind for group in timing.groups])
              for timing in pin.children("timing")]
    print(path.read_text()[-3000:])
    assert pin.value("pulse_clock") == "rise_triggered_high_pulse"
    assert not any(key == "function" for key, _ in pin.attributes)
    assert groups == [("combinational_rise", "positive_unate", ["cell_rise", "rise_transition"]),
                      ("combinational_fall", "negative_unate", ["cell_fall", "fall_transition"])]


def test_opensta_and_yosys_read_the_pulse_with_no_warning(tmp_path):
    # Have OpenSTA list the arcs, which must both start from CLK rising
    for corner, path, _ in write_libraries(tmp_path):
        script = tmp_path / f"{corner}.tcl"
        script.write_text(f"read_liberty {path}\nreport_lib_cell {CELL}\nexit\n")
        done = subprocess.run([tool("sta"), "-no_init", "-exit", str(script)], capture_output=True, text=True,
                              timeout=120)
        text = done.stdout + done.stderr
        print(text)
        assert done.returncode == 0
        assert not re.search(r"(?im)^\[?(warning|error)", text)
        assert re.findall(r"(?m)^\s+([v^] -> [v^])$", text) == ["^ -> ^", "^ -> v"]

        done = subprocess.run([tool("yosys"), "-q", "-p", f'read_liberty -lib "{path}"'], capture_output=True,
                              text=True, timeout=120)
        print(f"yosys exit {done.returncode}: {(done.stdout + done.stderr).strip()}")
        assert done.returncode == 0 and not (done.stdout + done.stderr).strip()


@pytest.fixture(scope="module")
def pulse_views(run_generator, tmp_path_factory) -> Path:
    """The generator's views of the pulse generator, before the draw stage adds its delays."""
    out = tmp_path_factory.mktemp("pulse_views")
    result = run_generator(out, specs=[REPO / "specs" / f"{CELL}.toml"])
    if result.returncode != 0:
        pytest.fail(f"generator failed with exit {result.returncode}: {result.stderr.strip()}")
    return out


def model_with_delays(folder: Path, views: Path) -> tuple[Path, float, float]:
    """The generator's pulse model completed from the synthetic typical Liberty, with the rise and fall delays."""
    _, path, library = write_libraries(folder)[0]
    model = folder / f"{CELL}.v"
    shutil.copy(views / "verilog" / f"{CELL}.v", model)
    cell = library.child("cell", CELL)
    assert specify.add_specify(model, cell, path)
    i, j = specify.SPECIFY_POINT
    timing = {group.value("timing_type"): group for group in cell.child("pin", "PL").children("timing")}
    rise = liberty.lookup(timing["combinational_rise"].child("cell_rise"))[2][i][j]
    fall = liberty.lookup(timing["combinational_fall"].child("cell_fall"))[2][i][j]
    return model, rise, fall


def test_specify_sets_the_pulse_width_and_the_path(tmp_path, pulse_views):
    model, rise, fall = model_with_delays(tmp_path, pulse_views)
    text = model.read_text()
    print(text)
    assert re.search(rf"(?m)^    specparam pulse_width = {round(fall, 3) - round(rise, 3):.3f};", text)
    assert f"(CLK => PL) = ({rise:.3f}, {fall:.3f});" in text
    with pytest.raises(specify.SpecifyError, match="already has"):
        specify.add_specify(model, liberty.read(tmp_path / "ilkeep_tt_1p20V_25C.lib").child("cell", CELL),
                            tmp_path / "ilkeep_tt_1p20V_25C.lib")


def test_specify_refuses_a_pulse_model_without_its_width(tmp_path, pulse_views):
    _, path, library = write_libraries(tmp_path)[0]
    model = tmp_path / f"{CELL}.v"
    source = (pulse_views / "verilog" / f"{CELL}.v").read_text()
    assert "specparam pulse_width = 0;" in source
    model.write_text(source.replace("specparam pulse_width = 0;", ""))
    with pytest.raises(specify.SpecifyError, match="specparam pulse_width = 0"):
        specify.add_specify(model, library.child("cell", CELL), path)


def test_model_pulses_at_the_liberty_times(tmp_path, pulse_views):
    # Raise CLK at 1 ns in Icarus with specify delays on, and print every change of PL in ps
    model, rise, fall = model_with_delays(tmp_path, pulse_views)
    bench = tmp_path / "bench.v"
    bench.write_text("`timescale 1ns / 1ps\nmodule bench;\n    reg CLK = 0;\n    wire PL;\n"
                     f"    {CELL} dut (.CLK(CLK), .PL(PL));\n"
                     "    always @(PL) $display(\"PL %b at %0d ps\", PL, $rtoi($realtime * 1000));\n"
                     "    initial begin\n        #1 CLK = 1;\n        #2 CLK = 0;\n        #2 $finish;\n"
                     "    end\nendmodule\n")
    compiled = subprocess.run([tool("iverilog"), "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(bench),
                               str(model)], capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run([tool("vvp"), "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True,
                          timeout=120)
    print(done.stdout + done.stderr)
    changes = [(level, int(moment)) for level, moment in re.findall(r"(?m)^PL ([01x]) at (\d+) ps$", done.stdout)]
    after = [change for change in changes if change[1] >= 1000]
    assert after == [("1", 1000 + round(1000 * rise)), ("0", 1000 + round(1000 * fall))]


def test_datasheet_gives_the_pulse_width_at_both_corners(tmp_path, monkeypatch):
    # Name the test's own Liberty files relative to its folder, as the page names the committed ones
    monkeypatch.setattr(datasheet, "REPO", tmp_path)
    libraries = write_libraries(tmp_path)
    page = datasheet.datasheet(CELL, libraries, {"name": "ilkeep_7t", "width": 0.48, "height": 2.94})
    print(page)
    assert "The cell gives a high pulse on PL after each rise of CLK." in page
    i, j = datasheet.SLEW_INDEX, 1
    row = next(line for line in page.splitlines() if line.startswith("| 5 |"))
    widths = []
    for _, _, library in libraries:
        timing = library.child("cell", CELL).child("pin", "PL").children("timing")
        rise = liberty.lookup(timing[0].child("cell_rise"))[2][i][j]
        fall = liberty.lookup(timing[1].child("cell_fall"))[2][i][j]
        widths.append(f"{1000 * rise:.1f} | {1000 * fall:.1f} | {1000 * (fall - rise):.1f} |")
    assert all(width in row for width in widths), (row, widths)
    assert "Width tt" in page and "Width slow_hot" in page


# Views

def test_pulse_generators_come_from_the_sign_off_configuration():
    found = {name: views.bench(name) for name in (CELL, "ilkeep_inv_1", "ilkeep_rsdpffa_1")}
    print(found)
    assert found == {CELL: "pulse", "ilkeep_inv_1": "", "ilkeep_rsdpffa_1": ""}


def inverter_as_pulse(tmp_path: Path) -> tuple[Path, Path]:
    """The inverter's built views and a configuration that gives it the pulse bench."""
    build = copy_views(tmp_path / "build", ["ilkeep_inv_1"])
    config = tmp_path / "signoff.toml"
    config.write_text('[[cell]]\nname = "ilkeep_inv_1"\nbench = "pulse"\nreason = "test"\n')
    return build, config


def test_cell_with_the_pulse_bench_is_read_as_a_pulse_generator(tmp_path):
    build, config = inverter_as_pulse(tmp_path)
    cell = views.load_cell("ilkeep_inv_1", build, config)
    print(f"{cell.name}: pulse {cell.pulse}, inputs {cell.inputs}, outputs {cell.outputs}")
    assert cell.pulse and cell.inputs == ["A"] and cell.outputs == ["Y"]
    assert not views.load_cell("ilkeep_inv_1", build).pulse


def test_pulse_generator_with_two_inputs_is_refused(tmp_path):
    build, config = inverter_as_pulse(tmp_path)
    path = build / "cdl" / "ilkeep_inv_1.cdl"
    path.write_text(path.read_text().replace("ilkeep_inv_1 A Y", "ilkeep_inv_1 A B Y").replace("A:I", "A:I B:I"))
    with pytest.raises(views.ViewError, match="needs one input and one output"):
        views.load_cell("ilkeep_inv_1", build, config)
