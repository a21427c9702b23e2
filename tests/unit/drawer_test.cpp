// Plan drawer tests
#include <algorithm>
#include <iostream>
#include <memory>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "cells/cells.hpp"
#include "cells/plan.hpp"
#include "devices/devices.hpp"
#include "rules/sg13g2_rules.hpp"
#include "support.hpp"

namespace ilkeep::cells {
namespace {

namespace layers = devices::layers;
using geometry::Rect;
using ilkeep::testing::names_all;
using ilkeep::testing::runtime_error_of;
using ilkeep::testing::source_path;

RowTemplate real_row()
{
    return read_template(source_path("template/ilkeep_7t.toml"));
}

Device nmos(const std::string& name, const std::string& drain, const std::string& gate, const std::string& source,
            Coord width = 480)
{
    return {name, "sg13_lv_nmos", drain, gate, source, "VSS", width, 130, 1};
}

Device pmos(const std::string& name, const std::string& drain, const std::string& gate, const std::string& source,
            const std::string& body, Coord width = 720)
{
    return {name, "sg13_lv_pmos", drain, gate, source, body, width, 130, 1};
}

// Circuit with supplies as its only ports, so that no signal needs a pin
Circuit circuit_of(const std::string& name, std::vector<Device> devices)
{
    Circuit circuit;
    circuit.cell = name;
    circuit.family = "test";
    circuit.ports = {{"VDD", Direction::Supply, "POWER"}, {"VVDD", Direction::Supply, "POWER"},
                     {"VSS", Direction::Supply, "GROUND"}};
    circuit.devices = std::move(devices);
    return circuit;
}

// Left edges of the gates, in column order
std::vector<Coord> gate_edges(const geometry::Cell& cell)
{
    std::vector<Coord> edges;
    for (const auto& shape : cell.on_layer(layers::poly()))
        if (shape.rect.height() > 2 * rules::Cnt_a + 2 * rules::Cnt_d)
            edges.push_back(shape.rect.x0);
    std::sort(edges.begin(), edges.end());
    edges.erase(std::unique(edges.begin(), edges.end()), edges.end());
    return edges;
}

// Two NMOS sharing a contacted drain, with their gate contacts clear of every line

Circuit parallel_pair()
{
    return circuit_of("test_pair", {nmos("MN1", "Y", "A", "VSS"), nmos("MN2", "Y", "B", "VSS")});
}

Plan parallel_plan()
{
    Plan plan;
    plan.lower = "VSS MN1 Y MN2 VSS";
    plan.contact("A", 0, 1.26).contact("B", 1, 1.26);
    return plan;
}

TEST(Drawer, GoodPlanIsDrawnAtTheContactedPitch)
{
    auto cell = draw_plan(parallel_pair(), parallel_plan(), real_row());
    auto edges = gate_edges(*cell);
    ASSERT_EQ(edges.size(), 2u);
    Coord pitch = edges[1] - edges[0];
    std::cout << "parallel pair: pitch " << pitch << " nm\n";
    EXPECT_EQ(pitch, 130 + 2 * rules::Cnt_f + rules::Cnt_a);
}

TEST(Drawer, PitchOneStepBelowTheRuleIsRefused)
{
    Coord least = 130 + 2 * rules::Cnt_f + rules::Cnt_a;
    Plan plan = parallel_plan();
    plan.pitch(1, (least - rules::grid_nm) / 1000.0);
    std::string message = runtime_error_of([&] { draw_plan(parallel_pair(), plan, real_row()); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_pair", "column 1", "pitch", "Cnt.f"}));

    plan.pitch(1, least / 1000.0);
    auto cell = draw_plan(parallel_pair(), plan, real_row());
    auto edges = gate_edges(*cell);
    ASSERT_EQ(edges.size(), 2u);
    EXPECT_EQ(edges[1] - edges[0], least);
}

TEST(Drawer, WrongNetAtTerminalIsRefused)
{
    Plan plan = parallel_plan();
    plan.lower = "VSS MN1 Z MN2 VSS";
    std::string message = runtime_error_of([&] { draw_plan(parallel_pair(), plan, real_row()); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_pair", "column 0", "MN1", "Y", "Z"}));
}

TEST(Drawer, GateContactOfAnotherNetIsRefused)
{
    Plan plan = parallel_plan();
    plan.gate_contacts[1].net = "A";
    std::string message = runtime_error_of([&] { draw_plan(parallel_pair(), plan, real_row()); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_pair", "column 1", "A", "B"}));
}

TEST(Drawer, MetalTwoOnTheVddLineTrackIsRefused)
{
    RowTemplate row = real_row();
    Plan plan = parallel_plan();
    plan.contact("A", 1, 1.26);
    plan.gate_contacts.erase(plan.gate_contacts.begin() + 1);
    Circuit circuit = circuit_of("test_pair", {nmos("MN1", "Y", "A", "VSS"), nmos("MN2", "Y", "A", "VSS")});
    plan.wire2("A", row.vdd_line_y / 1000.0, gate(0), gate(1));
    std::string message = runtime_error_of([&] { draw_plan(circuit, plan, row); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_pair", "Metal2", "A", "VDD line"}));

    // Move the same wire one pin track down, which the drawer accepts
    plan.metal2.back().y = row.vdd_line_y - row.track_pitch;
    EXPECT_NO_THROW(draw_plan(circuit, plan, row));
}

TEST(Drawer, NetInTwoPiecesIsRefused)
{
    Circuit circuit = circuit_of("test_pair", {nmos("MN1", "Y", "A", "VSS"), nmos("MN2", "Y", "A", "VSS")});
    Plan plan = parallel_plan();
    plan.gate_contacts[1].net = "A";
    std::string message = runtime_error_of([&] { draw_plan(circuit, plan, real_row()); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_pair", "net A", "2 pieces"}));
}

TEST(Drawer, BarJoinsGatesAndRefusesAColumnOfAnotherNet)
{
    Circuit circuit = circuit_of("test_pair", {nmos("MN1", "Y", "A", "VSS"), nmos("MN2", "Y", "A", "VSS")});
    Plan plan;
    plan.lower = "VSS MN1 Y MN2 VSS";
    plan.contact("A", 0, 1.26).bar("A", 0, 1, 1.26);
    auto cell = draw_plan(circuit, plan, real_row());
    int contacts = 0;
    for (const auto& shape : cell->on_layer(layers::contact()))
        contacts += shape.rect.centre().y == 1260;
    EXPECT_EQ(contacts, 1);

    std::string message = runtime_error_of([&] { draw_plan(parallel_pair(), plan, real_row()); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_pair", "bar of A", "column 1"}));
}

// A gate between an uncontacted neighbour and a strap that crosses the gap between the bands

Circuit stack_with_output()
{
    return circuit_of("test_stack", {nmos("MN1", "X", "A", "VSS"), nmos("MN2", "Y", "B", "X"),
                                     pmos("MP2", "Y", "B", "VVDD", "VVDD")});
}

Plan stack_plan()
{
    Plan plan;
    plan.lower = "VSS MN1 ~X MN2 Y";
    plan.upper = ". | VVDD MP2 Y";
    plan.contact("A", 0, 1.26).contact("B", 1, 1.26);
    return plan;
}

TEST(Drawer, GateContactBesideCrossingStrapWidensTheUncontactedPitch)
{
    auto cell = draw_plan(stack_with_output(), stack_plan(), real_row());
    auto edges = gate_edges(*cell);
    ASSERT_EQ(edges.size(), 2u);
    Coord pitch = edges[1] - edges[0];
    std::cout << "stack: pitch " << pitch << " nm against " << 130 + rules::Gat_b << " nm uncontacted\n";
    EXPECT_GT(pitch, 130 + rules::Gat_b);

    // Hold the plan to the uncontacted pitch, which leaves the contact no room
    Plan plan = stack_plan();
    plan.pitch(1, (130 + rules::Gat_b) / 1000.0);
    std::string message = runtime_error_of([&] { draw_plan(stack_with_output(), plan, real_row()); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_stack", "column 1", "pitch", "gate contact", "B"}));

    // Accept the computed pitch, and refuse one grid step less
    plan.pitch(1, pitch / 1000.0);
    EXPECT_NO_THROW(draw_plan(stack_with_output(), plan, real_row()));
    plan.pitch(1, (pitch - rules::grid_nm) / 1000.0);
    EXPECT_TRUE(names_all(runtime_error_of([&] { draw_plan(stack_with_output(), plan, real_row()); }),
                          {"column 1", "pitch"}));
}

// An island PMOS with its VDD tie, beside a strip PMOS with its VVDD tie

Circuit island_circuit()
{
    Device island = pmos("MPI", "S", "G", "VDD", "VDD", 320);
    Device strip = pmos("MPS", "Z", "H", "VVDD", "VVDD", 720);
    return circuit_of("test_island", {island, strip});
}

Plan island_plan()
{
    Plan plan;
    plan.island = "+VDD | VDD MPI S | . | .";
    plan.upper = ". | . | VVDD MPS Z | +VVDD";
    plan.islands.push_back({0, 1, 0, 1});
    plan.contact("G", 1, 1.40).contact("H", 2, 1.30);
    plan.wire1("VDD", 0.98, line(0), line(1, 1));
    return plan;
}

Rect island_well(const geometry::Cell& cell)
{
    for (const auto& shape : cell.on_layer(layers::nwell()))
        if (shape.net == "VDD")
            return shape.rect;
    ADD_FAILURE() << "no VDD island";
    return {};
}

TEST(Drawer, IslandIsDrawnAtNwB1FromTheStrip)
{
    RowTemplate row = real_row();
    auto cell = draw_plan(island_circuit(), island_plan(), row);
    Rect island = island_well(*cell);
    EXPECT_EQ(island.y0, row.island_bottom_min);
    EXPECT_EQ(island.y1, row.island_top_max);

    // Find the strip piece right of the island and the VDD via
    Coord strip_left = -1;
    for (const auto& shape : cell->on_layer(layers::nwell()))
        if (shape.net == "VVDD" && shape.rect.x0 > island.x1)
            strip_left = shape.rect.x0;
    std::cout << "island " << island.x0 << " to " << island.x1 << " nm, strip from " << strip_left << " nm\n";
    EXPECT_EQ(strip_left - island.x1, rules::NW_b1);
    bool via_on_line = false;
    for (const auto& shape : cell->on_layer(layers::via1()))
        via_on_line = via_on_line || (shape.rect.centre().y == row.vdd_line_y && shape.rect.x0 < island.x1);
    EXPECT_TRUE(via_on_line);
}

TEST(Drawer, IslandOneStepTooCloseToTheStripIsRefused)
{
    auto cell = draw_plan(island_circuit(), island_plan(), real_row());
    auto edges = gate_edges(*cell);
    ASSERT_EQ(edges.size(), 2u);
    Coord pitch = edges[1] - edges[0];
    Plan plan = island_plan();
    plan.pitch(2, (pitch - rules::grid_nm) / 1000.0);
    std::string message = runtime_error_of([&] { draw_plan(island_circuit(), plan, real_row()); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_island", "column 2", "pitch", "NW.b1"}));
}

TEST(Drawer, StripPieceWithoutTieBesideAnIslandIsRefused)
{
    Plan plan = island_plan();
    plan.island = "+VDD | VDD MPI S | .";
    plan.upper = ". | . | VVDD MPS Z";
    std::string message = runtime_error_of([&] { draw_plan(island_circuit(), plan, real_row()); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_island", "strip piece", "VVDD tie"}));
}

TEST(Drawer, PmosOnVvddInTheIslandIsRefused)
{
    Circuit circuit = island_circuit();
    circuit.devices[0].body = "VVDD";
    circuit.devices[0].source = "VVDD";
    Plan plan = island_plan();
    plan.island = "+VDD | VVDD MPI S | . | .";
    std::string message = runtime_error_of([&] { draw_plan(circuit, plan, real_row()); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_island", "column 1", "MPI", "VDD"}));
}

// Every cell drawn from a plan

TEST(Drawer, EveryPlannedFamilyDrawsItsSpec)
{
    RowTemplate row = real_row();
    for (const char* relative : {"specs/ilkeep_inv_1.toml", "specs/ilkeep_tap.toml", "specs/ilkeep_pgen_1.toml"}) {
        CellSpec spec = read_spec(source_path(relative));
        auto cell = build_cell(build_circuit(spec), spec, row);
        Rect box = cell->on_layer(layers::boundary()).front().rect;
        std::cout << spec.cell << ": " << box.width() << " by " << box.height() << " nm\n";
        EXPECT_EQ(box.width() % row.site_width, 0) << spec.cell;
    }
}

}  // namespace
}  // namespace ilkeep::cells
