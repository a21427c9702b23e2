# Template tests
from __future__ import annotations

import re
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from conftest import NM_PER_UM, REPO, files_under, nm

RULES_HEADER = REPO / "src" / "rules" / "sg13g2_rules.hpp"
GARBLED_TEMPLATE = REPO / "tests" / "cases" / "templates" / "garbled.toml"
RULE_LINE = re.compile(r"inline constexpr std::int64_t (\w+) = (-?\d+);.*")
CELLS = ["ilkeep_inv_1", "ilkeep_tap"]


def rule_values(*names: str) -> dict[str, int]:
    values = {}
    for line in RULES_HEADER.read_text().splitlines():
        match = RULE_LINE.fullmatch(line.strip())
        if match:
            values[match[1]] = int(match[2])
    missing = [name for name in names if name not in values]
    if missing:
        pytest.fail(f"{RULES_HEADER} lacks {', '.join(missing)}")
    print("rules " + ", ".join(f"{name} = {values[name]} nm" for name in names))
    return {name: values[name] for name in names}


# Via1 landing next to the always-on line

def test_vdd_line_leaves_via1_landing(template):
    rules = rule_values("V1_a", "Mn_a", "Mn_b", "Mn_c")
    line = template["vdd_line"]
    line_y = nm(line["y"])
    max_width = nm(line["max_width"])
    tracks = [nm(y) for y in template["pin_tracks"]["y"]]

    # The landing turns its narrow side toward the line.
    landing_half = Fraction(rules["V1_a"], 2) + rules["Mn_c"]
    print(f"Via1 landing half height {float(landing_half)} nm")
    assert landing_half == 100

    index = tracks.index(line_y)
    neighbours = [tracks[i] for i in (index - 1, index + 1) if 0 <= i < len(tracks)]
    assert len(neighbours) == 2, f"line at {line_y} nm has tracks {neighbours} beside it"

    def spacing(track: int, width: int) -> Fraction:
        return abs(track - line_y) - landing_half - Fraction(width, 2)

    for track in neighbours:
        widest = spacing(track, max_width)
        wider = spacing(track, max_width + 5)
        print(f"track {track} nm: {float(widest)} nm to a {max_width} nm line, "
              f"{float(wider)} nm to a {max_width + 5} nm line, Mn.b {rules['Mn_b']} nm")
        assert widest >= rules["Mn_b"]
        assert wider < rules["Mn_b"]


@pytest.mark.parametrize("cell", CELLS)
def test_generated_vdd_line_width(views, template, cell):
    rules = rule_values("Mn_a")
    line = template["vdd_line"]
    line_y = nm(line["y"])
    max_width = nm(line["max_width"])

    path = views / "gds" / f"{cell}.gds"
    print(f"reading {path} with klayout.db")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    assert top is not None, f"{path} has no cell {cell}"
    metal2 = layout.find_layer(10, 0)
    assert metal2 is not None, f"{path} has no Metal2"
    scale = layout.dbu * NM_PER_UM
    boxes = [shape.bbox() for shape in top.shapes(metal2).each()]
    lines = [box for box in boxes if box.bottom * scale < line_y < box.top * scale]
    assert len(lines) == 1, f"{cell}: {len(lines)} Metal2 shapes cross y = {line_y} nm"
    width = round(lines[0].height() * scale)
    print(f"{cell}: Metal2 line {width} nm wide, Mn.a {rules['Mn_a']} nm, max_width {max_width} nm")
    assert rules["Mn_a"] <= width <= max_width


# Refused templates

def check_refused(result, out: Path, template: Path) -> None:
    assert result.returncode != 0
    assert str(template) in result.stderr, f"stderr does not name {template}"
    written = files_under(out)
    print(f"files in {out}: {written}")
    assert written == []


def test_missing_template_is_refused(run_generator, tmp_path):
    template = tmp_path / "absent.toml"
    out = tmp_path / "out"
    out.mkdir()
    check_refused(run_generator(out, template=template), out, template)


def test_garbled_template_is_refused(run_generator, tmp_path):
    template = GARBLED_TEMPLATE
    assert template.is_file(), f"{template} is missing"
    out = tmp_path / "out"
    out.mkdir()
    check_refused(run_generator(out, template=template), out, template)
