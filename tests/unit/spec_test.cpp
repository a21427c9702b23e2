// Spec reader and circuit tests
#include <sys/stat.h>

#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "circuits/circuit.hpp"
#include "support.hpp"

namespace ilkeep {
namespace {

using ilkeep::testing::names_all;
using ilkeep::testing::Refusal;
using ilkeep::testing::runtime_error_of;
using ilkeep::testing::source_path;
using ilkeep::testing::TemporaryFolder;

std::string case_path(const std::string& name)
{
    return source_path("tests/cases/specs/" + name);
}

std::string refusal_of(const std::string& path)
{
    return runtime_error_of([&] { build_circuit(read_spec(path)); });
}

// Real specs

TEST(Spec, InverterReadsAndBuildsBothDevices)
{
    CellSpec spec = read_spec(source_path("specs/ilkeep_inv_1.toml"));
    EXPECT_EQ(spec.cell, "ilkeep_inv_1");
    EXPECT_EQ(spec.family, "inverter");
    EXPECT_TRUE(spec.options.empty());

    Circuit circuit = build_circuit(spec);
    ASSERT_EQ(circuit.devices.size(), 2u);
    const Device& nmos = circuit.device("MN");
    const Device& pmos = circuit.device("MP");
    EXPECT_FALSE(nmos.pmos());
    EXPECT_TRUE(pmos.pmos());
    EXPECT_EQ(nmos.width, 480);
    EXPECT_EQ(pmos.width, 720);
    EXPECT_EQ(nmos.length, 130);
    EXPECT_EQ(nmos.gate, "A");
    EXPECT_EQ(pmos.source, "VVDD");
    EXPECT_EQ(circuit.port_names(), (std::vector<std::string>{"A", "Y", "VDD", "VVDD", "VSS"}));
}

TEST(Spec, TapBuildsSupplyPortsOnly)
{
    Circuit circuit = build_circuit(read_spec(source_path("specs/ilkeep_tap.toml")));
    EXPECT_TRUE(circuit.devices.empty());
    EXPECT_EQ(circuit.port_names(), (std::vector<std::string>{"VDD", "VVDD", "VSS"}));
}

TEST(Spec, FlopReadsVariantAndOptions)
{
    CellSpec spec = read_spec(source_path("specs/ilkeep_rsdpffb_1.toml"));
    EXPECT_EQ(spec.cell, "ilkeep_rsdpffb_1");
    EXPECT_EQ(spec.family, "retention_flop");
    EXPECT_EQ(spec.variant, "B");
    EXPECT_EQ(spec.options, (std::map<std::string, long long>{{"clear", 1}, {"scan", 1}}));
}

TEST(Spec, InverterHasNoVariant)
{
    EXPECT_EQ(read_spec(source_path("specs/ilkeep_inv_1.toml")).variant, "");
}

// Refused specs

class SpecRefusal : public ::testing::TestWithParam<Refusal> {};

TEST_P(SpecRefusal, NamesFileAndKey)
{
    std::string path = case_path(GetParam().file);
    std::vector<std::string> words = GetParam().words;
    words.insert(words.begin(), path);
    EXPECT_TRUE(names_all(refusal_of(path), words));
}

INSTANTIATE_TEST_SUITE_P(
    Cases, SpecRefusal,
    ::testing::Values(
        Refusal{"unknown_top_key.toml", {"library", "unknown key"}},
        Refusal{"unknown_device_field.toml", {"devices.MN.finger", "unknown key"}},
        Refusal{"unknown_device.toml", {"devices.MX"}},
        Refusal{"width_off_grid.toml", {"devices.MN.width", "grid"}},
        Refusal{"missing_device.toml", {"devices.MP"}},
        Refusal{"unknown_family.toml", {"family", "buffer"}},
        Refusal{"absent.toml", {}},
        Refusal{"flop_variant_missing.toml", {"variant", "missing"}},
        Refusal{"flop_variant_c.toml", {"variant", "A, B"}},
        Refusal{"inverter_with_variant.toml", {"variant", "inverter"}},
        Refusal{"flop_scan_two.toml", {"options.scan", "outside 0 to 1"}},
        Refusal{"flop_clear_missing.toml", {"options.clear", "missing"}},
        Refusal{"flop_drive.toml", {"options.drive", "family retention_flop has no such option"}},
        Refusal{"flop_b_with_p3.toml", {"devices.MP3", "variant B"}},
        Refusal{"inverter_drive.toml", {"options.drive", "family inverter has no such option"}},
        Refusal{"fingers_past_int.toml", {"devices.MN.fingers", "4294967296"}},
        Refusal{"fingers_past_width.toml", {"devices.MN.fingers", "outside 1 to 4"}},
        Refusal{"length_below_gat.toml", {"devices.MN.length", "0.125"}},
        Refusal{"width_not_finite.toml", {"devices.MN.width", "GDS coordinate range"}},
        Refusal{"width_past_gds.toml", {"devices.MN.width", "GDS coordinate range"}},
        Refusal{"cell_name_path.toml", {"cell", "../ilkeep_inv_1"}},
        Refusal{"cell_module.toml", {"cell", "'module' is a Verilog keyword"}},
        Refusal{"cell_endmodule.toml", {"cell", "'endmodule' is a Verilog keyword"}},
        Refusal{"cell_wire.toml", {"cell", "'wire' is a Verilog keyword"}},
        Refusal{"cell_input.toml", {"cell", "'input' is a Verilog keyword"}},
        Refusal{"cell_logic.toml", {"cell", "'logic' is a Verilog keyword"}},
        Refusal{"cell_name_33.toml", {"cell", "33 characters", "32"}},
        Refusal{"length_past_limit.toml", {"devices.MN.length", "0.13 to 100 um"}},
        Refusal{"flop_a_scan_off.toml", {"options.scan", "MSEN", "MSQP", "options.scan = 1"}},
        Refusal{"flop_a_clear_off.toml", {"options.clear", "MP3, MR1, MR2"}}),
    [](const ::testing::TestParamInfo<Refusal>& info) { return info.param.file.substr(0, info.param.file.find('.')); });

// Limits of names and sizes

TEST(Spec, LongestCellNameAndGateAreRead)
{
    EXPECT_EQ(read_spec(case_path("cell_name_32.toml")).cell.size(), 32u);
    EXPECT_EQ(build_circuit(read_spec(case_path("length_at_limit.toml"))).device("MN").length, 100000);
}

// Missing files

TEST(SpecFile, MissingSpecIsNamedWithoutALineNumber)
{
    std::string path = case_path("absent.toml");
    std::string message = refusal_of(path);
    EXPECT_TRUE(names_all(message, {path + ": cannot read"}));
    EXPECT_EQ(message.find(path + ":0"), std::string::npos) << message;
}

TEST(SpecFile, FifoIsRefusedWithoutWaiting)
{
    TemporaryFolder folder;
    std::string path = (folder.path() / "spec.toml").string();
    ASSERT_EQ(::mkfifo(path.c_str(), 0600), 0);
    EXPECT_TRUE(names_all(refusal_of(path), {path + ": cannot read", "not a regular file"}));
}

TEST(SpecFile, FolderIsRefused)
{
    std::string path = source_path("specs");
    EXPECT_TRUE(names_all(refusal_of(path), {path + ": cannot read", "folder"}));
}

}  // namespace
}  // namespace ilkeep
