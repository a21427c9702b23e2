# Bench figures against second measurements
from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))
sys.path.insert(0, str(REPO / "study"))

import chain  # noqa: E402
import leakage  # noqa: E402
import retention  # noqa: E402
from runner import CORNERS, PDK, bench_body, schematic, simulate  # noqa: E402
from waveforms import read_table  # noqa: E402

CELL = "ilkeep_rsdpffa_1"
VDD = CORNERS["tt"][1]
LEAKAGE_DECK = REPO / "benches" / "leakage.sp"
EXTRACTED = REPO / "build" / "extracted" / f"{CELL}.spice"


def flop_netlists() -> str:
    return schematic("ilkeep_rsdpffa_1") + schematic("ilkeep_rsdpffb_1")


def printed(text: str, name: str) -> float:
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not match:
        pytest.fail(f"ngspice printed no {name}")
    return float(match[1])


def current_from_vdd(folder: Path, devices: list, volts: dict[str, float]) -> float:
    """Sum, in pA, the current drawn from VDD by each device with a terminal there, each simulated alone."""
    total = 0.0
    for name, drain, gate, source, body, model, *sizes in devices:
        terminals = {"d": drain, "g": gate, "s": source, "b": body}
        if "VDD" not in terminals.values():
            continue
        sources = "\n".join(f"v{key} {key} 0 {volts[node]:.12g}" for key, node in terminals.items())
        drawn = " + ".join(f"i(v{key})" for key, node in terminals.items() if node == "VDD")
        (folder / name).mkdir()
        text = simulate(folder / name, "tt", f"{sources}\nxdevice d g s b {model} {' '.join(sizes)}\n"
                        f".control\nop\nlet drawn = -({drawn})\nprint drawn\n.endc\n")
        current = 1e12 * printed(text, "drawn")
        print(f"{name}: {current:.3f} pA from VDD")
        total += current
    return total


def test_leakage_matches_a_hand_sum_of_device_currents(tmp_path):
    # Run the leakage bench on the schematic at tt
    print("running the leakage bench at tt")
    (tmp_path / "bench").mkdir()
    simulate(tmp_path / "bench", "tt", flop_netlists() + bench_body(REPO / "benches" / "leakage.sp"))
    figure = leakage.supply_pa(read_table(tmp_path / "bench" / "leakage.dat"), "a_one", VDD)

    # Take every node voltage of the same flop, asleep and keeping 1, at the end of the same run
    cdl = (REPO / "cdl" / f"{CELL}.cdl").read_text()
    devices = [line.split() for line in cdl.splitlines() if line.startswith("M")]
    ports = re.search(rf"(?m)^\.SUBCKT {CELL} (.*)$", cdl)[1].split()
    instance = re.search(r"(?m)^xaone (.*) ilkeep_rsdpffa_1$", (REPO / "benches" / "leakage.sp").read_text())[1].split()
    nets = {node for device in devices for node in device[1:5]}
    probes = {net: (f"xaone.{net.lower()}" if net not in ports else instance[ports.index(net)]) for net in nets}
    probes = {net: probe for net, probe in probes.items() if probe != "0"}
    lines = [f"let {net.lower()}_volts = v({probe})[length(v({probe})) - 1]" for net, probe in probes.items()]
    lines += [f"print {net.lower()}_volts" for net in probes]
    (tmp_path / "state").mkdir()
    text = simulate(tmp_path / "state", "tt", flop_netlists() + bench_body(REPO / "benches" / "leakage.sp").replace(
        "wrdata leakage.dat", "\n".join(lines) + "\nwrdata unused.dat"))
    volts = {net: printed(text, f"{net.lower()}_volts") for net in probes}
    volts |= {net: 0.0 for net in nets if net not in probes}
    print({net: round(value, 4) for net, value in sorted(volts.items())})

    total = current_from_vdd(tmp_path, devices, volts)

    print(f"bench {figure:.3f} pA, hand sum {total:.3f} pA")
    assert total == pytest.approx(figure, rel=0.1)


def test_extracted_leakage_matches_a_hand_sum_at_the_operating_point(tmp_path, monkeypatch):
    # Set PDK to the kit for the own ngspice runs, since a shell set up for sky130 leaves it at sky130A
    monkeypatch.setenv("PDK", "ihp-sg13g2")

    # Check the tools, the kit and the extracted netlist
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = PDK / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        pytest.fail(f"{models} is missing; set PDK_ROOT to the folder that holds ihp-sg13g2")
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run signoff extract signoff/ilkeep.toml {CELL}")
    netlist = EXTRACTED.read_text()
    print(f"extracted netlist {EXTRACTED}")

    # Run the leakage bench on the extracted netlist at tt
    print("running the leakage bench on the extracted netlist at tt")
    (tmp_path / "bench").mkdir()
    simulate(tmp_path / "bench", "tt", netlist + bench_body(LEAKAGE_DECK))
    figure = leakage.supply_pa(read_table(tmp_path / "bench" / "leakage.dat"), "a_one", VDD)

    # Settle the copy keeping 1 alone at an operating point, wired as in the bench
    deck = LEAKAGE_DECK.read_text()
    instance = re.search(rf"(?m)^xaone (.*) {CELL}$", deck)[1].split()
    supply = re.search(r"(?m)^vaone .*$", deck)[0]
    devices = [line.split() for line in netlist.splitlines() if line.startswith("X")]
    ports = re.search(rf"(?m)^\.subckt {CELL} (.*)$", netlist)[1].split()
    nets = sorted({node for device in devices for node in device[1:5]})
    probes = {net: (f"xaone.{net.lower()}" if net not in ports else instance[ports.index(net)]) for net in nets}
    probes = {net: probe for net, probe in probes.items() if probe != "0"}
    names = {net: f"volts{index}" for index, net in enumerate(probes)}
    lines = [f"let {names[net]} = v({probe})" for net, probe in probes.items()]
    lines += [f"print {name}" for name in names.values()] + ["let supplied = -i(vaone)", "print supplied"]
    print("settling the extracted flop at an operating point")
    (tmp_path / "state").mkdir()
    state = simulate(tmp_path / "state", "tt", f"{netlist}xaone {' '.join(instance)} {CELL}\n{supply}\n"
                    ".nodeset v(xaone.s)={vdd} v(xaone.sb)=0\n"
                    f".control\nop\n" + "\n".join(lines) + "\n.endc\n")
    volts = {net: printed(state, names[net]) for net in probes}
    volts |= {net: 0.0 for net in nets if net not in probes}
    print({net: round(value, 4) for net, value in sorted(volts.items())})
    if abs(volts["s"] - VDD) > leakage.PASS_SHARE * VDD:
        pytest.fail(f"the operating point keeps S at {volts['s']:.3f} V, not 1")

    total = current_from_vdd(tmp_path, devices, volts)

    print(f"bench {figure:.3f} pA, hand sum {total:.3f} pA, ratio {total / figure:.4f}, "
          f"supply at the operating point {1e12 * printed(state, 'supplied'):.3f} pA")
    assert total == pytest.approx(figure, rel=0.1)


def test_hold_margin_and_sq_lag_match_ngspice_measures(tmp_path):
    # Measure flop 2 at the fifth shift with ngspice's own measures in the same run
    measures = (".meas tran width trig v(pl2) val={vdd/2} rise=5 targ v(pl2) val={vdd/2} fall=5\n"
                ".meas tran margin trig v(pl2) val={vdd/2} fall=5 targ v(sq1) val={vdd/2} cross=4\n"
                ".meas tran lag trig v(q2) val={vdd/2} cross=3 targ v(sq2) val={vdd/2} cross=3\n")
    print("running the chain bench of variant A at tt")
    text = simulate(tmp_path, "tt", flop_netlists() + bench_body(REPO / "benches" / "chain_a.sp") + measures)
    table = read_table(tmp_path / "chain.dat")
    trains, ends = chain.schedule(table, VDD)
    margins = chain.hold_margins(table, trains, ends, VDD)
    ratios = chain.lag_ratios(table, trains, ends, VDD)
    width = trains[2][4][1] - trains[2][4][0]

    print(f"width {width * 1e12:.2f} ps, ngspice {printed(text, 'width') * 1e12:.2f} ps")
    print(f"margin {margins[2, 4] * 1e12:.2f} ps, ngspice {printed(text, 'margin') * 1e12:.2f} ps")
    print(f"lag ratio {ratios[2, 4]:.4f}, ngspice {printed(text, 'lag') / printed(text, 'width'):.4f}")
    assert width == pytest.approx(printed(text, "width"), abs=1e-12)
    assert margins[2, 4] == pytest.approx(printed(text, "margin"), abs=1e-12)
    assert ratios[2, 4] == pytest.approx(printed(text, "lag") / printed(text, "width"), abs=0.01)

    # SI must change after PL falls, and by less than one cycle
    assert 0 < margins[2, 4] < 4e-9 - width


def test_disturbance_and_sleep_supply_match_ngspice_measures(tmp_path):
    # Measure the latch nodes after RETN rises, and VVDD in the sleep, with ngspice's own measures
    measures = (".meas tran s_one min v(xone.s) from={twake+7n} to={twake+9n}\n"
                ".meas tran sb_one max v(xone.sb) from={twake+7n} to={twake+9n}\n"
                ".meas tran s_zero max v(xzero.s) from={twake+7n} to={twake+9n}\n"
                ".meas tran sb_zero min v(xzero.sb) from={twake+7n} to={twake+9n}\n"
                ".meas tran vvdd_one max v(one_vvdd) from={tsleep+1n+edge/2+1u} to={twake-3n+edge/2}\n")
    print("running the retention bench of variant A at tt")
    text = simulate(tmp_path, "tt", flop_netlists() + bench_body(REPO / "benches" / "retention_a.sp") + measures)
    table = read_table(tmp_path / "retention.dat")
    result = retention.figures(table, VDD)

    excursions = [VDD - printed(text, "s_one"), printed(text, "sb_one"), printed(text, "s_zero"), VDD - printed(text, "sb_zero")]
    by_ngspice = 100 * max(excursions) / VDD
    print(f"disturbance {result['disturb_pct']:.3f} %, ngspice {by_ngspice:.3f} %")
    assert result["disturb_pct"] == pytest.approx(by_ngspice, abs=0.05)

    sleep_mv = 1000 * printed(text, "vvdd_one")
    ours = retention.sleep_vvdd_mv(table, "one", VDD)
    print(f"sleep VVDD {ours:.4g} mV, ngspice {sleep_mv:.4g} mV")
    assert ours == pytest.approx(sleep_mv, rel=0.01)
