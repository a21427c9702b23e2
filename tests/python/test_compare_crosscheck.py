# Compare figures against second measurements
from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))
sys.path.insert(0, str(REPO / "study"))

import compare  # noqa: E402
from bench_tables import printed, require_kit  # noqa: E402
from runner import CORNERS, KIT_CELLS, bench_body, simulate  # noqa: E402
from waveforms import read_table  # noqa: E402

VDD = CORNERS["tt"][1]
EXTRACTED = REPO / "build" / "extracted"
CELLS = ["ilkeep_rsdpffa_1", "ilkeep_pgen_1"]
KIT = ["sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_sdfrbpq_1"]
PS = 1e12
FJ = 1e15

# A window of four steady cycles at the clock source's edges, two whole periods of D's pattern, so
# that it draws the energy of the bench's window of cycles 2 to 5
ENERGY_WINDOW = ("6n", "14n")

# Parameters of compare.inc that place the first test of each sweep, by flop and D edge
FIRST = {("a", "rise"): "a_rise_first", ("a", "fall"): "a_fall_first",
         ("kit", "rise"): "kit_rise_first", ("kit", "fall"): "kit_fall_first"}


def typical_ps(name: str) -> float:
    """The tt value in ps of a parameter of compare.inc that is given as {vdd > 1.14 ? TT : SLOW}."""
    text = (REPO / "benches" / "compare.inc").read_text()
    match = re.search(rf"\b{name}={{vdd > 1\.14 \? (-?[\d.]+)p : -?[\d.]+p}}", text)
    if not match:
        pytest.fail(f"compare.inc gives {name} in no form that this test reads")
    return float(match[1])


def netlists() -> str:
    """The extracted netlists of our cells. The kit's cells come from the kit's SPICE, which runner includes."""
    require_kit()
    text = ""
    for cell in CELLS:
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing; run signoff extract signoff/ilkeep.toml {cell}")
        print(f"extracted netlist {path}")
        text += path.read_text()
    extracted_kit = [cell for cell in KIT if (EXTRACTED / f"{cell}.spice").is_file()]
    if extracted_kit:
        print(f"{', '.join(extracted_kit)} lie in {EXTRACTED}, but runner includes {KIT_CELLS} first and ngspice "
              "keeps the first definition, so both runs simulate the kit's SPICE netlists")
    else:
        print(f"{EXTRACTED} holds no kit cell, so {', '.join(KIT)} come from the kit's SPICE netlist {KIT_CELLS} "
              "in both runs")
    return text


@pytest.fixture(scope="module")
def bench(tmp_path_factory) -> dict:
    """The whole bench at tt on the extracted netlists, and the figures that its script reads from its tables."""
    folder = tmp_path_factory.mktemp("compare_bench")
    cells = netlists()
    print("running the compare bench at tt")
    simulate(folder, "tt", cells + bench_body(REPO / "benches" / "compare.sp"))
    table = read_table(folder / "compare.dat")
    figures, errors = compare.timing_figures(table, VDD)
    clocks = compare.clock_edges(table, compare.STEADY + 4 * compare.SWEEPS + 1, compare.PERIOD, VDD)
    tests = {}
    for flop in compare.FLOPS:
        cycles = compare.schedule(table, flop, clocks, VDD)
        _, taken = compare.judge(table, flop, cycles, VDD)
        tests[flop.name] = compare.sweep(table, flop, cycles, taken, VDD)
    print(", ".join(f"{name} {value:.6g}" for name, value in figures.items()) + f", errors {errors}")
    return {"cells": cells, "figures": figures, "errors": errors, "tests": tests}


def test_flop_energy_and_pl_to_q_match_plain_ngspice_measures(bench, tmp_path):
    # Run the steady cycles alone at a 5 ps step and let ngspice integrate the supplies and time one edge
    # of each sense, in cycle 4 (Q rises) and cycle 3 (Q falls)
    start, stop = ENERGY_WINDOW
    measures = "".join(f".meas tran charge_{source} integ i({source}) from={start} to={stop}\n"
                       for source in ("vavdd", "vavvdd", "vkit"))
    measures += (".meas tran pl_q_rise trig v(pl0) val={vdd/2} rise=1 td=10n targ v(q) val={vdd/2} rise=1 td=10n\n"
                 ".meas tran pl_q_fall trig v(pl0) val={vdd/2} rise=1 td=8n targ v(q) val={vdd/2} fall=1 td=8n\n"
                 ".meas tran kit_clk_q_fall trig v(kit_clk) val={vdd/2} rise=1 td=7.5n targ v(kit_q) val={vdd/2} fall=1 td=7.5n\n")
    print("running the steady cycles alone at tt with ngspice measures")
    text = simulate(tmp_path, "tt", bench["cells"] + bench_body(REPO / "benches" / "compare.inc") + ".tran 5p 15n\n" + measures)
    cycles = 4
    flop = -VDD * (printed(text, "charge_vavdd") + printed(text, "charge_vavvdd")) / cycles * FJ
    kit = -VDD * printed(text, "charge_vkit") / cycles * FJ
    figures = bench["figures"]

    print(f"flop energy: bench {figures['a_flop_fj']:.3f} fJ, ngspice {flop:.3f} fJ")
    print(f"kit energy: bench {figures['kit_fj']:.3f} fJ, ngspice {kit:.3f} fJ")
    assert figures["a_flop_fj"] == pytest.approx(flop, rel=0.02)
    assert figures["kit_fj"] == pytest.approx(kit, rel=0.02)

    for name in ("pl_q_rise", "pl_q_fall", "kit_clk_q_fall"):
        ours, theirs = figures[f"{'a_' if name.startswith('pl') else ''}{name}_ps"], printed(text, name) * PS
        print(f"{name}: bench {ours:.2f} ps, ngspice {theirs:.2f} ps")
        assert ours == pytest.approx(theirs, rel=0.02)

    # The two edges of our flop differ by more than the tolerance, so a swapped edge would fail above
    assert abs(figures["a_pl_q_rise_ps"] / figures["a_pl_q_fall_ps"] - 1) > 0.1
    assert bench["errors"] == 0


def test_each_sweep_cycle_gives_what_the_same_arrival_gives_alone(bench, tmp_path, monkeypatch):
    # Run one test of each sweep after the steady cycles, at the arrival that gave the least D to Q in the
    # bench's sweep, after up to seven tests there
    least, offsets = {}, {}
    for (name, direction), parameter in FIRST.items():
        tests = bench["tests"][name][direction]
        least[name, direction] = min(range(len(tests)), key=lambda index: tests[index].delay if tests[index].taken else 1.0)
        offsets[parameter] = typical_ps(parameter) + least[name, direction] * typical_ps("sweep_step")
    control = ["alterparam sweeps = 1"] + [f"alterparam {name} = {value:g}p" for name, value in offsets.items()]
    control += ["reset", "tran 10p $&timing_end 0 10p", "wrdata alone.dat " + " ".join(compare_columns()), "rusage"]
    print("running one test of each sweep at tt: " + ", ".join(f"{name} {value:g} ps" for name, value in offsets.items()))
    simulate(tmp_path, "tt", bench["cells"] + bench_body(REPO / "benches" / "compare.inc")
             + ".control\nset wr_vecnames\nset wr_singlescale\n" + "\n".join(control) + "\n.endc\n")
    table = read_table(tmp_path / "alone.dat")

    # Measure the lone tests with the script's own functions, for a sweep of one test
    monkeypatch.setattr(compare, "SWEEPS", 1)
    clocks = compare.clock_edges(table, compare.STEADY + 5, compare.PERIOD, VDD)
    for flop in compare.FLOPS:
        cycles = compare.schedule(table, flop, clocks, VDD)
        errors, taken = compare.judge(table, flop, cycles, VDD)
        assert errors == 0
        for direction, tests in compare.sweep(table, flop, cycles, taken, VDD).items():
            index = least[flop.name, direction]
            alone, swept = tests[0], bench["tests"][flop.name][direction][index]
            print(f"{flop.name} D {direction}: test {index + 1} of the sweep, arrival {alone.arrival * PS:.2f} ps alone "
                  f"and {swept.arrival * PS:.2f} ps in the sweep, D to Q {alone.delay * PS:.2f} and {swept.delay * PS:.2f} ps")
            assert index > 0
            assert alone.taken and swept.taken
            assert alone.arrival == pytest.approx(swept.arrival, abs=0.5e-12)
            assert alone.delay == pytest.approx(swept.delay, abs=1e-12)


def compare_columns() -> list[str]:
    """The columns of the timing run, as compare.sp writes them."""
    text = re.sub(r"\n\+", " ", (REPO / "benches" / "compare.sp").read_text())
    return re.search(r"(?m)^wrdata compare\.dat (.*)$", text)[1].split()
