# Chain figures against second measurements
from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))
sys.path.insert(0, str(REPO / "study"))

import chain  # noqa: E402
from runner import CORNERS, bench_body, schematic, simulate  # noqa: E402
from waveforms import read_table  # noqa: E402

VDD = CORNERS["tt"][1]

# Flop 2 at the fifth shift, by ngspice's own measures after each transient that writes a table. Count the
# outputs' crossings from the fifth clock edge (first plus four periods of the bench), because how often they
# cross before it depends on the state in which the operating point leaves each flop.
HALF = VDD / 2
FIFTH_EDGE = "19n"
MEASURES = [f"meas tran width trig v(pl2) val={HALF} rise=5 targ v(pl2) val={HALF} fall=5",
            f"meas tran margin trig v(pl2) val={HALF} fall=5 targ v(sq1) val={HALF} td={FIFTH_EDGE} cross=1",
            f"meas tran lag trig v(q2) val={HALF} td={FIFTH_EDGE} cross=1 targ v(sq2) val={HALF} td={FIFTH_EDGE} cross=1"]


def cell_netlists() -> str:
    return schematic("ilkeep_rsdpffa_1") + schematic("ilkeep_pgen_1")


def measured_body() -> str:
    """The bench of variant A with the measures after every wrdata of its control section."""
    lines = []
    for line in bench_body(REPO / "benches" / "chain_a.sp").splitlines():
        lines.append(line)
        if line.startswith("wrdata "):
            lines += MEASURES
    return "\n".join(lines) + "\n"


def printed(text: str, name: str) -> list[float]:
    values = [float(value) for value in re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)]
    print(f"ngspice printed {name} = {values}")
    return values


def test_hold_margin_and_sq_lag_match_ngspice_measures(tmp_path):
    print("running the chain bench of variant A at tt on the schematics")
    text = simulate(tmp_path, "tt", cell_netlists() + measured_body())
    widths, margins, lags = printed(text, "width"), printed(text, "margin"), printed(text, "lag")
    assert len(widths) == len(margins) == len(lags) == len(chain.RUNS)

    for index, (run, data) in enumerate(chain.RUNS.items()):
        table = read_table(tmp_path / data)
        trains, ends = chain.schedule(table, VDD)
        margin = chain.hold_margins(table, trains, ends, VDD)[2, 4]
        ratios, unfollowed = chain.lag_ratios(table, trains, ends, VDD)
        width = trains[2][4][1] - trains[2][4][0]
        print(f"{run}: width {width * 1e12:.2f} ps, ngspice {widths[index] * 1e12:.2f} ps")
        print(f"{run}: margin {margin * 1e12:.2f} ps, ngspice {margins[index] * 1e12:.2f} ps")
        print(f"{run}: lag ratio {ratios[2, 4]:.4f}, ngspice {lags[index] / widths[index]:.4f}")
        assert unfollowed == set()
        assert width == pytest.approx(widths[index], abs=1e-12)
        assert margin == pytest.approx(margins[index], abs=1e-12)
        assert ratios[2, 4] == pytest.approx(lags[index] / widths[index], abs=0.01)

        # SI must change after PL falls, and by less than one cycle
        assert 0 < margin < 4e-9 - width

    # The widest run's pulse must be wider than the generated one
    assert widths[1] > widths[0]
