# Capture bench tests
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))

import fast_capture  # noqa: E402
from bench_tables import EDGE, printed, require_kit, steps, table_of  # noqa: E402
from fast_capture import BenchError, Sample  # noqa: E402

VDD = 1.2
PS = 1e-12
NS = 1e-9
PERIOD, FIRST = fast_capture.PERIOD, fast_capture.FIRST
END = FIRST + 3 * PERIOD
PL_DELAY = 300 * PS
WIDTH = 180 * PS
Q_DELAY = 120 * PS


def rise(moment: float) -> float:
    return FIRST + moment * PERIOD


def capture_table(q_levels: tuple[float, ...] = (0.0, 1.0, 0.0), sq_levels: tuple[float, ...] = (0.0, 1.0, 0.0),
                  pulses: int = 3, data: tuple[int, ...] = fast_capture.DATA):
    """Three cycles in which PL pulses after each CLK rise, and Q and SQ take the given shares of the supply
    after each pulse."""
    clock = [(0.0, 0.0)]
    for k in range(3):
        clock += [(rise(k), 0.0), (rise(k) + EDGE, VDD), (rise(k) + PERIOD / 2, VDD), (rise(k) + PERIOD / 2 + EDGE, 0.0)]
    pl = [(0.0, 0.0)]
    for k in range(pulses):
        start = rise(k) + PL_DELAY
        pl += [(start, 0.0), (start + EDGE, VDD), (start + WIDTH, VDD), (start + WIDTH + EDGE, 0.0)]
    d = steps(data[0] * VDD, [(rise(k) - PERIOD / 2, data[k] * VDD) for k in range(1, 3)])
    q = steps(0.5 * VDD, [(rise(k) + PL_DELAY + Q_DELAY, q_levels[k] * VDD) for k in range(3)])
    sq = steps(0.5 * VDD, [(rise(k) + PL_DELAY + WIDTH + Q_DELAY, sq_levels[k] * VDD) for k in range(3)])
    return table_of({"v(clk)": clock, "v(pl0)": pl, "v(d)": d, "v(q)": q, "v(sq)": sq}, END)


# Pulse widths and writes

def test_good_run_has_three_widths_and_no_wrong_output():
    table = capture_table()
    widths = fast_capture.pulse_widths(table, VDD)
    print(f"widths {[round(width / PS, 3) for width in widths]} ps")
    assert widths == [pytest.approx(WIDTH, rel=1e-9, abs=0)] * 3
    assert fast_capture.wrong_outputs(table, VDD) == [[], [], []]


@pytest.mark.parametrize("share, wrong", [(0.89, ["Q"]), (0.91, [])])
def test_q_just_past_the_pass_share_is_wrong(share, wrong):
    # Leave Q of the second write just short of or just inside the band around the supply
    found = fast_capture.wrong_outputs(capture_table(q_levels=(0.0, share, 0.0)), VDD)
    print(f"Q at {share:.0%} of the supply after writing 1: wrong {found}")
    assert found == [[], wrong, []]


@pytest.mark.parametrize("share, wrong", [(0.11, ["SQ"]), (0.09, [])])
def test_sq_just_past_the_pass_share_is_wrong(share, wrong):
    # Leave SQ of the third write, which writes 0, just outside or just inside the band around ground
    found = fast_capture.wrong_outputs(capture_table(sq_levels=(0.0, 1.0, share)), VDD)
    print(f"SQ at {share:.0%} of the supply after writing 0: wrong {found}")
    assert found == [[], [], wrong]


def test_missed_write_counts_both_outputs():
    found = fast_capture.wrong_outputs(capture_table(q_levels=(0.0, 0.0, 0.0), sq_levels=(0.0, 0.0, 0.0)), VDD)
    assert found == [[], ["Q", "SQ"], []]


def test_missing_pulse_is_refused():
    with pytest.raises(BenchError, match="one pulse for each CLK rise"):
        fast_capture.pulse_widths(capture_table(pulses=2), VDD)


def test_wrong_data_is_refused():
    with pytest.raises(BenchError, match="D is .* at pulse 2, not 1"):
        fast_capture.wrong_outputs(capture_table(data=(0, 0, 0)), VDD)


def test_missing_column_is_refused():
    table = capture_table()
    del table.columns["v(sq)"]
    with pytest.raises(BenchError, match="no column v\\(sq\\)"):
        fast_capture.wrong_outputs(table, VDD)


# Figures

def sample(seed: int, widths: list[float], wrong: list[list[str]]) -> Sample:
    return Sample(seed, [width * PS for width in widths], wrong, 1.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_and_greatest_width_in_either_order(order):
    samples = [sample(1, [190.0, 191.0, 189.0], [[], [], []]), sample(2, [150.0, 151.0, 152.0], [[], ["Q"], []])]
    found = fast_capture.figures([samples[index] for index in order])
    print(found)
    assert found["least_width_ps"] == pytest.approx(150.0) and found["greatest_width_ps"] == pytest.approx(191.0)
    assert found["failed_writes"] == 1 and found["errors"] == 1 and found["writes"] == 6


def test_no_sample_is_refused():
    with pytest.raises(BenchError, match="no sample"):
        fast_capture.figures([])


# Inputs

def test_clock_slew_comes_from_the_typical_liberty():
    slew = fast_capture.clock_slew()
    print(f"CLK max_transition {slew / PS:g} ps")
    assert slew == pytest.approx(0.3 * NS, rel=1e-9, abs=0)


def test_garbled_or_missing_liberty_is_refused(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (ilkeep_pgen_1) { pin (CLK) { max_transition : ; } }\n")
    for path in (garbled, tmp_path / "missing.lib"):
        with pytest.raises(BenchError, match="no max_transition"):
            fast_capture.clock_slew(path)


@pytest.mark.parametrize("name, value, refused", [("SIGNOFF_TEMP", "warm", "not a temperature"),
                                                  ("SIGNOFF_TEMP", "", "not a temperature"),
                                                  ("SIGNOFF_VDD", "high", "not a voltage"),
                                                  ("SIGNOFF_NETLIST", "/nonexistent/cells.spice", "not a file"),
                                                  ("SIGNOFF_DIR", "/nonexistent", "not a folder")])
def test_garbled_sign_off_setting_is_refused(monkeypatch, tmp_path, name, value, refused):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    settings = {"SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "1.2", "SIGNOFF_NETLIST": str(netlist),
                "SIGNOFF_DIR": str(tmp_path)} | {name: value}
    for key, text in settings.items():
        monkeypatch.setenv(key, text)
    with pytest.raises(BenchError, match=refused):
        fast_capture.setting([])


def test_unknown_process_is_refused(capsys):
    with pytest.raises(SystemExit) as stopped:
        fast_capture.setting(["--process", "nokit"])
    print(capsys.readouterr().err)
    assert stopped.value.code != 0
    with pytest.raises(BenchError, match="not one of"):
        fast_capture.sections("fs")


def test_missing_simulator_fails_the_run(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="ngspice is not on PATH"):
        fast_capture.simulate(tmp_path / "run", "* empty\n.end\n")


def test_simulator_error_fails_the_run(monkeypatch, tmp_path):
    # Stand a script in for ngspice that prints an error and exits 0
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt: xflop'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BenchError, match="unknown subckt"):
        fast_capture.simulate(tmp_path / "run", "* empty\n.end\n")


# Second measurement

def test_one_sample_matches_an_ngspice_measure(tmp_path):
    # Run sample 1 with fast transistors at 1.2 V and 25 C as the sign-off does, then run the same deck with
    # ngspice's own measures of the second pulse's width and of Q and SQ where the script judges them
    require_kit()
    cells = [REPO / "build" / "extracted" / f"{cell}.spice" for cell in ("ilkeep_pgen_1", "ilkeep_rsdpffa_1")]
    for path in cells:
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    chosen = fast_capture.Setting("ff", VDD, 25.0, cells, fast_capture.clock_slew(), fast_capture.kit(), tmp_path)
    found = fast_capture.run_sample(1, chosen)

    models = chosen.kit / "libs.tech" / "ngspice" / "models"
    kit_cells = chosen.kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    text = fast_capture.deck(1, "ff", VDD, 25.0, cells, chosen.slew, models, kit_cells)
    moments = [FIRST + (index + 1) * PERIOD - fast_capture.JUDGE_LEAD for index in range(3)]
    measures = [".meas tran width2 trig v(pl0) val=0.6 rise=2 targ v(pl0) val=0.6 fall=2"]
    measures += [f".meas tran {output}{index} find v({output}) at={moment:g}"
                 for index, moment in enumerate(moments) for output in ("q", "sq")]
    text = text.replace(".end\n", "\n".join(measures) + "\n.end\n")
    plain = tmp_path / "plain"
    plain.mkdir()
    (plain / ".spiceinit").write_text("set num_threads=1\n" + (chosen.kit / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    (plain / "deck.sp").write_text(text)
    print("running the same deck with ngspice's measures")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=plain, capture_output=True, text=True, timeout=900,
                          env=os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(plain)})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]

    width = printed(log, "width2")
    print(f"second pulse: bench {found.widths[1] / PS:.2f} ps, ngspice {width / PS:.2f} ps")
    assert found.widths[1] == pytest.approx(width, rel=0.01, abs=0)
    for index, data in enumerate(fast_capture.DATA):
        levels = {output: printed(log, f"{output}{index}") for output in ("q", "sq")}
        wrong = [output.upper() for output, level in levels.items() if abs(level - data * VDD) > 0.1 * VDD]
        print(f"pulse {index + 1}: ngspice Q {levels['q']:.3f} V, SQ {levels['sq']:.3f} V; bench wrong {found.wrong[index]}")
        assert wrong == found.wrong[index]
