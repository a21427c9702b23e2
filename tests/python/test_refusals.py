# Refused inputs leave earlier views as they were
from __future__ import annotations

import os
import subprocess
from pathlib import Path

import pytest

from conftest import REPO, SPECS, TEMPLATE, contents, run_logged

SPEC_CASES = REPO / "tests" / "cases" / "specs"
TEMPLATE_CASES = REPO / "tests" / "cases" / "templates"
INVERTER = REPO / "specs" / "ilkeep_inv_1.toml"



@pytest.fixture
def earlier_views(run_generator, tmp_path) -> tuple[Path, dict[str, bytes]]:
    out = tmp_path / "views"
    result = run_generator(out)
    assert result.returncode == 0, result.stderr
    return out, contents(out)


def check_left_alone(out: Path, before: dict[str, bytes]) -> None:
    after = contents(out)
    changed = sorted(name for name in set(before) | set(after) if before.get(name) != after.get(name))
    hidden = [path for path in out.rglob(".*")]
    print(f"views changed: {changed}, hidden files: {hidden}")
    assert changed == [] and hidden == []


# Specs, each given after the good ones, so that a partial write would show

SPECS_REFUSED = [
    ("cell_module.toml", "cell"),
    ("cell_endmodule.toml", "cell"),
    ("cell_wire.toml", "cell"),
    ("cell_input.toml", "cell"),
    ("cell_logic.toml", "cell"),
    ("cell_site.toml", "cell"),
    ("cell_site_lef.toml", "cell"),
    ("cell_tap_inverter.toml", "cell"),
    ("cell_name_33.toml", "cell"),
    ("cell_name_245.toml", "cell"),
    ("length_past_limit.toml", "devices.MN.length"),
    ("flop_a_scan_off.toml", "options.scan"),
    ("flop_a_clear_off.toml", "options.clear"),
]


@pytest.mark.parametrize("case, key", SPECS_REFUSED)
def test_refused_spec_leaves_views_alone(run_generator, earlier_views, case, key):
    out, before = earlier_views
    spec = SPEC_CASES / case
    if not spec.is_file():
        pytest.fail(f"{spec} is missing")
    result = run_generator(out, specs=SPECS + [spec])
    assert result.returncode == 1, f"exit {result.returncode}"
    assert f"{spec}: {key}: " in result.stderr, f"stderr does not name {spec} and {key}"
    check_left_alone(out, before)


def test_inverter_named_like_the_tap_is_refused_without_the_tap_beside_it(run_generator, earlier_views):
    out, before = earlier_views
    spec = SPEC_CASES / "cell_tap_inverter.toml"
    result = run_generator(out, specs=[INVERTER, spec])
    assert result.returncode == 1, f"exit {result.returncode}"
    assert f"{spec}: cell: 'ilkeep_tap' is the tap's name" in result.stderr
    check_left_alone(out, before)


# Templates

TEMPLATES_REFUSED = [
    ("rail_width_0p15.toml", "rails.width"),
    ("rail_width_0p005.toml", "rails.width"),
    ("rail_width_0p295.toml", "rails.width"),
    ("side_activ_zero.toml", "devices.side_activ"),
    ("side_gate_low.toml", "devices.side_gate"),
    ("metal2_offset_zero.toml", "routing.metal2_x_offset"),
    ("site_width_one_step.toml", "site.width"),
]


@pytest.mark.parametrize("case, key", TEMPLATES_REFUSED)
def test_refused_template_leaves_views_alone(run_generator, earlier_views, case, key):
    out, before = earlier_views
    template = TEMPLATE_CASES / case
    if not template.is_file():
        pytest.fail(f"{template} is missing")
    result = run_generator(out, template=template)
    assert result.returncode == 1, f"exit {result.returncode}"
    assert f"{template}: {key}: " in result.stderr, f"stderr does not name {template} and {key}"
    check_left_alone(out, before)


def test_template_that_no_longer_fits_a_spec_names_its_key(run_generator, earlier_views):
    out, before = earlier_views
    template = TEMPLATE_CASES / "pmos_band_narrowed.toml"
    result = run_generator(out, template=template)
    assert result.returncode == 1, f"exit {result.returncode}"
    for named in (str(INVERTER), "devices.MP.width", str(template), "devices.pmos_bottom_min"):
        assert named in result.stderr, f"stderr does not name {named}"
    check_left_alone(out, before)


# Files that are not regular files

@pytest.mark.parametrize("role", ["spec", "template"])
def test_fifo_is_refused_without_waiting(generator, earlier_views, tmp_path, role):
    out, before = earlier_views
    fifo = tmp_path / f"{role}.toml"
    os.mkfifo(fifo)
    template, specs = (fifo, SPECS) if role == "template" else (TEMPLATE, SPECS + [fifo])
    command = [str(generator), "--template", str(template), "--out", str(out)] + [str(spec) for spec in specs]
    print("running " + " ".join(command))

    # Bound the wait, because a generator that opens the FIFO never returns
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False, timeout=60)
    except subprocess.TimeoutExpired:
        pytest.fail(f"the generator waited on the FIFO given as {role}")
    print(f"exit {result.returncode}\n{result.stderr}")
    assert result.returncode == 1
    assert f"{fifo}: cannot read: is not a regular file" in result.stderr
    check_left_alone(out, before)


# Command line

def test_help_lists_every_option(generator):
    result = run_logged([str(generator), "--help"])
    assert result.returncode == 0
    for option in ("--template FILE", "--out FOLDER", "--help", "--"):
        assert option in result.stdout, f"help does not list {option}"


COMMAND_LINES = [
    ("out_twice", ["--template", "TEMPLATE", "--out", "A", "--out", "B", "SPEC"], "--out given twice (A and B)"),
    ("template_twice", ["--template", "TEMPLATE", "--template", "TEMPLATE", "--out", "A", "SPEC"],
     "--template given twice"),
    ("template_missing", ["--out", "A", "SPEC"], "--template is missing"),
    ("template_without_value", ["--out", "A", "SPEC", "--template"], "--template needs a value"),
    ("out_missing", ["--template", "TEMPLATE", "SPEC"], "--out is missing"),
    ("unknown_option", ["--template", "TEMPLATE", "--bogus", "--out", "A", "SPEC"], "unknown option --bogus"),
    ("no_spec", ["--template", "TEMPLATE", "--out", "A"], "no spec given"),
]


@pytest.mark.parametrize("name, arguments, message", COMMAND_LINES, ids=[line[0] for line in COMMAND_LINES])
def test_wrong_command_line_says_what_is_wrong(generator, tmp_path, name, arguments, message):
    replaced = {"TEMPLATE": str(TEMPLATE), "SPEC": str(INVERTER), "A": str(tmp_path / "a"), "B": str(tmp_path / "b")}
    message = message.replace("(A and B)", f"({replaced['A']} and {replaced['B']})")
    result = run_logged([str(generator)] + [replaced.get(argument, argument) for argument in arguments])
    assert result.returncode == 1
    assert f"ilkeep: error: {message}" in result.stderr
    assert "usage: ilkeep" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_option_values_after_equals_and_specs_after_dashes(generator, tmp_path):
    out = tmp_path / "views"
    result = run_logged([str(generator), f"--template={TEMPLATE}", f"--out={out}", "--", str(INVERTER)])
    assert result.returncode == 0, result.stderr
    assert (out / "lef" / "ilkeep_inv_1.lef").is_file()
