#!/usr/bin/env python3
# Rule header extractor

from __future__ import annotations

import argparse
import json
import os
import re
import sys
import tempfile
import xml.etree.ElementTree as ET
from decimal import Decimal, InvalidOperation
from pathlib import Path

# Kit files and needed values
KIT = "ihp-sg13g2"

RULES_FILE = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
LAYERS_FILE = Path("libs.tech/klayout/tech/sg13g2.lyp")

GRID_KEY = "grid"
LENGTH = "length"
AREA = "area"

RULES: list[tuple[str, str]] = [
    ("NW_a", LENGTH), ("NW_b", LENGTH), ("NW_b1", LENGTH), ("NW_c", LENGTH),
    ("NW_d", LENGTH), ("NW_e", LENGTH), ("NW_f", LENGTH),
    ("Act_a", LENGTH), ("Act_b", LENGTH), ("Act_c", LENGTH), ("Act_d", AREA),
    ("Gat_a", LENGTH), ("Gat_b", LENGTH), ("Gat_c", LENGTH), ("Gat_d", LENGTH),
    ("Gat_e", AREA),
    ("pSD_a", LENGTH), ("pSD_b", LENGTH), ("pSD_c", LENGTH), ("pSD_c1", LENGTH),
    ("pSD_d", LENGTH), ("pSD_d1", LENGTH), ("pSD_i", LENGTH), ("pSD_j", LENGTH),
    ("pSD_k", AREA),
    ("Cnt_a", LENGTH), ("Cnt_b", LENGTH), ("Cnt_c", LENGTH), ("Cnt_d", LENGTH),
    ("Cnt_e", LENGTH), ("Cnt_f", LENGTH),
    ("M1_a", LENGTH), ("M1_b", LENGTH), ("M1_c", LENGTH), ("M1_c1", LENGTH),
    ("M1_d", AREA), ("M1_e", LENGTH),
    ("V1_a", LENGTH), ("V1_b", LENGTH), ("V1_c", LENGTH), ("V1_c1", LENGTH),
    ("Mn_a", LENGTH), ("Mn_b", LENGTH), ("Mn_c", LENGTH), ("Mn_d", AREA),
    ("LU_a", LENGTH), ("LU_b", LENGTH),
]

# An optional layer that the lyp lacks is left out of the header.
LAYERS: list[tuple[str, bool]] = [
    ("Activ.drawing", True),
    ("GatPoly.drawing", True),
    ("Cont.drawing", True),
    ("pSD.drawing", True),
    ("NWell.drawing", True),
    ("Metal1.drawing", True),
    ("Metal1.pin", True),
    ("Metal1.text", True),
    ("Via1.drawing", True),
    ("Metal2.drawing", True),
    ("Metal2.pin", True),
    ("Metal2.text", True),
    ("prBoundary.drawing", True),
    ("prBoundary.boundary", True),
    ("Substrate.drawing", False),
]

# Draw the cell boundary where the kit's own cells draw theirs
CELL_BOUNDARY_GDS = (189, 4)

HEADER_PATH = "src/rules/sg13g2_rules.hpp"
DEFAULT_OUTPUT = Path(__file__).resolve().parent.parent / HEADER_PATH

PROG = "extract_rules.py"
IDENT = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
SOURCE = re.compile(r"^\s*(\d+)\s*/\s*(\d+)\s*(?:@\d+)?\s*$")


class ExtractError(Exception):
    pass


def fail(msg: str) -> None:
    raise ExtractError(msg)


def rule_comment(key: str) -> str:
    return key.replace("_", ".", 1)


def _no_constant(name: str):
    raise ValueError(f"non-finite number {name}")


def read_rules(path: Path) -> tuple[int, list[tuple[str, int, str]]]:
    if not path.is_file():
        fail(f"{path}: rules file not found")
    try:
        text = path.read_text(encoding="utf-8")
        data = json.loads(text, parse_float=Decimal, parse_int=Decimal,
                          parse_constant=_no_constant)
    except (OSError, UnicodeDecodeError, ValueError) as exc:
        fail(f"{path}: cannot read JSON: {exc}")
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        fail(f"{path}: no \"drc_rules\" object")
    drc = data["drc_rules"]

    def number(key: str) -> Decimal:
        if key not in drc:
            fail(f"{path}: needed rule {key} is missing from \"drc_rules\"")
        value = drc[key]
        if not isinstance(value, Decimal) or not value.is_finite():
            fail(f"{path}: rule {key} is not a number: {value!r}")
        if value < 0:
            fail(f"{path}: rule {key} is negative: {value}")
        return value

    grid_um = number(GRID_KEY)
    grid_nm_d = grid_um * 1000
    if grid_um <= 0 or grid_nm_d != grid_nm_d.to_integral_value():
        fail(f"{path}: rule {GRID_KEY} = {grid_um} um is not a whole number of nm")
    grid_nm = int(grid_nm_d)

    out: list[tuple[str, int, str]] = []
    for key, kind in RULES:
        value = number(key)
        if kind == LENGTH:
            scaled, step, unit = value * 1000, grid_nm, "nm"
        elif kind == AREA:
            scaled, step, unit = value * 1000000, grid_nm * grid_nm, "nm2"
        else:
            raise AssertionError(f"unknown kind {kind!r} for {key}")
        if scaled % step != 0:
            fail(f"{path}: rule {key} = {value} is off the {grid_nm} nm grid "
                 f"({scaled.normalize():f} {unit} is not a multiple of {step} {unit})")
        out.append((key, int(scaled), kind))
    return grid_nm, out


def read_layers(path: Path) -> list[tuple[str, int, int]]:
    if not path.is_file():
        fail(f"{path}: layer properties file not found")
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as exc:
        fail(f"{path}: cannot parse layer properties XML: {exc}")
    if root.tag != "layer-properties":
        fail(f"{path}: root element is <{root.tag}>, not <layer-properties>")

    # Collect sources by name, since groups may nest properties
    sources: dict[str, set[str]] = {}
    for props in root.iter("properties"):
        name = (props.findtext("name") or "").strip()
        source = (props.findtext("source") or "").strip()
        if name:
            sources.setdefault(name, set()).add(source)

    out: list[tuple[str, int, int]] = []
    for name, required in LAYERS:
        if name not in sources:
            if required:
                fail(f"{path}: needed layer {name} is missing")
            continue
        found = sources[name]
        if len(found) != 1:
            fail(f"{path}: layer {name} has several sources: {sorted(found)}")
        source = next(iter(found))
        m = SOURCE.match(source)
        if not m:
            fail(f"{path}: layer {name} has no plain GDS number/datatype "
                 f"source: {source!r}")
        out.append((name, int(m.group(1)), int(m.group(2))))

    seen: dict[tuple[int, int], str] = {}
    for name, number, datatype in out:
        other = seen.setdefault((number, datatype), name)
        if other != name:
            fail(f"{path}: layers {other} and {name} share GDS {number}/{datatype}")
    return out


def render(kit: str, grid_nm: int, rules: list[tuple[str, int, str]],
           layers: list[tuple[str, int, int]]) -> str:
    lines = [
        "// SG13G2 rule values",
        "// Generated by tools/extract_rules.py from the kit's "
        f"sg13g2_tech_default.json and sg13g2.lyp; do not edit.",
        f"// Sources: {kit}/{RULES_FILE.as_posix()} and {kit}/{LAYERS_FILE.as_posix()}.",
        "// Lengths are in nm, areas (noted nm2) in nm2.",
        "#pragma once",
        "",
        "#include <cstdint>",
        "",
        "namespace ilkeep::rules {",
        "",
        f"inline constexpr std::int64_t grid_nm = {grid_nm};",
        "",
    ]
    for key, value, kind in rules:
        note = " (nm2)" if kind == AREA else ""
        ident = key
        if not IDENT.match(ident):
            fail(f"rule key {key} is not a C++ identifier")
        lines.append(f"inline constexpr std::int64_t {ident} = {value};  "
                     f"// {rule_comment(key)}{note}")
    lines += [
        "",
        "struct GdsLayer { int number; int datatype; const char* name; };",
        "",
    ]
    boundary = None
    for name, number, datatype in sorted(layers, key=lambda t: (t[1], t[2], t[0])):
        ident = name.replace(".", "_")
        if not IDENT.match(ident):
            fail(f"layer name {name} does not give a C++ identifier")
        lines.append(f"inline constexpr GdsLayer {ident}{{{number}, {datatype}, \"{name}\"}};")
        if (number, datatype) == CELL_BOUNDARY_GDS:
            boundary = ident
    if boundary is None:
        fail(f"no needed layer has GDS {CELL_BOUNDARY_GDS[0]}/{CELL_BOUNDARY_GDS[1]} "
             f"(the kit's cell boundary)")
    lines += [
        "",
        f"// The layer the kit's standard cells draw their boundary on "
        f"({CELL_BOUNDARY_GDS[0]}/{CELL_BOUNDARY_GDS[1]}).",
        f"inline constexpr GdsLayer cell_boundary = {boundary};",
        "",
        "}  // namespace ilkeep::rules",
        "",
    ]
    return "\n".join(lines)


def write_atomically(output: Path, text: str) -> None:
    output.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{output.name}.", suffix=".tmp",
                               dir=output.parent)
    try:
        with os.fdopen(fd, "w", encoding="utf-8", newline="\n") as fh:
            fh.write(text)
        os.chmod(tmp, 0o644)
        os.replace(tmp, output)
    except BaseException:
        try:
            os.unlink(tmp)
        except FileNotFoundError:
            pass
        raise


def run(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=PROG, description="Write the SG13G2 rule header from the kit files")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"),
                        help="PDK root directory (default: $PDK_ROOT)")
    parser.add_argument("--kit", default=KIT, help=f"kit name (default: {KIT})")
    parser.add_argument("--output", type=Path, default=DEFAULT_OUTPUT,
                        help=f"header to write (default: {HEADER_PATH} in the repository)")
    args = parser.parse_args(argv)

    if args.kit != KIT:
        fail(f"unsupported kit {args.kit!r}: only {KIT!r} is supported")
    if not args.pdk_root:
        fail("no PDK root: give --pdk-root or set PDK_ROOT")
    kit_dir = Path(args.pdk_root) / args.kit
    if not kit_dir.is_dir():
        fail(f"{kit_dir}: kit {args.kit} not found under the PDK root")

    rules_path = kit_dir / RULES_FILE
    layers_path = kit_dir / LAYERS_FILE
    grid_nm, rules = read_rules(rules_path)
    print(f"read {rules_path}: grid {grid_nm} nm, {len(rules)} rules")
    layers = read_layers(layers_path)
    print(f"read {layers_path}: {len(layers)} layers")
    text = render(args.kit, grid_nm, rules, layers)
    write_atomically(args.output, text)
    print(f"wrote {args.output}: grid_nm, {len(rules)} rules, {len(layers)} layers")
    return 0


def main() -> int:
    try:
        return run()
    except ExtractError as exc:
        print(f"{PROG}: error: {exc}", file=sys.stderr)
        print(f"{PROG}: nothing written", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
