# Rule extractor tests

from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
SCRIPT = REPO / "tools" / "extract_rules.py"
HEADER = REPO / "src" / "rules" / "sg13g2_rules.hpp"

KIT = "ihp-sg13g2"
RULES_REL = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
LAYERS_REL = Path("libs.tech/klayout/tech/sg13g2.lyp")

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_DIR = PDK_ROOT / KIT



@pytest.fixture(autouse=True)
def installed_kit():
    # Fail rather than skip, because a missing kit must never pass
    for rel in (RULES_REL, LAYERS_REL):
        if not (KIT_DIR / rel).is_file():
            pytest.fail(f"the {KIT} kit has no {rel} under {PDK_ROOT}")


def run_script(pdk_root: Path, output: Path, kit: str = KIT) -> subprocess.CompletedProcess:
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--pdk-root", str(pdk_root),
         "--kit", kit, "--output", str(output)],
        capture_output=True, text=True, check=False,
    )


@pytest.fixture
def fake_kit(tmp_path: Path) -> Path:
    root = tmp_path / "pdk"
    for rel in (RULES_REL, LAYERS_REL):
        dest = root / KIT / rel
        dest.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(KIT_DIR / rel, dest)
    return root


@pytest.fixture
def out_dir(tmp_path: Path) -> Path:
    d = tmp_path / "out"
    d.mkdir()
    return d


def rules_file(root: Path) -> Path:
    return root / KIT / RULES_REL


def layers_file(root: Path) -> Path:
    return root / KIT / LAYERS_REL


def edit_rules(root: Path, edit) -> None:
    path = rules_file(root)
    data = json.loads(path.read_text(encoding="utf-8"))
    edit(data["drc_rules"])
    path.write_text(json.dumps(data, indent=4), encoding="utf-8")


def assert_failed(result: subprocess.CompletedProcess, out_dir: Path, *words: str) -> None:
    assert result.returncode != 0, result.stdout
    for word in words:
        assert word in result.stderr, f"{word!r} not in stderr:\n{result.stderr}"
    assert list(out_dir.iterdir()) == [], "a failed run left files behind"


def test_committed_header_equals_fresh_run_against_installed_kit(out_dir):
    out = out_dir / "sg13g2_rules.hpp"
    result = run_script(PDK_ROOT, out)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes() == HEADER.read_bytes(), \
        "src/rules/sg13g2_rules.hpp is stale: rerun tools/extract_rules.py"


def test_two_runs_give_byte_identical_output(out_dir):
    first, second = out_dir / "a.hpp", out_dir / "b.hpp"
    assert run_script(PDK_ROOT, first).returncode == 0
    assert run_script(PDK_ROOT, second).returncode == 0
    assert first.read_bytes() == second.read_bytes()


def test_copied_kit_gives_same_header_as_installed_kit(fake_kit, out_dir):
    out = out_dir / "sg13g2_rules.hpp"
    result = run_script(fake_kit, out)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes() == HEADER.read_bytes()


def test_unknown_kit_name_fails_and_names_it(out_dir):
    result = run_script(PDK_ROOT, out_dir / "sg13g2_rules.hpp", kit="nokit")
    assert_failed(result, out_dir, "nokit")


def test_missing_rules_json_fails_and_names_file(fake_kit, out_dir):
    rules_file(fake_kit).unlink()
    result = run_script(fake_kit, out_dir / "sg13g2_rules.hpp")
    assert_failed(result, out_dir, "sg13g2_tech_default.json")


def test_missing_lyp_fails_and_names_file(fake_kit, out_dir):
    layers_file(fake_kit).unlink()
    result = run_script(fake_kit, out_dir / "sg13g2_rules.hpp")
    assert_failed(result, out_dir, "sg13g2.lyp")


@pytest.mark.parametrize("rule", ["Act_b", "M1_c1", "Mn_d", "grid"])
def test_json_without_a_needed_rule_fails_and_names_it(fake_kit, out_dir, rule):
    edit_rules(fake_kit, lambda drc: drc.pop(rule))
    result = run_script(fake_kit, out_dir / "sg13g2_rules.hpp")
    assert_failed(result, out_dir, "sg13g2_tech_default.json", rule)


def test_garbled_json_fails_and_names_file(fake_kit, out_dir):
    path = rules_file(fake_kit)
    text = path.read_text(encoding="utf-8")
    path.write_text(text[: len(text) // 2], encoding="utf-8")
    result = run_script(fake_kit, out_dir / "sg13g2_rules.hpp")
    assert_failed(result, out_dir, "sg13g2_tech_default.json")


def test_rule_value_off_the_5nm_grid_fails_and_names_it(fake_kit, out_dir):
    edit_rules(fake_kit, lambda drc: drc.__setitem__("Act_b", 0.123))
    result = run_script(fake_kit, out_dir / "sg13g2_rules.hpp")
    assert_failed(result, out_dir, "sg13g2_tech_default.json", "Act_b", "grid")


def test_area_rule_off_the_grid_squared_fails_and_names_it(fake_kit, out_dir):
    edit_rules(fake_kit, lambda drc: drc.__setitem__("M1_d", 0.09001))
    result = run_script(fake_kit, out_dir / "sg13g2_rules.hpp")
    assert_failed(result, out_dir, "sg13g2_tech_default.json", "M1_d")


def test_lyp_without_metal1_drawing_fails_and_names_it(fake_kit, out_dir):
    path = layers_file(fake_kit)
    tree = ET.parse(path)
    root = tree.getroot()
    victims = [p for p in root.findall("properties")
               if p.findtext("name") == "Metal1.drawing"]
    assert victims, "the kit's lyp has no Metal1.drawing to remove"
    for p in victims:
        root.remove(p)
    tree.write(path, encoding="utf-8", xml_declaration=True)
    result = run_script(fake_kit, out_dir / "sg13g2_rules.hpp")
    assert_failed(result, out_dir, "sg13g2.lyp", "Metal1.drawing")


def test_garbled_lyp_fails_and_names_file(fake_kit, out_dir):
    path = layers_file(fake_kit)
    text = path.read_text(encoding="utf-8")
    path.write_text(text[: len(text) // 2], encoding="utf-8")
    result = run_script(fake_kit, out_dir / "sg13g2_rules.hpp")
    assert_failed(result, out_dir, "sg13g2.lyp")


def test_failed_run_leaves_no_output_file(fake_kit, out_dir):
    rules_file(fake_kit).unlink()
    out = out_dir / "sg13g2_rules.hpp"
    result = run_script(fake_kit, out)
    assert result.returncode != 0
    assert not out.exists()
    assert list(out_dir.iterdir()) == []


def test_failed_run_keeps_an_existing_header_unchanged(fake_kit, out_dir):
    out = out_dir / "sg13g2_rules.hpp"
    out.write_text("// old header\n", encoding="utf-8")
    edit_rules(fake_kit, lambda drc: drc.pop("Gat_a"))
    result = run_script(fake_kit, out)
    assert result.returncode != 0
    assert out.read_text(encoding="utf-8") == "// old header\n"
    assert [p.name for p in out_dir.iterdir()] == ["sg13g2_rules.hpp"]
