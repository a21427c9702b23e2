// Plan width range tests
#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <ostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "cells/cells.hpp"
#include "rules/sg13g2_rules.hpp"
#include "support.hpp"

namespace ilkeep::cells {
namespace {

using geometry::um_text;
using ilkeep::testing::names_all;
using ilkeep::testing::runtime_error_of;
using ilkeep::testing::source_path;
using ilkeep::testing::TemporaryFolder;

const char* const drawn_specs[] = {"specs/ilkeep_inv_1.toml", "specs/ilkeep_pgen_1.toml",
                                   "specs/ilkeep_rsdpffa_1.toml"};

RowTemplate real_row()
{
    return read_template(source_path("template/ilkeep_7t.toml"));
}

void draw_file(const std::string& path, const RowTemplate& row)
{
    CellSpec spec = read_spec(path);
    build_cell(build_circuit(spec), spec, row);
}

// Write a copy of a committed spec with some devices at other widths
std::string spec_with_widths(const std::string& relative, const std::vector<std::pair<std::string, Coord>>& widths,
                             const TemporaryFolder& folder)
{
    std::ifstream in(source_path(relative));
    std::stringstream text;
    text << in.rdbuf();
    std::string body = text.str();
    std::string name;
    for (const auto& [device, width] : widths) {
        std::size_t table = body.find("[devices." + device + "]");
        if (table == std::string::npos)
            throw std::runtime_error(relative + " has no device " + device);
        std::size_t line = body.find("width = ", table);
        if (line == std::string::npos)
            throw std::runtime_error(relative + " gives no width for " + device);
        std::size_t end = body.find('\n', line);
        body.replace(line, end - line, "width = " + um_text(width));
        name += device + "_" + std::to_string(width) + "_";
    }
    auto path = folder.path() / (name + std::filesystem::path(relative).filename().string());
    std::ofstream(path) << body;
    return path.string();
}

std::string spec_with_width(const std::string& relative, const std::string& device, Coord width,
                            const TemporaryFolder& folder)
{
    return spec_with_widths(relative, {{device, width}}, folder);
}

const WidthRange* range_of(const std::vector<WidthRange>& ranges, const std::string& device)
{
    auto found = std::find_if(ranges.begin(), ranges.end(), [&](const WidthRange& range) { return range.device == device; });
    return found == ranges.end() ? nullptr : &*found;
}

// Every device's range, at both ends and one step past each

TEST(PlanWidths, EachRangeDrawsAtItsEndsAndRefusesOneStepPast)
{
    RowTemplate row = real_row();
    TemporaryFolder folder;
    for (const char* relative : drawn_specs) {
        CellSpec spec = read_spec(source_path(relative));
        Circuit circuit = build_circuit(spec);
        const auto& ranges = plan_widths(spec.family, spec.variant);
        EXPECT_EQ(ranges.size(), circuit.devices.size()) << relative << ": the table and the circuit differ";
        for (const auto& device : circuit.devices) {
            const WidthRange* range = range_of(ranges, device.name);
            ASSERT_NE(range, nullptr) << relative << ": no range for " << device.name;
            std::string key = "devices." + device.name + ".width";
            std::string span = um_text(range->least) + " to " + um_text(range->greatest) + " um";
            Coord step = device.fingers * rules::grid_nm;
            std::cout << spec.cell << " " << device.name << ": " << span << " in steps of " << step << " nm\n";

            // Draw both ends
            for (Coord width : {range->least, range->greatest}) {
                std::string path = spec_with_width(relative, device.name, width, folder);
                try {
                    draw_file(path, row);
                } catch (const std::runtime_error& error) {
                    ADD_FAILURE() << device.name << " at " << um_text(width) << " um is refused: " << error.what();
                }
            }

            // Refuse one step above in the plan
            std::string above = spec_with_width(relative, device.name, range->greatest + step, folder);
            std::string message = runtime_error_of([&] { draw_file(above, row); });
            EXPECT_TRUE(names_all(message, {above, key, "lies outside " + span, "plan fits"}));

            // Refuse one step below, in the spec reader where no finger can be narrower, and in the plan otherwise
            std::string below = spec_with_width(relative, device.name, range->least - step, folder);
            message = runtime_error_of([&] { draw_file(below, row); });
            if (range->least == device.fingers * rules::Act_a) {
                std::string floor_key = "devices." + device.name + (device.fingers == 1 ? ".width" : ".fingers");
                EXPECT_TRUE(names_all(message, {below, floor_key, "lies outside"}));
            } else {
                EXPECT_TRUE(names_all(message, {below, key, "lies outside " + span, "plan fits"}));
            }
        }
    }
}

// Every width inside every range, one test per device so that ctest may run them side by side

struct DeviceCase {
    std::string spec;
    std::string device;
    std::string error;
};

void PrintTo(const DeviceCase& device_case, std::ostream* out)
{
    *out << device_case.spec << " " << device_case.device;
}

// Keep a spec that does not read as a case of its own, so that its test reports the error
std::vector<DeviceCase> device_cases()
{
    std::vector<DeviceCase> cases;
    for (const char* relative : drawn_specs) {
        try {
            for (const auto& [name, size] : read_spec(source_path(relative)).devices)
                cases.push_back({relative, name, ""});
        } catch (const std::exception& error) {
            cases.push_back({relative, "", error.what()});
        }
    }
    return cases;
}

class EveryWidth : public ::testing::TestWithParam<DeviceCase> {};

TEST_P(EveryWidth, InsideItsRangeDraws)
{
    const DeviceCase& device_case = GetParam();
    ASSERT_TRUE(device_case.error.empty()) << device_case.error;
    RowTemplate row = real_row();
    const CellSpec committed = read_spec(source_path(device_case.spec));
    const WidthRange* range = range_of(plan_widths(committed.family, committed.variant), device_case.device);
    ASSERT_NE(range, nullptr) << device_case.spec << ": no range for " << device_case.device;
    Coord step = committed.devices.at(device_case.device).fingers * rules::grid_nm;
    int drawn = 0;
    int refused = 0;
    for (Coord width = range->least; width <= range->greatest; width += step) {
        CellSpec spec = committed;
        spec.devices[device_case.device].width = width;
        try {
            build_cell(build_circuit(spec), spec, row);
            ++drawn;
        } catch (const std::runtime_error& error) {
            ++refused;
            ADD_FAILURE() << device_case.device << " at " << um_text(width) << " um is refused: " << error.what();
        }
    }
    std::cout << committed.cell << " " << device_case.device << ": " << drawn << " widths drawn from "
              << um_text(range->least) << " to " << um_text(range->greatest) << " um, " << refused << " refused\n";
}

INSTANTIATE_TEST_SUITE_P(Specs, EveryWidth, ::testing::ValuesIn(device_cases()),
                         [](const ::testing::TestParamInfo<DeviceCase>& info) {
                             std::string name = std::filesystem::path(info.param.spec).stem().string();
                             return name + "_" + (info.param.device.empty() ? "unread" : info.param.device);
                         });

// Fixed cases and tables

TEST(PlanWidths, ChainNmosPastItsRangeIsRefusedWithTheKey)
{
    std::string path = source_path("tests/cases/specs/pgen_chain_too_wide.toml");
    std::string message = runtime_error_of([&] { draw_file(path, real_row()); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {path, "devices.MC1N.width", "0.35 um lies outside 0.15 to 0.345 um",
                                    "pulse generator plan"}));
}

TEST(PlanWidths, LatchNmosAboveAContactAreRefusedTogether)
{
    RowTemplate row = real_row();
    TemporaryFolder folder;
    const char* flop = "specs/ilkeep_rsdpffa_1.toml";
    Coord contact = rules::Cnt_a + 2 * rules::Cnt_c;
    Coord past = contact + rules::grid_nm;
    Coord greatest = range_of(plan_widths("retention_flop", "A"), "MLN1")->greatest;

    // Draw one of them one step above a contact, and each of them at the end of its range beside the other at a contact
    for (const auto& widths : std::vector<std::vector<std::pair<std::string, Coord>>>{
             {{"MLN1", past}, {"MLN2", contact}}, {{"MLN1", contact}, {"MLN2", past}},
             {{"MLN1", greatest}, {"MLN2", contact}}, {{"MLN1", contact}, {"MLN2", greatest}}}) {
        std::string path = spec_with_widths(flop, widths, folder);
        EXPECT_NO_THROW(draw_file(path, row)) << path;
    }

    std::string path = spec_with_widths(flop, {{"MLN1", past}, {"MLN2", past}}, folder);
    std::string message = runtime_error_of([&] { draw_file(path, row); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {path, "devices.MLN2.width", "MLN1", "0.305 um", "above 0.3 um"}));
}

TEST(PlanWidths, DeviceWithoutARangeIsAPlanError)
{
    CellSpec spec = read_spec(source_path("specs/ilkeep_inv_1.toml"));
    Circuit circuit = build_circuit(spec);
    Device extra = circuit.devices.front();
    extra.name = "MX";
    circuit.devices.push_back(extra);
    EXPECT_THROW(build_cell(circuit, spec, real_row()), std::logic_error);
}

TEST(PlanWidths, OnlyFamiliesWithAPlanHaveATable)
{
    EXPECT_TRUE(plan_widths("tap").empty());
    EXPECT_EQ(plan_widths("inverter").size(), 2u);
    EXPECT_THROW(plan_widths("retention_flop", "B"), std::logic_error);
    EXPECT_THROW(plan_widths("no_family"), std::logic_error);
}

TEST(PlanWidths, OutputInverterInOneFingerIsRefusedWithTheKey)
{
    RowTemplate row = real_row();
    TemporaryFolder folder;
    std::ifstream in(source_path("specs/ilkeep_pgen_1.toml"));
    std::stringstream text;
    text << in.rdbuf();
    std::string body = text.str();
    std::size_t table = body.find("[devices.MON]");
    std::size_t line = body.find("fingers = 2", table);
    ASSERT_NE(line, std::string::npos);
    body.replace(line, 11, "fingers = 1");
    auto path = (folder.path() / "pgen_mon_one_finger.toml").string();
    std::ofstream(path) << body;
    std::string message = runtime_error_of([&] { draw_file(path, row); });
    std::cout << "refused: " << message << "\n";
    EXPECT_TRUE(names_all(message, {path, "devices.MON.fingers", "two fingers"}));
}

}  // namespace
}  // namespace ilkeep::cells
