# Characterised figures against second measurements
from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "study"))

from char import liberty  # noqa: E402
from runner import PDK, run  # noqa: E402

CELL = "ilkeep_inv_1"
NETLIST = REPO / "build" / "extracted" / f"{CELL}.spice"
TYPICAL = REPO / "build" / "lib" / "ilkeep_tt_1p20V_25C.lib"
EPSILON_0 = 8.854e-12


def built_table(kind: str) -> tuple[list[float], list[float], list[list[float]]]:
    if not TYPICAL.is_file() or not NETLIST.is_file():
        pytest.fail(f"{TYPICAL} or {NETLIST} is missing; run make first")
    timing = liberty.read(TYPICAL).child("cell", CELL).child("pin", "Y").child("timing")
    return liberty.lookup(timing.child(kind))


def test_rise_delay_matches_a_plain_ngspice_measure():
    # Time Y rising after A falls at 150 ps and 20 fF with ngspice's own measure, in a deck of the study runner
    slews, loads, rise = built_table("cell_rise")
    fall = built_table("cell_fall")[2]
    i, j = slews.index(0.15), loads.index(0.02)
    ramp = 0.15e-9 / 0.6
    body = (f".include {NETLIST}\nxdut a y vdd vvdd 0 {CELL}\nvvdd vvdd 0 1.2\nvdd vdd 0 1.2\n"
            f"va a 0 pwl(0 1.2 1n 1.2 {1e-9 + ramp:.6g} 0)\ncy y 0 20f\n"
            ".tran 0.5p 4n\n.meas tran rise_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1\n")
    measured = run("tt", body, ["rise_delay"])["rise_delay"] * 1e9
    print(f"Liberty cell_rise {rise[i][j]:.5f} ns, cell_fall {fall[i][j]:.5f} ns, ngspice measure {measured:.5f} ns")
    assert measured == pytest.approx(rise[i][j], rel=0.02, abs=0)
    assert measured != pytest.approx(fall[i][j], rel=0.02, abs=0)


def oxide_capacitance(device: str) -> float:
    """Gate oxide capacitance per area of a kit device in F/m2, from toxo and epsroxo of its model card."""
    text = (PDK / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib").read_text()
    found = re.search(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_{device}_toxo'\s+epsroxo\s*=\s*([0-9.]+)", text)
    if not found:
        pytest.fail(f"no toxo for sg13g2_{device} in the kit's model parameters")
    return float(found[2]) * EPSILON_0 / float(found[1])


def test_input_capacitance_is_near_the_gate_oxide_and_wiring():
    # Sum Cox W L of both gates and the extracted wiring of A
    cdl = (REPO / "cdl" / f"{CELL}.cdl").read_text()
    gates = 0.0
    for model, width, length in re.findall(r"(?m)^M\S+ \S+ A \S+ \S+ sg13_(lv_[np]mos) w=(\S+)u l=(\S+)u", cdl):
        gates += oxide_capacitance(model) * float(width) * 1e-6 * float(length) * 1e-6
    wiring = sum(float(value) for value in re.findall(r"(?m)^C\S+ (?:A \S+|\S+ A) (\S+)$", NETLIST.read_text()))
    hand = gates + wiring
    library = liberty.read(TYPICAL)
    figure = float(library.child("cell", CELL).child("pin", "A").value("capacitance")) * 1e-12
    ratio = figure / hand
    print(f"gates {gates * 1e15:.3f} fF, wiring {wiring * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF, "
          f"Liberty {figure * 1e15:.3f} fF, ratio {ratio:.3f}")

    # Expect less than the full oxide, since each channel forms over only part of the swing
    assert gates > 0 and wiring > 0
    assert 0.55 <= ratio <= 1.1
