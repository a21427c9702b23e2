// Spec reader and circuit tests
#include <string>

#include <gtest/gtest.h>

#include "circuits/circuit.hpp"
#include "support.hpp"

namespace ilkeep {
namespace {

using ilkeep::testing::names_all;
using ilkeep::testing::runtime_error_of;
using ilkeep::testing::source_path;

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
    EXPECT_EQ(spec.options.at("drive"), 1);

    Circuit circuit = build_circuit(spec);
    ASSERT_EQ(circuit.devices.size(), 2u);
    const Device& nmos = circuit.device("MN");
    const Device& pmos = circuit.device("MP");
    EXPECT_FALSE(nmos.pmos());
    EXPECT_TRUE(pmos.pmos());
    EXPECT_EQ(nmos.width, 640);
    EXPECT_EQ(pmos.width, 960);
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

// Refused specs

TEST(Spec, UnknownTopLevelKeyIsRefused)
{
    std::string path = case_path("unknown_top_key.toml");
    EXPECT_TRUE(names_all(refusal_of(path), {path, "library", "unknown key"}));
}

TEST(Spec, UnknownDeviceFieldIsRefused)
{
    std::string path = case_path("unknown_device_field.toml");
    EXPECT_TRUE(names_all(refusal_of(path), {path, "devices.MN.finger", "unknown key"}));
}

TEST(Spec, DeviceTheInverterLacksIsRefused)
{
    std::string path = case_path("unknown_device.toml");
    EXPECT_TRUE(names_all(refusal_of(path), {path, "devices.MX"}));
}

TEST(Spec, WidthOffGridIsRefused)
{
    std::string path = case_path("width_off_grid.toml");
    EXPECT_TRUE(names_all(refusal_of(path), {path, "devices.MN.width", "grid"}));
}

TEST(Spec, MissingDeviceIsRefused)
{
    std::string path = case_path("missing_device.toml");
    EXPECT_TRUE(names_all(refusal_of(path), {path, "devices.MP"}));
}

TEST(Spec, UnknownFamilyIsRefused)
{
    std::string path = case_path("unknown_family.toml");
    EXPECT_TRUE(names_all(refusal_of(path), {path, "family", "buffer"}));
}

TEST(Spec, MissingFileIsRefused)
{
    std::string path = case_path("absent.toml");
    EXPECT_TRUE(names_all(refusal_of(path), {path}));
}

}  // namespace
}  // namespace ilkeep
