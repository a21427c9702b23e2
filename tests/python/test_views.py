# View readback tests
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import pytest

from conftest import GRID_NM, NM_PER_UM, nm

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
        in_strip = sorted(rect for rect in psd if rect[3] > psd_bottom and rect[1] < psd_top)
        print(f"{cell}: pSD inside the strip band: {in_strip}")
        assert len(in_strip) == 2, f"{cell}: the strip band holds {len(in_strip)} pSD shapes, not one each side of a cut"
        left, right = in_strip
        assert (left[1], left[3]) == (psd_bottom, psd_top) and (right[1], right[3]) == (psd_bottom, psd_top)
        assert left[0] == 0 and right[2] == width, f"{cell}: the pSD strip does not reach both sides"
        assert 0 < left[2] < right[0] < width, f"{cell}: the pSD cut from {left[2]} to {right[0]} nm is not inside the cell"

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
