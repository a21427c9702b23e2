# Characteriser input and output tests
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from conftest import copy_views  # noqa: E402
from char import datasheet, liberty, logic, simulate, specify, views  # noqa: E402
from char.liberty import Group, LibertyError  # noqa: E402
from char.logic import LogicError  # noqa: E402
from char.views import ViewError  # noqa: E402

BUILD = REPO / "build"
TYPICAL = REPO / "lib" / "ilkeep_tt_1p20V_25C.lib"
CELL = "ilkeep_inv_1"


# Functions

@pytest.mark.parametrize("text, liberty_text, table", [
    ("~A", "!A", [1, 0]),
    ("A & B", "A & B", [0, 0, 0, 1]),
    ("~(A | B)", "!(A | B)", [1, 0, 0, 0]),
    ("A ^ B", "A ^ B", [0, 1, 1, 0]),
    ("A | B & C", "A | (B & C)", [0, 0, 0, 1, 1, 1, 1, 1]),
    ("1'b1", "1", [1]),
])
def test_functions_are_read_and_written(text, liberty_text, table):
    expression = logic.parse(text)
    names = sorted(expression.names())
    print(f"{text} reads {names} and writes {expression.liberty()}")
    assert expression.liberty() == liberty_text
    assert [expression.evaluate(state) for state in logic.states(names)] == table


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A B", "A + B", "~", "A)"])
def test_garbled_function_is_refused(text):
    with pytest.raises(LogicError):
        logic.parse(text)


def test_arc_senses_follow_the_function():
    senses = {arc.related: arc.sense for arc in logic.arcs("Y", logic.parse("~A & B ^ C"), ["A", "B", "C"])}
    assert senses == {"A": "non_unate", "B": "non_unate", "C": "non_unate"}
    arcs = logic.arcs("Y", logic.parse("~(A & B)"), ["A", "B"])
    assert [(arc.related, arc.sense, arc.side_states) for arc in arcs] == [
        ("A", "negative_unate", ((("B", 1),),)), ("B", "negative_unate", ((("A", 1),),))]


def test_input_that_drives_nothing_has_no_arc():
    assert [arc.related for arc in logic.arcs("Y", logic.parse("A"), ["A", "B"])] == ["A"]


# Views

def test_inverter_views_are_read(tmp_path):
    cell = views.load_cell(CELL, copy_views(tmp_path, [CELL]))
    print(f"{cell.name}: ports {cell.ports}, area {cell.area_um2} um2")
    assert cell.inputs == ["A"] and cell.outputs == ["Y"] and cell.supplies == ["VDD", "VVDD", "VSS"]
    assert cell.functions["Y"].liberty() == "!A"
    assert cell.area_um2 == pytest.approx(1.44 * 2.94, rel=1e-9)


@pytest.mark.parametrize("folder, suffix, edit, refused", [
    ("cdl", "cdl", lambda text: text.replace("*.PININFO", "* PININFO"), "PININFO"),
    ("cdl", "cdl", lambda text: text.replace("A:I", "A:X"), "no direction"),
    ("lef", "lef", lambda text: re.sub(r"SIZE .*;", "SIZE 1.44 BY 2.52 ;", text), "not the site height"),
    ("lef", "lef", lambda text: re.sub(r"SIZE .*;", "", text), "no SIZE"),
    ("verilog", "v", lambda text: text.replace("assign Y = ~A;", "assign Y = ~A +;"), "cannot read"),
    ("verilog", "v", lambda text: text.replace("assign Y = ~A;", ""), "no combinational function"),
    ("verilog", "v", lambda text: text.replace("assign Y = ~A;", "assign Y = ~B;"), "no inputs"),
    ("extracted", "spice", lambda text: text.replace("A Y VDD VVDD VSS", "A Y VDD VSS"), "differ from"),
    ("extracted", "spice", lambda text: "", "no .subckt"),
])
def test_garbled_view_is_refused(tmp_path, folder, suffix, edit, refused):
    build = copy_views(tmp_path, [CELL])
    path = build / folder / f"{CELL}.{suffix}"
    path.write_text(edit(path.read_text()))
    print(f"edited {path.name}, expecting '{refused}'")
    with pytest.raises(ViewError, match=refused):
        views.load_cell(CELL, build)


def test_missing_netlist_is_refused(tmp_path):
    build = copy_views(tmp_path, [CELL])
    (build / "extracted" / f"{CELL}.spice").unlink()
    with pytest.raises(ViewError, match="run signoff extract first"):
        views.load_cell(CELL, build)


def test_sequential_cell_is_refused(tmp_path):
    # Give the flop only its schematic and model, which is where it is stopped
    build = tmp_path
    for folder, suffix in (("cdl", "cdl"), ("verilog", "v")):
        (build / folder).mkdir()
        shutil.copy(BUILD / folder / f"ilkeep_rsdpffa_1.{suffix}", build / folder)
    with pytest.raises(ViewError, match="no sequential cells"):
        views.load_cell("ilkeep_rsdpffa_1", build)


def test_corners_come_from_the_locked_limits():
    found = {corner.name: corner for corner in views.corners()}
    print(found)
    assert found["tt"].process == "tt" and found["tt"].vdd == 1.2 and found["tt"].lib.endswith("tt_1p20V_25C.lib")
    assert found["slow_hot"].process == "ss" and found["slow_hot"].res == "wcs" and found["slow_hot"].temp == 125


def test_configuration_without_corners_is_refused(tmp_path):
    (tmp_path / "empty.toml").write_text('name = "nokit"\n')
    with pytest.raises(ViewError, match="no corner"):
        views.corners(tmp_path / "empty.toml")
    (tmp_path / "garbled.toml").write_text("[[corner]\n")
    with pytest.raises(ViewError):
        views.corners(tmp_path / "garbled.toml")


# Liberty

def test_liberty_reads_back_what_it_writes():
    root = Group("library", "test")
    root.set("time_unit", '"1ns"').set("nom_voltage", 1.2)
    cell = root.add(Group("cell", "inverter"))
    cell.add(Group("pin", "Y")).add(liberty.table("cell_rise", "delay", [0.01, 0.1], [0.001, 0.01],
                                                  [[1.0, 2.0], [3.0, 4.0]]))
    text = liberty.write(root)
    print(text)
    again = liberty.parse(text)
    assert again.value("time_unit") == "1ns" and again.value("nom_voltage") == "1.2"
    assert liberty.lookup(again.child("cell", "inverter").child("pin", "Y").child("cell_rise")) == (
        [0.01, 0.1], [0.001, 0.01], [[1.0, 2.0], [3.0, 4.0]])


@pytest.mark.parametrize("text", ["", "library (x) {", "library (x) { a : 1 }", "library (x) { a 1; }",
                                  "library (x) { } extra", "library (x) { a : \"1; }"])
def test_garbled_liberty_is_refused(text):
    with pytest.raises(LibertyError):
        liberty.parse(text)


def test_table_of_the_wrong_shape_is_refused():
    group = liberty.parse('library (x) { cell_rise (t) { index_1 ("1, 2"); index_2 ("1"); values ("1", "2", "3"); } }')
    with pytest.raises(LibertyError, match="not 2 x 1"):
        liberty.lookup(group.child("cell_rise"))


# Committed views from Liberty

def test_verilog_delays_are_the_tables_at_40_ps_and_5_ff():
    # Name the entry by its index values, not by the writer's constant
    library = liberty.read(TYPICAL)
    timing = library.child("cell", CELL).child("pin", "Y").child("timing")
    slews, loads, rise = liberty.lookup(timing.child("cell_rise"))
    fall = liberty.lookup(timing.child("cell_fall"))[2]
    i, j = slews.index(0.04), loads.index(0.005)
    model = (REPO / "verilog" / f"{CELL}.v").read_text()
    found = re.findall(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", model)
    print(f"Liberty {rise[i][j]:.4f} / {fall[i][j]:.4f} ns, Verilog {found}")
    assert found == [(f"{rise[i][j]:.3f}", f"{fall[i][j]:.3f}")]


def test_specify_block_is_not_written_twice(tmp_path):
    model = tmp_path / f"{CELL}.v"
    shutil.copy(REPO / "verilog" / f"{CELL}.v", model)
    cell = liberty.read(TYPICAL).child("cell", CELL)
    with pytest.raises(specify.SpecifyError, match="already has"):
        specify.add_specify(model, cell, TYPICAL)


def test_specify_refuses_a_library_cell_without_a_model(tmp_path):
    shutil.copy(BUILD / "verilog" / "ilkeep_tap.v", tmp_path)
    result = subprocess.run([sys.executable, "-m", "char.specify", str(tmp_path / "ilkeep_tap.v")], cwd=REPO,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1 and "cells with no model: ilkeep_inv_1" in result.stderr


def test_datasheet_gives_the_libertys_figures():
    page = (REPO / "doc" / "datasheets" / f"{CELL}.md").read_text()
    library = liberty.read(TYPICAL)
    cell = library.child("cell", CELL)
    capacitance = 1000 * float(cell.child("pin", "A").value("capacitance"))
    rise = 1000 * liberty.lookup(cell.child("pin", "Y").child("timing").child("cell_rise"))[2][1][2]
    print(f"capacitance {capacitance:.2f} fF, rise delay at 40 ps and 20 fF {rise:.1f} ps")
    assert f"| A | input |  | {capacitance:.2f} |" in page
    assert re.search(rf"(?m)^\| 20 \| {rise:.1f} \|", page)
    assert "The highest leakage at slow_hot" in page


def test_datasheet_refuses_a_cell_missing_from_one_corner():
    typical = liberty.read(TYPICAL)
    slow = Group("library", "slow")
    with pytest.raises(datasheet.DatasheetError, match="0 cells named"):
        datasheet.datasheet(CELL, [("tt", TYPICAL, typical), ("slow_hot", TYPICAL, slow)],
                            {"name": "ilkeep_7t", "width": 0.48, "height": 2.94})


# Command and simulator failures

def test_characteriser_without_views_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "char", "--build", str(tmp_path), CELL], cwd=REPO,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1 and "no such file" in result.stderr
    assert not (tmp_path / "lib").exists()


def test_ngspice_error_fails_the_run(tmp_path):
    # A control error leaves ngspice's exit code at 0, so the log decides
    deck = "* control error\nv1 a 0 1\nr1 a 0 1k\n.control\nlet x = y[k]\nop\n.endc\n.end\n"
    with pytest.raises(simulate.SimulationError, match="invalid"):
        simulate.run(tmp_path / "control", deck)
    with pytest.raises(simulate.SimulationError, match="exit 1"):
        simulate.run(tmp_path / "include", "* missing include\n.include /nonexistent/nokit.lib\n.end\n")


def test_missing_ngspice_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(simulate.SimulationError, match="not on PATH"):
        simulate.run(tmp_path / "run", "* nothing\n.end\n")
    with pytest.raises(simulate.SimulationError, match="not on PATH"):
        simulate.version()
