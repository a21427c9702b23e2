// Retention flop circuit tests
#include <algorithm>
#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "circuits/circuit.hpp"
#include "support.hpp"

namespace ilkeep {
namespace {

using ilkeep::testing::source_path;

Circuit flop_of(const std::string& relative)
{
    return build_circuit(read_spec(source_path(relative)));
}

std::vector<std::string> device_names(const Circuit& circuit)
{
    std::vector<std::string> names;
    for (const auto& device : circuit.devices)
        names.push_back(device.name);
    return names;
}

bool has_device(const Circuit& circuit, const std::string& name)
{
    auto names = device_names(circuit);
    return std::find(names.begin(), names.end(), name) != names.end();
}

// Every flop circuit

class FlopRules : public ::testing::TestWithParam<std::string> {};

TEST_P(FlopRules, DeviceNamesStartWithM)
{
    for (const auto& device : flop_of(GetParam()).devices)
        EXPECT_EQ(device.name.front(), 'M') << device.name;
}

TEST_P(FlopRules, NmosBodiesOnVss)
{
    for (const auto& device : flop_of(GetParam()).devices) {
        if (!device.pmos()) {
            EXPECT_EQ(device.body, "VSS") << device.name;
        }
    }
}

TEST_P(FlopRules, PmosBodiesFollowTheirSupply)
{
    Circuit circuit = flop_of(GetParam());
    std::set<std::string> on_always_on;
    for (const auto& device : circuit.devices) {
        if (!device.pmos())
            continue;
        bool always_on = device.source == "VDD" || device.drain == "VDD";
        if (always_on)
            on_always_on.insert(device.name);
        EXPECT_EQ(device.body, always_on ? "VDD" : "VVDD") << device.name;
    }
    EXPECT_EQ(on_always_on, (std::set<std::string>{"MLP1", "MLP2"}));
    for (const char* name : {"MLP1", "MLP2"}) {
        EXPECT_EQ(circuit.device(name).source, "VDD") << name;
        EXPECT_EQ(circuit.device(name).body, "VDD") << name;
    }
}

TEST_P(FlopRules, LatchNodesMeetOnlySuppliesOrRetentionDevices)
{
    const std::set<std::string> latch = {"S", "SB"};
    const std::set<std::string> supplies = {"VDD", "VSS"};
    int retention_devices = 0;
    for (const auto& device : flop_of(GetParam()).devices) {
        for (const auto& [end, other] : {std::pair{device.drain, device.source}, std::pair{device.source, device.drain}}) {
            if (!latch.count(end) || supplies.count(other))
                continue;
            EXPECT_EQ(device.gate, "RETN") << device.name << " joins " << end << " to " << other;
            retention_devices += device.gate == "RETN";
        }
    }
    EXPECT_GE(retention_devices, 2);
}

TEST_P(FlopRules, EveryNodeIsDrivenAndRead)
{
    Circuit circuit = flop_of(GetParam());
    std::set<std::string> ports;
    for (const auto& port : circuit.ports)
        ports.insert(port.name);
    std::map<std::string, int> channel_ends;
    std::set<std::string> gates;
    for (const auto& device : circuit.devices) {
        ++channel_ends[device.drain];
        ++channel_ends[device.source];
        gates.insert(device.gate);
    }
    for (const auto& [node, count] : channel_ends) {
        if (!ports.count(node)) {
            EXPECT_GE(count, 2) << node << " joins one channel only";
        }
    }
    for (const auto& device : circuit.devices)
        EXPECT_TRUE(ports.count(device.gate) || channel_ends.count(device.gate))
            << device.name << " gate " << device.gate << " is driven by nothing";
    for (const auto& port : circuit.ports) {
        if (port.direction == Direction::Input) {
            EXPECT_TRUE(gates.count(port.name)) << port.name << " drives no gate";
        }
        if (port.direction == Direction::Output) {
            EXPECT_TRUE(channel_ends.count(port.name)) << port.name << " is driven by nothing";
        }
    }
}

INSTANTIATE_TEST_SUITE_P(Flops, FlopRules,
                         ::testing::Values("specs/ilkeep_rsdpffa_1.toml", "specs/ilkeep_rsdpffb_1.toml",
                                           "tests/cases/specs/flop_a_no_scan.toml",
                                           "tests/cases/specs/flop_b_no_clear.toml",
                                           "tests/cases/specs/flop_a_plain.toml"),
                         [](const ::testing::TestParamInfo<std::string>& info) {
                             return std::filesystem::path(info.param).stem().string();
                         });

// Real flops

TEST(Flop, VariantAListsEveryDeviceInOrder)
{
    Circuit circuit = flop_of("specs/ilkeep_rsdpffa_1.toml");
    EXPECT_EQ(circuit.port_names(), (std::vector<std::string>{"D", "SI", "SE", "PL", "CLR", "RETN", "Q", "SQ", "VDD",
                                                              "VVDD", "VSS"}));
    std::vector<std::string> input_zone = {"MSEN", "MSEP", "MDP1", "MDP2", "MDN2", "MDN1", "MSIP1",
                                           "MSIP2", "MSIN2", "MSIN1", "MDPN", "MDPP"};
    std::vector<std::string> latch_zone = {"MPASS1", "MP1", "MPASS2", "MP2", "MLN1", "MLP1",
                                           "MLN2", "MLP2", "MP3", "MR1", "MR2"};
    std::vector<std::string> output_zone = {"MPLBN", "MPLBP", "MQN", "MQP", "MFN", "MFP",
                                            "MT2N", "MT2P", "MSQN", "MSQP"};
    std::vector<std::string> expected = input_zone;
    expected.insert(expected.end(), latch_zone.begin(), latch_zone.end());
    expected.insert(expected.end(), output_zone.begin(), output_zone.end());
    ASSERT_EQ(expected.size(), 33u);
    EXPECT_EQ(device_names(circuit), expected);
    EXPECT_EQ(circuit.device("MR1").drain, "N3");
    EXPECT_EQ(circuit.device("MP3").source, "N3");
}

TEST(Flop, VariantBHasNoP3AndClearsThroughN2)
{
    Circuit circuit = flop_of("specs/ilkeep_rsdpffb_1.toml");
    EXPECT_EQ(circuit.devices.size(), 32u);
    EXPECT_FALSE(has_device(circuit, "MP3"));
    EXPECT_EQ(circuit.device("MR1").drain, "N2");
    EXPECT_EQ(circuit.device("MP2").source, "N2");
}

// Reduced flops

TEST(Flop, WithoutScanTheDataInverterDrivesDnDirectly)
{
    Circuit circuit = flop_of("tests/cases/specs/flop_a_no_scan.toml");
    EXPECT_EQ(circuit.port_names(), (std::vector<std::string>{"D", "PL", "CLR", "RETN", "Q", "VDD", "VVDD", "VSS"}));
    EXPECT_EQ(circuit.device("MDP1").drain, "DN");
    EXPECT_EQ(circuit.device("MDN1").drain, "DN");
    for (const char* name : {"MSEN", "MSEP", "MDP2", "MDN2", "MSIP1", "MSIP2", "MSIN2", "MSIN1", "MFN", "MFP", "MT2N",
                             "MT2P", "MSQN", "MSQP"})
        EXPECT_FALSE(has_device(circuit, name)) << name;
    EXPECT_TRUE(has_device(circuit, "MPLBN"));
    EXPECT_TRUE(has_device(circuit, "MP3"));
}

TEST(Flop, WithoutClearTheResetPathGoes)
{
    Circuit circuit = flop_of("tests/cases/specs/flop_b_no_clear.toml");
    EXPECT_EQ(circuit.port_names(),
              (std::vector<std::string>{"D", "SI", "SE", "PL", "RETN", "Q", "SQ", "VDD", "VVDD", "VSS"}));
    for (const char* name : {"MR1", "MR2", "MP3"})
        EXPECT_FALSE(has_device(circuit, name)) << name;
    EXPECT_TRUE(has_device(circuit, "MPLBN"));
    EXPECT_EQ(circuit.device("MDP1").drain, "D1");
}

TEST(Flop, WithoutScanOrClearPlbGoes)
{
    Circuit circuit = flop_of("tests/cases/specs/flop_a_plain.toml");
    EXPECT_EQ(circuit.port_names(), (std::vector<std::string>{"D", "PL", "RETN", "Q", "VDD", "VVDD", "VSS"}));
    EXPECT_EQ(circuit.devices.size(), 14u);
    EXPECT_FALSE(has_device(circuit, "MPLBN"));
    EXPECT_FALSE(has_device(circuit, "MPLBP"));
}

}  // namespace
}  // namespace ilkeep
