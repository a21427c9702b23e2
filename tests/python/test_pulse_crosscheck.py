# Pulse bench width against ngspice's own measure
from __future__ import annotations

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))
sys.path.insert(0, str(REPO / "study"))

import pulse  # noqa: E402
from bench_tables import printed, require_kit  # noqa: E402
from runner import CORNERS, bench_body, schematic, simulate  # noqa: E402
from waveforms import read_table  # noqa: E402

VDD = CORNERS["tt"][1]
CELLS = ["ilkeep_pgen_1", "ilkeep_rsdpffa_1", "ilkeep_rsdpffb_1"]

# The two pulses after start-up, at each pin of branch 0
PULSES = (2, 3)


def test_generator_width_matches_an_ngspice_measure(tmp_path):
    # Refuse to run without the simulator or the kit
    require_kit()
    netlists = "".join(schematic(cell) for cell in CELLS)

    # Run the whole bench at tt and measure its table as the sign-off does
    print("running the pulse bench at tt")
    (tmp_path / "bench").mkdir()
    simulate(tmp_path / "bench", "tt", netlists + bench_body(REPO / "benches" / "pulse.sp"))
    widths = pulse.generator_widths(read_table(tmp_path / "bench" / "pulse.dat"), VDD)

    # Run the generator alone at the default step and measure each pulse with ngspice
    measures = "".join(f".meas tran width{pin}_{number} trig v(pin{pin}) val={{vdd/2}} rise={number} "
                       f"targ v(pin{pin}) val={{vdd/2}} fall={number}\n"
                       for pin in range(pulse.PINS) for number in PULSES)
    print("running the generator alone at tt")
    (tmp_path / "plain").mkdir()
    text = simulate(tmp_path / "plain", "tt", netlists + bench_body(REPO / "benches" / "pulse.inc") +
                    ".tran 5p 6n\n" + measures)

    for pin in range(pulse.PINS):
        for index, number in enumerate(PULSES):
            ours, theirs = widths[pin][index], printed(text, f"width{pin}_{number}")
            print(f"pin {pin}, pulse {number}: bench {ours * 1e12:.2f} ps, ngspice {theirs * 1e12:.2f} ps")
            assert ours == pytest.approx(theirs, rel=0.02)
