// Cell builder tests
#include <algorithm>
#include <filesystem>
#include <fstream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "cells/cells.hpp"
#include "devices/devices.hpp"
#include "support.hpp"

namespace ilkeep::cells {
namespace {

namespace layers = devices::layers;
using ilkeep::testing::names_all;
using ilkeep::testing::runtime_error_of;
using ilkeep::testing::source_path;
using ilkeep::testing::TemporaryFolder;

RowTemplate real_row()
{
    return read_template(source_path("template/ilkeep_7t.toml"));
}

std::unique_ptr<geometry::Cell> cell_of(const std::string& spec_path, const RowTemplate& row)
{
    CellSpec spec = read_spec(spec_path);
    return build_cell(build_circuit(spec), spec, row);
}

void expect_boundary_fills_whole_sites(const geometry::Cell& cell, const RowTemplate& row)
{
    auto boundaries = cell.on_layer(layers::boundary());
    ASSERT_EQ(boundaries.size(), 1u) << cell.name();
    const auto& rect = boundaries.front().rect;
    EXPECT_EQ(rect.x0, 0) << cell.name();
    EXPECT_EQ(rect.y0, 0) << cell.name();
    EXPECT_EQ(rect.height(), row.height) << cell.name();
    EXPECT_GT(rect.width(), 0) << cell.name();
    EXPECT_EQ(rect.width() % row.site_width, 0) << cell.name() << " is " << rect.width() << " nm wide";
}

void expect_metal1_on_grid(const geometry::Cell& cell)
{
    int metal1_shapes = 0;
    for (const auto& shape : cell.flattened()) {
        if (shape.layer.number != layers::metal1().number)
            continue;
        ++metal1_shapes;
        const auto& r = shape.rect;
        EXPECT_TRUE(r.x0 % 5 == 0 && r.y0 % 5 == 0 && r.x1 % 5 == 0 && r.y1 % 5 == 0)
            << cell.name() << " " << shape.layer.name << " " << shape.net << " (" << r.x0 << ", " << r.y0 << ", "
            << r.x1 << ", " << r.y1 << ")";
    }
    EXPECT_GT(metal1_shapes, 0) << cell.name();
}

// Inverter

TEST(Cells, InverterLabelsEverySignalOnce)
{
    auto cell = cell_of(source_path("specs/ilkeep_inv_1.toml"), real_row());
    int a_labels = 0;
    int y_labels = 0;
    for (const auto& label : cell->labels()) {
        a_labels += label.text == "A";
        y_labels += label.text == "Y";
    }
    EXPECT_EQ(a_labels, 1);
    EXPECT_EQ(y_labels, 1);
}

// Find a Via1 landing on a pin shape at a Metal2 and pin track crossing clear of the VDD line.
bool has_via1_landing(const geometry::Cell& cell, const RowTemplate& row, const std::string& net)
{
    Coord half_x = rules::V1_a / 2 + rules::V1_c1;
    Coord half_y = rules::V1_a / 2 + rules::V1_c;
    Coord width = cell.on_layer(layers::boundary()).front().rect.width();
    for (Coord x : metal2_tracks(row, width))
        for (Coord y : row.pin_tracks) {
            if (y == row.vdd_line_y)
                continue;
            geometry::Rect landing{x - half_x, y - half_y, x + half_x, y + half_y};
            for (const auto& shape : cell.on_layer(layers::metal1_pin()))
                if (shape.net == net && shape.rect.contains(landing))
                    return true;
        }
    return false;
}

TEST(Cells, InverterPinsHoldVia1LandingOnTrackCrossings)
{
    RowTemplate row = real_row();
    auto cell = cell_of(source_path("specs/ilkeep_inv_1.toml"), row);
    EXPECT_TRUE(has_via1_landing(*cell, row, "A"));
    EXPECT_TRUE(has_via1_landing(*cell, row, "Y"));
    EXPECT_FALSE(has_via1_landing(*cell, row, "VSS"));
}

TEST(Cells, NmosWiderThanBandIsRefused)
{
    std::string path = source_path("tests/cases/specs/nmos_band_overflow.toml");
    std::string message = runtime_error_of([&] { cell_of(path, real_row()); });
    EXPECT_TRUE(names_all(message, {path, "devices.MN.width"}));
}

// Write the real inverter spec with another PMOS width.
std::string inverter_with_pmos_width(const std::string& width, const TemporaryFolder& folder)
{
    std::ifstream in(source_path("specs/ilkeep_inv_1.toml"));
    std::stringstream text;
    text << in.rdbuf();
    std::string body = text.str();
    std::size_t device = body.find("[devices.MP]");
    std::size_t line = body.find("width = ", device);
    std::size_t end = body.find('\n', line);
    body.replace(line, end - line, "width = " + width);
    auto path = folder.path() / ("ilkeep_inv_pmos_" + width + ".toml");
    std::ofstream(path) << body;
    return path.string();
}

TEST(Cells, PmosAtBandBottomIsAcceptedAndOneStepPastIsRefused)
{
    RowTemplate row = real_row();
    TemporaryFolder folder;
    Coord band = row.pmos_top - row.pmos_bottom_min;
    ASSERT_EQ(band, 720);
    EXPECT_NO_THROW(cell_of(inverter_with_pmos_width("0.72", folder), row));
    std::string past = inverter_with_pmos_width("0.725", folder);
    EXPECT_TRUE(names_all(runtime_error_of([&] { cell_of(past, row); }), {past, "devices.MP.width"}));
}

TEST(Cells, TapUnderAnotherNameIsRefused)
{
    std::string path = source_path("tests/cases/specs/tap_renamed.toml");
    std::string message = runtime_error_of([&] { cell_of(path, real_row()); });
    EXPECT_TRUE(names_all(message, {path, "cell", "ilkeep_tap"}));
}

// Families without a layout

TEST(Cells, FlopVariantBHasNoLayoutAndIsRefused)
{
    EXPECT_TRUE(has_layout("inverter"));
    EXPECT_TRUE(has_layout("tap"));
    EXPECT_TRUE(has_layout("retention_flop", "A"));
    EXPECT_FALSE(has_layout("retention_flop", "B"));
    EXPECT_FALSE(has_layout("retention_flop"));
    std::string path = source_path("specs/ilkeep_rsdpffb_1.toml");
    std::string message = runtime_error_of([&] { cell_of(path, real_row()); });
    EXPECT_TRUE(names_all(message, {path, "family", "retention_flop/B", "no layout"}));
}

TEST(Cells, FlopPlanRefusesAVariantAWithoutScan)
{
    std::string path = source_path("tests/cases/specs/flop_a_no_scan.toml");
    std::string message = runtime_error_of([&] { cell_of(path, real_row()); });
    EXPECT_TRUE(names_all(message, {path, "options.scan", "scan and clear"})) << message;
}

// Every spec with a layout

// Keep a spec that does not read, so that its own test reports the error instead of the listing failing.
bool drawn(const std::string& path)
{
    try {
        CellSpec spec = read_spec(path);
        return has_layout(spec.family, spec.variant);
    } catch (const std::exception&) {
        return true;
    }
}

std::vector<std::string> spec_paths()
{
    std::vector<std::string> paths;
    for (const auto& entry : std::filesystem::directory_iterator(source_path("specs")))
        if (entry.path().extension() == ".toml" && drawn(entry.path().string()))
            paths.push_back(entry.path().string());
    std::sort(paths.begin(), paths.end());
    return paths;
}

class EverySpec : public ::testing::TestWithParam<std::string> {};

TEST_P(EverySpec, BoundaryFillsWholeSites)
{
    RowTemplate row = real_row();
    expect_boundary_fills_whole_sites(*cell_of(GetParam(), row), row);
}

TEST_P(EverySpec, Metal1OnGrid)
{
    expect_metal1_on_grid(*cell_of(GetParam(), real_row()));
}

INSTANTIATE_TEST_SUITE_P(Specs, EverySpec, ::testing::ValuesIn(spec_paths()),
                         [](const ::testing::TestParamInfo<std::string>& info) {
                             return std::filesystem::path(info.param).stem().string();
                         });

}  // namespace
}  // namespace ilkeep::cells
