# Retention figures against second measurements
from __future__ import annotations

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))
sys.path.insert(0, str(REPO / "study"))

import retention  # noqa: E402
from bench_tables import printed  # noqa: E402
from runner import CORNERS, bench_body, schematic, simulate  # noqa: E402
from waveforms import read_table  # noqa: E402

VDD = CORNERS["tt"][1]


def bench_netlists() -> str:
    return schematic("ilkeep_rsdpffa_1") + schematic("ilkeep_pgen_1")


def test_disturbance_and_sleep_supply_match_ngspice_measures(tmp_path):
    # Measure the latch nodes after RETN rises, and VVDD in the sleep, with ngspice's own measures
    measures = (".meas tran s_one min v(xone.s) from={twake+8n} to={twake+10n}\n"
                ".meas tran sb_one max v(xone.sb) from={twake+8n} to={twake+10n}\n"
                ".meas tran s_zero max v(xzero.s) from={twake+8n} to={twake+10n}\n"
                ".meas tran sb_zero min v(xzero.sb) from={twake+8n} to={twake+10n}\n"
                ".meas tran vvdd_sleep max v(vvdd) from={tsleep+1n+edge/2+1u} to={twake-3n+edge/2}\n")
    print("running the retention bench of variant A at tt")
    text = simulate(tmp_path, "tt", bench_netlists() + bench_body(REPO / "benches" / "retention_a.sp") + measures)
    table = read_table(tmp_path / "retention.dat")
    result = retention.figures(table, VDD)

    excursions = [VDD - printed(text, "s_one"), printed(text, "sb_one"), printed(text, "s_zero"), VDD - printed(text, "sb_zero")]
    by_ngspice = 100 * max(excursions) / VDD
    print(f"disturbance {result['disturb_pct']:.3f} %, ngspice {by_ngspice:.3f} %")
    assert result["disturb_pct"] == pytest.approx(by_ngspice, abs=0.05)

    sleep_mv = 1000 * printed(text, "vvdd_sleep")
    ours = retention.sleep_vvdd_mv(table, VDD)
    print(f"sleep VVDD {ours:.4g} mV, ngspice {sleep_mv:.4g} mV")
    assert ours == pytest.approx(sleep_mv, rel=0.01)
