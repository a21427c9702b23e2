// Cell builder tests
#include <memory>
#include <string>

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

TEST(Cells, InverterBoundaryFillsWholeSites)
{
    RowTemplate row = real_row();
    auto cell = cell_of(source_path("specs/ilkeep_inv_1.toml"), row);
    expect_boundary_fills_whole_sites(*cell, row);
}

TEST(Cells, InverterMetal1OnGrid)
{
    auto cell = cell_of(source_path("specs/ilkeep_inv_1.toml"), real_row());
    expect_metal1_on_grid(*cell);
}

TEST(Cells, InverterHasPinsForEverySignal)
{
    auto cell = cell_of(source_path("specs/ilkeep_inv_1.toml"), real_row());
    int a_pins = 0;
    int y_pins = 0;
    for (const auto& shape : cell->on_layer(layers::metal1_pin())) {
        a_pins += shape.net == "A";
        y_pins += shape.net == "Y";
    }
    EXPECT_EQ(a_pins, 1);
    EXPECT_EQ(y_pins, 1);
}

TEST(Cells, NmosWiderThanBandIsRefused)
{
    std::string path = source_path("tests/cases/specs/wide_nmos.toml");
    std::string message = runtime_error_of([&] { cell_of(path, real_row()); });
    EXPECT_TRUE(names_all(message, {path, "devices.MN.width"}));
}

// Tap

TEST(Cells, TapBoundaryFillsWholeSites)
{
    RowTemplate row = real_row();
    auto cell = cell_of(source_path("specs/ilkeep_tap.toml"), row);
    expect_boundary_fills_whole_sites(*cell, row);
}

TEST(Cells, TapMetal1OnGrid)
{
    auto cell = cell_of(source_path("specs/ilkeep_tap.toml"), real_row());
    expect_metal1_on_grid(*cell);
}

}  // namespace
}  // namespace ilkeep::cells
