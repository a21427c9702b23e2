# Spec refusal tests
from __future__ import annotations

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from conftest import GRID_NM, NM_PER_UM, REPO, files_under, nm

CASES = REPO / "tests" / "cases" / "specs"
GOOD_SPEC = REPO / "specs" / "ilkeep_tap.toml"


def load_case(name: str) -> tuple[Path, dict]:
    path = CASES / name
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    with path.open("rb") as file:
        return path, tomllib.load(file)


def nmos_band(template: dict) -> int:
    devices = template["devices"]
    return nm(devices["nmos_top_max"]) - nm(devices["nmos_bottom"])


# Refused specs

REFUSED = [
    ("unknown_top_key.toml", "library"),
    ("unknown_device.toml", "devices.MX"),
    ("width_off_grid.toml", "devices.MN.width"),
    ("nmos_band_overflow.toml", "devices.MN.width"),
    ("pmos_two_fingers.toml", "devices.MP.fingers"),
    ("fingers_past_int.toml", "devices.MN.fingers"),
    ("inverter_drive.toml", "options.drive"),
    ("cell_name_path.toml", "cell"),
]


@pytest.mark.parametrize("case, key", REFUSED)
def test_spec_is_refused(run_generator, tmp_path, case, key):
    spec, _ = load_case(case)
    out = tmp_path / "out"
    out.mkdir()

    # A good spec goes first, so a partial write would show.
    result = run_generator(out, specs=[GOOD_SPEC, spec])
    assert result.returncode != 0
    assert str(spec) in result.stderr, f"stderr does not name {spec}"
    assert key in result.stderr, f"stderr does not name the key {key}"
    written = files_under(out)
    print(f"files in {out}: {written}")
    assert written == []


def test_off_grid_case_is_off_grid():
    _, values = load_case("width_off_grid.toml")
    width = nm(values["devices"]["MN"]["width"])
    print(f"off-grid case: MN width {width} nm")
    assert width == 642 and width % GRID_NM != 0


def test_overflow_case_is_one_step_past_the_band(template):
    _, values = load_case("nmos_band_overflow.toml")
    width = nm(values["devices"]["MN"]["width"])
    print(f"overflow case: MN width {width} nm, band {nmos_band(template)} nm")
    assert width == nmos_band(template) + GRID_NM


# Widest accepted NMOS

def test_widest_nmos_is_accepted(run_generator, template, tmp_path):
    spec, values = load_case("nmos_band_full.toml")
    width = nm(values["devices"]["MN"]["width"])
    print(f"full-band case: MN width {width} nm, band {nmos_band(template)} nm")
    assert width == nmos_band(template)

    out = tmp_path / "out"
    result = run_generator(out, specs=[spec])
    assert result.returncode == 0, result.stderr
    cell = values["cell"]
    gds = out / "gds" / f"{cell}.gds"
    cdl = out / "cdl" / f"{cell}.cdl"
    assert gds.is_file() and cdl.is_file()
    assert f"w={width / 1000:g}u" in cdl.read_text().split("\nMN ", 1)[1].splitlines()[0]

    # NMOS Activ fills the band
    layout = db.Layout()
    layout.read(str(gds))
    activ = layout.find_layer(1, 0)
    assert activ is not None, f"{gds} has no Activ"
    scale = layout.dbu * NM_PER_UM
    bottom = nm(template["devices"]["nmos_bottom"])
    top = nm(template["devices"]["nmos_top_max"])
    spans = [(round(box.bottom * scale), round(box.top * scale))
             for box in (shape.bbox() for shape in layout.cell(cell).shapes(activ).each())]
    print(f"{cell}: Activ spans {spans}")
    assert (bottom, top) in spans
