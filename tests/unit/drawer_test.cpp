// Plan drawer tests
#include <algorithm>
#include <iostream>
#include <limits>
#include <memory>
#include <set>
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
            Coord width = 480, Coord length = 130)
{
    return {name, "sg13_lv_nmos", drain, gate, source, "VSS", width, length, 1};
}

Device pmos(const std::string& name, const std::string& drain, const std::string& gate, const std::string& source,
            const std::string& body, Coord width = 720, Coord length = 130)
{
    return {name, "sg13_lv_pmos", drain, gate, source, body, width, length, 1};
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

// Active height around one contact
constexpr Coord contact_width = rules::Cnt_a + 2 * rules::Cnt_c;

std::vector<Rect> rects_of(const geometry::Cell& cell, const geometry::Layer& layer, const std::string& net = "")
{
    std::vector<Rect> rects;
    for (const auto& shape : cell.on_layer(layer))
        if (net.empty() || shape.net == net)
            rects.push_back(shape.rect);
    std::sort(rects.begin(), rects.end(),
              [](const Rect& a, const Rect& b) { return a.x0 != b.x0 ? a.x0 < b.x0 : a.y0 < b.y0; });
    return rects;
}

// Rectangles between two heights
std::vector<Rect> between_heights(const std::vector<Rect>& rects, Coord y0, Coord y1)
{
    std::vector<Rect> inside;
    for (const auto& rect : rects)
        if (rect.y0 >= y0 && rect.y1 <= y1)
            inside.push_back(rect);
    return inside;
}

// Gates of one net, left to right, without pads and bars
std::vector<Rect> gates_of(const geometry::Cell& cell, const std::string& net)
{
    std::vector<Rect> gates;
    for (const auto& rect : rects_of(cell, layers::poly(), net))
        if (rect.height() > rules::Cnt_a + 2 * rules::Cnt_d)
            gates.push_back(rect);
    return gates;
}

Coord top_of(const std::vector<Rect>& rects)
{
    Coord top = std::numeric_limits<Coord>::min();
    for (const auto& rect : rects)
        top = std::max(top, rect.y1);
    return top;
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

TEST(Drawer, NmosPastTheIslandCornerWithinNwDIsRefused)
{
    RowTemplate row = real_row();
    CellSpec spec = read_spec(source_path("specs/ilkeep_rsdpffa_1.toml"));
    Circuit circuit = build_circuit(spec);
    Plan plan = retention_flop_plan(circuit, spec);
    ASSERT_EQ(circuit.device("MPASS2").width, 560);
    EXPECT_NO_THROW(draw_plan(circuit, plan, row));

    // Widen the pass device beside the island by one grid step, past the plan's own range
    for (auto& device : circuit.devices)
        if (device.name == "MPASS2")
            device.width += rules::grid_nm;
    std::string message = runtime_error_of([&] { draw_plan(circuit, plan, row); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"devices.MPASS2.width", "NW.d", "island's NWell"}));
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

// Devices narrower than a contact

Circuit narrow_inverter(Coord width)
{
    return circuit_of("test_narrow", {nmos("MN", "Y", "A", "VSS", width), pmos("MP", "Y", "A", "VVDD", "VVDD", width)});
}

Plan narrow_plan()
{
    Plan plan;
    plan.lower = "VSS MN Y";
    plan.upper = "VVDD MP Y";
    plan.contact("A", 0, 1.26);
    return plan;
}

TEST(Drawer, NarrowDeviceGetsPadsAndContactsFurtherFromItsGate)
{
    RowTemplate row = real_row();
    Coord width = contact_width - rules::grid_nm;
    auto cell = draw_plan(narrow_inverter(width), narrow_plan(), row);
    auto gates = gates_of(*cell, "A");
    ASSERT_EQ(gates.size(), 1u);
    const Rect& gate = gates.front();
    auto actives = rects_of(*cell, layers::activ());
    auto contacts = rects_of(*cell, layers::contact());
    Coord distance = std::max(rules::Cnt_f, rules::Gat_d + rules::Cnt_c);

    // Pads on each band's outer edge
    struct Heights {
        Coord device_y0;
        Coord device_y1;
        Coord pad_y0;
        Coord pad_y1;
    };
    const Heights bands[] = {
        {row.nmos_bottom, row.nmos_bottom + width, row.nmos_bottom, row.nmos_bottom + contact_width},
        {row.pmos_top - width, row.pmos_top, row.pmos_top - contact_width, row.pmos_top}};
    for (const auto& band : bands) {
        auto ends = between_heights(contacts, band.pad_y0, band.pad_y1);
        ASSERT_EQ(ends.size(), 2u);
        std::cout << "narrow device: contacts " << gate.x0 - ends[0].x1 << " and " << ends[1].x0 - gate.x1
                  << " nm from the gate\n";
        EXPECT_EQ(gate.x0 - ends[0].x1, distance);
        EXPECT_EQ(ends[1].x0 - gate.x1, distance);
        for (const auto& end : ends) {
            Rect pad{end.x0 - rules::Cnt_c, band.pad_y0, end.x1 + rules::Cnt_c, band.pad_y1};
            EXPECT_NE(std::find(actives.begin(), actives.end(), pad), actives.end()) << "no pad at " << end.x0;
        }
        Rect device{ends[0].x0 - rules::Cnt_c, band.device_y0, ends[1].x1 + rules::Cnt_c, band.device_y1};
        EXPECT_NE(std::find(actives.begin(), actives.end(), device), actives.end());
    }

    // As wide as a contact
    cell = draw_plan(narrow_inverter(contact_width), narrow_plan(), row);
    Rect wide_gate = gates_of(*cell, "A").front();
    for (const auto& band : bands) {
        auto ends = between_heights(rects_of(*cell, layers::contact()), band.pad_y0, band.pad_y1);
        ASSERT_EQ(ends.size(), 2u);
        EXPECT_EQ(wide_gate.x0 - ends[0].x1, rules::Cnt_f);
        EXPECT_EQ(ends[1].x0 - wide_gate.x1, rules::Cnt_f);
    }
    EXPECT_EQ(rects_of(*cell, layers::activ()).size(), 2u);
}

TEST(Drawer, DeviceOneStepBelowActAIsRefused)
{
    Circuit circuit = narrow_inverter(rules::Act_a - rules::grid_nm);
    std::string message = runtime_error_of([&] { draw_plan(circuit, narrow_plan(), real_row()); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_narrow", "devices.MN.width", "Act.a"}));

    auto cell = draw_plan(narrow_inverter(rules::Act_a), narrow_plan(), real_row());
    int devices = 0;
    for (const auto& active : rects_of(*cell, layers::activ()))
        devices += active.height() == rules::Act_a;
    EXPECT_EQ(devices, 2);
}

// Two devices of unequal width on one diffusion

TEST(Drawer, WiderActiveStepsBackGatDFromTheNarrowerGate)
{
    for (auto [left, right] : {std::pair<Coord, Coord>{480, 300}, {300, 480}}) {
        Circuit circuit =
            circuit_of("test_step", {nmos("MN1", "Y", "A", "VSS", left), nmos("MN2", "Y", "B", "VSS", right)});
        auto cell = draw_plan(circuit, parallel_plan(), real_row());
        Rect left_gate = gates_of(*cell, "A").front();
        Rect right_gate = gates_of(*cell, "B").front();
        auto actives = rects_of(*cell, layers::activ());
        ASSERT_EQ(actives.size(), 2u);
        const Rect& wide = left > right ? actives[0] : actives[1];
        const Rect& narrow = left > right ? actives[1] : actives[0];
        EXPECT_EQ(wide.height(), std::max(left, right));
        EXPECT_EQ(narrow.height(), std::min(left, right));
        if (left > right) {
            EXPECT_EQ(right_gate.x0 - wide.x1, rules::Gat_d);
            EXPECT_EQ(narrow.x0, left_gate.x1);
        } else {
            EXPECT_EQ(wide.x0 - left_gate.x1, rules::Gat_d);
            EXPECT_EQ(narrow.x1, right_gate.x0);
        }
    }
}

// Without a contact in the shared diffusion, the step Gat.d from the narrower gate must still leave the wider active
// Act.c past its own gate, which the kit's maximal deck checks
TEST(Drawer, UncontactedStepLeavesTheWiderActiveActCPastItsGate)
{
    for (auto [left, right] : {std::pair<Coord, Coord>{480, 300}, {300, 480}}) {
        Circuit circuit =
            circuit_of("test_step", {nmos("MN1", "X", "A", "VSS", left), nmos("MN2", "Y", "B", "X", right)});
        Plan plan;
        plan.lower = "VSS MN1 ~X MN2 Y";
        plan.contact("A", 0, 1.26).contact("B", 1, 1.80);
        auto cell = draw_plan(circuit, plan, real_row());
        Rect left_gate = gates_of(*cell, "A").front();
        Rect right_gate = gates_of(*cell, "B").front();
        auto actives = rects_of(*cell, layers::activ());
        ASSERT_EQ(actives.size(), 2u);
        const Rect& wide = left > right ? actives[0] : actives[1];
        Coord beyond = left > right ? wide.x1 - left_gate.x1 : right_gate.x0 - wide.x0;
        std::cout << "uncontacted step: wider active ends " << beyond << " nm past its gate\n";
        EXPECT_EQ(beyond, rules::Act_c);
        EXPECT_EQ(right_gate.x0 - left_gate.x1, rules::Gat_d + rules::Act_c);

        // Refuse a plan pitch one grid step below
        plan.pitch(1, (left_gate.x1 - left_gate.x0 + rules::Gat_d + rules::Act_c - 5) / 1000.0);
        std::string message = runtime_error_of([&] { draw_plan(circuit, plan, real_row()); });
        EXPECT_TRUE(names_all(message, {"column 1", "Act.c"})) << message;
    }
}

// A device narrower than a contact beside a wider one in the other band of its column, on one net

// Contacts of one band, left to right
std::vector<Rect> band_contacts(const geometry::Cell& cell, Coord y0, Coord y1)
{
    return between_heights(rects_of(cell, layers::contact()), y0, y1);
}

// Metal1 of a net that covers every given contact
bool one_strap_covers(const geometry::Cell& cell, const std::string& net, const std::vector<Rect>& contacts)
{
    for (const auto& metal : rects_of(cell, layers::metal1(), net)) {
        bool all = true;
        for (const auto& contact : contacts)
            all = all && metal.contains(contact);
        if (all)
            return true;
    }
    return false;
}

TEST(Drawer, EndContactsOfOneNetAlignAcrossTheBands)
{
    RowTemplate row = real_row();
    Coord narrow = contact_width - 100;
    Coord far = rules::Gat_d + rules::Cnt_c;
    for (bool narrow_lower : {true, false}) {
        for (int side : {-1, +1}) {
            Coord lower_width = narrow_lower ? narrow : 480;
            Coord upper_width = narrow_lower ? 720 : narrow;
            Circuit circuit = circuit_of("test_align", {nmos("MN", "Y", "A", "VSS", lower_width),
                                                        pmos("MP", "Y", "A", "VVDD", "VVDD", upper_width)});
            Plan plan = narrow_plan();
            if (side > 0) {
                plan.lower = "Y MN VSS";
                plan.upper = "Y MP VVDD";
            }
            plan.wire1("Y", 1.26, line(side > 0 ? 0 : 1), line(side > 0 ? 0 : 1));
            auto cell = draw_plan(circuit, plan, row);
            Rect gate = gates_of(*cell, "A").front();

            // Take the contact of Y in each band, on the side of the gate where Y lies
            auto lower = band_contacts(*cell, row.nmos_bottom, row.nmos_top_max);
            auto upper = band_contacts(*cell, row.pmos_bottom_min, row.pmos_top);
            auto on_side = [&](const std::vector<Rect>& contacts) {
                std::vector<Rect> found;
                for (const auto& contact : contacts)
                    if (side < 0 ? contact.x0 >= gate.x1 : contact.x1 <= gate.x0)
                        found.push_back(contact);
                return found;
            };
            auto lower_y = on_side(lower);
            auto upper_y = on_side(upper);
            ASSERT_FALSE(lower_y.empty());
            ASSERT_FALSE(upper_y.empty());
            Coord distance = side < 0 ? lower_y.front().x0 - gate.x1 : gate.x0 - lower_y.front().x1;
            std::cout << (narrow_lower ? "narrow NMOS" : "narrow PMOS") << ", Y on the " << (side < 0 ? "right" : "left")
                      << ": contacts at " << lower_y.front().x0 << " and " << upper_y.front().x0 << " nm, " << distance
                      << " nm from the gate\n";
            for (const auto& contact : upper_y)
                EXPECT_EQ(contact.x0, lower_y.front().x0);
            EXPECT_EQ(distance, far);
            std::vector<Rect> both = lower_y;
            both.insert(both.end(), upper_y.begin(), upper_y.end());
            EXPECT_TRUE(one_strap_covers(*cell, "Y", both));

            // Hold the wider device's moved contact Cnt.c inside its active
            Coord wide_y0 = narrow_lower ? row.pmos_top - upper_width : row.nmos_bottom;
            Coord wide_y1 = narrow_lower ? row.pmos_top : row.nmos_bottom + lower_width;
            const Rect& moved = narrow_lower ? upper_y.front() : lower_y.front();
            bool enclosed = false;
            for (const auto& active : rects_of(*cell, layers::activ()))
                if (active.y0 == wide_y0 && active.y1 == wide_y1)
                    enclosed = side < 0 ? active.x1 - moved.x1 == rules::Cnt_c : moved.x0 - active.x0 == rules::Cnt_c;
            EXPECT_TRUE(enclosed);
        }
    }
}

TEST(Drawer, SharedContactsOfOneNetAlignAcrossTheBands)
{
    RowTemplate row = real_row();
    Coord narrow = contact_width - 100;
    for (bool narrow_left_below : {true, false}) {
        Coord left_lower = narrow_left_below ? narrow : 480;
        Coord right_lower = narrow_left_below ? 480 : narrow;
        Coord left_upper = narrow_left_below ? 720 : narrow;
        Coord right_upper = narrow_left_below ? narrow : 720;
        Circuit circuit = circuit_of("test_align", {nmos("MN1", "Y", "A", "VSS", left_lower),
                                                    nmos("MN2", "Y", "B", "VSS", right_lower),
                                                    pmos("MP1", "Y", "A", "VVDD", "VVDD", left_upper),
                                                    pmos("MP2", "Y", "B", "VVDD", "VVDD", right_upper)});
        Plan plan;
        plan.lower = "VSS MN1 Y MN2 VSS";
        plan.upper = "VVDD MP1 Y MP2 VVDD";
        plan.contact("A", 0, 1.26).contact("B", 1, 1.26);
        plan.wire1("Y", 1.68, line(1), line(1));
        auto cell = draw_plan(circuit, plan, row);
        Rect left_gate = gates_of(*cell, "A").front();
        Rect right_gate = gates_of(*cell, "B").front();

        // Each band's clearances fit in 0.03 um less, but one x needs the narrower devices' clearance on both sides
        Coord far = rules::Gat_d + rules::Cnt_c;
        auto inside = [&](const std::vector<Rect>& contacts) {
            std::vector<Rect> found;
            for (const auto& contact : contacts)
                if (contact.x0 >= left_gate.x1 && contact.x1 <= right_gate.x0)
                    found.push_back(contact);
            return found;
        };
        auto lower = inside(band_contacts(*cell, row.nmos_bottom, row.nmos_top_max));
        auto upper = inside(band_contacts(*cell, row.pmos_bottom_min, row.pmos_top));
        ASSERT_FALSE(lower.empty());
        ASSERT_FALSE(upper.empty());
        Coord gap = right_gate.x0 - left_gate.x1;
        std::cout << (narrow_left_below ? "narrow left NMOS" : "narrow left PMOS") << ": shared contacts at "
                  << lower.front().x0 << " and " << upper.front().x0 << " nm, gates " << gap << " nm apart\n";
        for (const auto& contact : upper)
            EXPECT_EQ(contact.x0, lower.front().x0);
        EXPECT_EQ(gap, 2 * far + rules::Cnt_a);
        EXPECT_GE(lower.front().x0 - left_gate.x1, far);
        EXPECT_GE(right_gate.x0 - lower.front().x1, far);
        std::vector<Rect> both = lower;
        both.insert(both.end(), upper.begin(), upper.end());
        EXPECT_TRUE(one_strap_covers(*cell, "Y", both));

        // Refuse a plan pitch below the one that both bands' clearances need
        plan.pitch(1, (130 + 2 * far + rules::Cnt_a - rules::grid_nm) / 1000.0);
        std::string message = runtime_error_of([&] { draw_plan(circuit, plan, row); });
        std::cout << "refused: " << message << "\n";
        EXPECT_TRUE(names_all(message, {"test_align", "column 1", "pitch", "shared contacts of Y"}));
    }
}

// A tie that shares a column with a device of another band

Circuit tie_circuit()
{
    return circuit_of("test_tie", {nmos("MN1", "Y", "A", "VSS")});
}

Plan tie_plan(double contact_y)
{
    Plan plan;
    plan.lower = "VSS MN1 Y";
    plan.upper = "+VVDD";
    plan.contact("A", 0, contact_y);
    return plan;
}

TEST(Drawer, TieSharesAColumnUntilTheGateComesWithinGatD)
{
    RowTemplate row = real_row();
    auto cell = draw_plan(tie_circuit(), tie_plan(1.31), row);
    auto ties = between_heights(rects_of(*cell, layers::activ()), row.nwell_bottom, row.nwell_top);
    auto gates = gates_of(*cell, "A");
    ASSERT_EQ(ties.size(), 1u);
    ASSERT_EQ(gates.size(), 1u);
    EXPECT_EQ(ties[0].x0, gates[0].x0);
    EXPECT_EQ(ties[0].y0 - top_of(rects_of(*cell, layers::poly(), "A")), rules::Gat_d);

    std::string message = runtime_error_of([&] { draw_plan(tie_circuit(), tie_plan(1.315), row); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_tie", "column 0", "gate of A", "Gat.d", "VVDD tie"}));
}

// A gate whose contact takes its poly past the end of an active in another band

TEST(Drawer, GatePassingAnotherBandKeepsGatDFromTheActiveEnd)
{
    RowTemplate row = real_row();
    Circuit circuit = circuit_of("test_pass", {nmos("MN1", "Y", "A", "VSS"), pmos("MP1", "Z", "B", "VVDD", "VVDD")});
    for (bool active_right : {true, false}) {
        Plan plan;
        plan.lower = active_right ? "VSS MN1 Y | ." : ". | VSS MN1 Y";
        plan.upper = active_right ? ". | VVDD MP1 Z" : "Z MP1 VVDD | .";
        int column = active_right ? 0 : 1;
        plan.contact("A", column, 2.10).contact("B", 1 - column, 1.26);
        auto cell = draw_plan(circuit, plan, row);
        Rect gate = gates_of(*cell, "A").front();
        auto actives = between_heights(rects_of(*cell, layers::activ()), row.pmos_bottom_min, row.pmos_top);
        ASSERT_EQ(actives.size(), 1u);
        Coord space = active_right ? actives[0].x0 - gate.x1 : gate.x0 - actives[0].x1;
        EXPECT_EQ(space, rules::Gat_d);

        auto edges = gate_edges(*cell);
        ASSERT_EQ(edges.size(), 2u);
        plan.pitch(1, (edges[1] - edges[0] - rules::grid_nm) / 1000.0);
        std::string message = runtime_error_of([&] { draw_plan(circuit, plan, row); });
        std::cout << "refused: " << message << "\n";
        EXPECT_TRUE(names_all(message, {"test_pass", "column 1", "pitch", "Gat.d from the gate of A"}));
    }
}

// A longer gate beside a joined pair of unequal width in the other band

Circuit overhang_circuit()
{
    return circuit_of("test_overhang", {nmos("MN1", "Y", "A", "VSS", 480, 200),
                                        pmos("MP0", "Z", "B", "VVDD", "VVDD", 300),
                                        pmos("MP1", "W", "B", "VVDD", "VVDD", 300),
                                        pmos("MP2", "W", "C", "VVDD", "VVDD", 720)});
}

Plan overhang_plan(double contact_y)
{
    Plan plan;
    plan.lower = ". | VSS MN1 Y | .";
    plan.upper = "Z MP0 VVDD MP1 W MP2 VVDD";
    plan.contact("B", 0, 1.80).bar("B", 0, 1, 1.80);
    plan.contact("C", 2, 1.26).contact("A", 1, contact_y);
    return plan;
}

// MP2's active starts at MP1's gate, under the end of MN1's longer gate. No pitch keeps a gate from a joined
// active, so the final check must refuse the contact that brings the gate within Gat.d of it.
TEST(Drawer, GateWithinGatDOfAnotherDevicesActiveIsRefused)
{
    RowTemplate row = real_row();
    auto cell = draw_plan(overhang_circuit(), overhang_plan(1.38), row);
    Rect gate = gates_of(*cell, "A").front();
    Rect wide;
    for (const auto& active : rects_of(*cell, layers::activ()))
        if (active.height() == 720)
            wide = active;
    EXPECT_GE(gate.x1, wide.x0);
    EXPECT_EQ(wide.y0 - top_of(rects_of(*cell, layers::poly(), "A")), rules::Gat_d);

    std::string message = runtime_error_of([&] { draw_plan(overhang_circuit(), overhang_plan(1.385), row); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_overhang", "column 1", "gate of A", "Gat.d", "active"}));
}

// Anchors

TEST(Drawer, BetweenAnchorTakesTheMiddleOfTheSpaceBetweenTwoGates)
{
    for (auto [left, right] : {std::pair<Coord, Coord>{130, 200}, {200, 130}}) {
        Circuit circuit = circuit_of("test_between", {nmos("MN1", "Y", "A", "VSS", 480, left),
                                                      nmos("MN2", "Y", "B", "VSS", 480, right)});
        Plan plan = parallel_plan();
        plan.wire1("A", 1.68, gate(0), between(1));
        auto cell = draw_plan(circuit, plan, real_row());
        Coord middle = (gates_of(*cell, "A").front().x1 + gates_of(*cell, "B").front().x0) / 2;
        middle -= middle % rules::grid_nm;
        Coord end = std::numeric_limits<Coord>::min();
        for (const auto& rect : rects_of(*cell, layers::metal1(), "A"))
            if (rect.y0 == 1680 - rules::M1_a / 2)
                end = std::max(end, rect.x1 - rules::M1_a / 2);
        std::cout << "gate lengths " << left << " and " << right << ": wire ends at " << end << " nm\n";
        EXPECT_EQ(end, middle);
    }
}

TEST(Drawer, LineAnchorWithoutSideTakesTheSharedDiffusion)
{
    RowTemplate row = real_row();
    Circuit circuit = circuit_of("test_line", {nmos("MN1", "Y", "A", "VSS"), nmos("MN2", "Y", "B", "VSS"),
                                               pmos("MP1", "Y", "A", "VVDD", "VVDD", 200)});
    Plan plan;
    plan.lower = "VSS MN1 Y MN2 VSS";
    plan.upper = "VVDD MP1 Y | .";
    plan.contact("A", 0, 1.40).contact("B", 1, 1.40);
    plan.wire1("Y", 1.00, line(1), line(1, -1));
    auto cell = draw_plan(circuit, plan, row);

    // Shared and end contacts on line 1
    Coord left = gates_of(*cell, "A").front().x1;
    Coord right = gates_of(*cell, "B").front().x0;
    Rect shared;
    Rect end;
    for (const auto& contact : rects_of(*cell, layers::contact())) {
        if (contact.x0 < left || contact.x1 > right)
            continue;
        if (contact.y1 <= row.nmos_top_max)
            shared = contact;
        if (contact.y0 >= row.pmos_bottom_min)
            end = contact;
    }
    ASSERT_NE(shared.centre().x, end.centre().x);
    bool reaches = false;
    for (const auto& rect : rects_of(*cell, layers::metal1(), "Y"))
        reaches = reaches || (rect.centre().x == shared.centre().x && rect.y0 <= shared.y0 &&
                              rect.y1 == 1000 + rules::M1_a / 2);
    EXPECT_TRUE(reaches);

    // Draw ends only, without a shared diffusion, where the narrow PMOS's end contact sets both bands' x
    Circuit ends = circuit_of("test_line", {nmos("MN1", "Y", "A", "VSS"), pmos("MP1", "Y", "A", "VVDD", "VVDD", 200)});
    plan.lower = "VSS MN1 Y";
    plan.upper = "VVDD MP1 Y";
    plan.gate_contacts.pop_back();
    auto aligned = draw_plan(ends, plan, row);
    Coord gate_right = gates_of(*aligned, "A").front().x1;
    std::set<Coord> end_x;
    for (const auto& contact : rects_of(*aligned, layers::contact()))
        if (contact.x0 > gate_right)
            end_x.insert(contact.centre().x);
    std::cout << "end contacts right of the gate at " << end_x.size() << " x positions\n";
    EXPECT_EQ(end_x.size(), 1u);
}

TEST(Drawer, LineAnchorWithoutSideIsRefusedBetweenEndsOnBothSides)
{
    RowTemplate row = real_row();
    Circuit circuit = circuit_of("test_line", {nmos("MN1", "Y", "A", "VSS"), pmos("MP1", "Y", "B", "VVDD", "VVDD")});
    Plan plan;
    plan.lower = "VSS MN1 Y | .";
    plan.upper = ". | Y MP1 VVDD";
    plan.contact("A", 0, 1.26).contact("B", 1, 1.26);
    plan.wire1("Y", 1.00, line(1, -1), line(1, +1));
    auto cell = draw_plan(circuit, plan, row);

    // Take the NMOS contact right of A and the PMOS contact left of B, both of Y
    Coord a_right = gates_of(*cell, "A").front().x1;
    Coord b_left = gates_of(*cell, "B").front().x0;
    std::vector<Coord> ends;
    for (const auto& contact : rects_of(*cell, layers::contact())) {
        bool lower = contact.y1 <= row.nmos_top_max && contact.x0 >= a_right;
        bool upper = contact.y0 >= row.pmos_bottom_min && contact.x1 <= b_left;
        if (lower || upper)
            ends.push_back(contact.x0);
    }
    std::sort(ends.begin(), ends.end());
    ends.erase(std::unique(ends.begin(), ends.end()), ends.end());
    std::cout << "ends on both sides of line 1: " << ends.size() << " places\n";
    EXPECT_EQ(ends.size(), 2u);

    plan.metal1.back().from = line(1);
    std::string message = runtime_error_of([&] { draw_plan(circuit, plan, row); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_line", "line 1", "Y", "needs a side"}));
}

// Bars that pass over the gate of another net

Circuit bar_circuit()
{
    return circuit_of("test_bar", {nmos("MN1", "Y", "A", "VSS"), nmos("MN2", "Y", "B", "VSS"),
                                   nmos("MN3", "Z", "A", "VSS"), nmos("MN4", "Z", "A", "VSS")});
}

// A's one contact reaches column 3 through the bars over columns 0 to 2 and 2 to 3
Plan bar_plan(double b_contact_y)
{
    Plan plan;
    plan.lower = "VSS MN1 Y MN2 VSS MN3 Z MN4 VSS";
    plan.contact("A", 0, 1.60).contact("B", 1, b_contact_y);
    plan.bar("A", 0, 2, 1.60).bar("A", 2, 3, 1.26);
    return plan;
}

TEST(Drawer, BarPassesOverAGateOfAnotherNetAtGatB)
{
    auto cell = draw_plan(bar_circuit(), bar_plan(1.205), real_row());
    Rect b_gate = gates_of(*cell, "B").front();
    Rect over;
    for (const auto& rect : rects_of(*cell, layers::poly(), "A"))
        if (rect.height() == rules::Gat_a && rect.x0 < b_gate.x0 && rect.x1 > b_gate.x1)
            over = rect;
    ASSERT_FALSE(over.empty());
    EXPECT_EQ(over.y0 - top_of(rects_of(*cell, layers::poly(), "B")), rules::Gat_b);

    std::string message = runtime_error_of([&] { draw_plan(bar_circuit(), bar_plan(1.21), real_row()); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_bar", "GatPoly", "B", "Gat.b"}));
}

TEST(Drawer, BarWithAnEndOnAnotherNetIsRefused)
{
    Plan plan = bar_plan(1.10);
    plan.bars.front().first = 1;
    std::string message = runtime_error_of([&] { draw_plan(bar_circuit(), plan, real_row()); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_bar", "bar of A", "column 1", "no gate of A"}));

    plan = bar_plan(1.10);
    plan.bars.front().last = 1;
    message = runtime_error_of([&] { draw_plan(bar_circuit(), plan, real_row()); });
    EXPECT_TRUE(names_all(message, {"test_bar", "bar of A", "column 1", "no gate of A"}));
}

TEST(Drawer, GateContactReachesThroughAChainOfBars)
{
    auto cell = draw_plan(bar_circuit(), bar_plan(1.10), real_row());
    auto gates = gates_of(*cell, "A");
    ASSERT_EQ(gates.size(), 3u);
    bool joined = false;
    for (const auto& rect : rects_of(*cell, layers::poly(), "A"))
        joined = joined || (rect.height() == rules::Gat_a && rect.x0 <= gates[1].x0 && rect.x1 >= gates[2].x1);
    EXPECT_TRUE(joined);

    // Drop the first bar, which leaves columns 2 and 3 without a contact
    Plan plan = bar_plan(1.10);
    plan.bars.erase(plan.bars.begin());
    std::string message = runtime_error_of([&] { draw_plan(bar_circuit(), plan, real_row()); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_bar", "column 2", "gate of A", "no contact"}));
}

// Three gates whose contacts leave the middle gate's pin no Metal2 track

Circuit pin_circuit()
{
    Circuit circuit = circuit_of("test_pin", {nmos("MN1", "Y", "B", "VSS"), nmos("MN2", "Y", "A", "VSS"),
                                              nmos("MN3", "Z", "C", "VSS")});
    circuit.ports.push_back({"A", Direction::Input, "SIGNAL"});
    return circuit;
}

Plan pin_plan(double pin_y)
{
    Plan plan;
    plan.lower = "VSS MN1 Y MN2 VSS MN3 Z";
    plan.contact("B", 0, 1.26).contact("A", 1, 1.26).contact("C", 2, 1.26);
    plan.pin("A", pin_y, gate(1));
    return plan;
}

TEST(Drawer, PinWithoutATrackWidensAGapUntilOneReachesIt)
{
    RowTemplate row = real_row();
    auto cell = draw_plan(pin_circuit(), pin_plan(1.26), row);
    auto edges = gate_edges(*cell);
    ASSERT_EQ(edges.size(), 3u);
    Coord contacted = 130 + 2 * rules::Cnt_f + rules::Cnt_a;
    Coord widened = edges[2] - edges[1] - contacted;
    std::cout << "pin: gap 2 widened by " << widened << " nm\n";
    EXPECT_EQ(edges[1] - edges[0], contacted);
    EXPECT_GT(widened, 0);
    EXPECT_LE(widened, 2 * row.metal2_pitch);
    EXPECT_EQ(widened % 50, 0);

    // Landing on a Metal2 track
    const geometry::Label* label = nullptr;
    for (const auto& candidate : cell->labels())
        if (candidate.text == "A")
            label = &candidate;
    ASSERT_NE(label, nullptr);
    EXPECT_EQ(label->position.y, 1260);
    EXPECT_EQ((label->position.x - row.metal2_x_offset) % row.metal2_pitch, 0);
    Rect landing = Rect::centred(label->position, rules::V1_a + 2 * rules::V1_c1, rules::V1_a + 2 * rules::V1_c);
    auto metal = rects_of(*cell, layers::metal1(), "A");
    EXPECT_NE(std::find(metal.begin(), metal.end(), landing), metal.end());
}

TEST(Drawer, PinThatNoWideningReachesIsRefused)
{
    // Hold the gap right of the gate at the contacted pitch, which keeps the VSS contact Cnt.f from the gate. Metal1
    // leaving the gate at 0.84 um then comes within M1.b of its strap either way, which no widening on the left cures.
    Plan plan = pin_plan(0.84);
    plan.pitch(2, 0.51);
    std::string message = runtime_error_of([&] { draw_plan(pin_circuit(), plan, real_row()); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {"test_pin", "pin of A", "0.84 um", "no Metal2 track"}));

    // Gaps with plan pitches
    plan = pin_plan(1.26);
    plan.pitch(1, 0.51).pitch(2, 0.51);
    message = runtime_error_of([&] { draw_plan(pin_circuit(), plan, real_row()); });
    EXPECT_TRUE(names_all(message, {"test_pin", "pin of A", "1.26 um", "no Metal2 track"}));
}

// Two VVDD ties whose pSD cuts leave a sliver of the strip between them

TEST(Drawer, PsdSliverBetweenTwoTieCutsIsLeftOut)
{
    RowTemplate row = real_row();
    // One grid step below pSD.a, then at it
    for (double pitch : {0.965, 0.970}) {
        Plan plan;
        plan.upper = "+VVDD | +VVDD";
        plan.pitch(1, pitch);
        auto cell = draw_plan(circuit_of("test_sliver", {}), plan, row);
        auto ties = rects_of(*cell, layers::activ());
        ASSERT_EQ(ties.size(), 2u);
        std::vector<Rect> middle;
        for (const auto& rect : rects_of(*cell, layers::psd()))
            if (rect.x0 >= ties[0].x1 && rect.x1 <= ties[1].x0)
                middle.push_back(rect);
        Coord sliver = ties[1].x0 - ties[0].x1 - 2 * rules::pSD_d;
        std::cout << "tie pitch " << pitch << " um: sliver " << sliver << " nm, " << middle.size() << " pieces\n";
        if (sliver < rules::pSD_a) {
            EXPECT_EQ(sliver, rules::pSD_a - rules::grid_nm);
            EXPECT_TRUE(middle.empty());
        } else {
            EXPECT_EQ(sliver, rules::pSD_a);
            ASSERT_EQ(middle.size(), 1u);
            EXPECT_EQ(middle[0].x0 - ties[0].x1, rules::pSD_d);
            EXPECT_EQ(middle[0].width(), rules::pSD_a);
        }
    }
}

// Two island PMOS of unequal width on one diffusion

TEST(Drawer, JoinedIslandPmosShareOneImplant)
{
    RowTemplate row = real_row();
    for (auto [left, right] : {std::pair<Coord, Coord>{320, 200}, {200, 320}}) {
        Circuit circuit = circuit_of("test_implant", {pmos("MPI1", "S", "G", "VDD", "VDD", left),
                                                      pmos("MPI2", "T", "H", "S", "VDD", right)});
        Plan plan;
        plan.island = "+VDD | VDD MPI1 S MPI2 T";
        plan.upper = ". | . | .";
        plan.islands.push_back({0, 2, 0, 2});
        plan.contact("G", 1, 1.40).contact("H", 2, 0.45);
        plan.wire1("VDD", 0.98, line(0), line(1, 1));
        auto cell = draw_plan(circuit, plan, row);

        auto implants = between_heights(rects_of(*cell, layers::psd()), row.island_bottom_min, row.island_top_max);
        ASSERT_EQ(implants.size(), 1u);

        // pSD.c around the actives, pSD.i around each channel
        auto actives = between_heights(rects_of(*cell, layers::activ()), row.island_bottom_min, row.island_top_max);
        ASSERT_GT(actives.size(), 2u);
        actives.erase(actives.begin());
        Rect expected = actives.front();
        for (const auto& active : actives)
            expected = expected.united(active);
        expected = expected.expanded(rules::pSD_c, 0);
        expected.y0 = std::numeric_limits<Coord>::max();
        expected.y1 = std::numeric_limits<Coord>::min();
        for (const char* net : {"G", "H"}) {
            Rect gate = gates_of(*cell, net).front();
            for (const auto& active : actives) {
                if (active.x0 > gate.x0 || active.x1 < gate.x1)
                    continue;
                expected.y0 = std::min(expected.y0, active.y0 - rules::pSD_i);
                expected.y1 = std::max(expected.y1, active.y1 + rules::pSD_i);
            }
        }
        EXPECT_EQ(implants[0], expected) << "widths " << left << " and " << right;
    }
}

// Metal1 below M1.d

TEST(Drawer, SmallMetalOneGrowsOverItsWholeBoundingBox)
{
    // A stub above the gate contact leaves a T-shaped piece of A below M1.d
    Plan plan;
    plan.lower = "VSS MN1 Y";
    plan.contact("A", 0, 1.26).wire1("A", 1.46, gate(0), gate(0));
    auto cell = draw_plan(circuit_of("test_grow", {nmos("MN1", "Y", "A", "VSS")}), plan, real_row());
    auto metal = rects_of(*cell, layers::metal1(), "A");
    ASSERT_FALSE(metal.empty());
    Rect box = metal.front();
    for (const auto& rect : metal)
        box = box.united(rect);
    std::cout << "grown A: " << box.width() << " by " << box.height() << " nm\n";
    EXPECT_GE(box.area(), rules::M1_d);
    EXPECT_NE(std::find(metal.begin(), metal.end(), box), metal.end());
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
