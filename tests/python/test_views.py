# View readback tests
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import pytest

GRID_NM = 5
NM_PER_UM = 1000

BOUNDARY = (189, 4)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
NWELL = (31, 0)
PSD = (14, 0)

PIN_OF_TEXT = {METAL1_TEXT: METAL1_PIN, METAL2_TEXT: METAL2_PIN}

CELLS = {"ilkeep_inv_1": True, "ilkeep_tap": False}


def nm(value_um: float) -> int:
    return round(value_um * NM_PER_UM)


@dataclass
class Layout:
    top_cells: list[str]
    dbu_um: float
    rects: dict[tuple[int, int], list[tuple[int, int, int, int]]] = field(default_factory=dict)
    labels: list[tuple[tuple[int, int], int, int, str]] = field(default_factory=list)
    points: list[tuple[int, int]] = field(default_factory=list)


def subckt_ports(cdl: Path, cell: str) -> list[str]:
    for line in cdl.read_text().splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", cell]:
            return words[2:]
    pytest.fail(f"{cdl} has no .SUBCKT line for {cell}")


# GDS readers

def whole_nm(value_um: float, where: str) -> int:
    value = value_um * NM_PER_UM
    if abs(value - round(value)) > 1e-6:
        pytest.fail(f"{where}: {value_um} um is not a whole number of nm")
    return round(value)


def add_rectangle(layout: Layout, layer: tuple[int, int], points: list[tuple[int, int]], where: str) -> None:
    xs = sorted({x for x, _ in points})
    ys = sorted({y for _, y in points})
    corners = {(x, y) for x in xs for y in ys}
    if len(xs) != 2 or len(ys) != 2 or set(points) != corners:
        pytest.fail(f"{where}: shape on {layer} is not a rectangle: {points}")
    layout.rects.setdefault(layer, []).append((xs[0], ys[0], xs[1], ys[1]))
    layout.points.extend(points)


def read_with_gdstk(path: Path) -> Layout:
    import gdstk

    library = gdstk.read_gds(str(path))
    layout = Layout([cell.name for cell in library.top_level()], library.precision * 1e6)
    if abs(library.unit - 1e-6) > 1e-12:
        pytest.fail(f"{path}: user unit {library.unit} m, expected 1 um")
    for cell in library.cells:
        if cell.references:
            pytest.fail(f"{path}: cell {cell.name} places other cells")
        for polygon in cell.polygons:
            points = [(whole_nm(x, str(path)), whole_nm(y, str(path))) for x, y in polygon.points]
            add_rectangle(layout, (polygon.layer, polygon.datatype), points, str(path))
        for label in cell.labels:
            position = (whole_nm(label.origin[0], str(path)), whole_nm(label.origin[1], str(path)))
            layout.labels.append(((label.layer, label.texttype), *position, label.text))
            layout.points.append(position)
    return layout


def read_with_klayout(path: Path) -> Layout:
    import klayout.db as db

    source = db.Layout()
    source.read(str(path))
    layout = Layout([cell.name for cell in source.top_cells()], source.dbu)
    scale = source.dbu * NM_PER_UM
    for cell in source.each_cell():
        if cell.child_cells():
            pytest.fail(f"{path}: cell {cell.name} places other cells")
        for index in source.layer_indexes():
            info = source.get_info(index)
            layer = (info.layer, info.datatype)
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    text = shape.text
                    position = (round(text.x * scale), round(text.y * scale))
                    layout.labels.append((layer, *position, text.string))
                    layout.points.append(position)
                elif shape.is_box() or shape.is_polygon():
                    polygon = shape.polygon
                    points = [(round(point.x * scale), round(point.y * scale)) for point in polygon.each_point_hull()]
                    add_rectangle(layout, layer, points, str(path))
                else:
                    pytest.fail(f"{path}: unexpected shape {shape} on {layer}")
    return layout


# Layout checks

def check_layout(layout: Layout, cell: str, psd_strip: bool, template: dict, ports: list[str]) -> None:
    site = template["site"]
    height = nm(site["height"])
    site_width = nm(site["width"])

    print(f"{cell}: top cells {layout.top_cells}, database unit {layout.dbu_um} um")
    assert layout.top_cells == [cell]
    assert abs(layout.dbu_um - 0.001) < 1e-12

    # Boundary
    boundaries = layout.rects.get(BOUNDARY, [])
    assert len(boundaries) == 1, f"{cell}: {len(boundaries)} boundary shapes on 189/4"
    x0, y0, width, top = boundaries[0]
    print(f"{cell}: boundary {boundaries[0]} nm")
    assert (x0, y0) == (0, 0)
    assert height == 2940
    assert top == height
    assert width > 0 and width % site_width == 0, f"{cell}: width {width} nm is not a whole number of sites"

    # Rails
    rails = template["rails"]
    half_rail = nm(rails["width"]) // 2
    assert nm(rails["vss_y"]) == 0 and nm(rails["vvdd_y"]) == height
    metal1 = layout.rects.get(METAL1, [])
    for y in (0, height):
        rail = (0, y - half_rail, width, y + half_rail)
        print(f"{cell}: Metal1 rail {rail}")
        assert rail in metal1, f"{cell}: no Metal1 rail {rail}"

    # Always-on line
    line = template["vdd_line"]
    line_y = nm(line["y"])
    half_line = nm(line["width"]) // 2
    expected_line = (0, line_y - half_line, width, line_y + half_line)
    print(f"{cell}: Metal2 VDD line {expected_line}")
    assert expected_line in layout.rects.get(METAL2, [])

    # Wells
    wells = template["wells"]
    nwell = (0, nm(wells["nwell_bottom"]), width, nm(wells["nwell_top"]))
    print(f"{cell}: NWell strip {nwell}")
    assert nwell in layout.rects.get(NWELL, [])
    psd_bottom = nm(wells["psd_bottom"])
    psd_top = nm(wells["psd_top"])
    psd = layout.rects.get(PSD, [])
    if psd_strip:
        print(f"{cell}: pSD strip {(0, psd_bottom, width, psd_top)}")
        assert (0, psd_bottom, width, psd_top) in psd
    else:
        in_strip = [rect for rect in psd if rect[3] > psd_bottom and rect[1] < psd_top]
        print(f"{cell}: pSD inside the strip band: {in_strip}")
        assert in_strip == []

    # Port labels
    for label_layer, x, y, text in layout.labels:
        assert label_layer in PIN_OF_TEXT, f"{cell}: label {text} on {label_layer}"
        assert text in ports, f"{cell}: label {text} names no port of the .SUBCKT line"
    for port in ports:
        found = [label for label in layout.labels if label[3] == port]
        assert found, f"{cell}: port {port} has no label"
        for label_layer, x, y, text in found:
            pins = layout.rects.get(PIN_OF_TEXT[label_layer], [])
            inside = [pin for pin in pins if pin[0] <= x <= pin[2] and pin[1] <= y <= pin[3]]
            print(f"{cell}: label {port} at ({x}, {y}) on {label_layer} inside {inside}")
            assert inside, f"{cell}: label {port} lies on no {PIN_OF_TEXT[label_layer]} shape"
            for pin in inside:
                others = [other[3] for other in layout.labels
                          if other[0] == label_layer and other[3] != port
                          and pin[0] <= other[1] <= pin[2] and pin[1] <= other[2] <= pin[3]]
                assert others == [], f"{cell}: pin shape {pin} of {port} also holds labels {others}"

    # Grid
    off_grid = [point for point in layout.points if point[0] % GRID_NM or point[1] % GRID_NM]
    print(f"{cell}: {len(layout.points)} points, {len(off_grid)} off the {GRID_NM} nm grid")
    assert off_grid == []


@pytest.mark.parametrize("cell", CELLS)
def test_gds_read_with_gdstk(views, template, cell):
    path = views / "gds" / f"{cell}.gds"
    print(f"reading {path} with gdstk")
    ports = subckt_ports(views / "cdl" / f"{cell}.cdl", cell)
    check_layout(read_with_gdstk(path), cell, CELLS[cell], template, ports)


@pytest.mark.parametrize("cell", CELLS)
def test_gds_read_with_klayout(views, template, cell):
    path = views / "gds" / f"{cell}.gds"
    print(f"reading {path} with klayout.db")
    ports = subckt_ports(views / "cdl" / f"{cell}.cdl", cell)
    check_layout(read_with_klayout(path), cell, CELLS[cell], template, ports)


# LEF parser

NUMBER = r"-?\d+(?:\.\d+)?"
LEF_LINES = [
    ("version", re.compile(r"VERSION \S+ ;")),
    ("busbits", re.compile(r'BUSBITCHARS "\S+" ;')),
    ("divider", re.compile(r'DIVIDERCHAR "\S+" ;')),
    ("site_block", re.compile(r"SITE (\S+)")),
    ("site", re.compile(r"SITE (\S+) ;")),
    ("macro", re.compile(r"MACRO (\S+)")),
    ("class", re.compile(r"CLASS (CORE|CORE WELLTAP) ;")),
    ("symmetry", re.compile(r"SYMMETRY ((?:X|Y|R90)(?: (?:X|Y|R90))*) ;")),
    ("size", re.compile(rf"SIZE ({NUMBER}) BY ({NUMBER}) ;")),
    ("origin", re.compile(rf"ORIGIN {NUMBER} {NUMBER} ;")),
    ("foreign", re.compile(rf"FOREIGN \S+ {NUMBER} {NUMBER} ;")),
    ("pin", re.compile(r"PIN (\S+)")),
    ("direction", re.compile(r"DIRECTION (INPUT|OUTPUT|INOUT) ;")),
    ("use", re.compile(r"USE (SIGNAL|POWER|GROUND) ;")),
    ("shape", re.compile(r"SHAPE ABUTMENT ;")),
    ("port", re.compile(r"PORT")),
    ("obs", re.compile(r"OBS")),
    ("layer", re.compile(r"LAYER (Metal1|Metal2) ;")),
    ("rect", re.compile(rf"RECT {NUMBER} {NUMBER} {NUMBER} {NUMBER} ;")),
    ("end_library", re.compile(r"END LIBRARY")),
    ("end_named", re.compile(r"END (\S+)")),
    ("end", re.compile(r"END")),
]


def parse_lef(path: Path) -> dict:
    sites: dict[str, tuple[int, int]] = {}
    macros: dict[str, dict] = {}
    stack: list[tuple[str, str]] = []
    ended = False
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        where = f"{path}:{number}"
        if not line or line.startswith("#"):
            continue
        if ended:
            pytest.fail(f"{where}: text after END LIBRARY: {raw!r}")
        for kind, pattern in LEF_LINES:
            match = pattern.fullmatch(line)
            if match:
                break
        else:
            pytest.fail(f"{where}: line not understood: {raw!r}")

        block = stack[-1] if stack else ("library", "")
        if kind == "site_block" and block[0] == "library":
            sites[match[1]] = None
            stack.append(("site", match[1]))
        elif kind == "macro" and block[0] == "library":
            macros[match[1]] = {"size": None, "site": None, "pins": []}
            stack.append(("macro", match[1]))
        elif kind == "size" and block[0] in ("site", "macro"):
            size = (nm(float(match[1])), nm(float(match[2])))
            if block[0] == "site":
                sites[block[1]] = size
            else:
                macros[block[1]]["size"] = size
        elif kind == "site" and block[0] == "macro":
            macros[block[1]]["site"] = match[1]
        elif kind == "pin" and block[0] == "macro":
            macros[block[1]]["pins"].append(match[1])
            stack.append(("pin", match[1]))
        elif kind in ("port", "obs") and block[0] in ("pin", "macro"):
            stack.append((kind, ""))
        elif kind == "end_named" and block[0] in ("site", "macro", "pin") and block[1] == match[1]:
            stack.pop()
        elif kind == "end" and block[0] in ("port", "obs"):
            stack.pop()
        elif kind == "end_library" and block[0] == "library":
            ended = True
        elif kind in ("version", "busbits", "divider") and block[0] == "library":
            pass
        elif kind in ("class", "symmetry") and block[0] in ("site", "macro"):
            pass
        elif kind in ("origin", "foreign") and block[0] == "macro":
            pass
        elif kind in ("direction", "use", "shape") and block[0] == "pin":
            pass
        elif kind in ("layer", "rect") and block[0] in ("port", "obs"):
            pass
        else:
            pytest.fail(f"{where}: {kind} line out of place in {block[0]}: {raw!r}")
    if not ended or stack:
        pytest.fail(f"{path}: ends without END LIBRARY or inside {stack}")
    return {"sites": sites, "macros": macros}


def gds_boundary(path: Path) -> tuple[int, int, int, int]:
    boundaries = read_with_klayout(path).rects.get(BOUNDARY, [])
    assert len(boundaries) == 1
    return boundaries[0]


def test_site_lef(views, template):
    path = views / "lef" / f"{template['site']['name']}_site.lef"
    print(f"parsing {path}")
    parsed = parse_lef(path)
    site = template["site"]
    print(f"sites {parsed['sites']}")
    assert parsed["sites"] == {"ilkeep_7t": (nm(site["width"]), nm(site["height"]))}
    assert site["name"] == "ilkeep_7t"
    assert parsed["macros"] == {}


@pytest.mark.parametrize("cell", CELLS)
def test_lef_read_with_klayout(views, template, cell):
    import klayout.db as db

    site_lef = views / "lef" / f"{template['site']['name']}_site.lef"
    cell_lef = views / "lef" / f"{cell}.lef"
    print(f"reading {site_lef} and {cell_lef} with klayout.db")
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.produce_cell_outlines = True
    config.cell_outline_layer = "OUTLINE"
    config.produce_lef_pins = True
    config.produce_lef_labels = True
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(site_lef), options)
    layout.read(str(cell_lef), options)

    macro = layout.cell(cell)
    assert macro is not None, f"{cell_lef}: klayout found no macro {cell}"
    outline = layout.find_layer(db.LayerInfo("OUTLINE"))
    assert outline is not None, f"{cell_lef}: klayout drew no outline"
    scale = layout.dbu * NM_PER_UM
    boxes = [shape.box for shape in macro.shapes(outline).each()]
    assert len(boxes) == 1
    size = (round(boxes[0].left * scale), round(boxes[0].bottom * scale),
            round(boxes[0].right * scale), round(boxes[0].top * scale))
    boundary = gds_boundary(views / "gds" / f"{cell}.gds")
    print(f"{cell}: LEF outline {size}, GDS boundary {boundary}")
    assert size == boundary

    labels = set()
    for index in layout.layer_indexes():
        for shape in macro.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text.string)
    ports = subckt_ports(views / "cdl" / f"{cell}.cdl", cell)
    print(f"{cell}: LEF pin labels {sorted(labels)}, CDL ports {ports}")
    assert labels == set(ports)


@pytest.mark.parametrize("cell", CELLS)
def test_lef_parsed(views, template, cell):
    path = views / "lef" / f"{cell}.lef"
    print(f"parsing {path}")
    parsed = parse_lef(path)
    assert parsed["sites"] == {}
    assert list(parsed["macros"]) == [cell]
    macro = parsed["macros"][cell]
    boundary = gds_boundary(views / "gds" / f"{cell}.gds")
    ports = subckt_ports(views / "cdl" / f"{cell}.cdl", cell)
    print(f"{cell}: SIZE {macro['size']}, SITE {macro['site']}, PIN {macro['pins']}")
    assert (0, 0) + macro["size"] == boundary
    assert macro["site"] == template["site"]["name"] == "ilkeep_7t"
    assert macro["pins"] == ports


def test_lef_parser_refuses_unknown_line(tmp_path):
    path = tmp_path / "odd.lef"
    path.write_text("VERSION 5.8 ;\nMACRO odd\n  PROPERTY colour blue ;\nEND odd\nEND LIBRARY\n")
    with pytest.raises(pytest.fail.Exception, match="line not understood"):
        parse_lef(path)


def test_two_runs_give_identical_views(views, run_generator, tmp_path):
    again = tmp_path / "again"
    print(f"generating views again into {again}")
    result = run_generator(again)
    assert result.returncode == 0, result.stderr
    first = sorted(path.relative_to(views) for path in views.rglob("*") if path.is_file())
    second = sorted(path.relative_to(again) for path in again.rglob("*") if path.is_file())
    assert first == second
    gds = [path for path in first if path.suffix == ".gds"]
    assert sorted(path.stem for path in gds) == sorted(CELLS)
    for path in first:
        same = (views / path).read_bytes() == (again / path).read_bytes()
        print(f"{path}: {'same bytes' if same else 'bytes differ'}")
        assert same, f"{path} differs between two runs"
