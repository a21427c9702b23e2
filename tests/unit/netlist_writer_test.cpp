// CDL and Verilog writer tests
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "support.hpp"
#include "writers/writers.hpp"

namespace ilkeep::writers {
namespace {

Circuit small_inverter()
{
    Circuit circuit;
    circuit.cell = "small_inv";
    circuit.family = "inverter";
    circuit.ports = {
        {"A", Direction::Input, "SIGNAL"},  {"Y", Direction::Output, "SIGNAL"}, {"VDD", Direction::Supply, "POWER"},
        {"VVDD", Direction::Supply, "POWER"}, {"VSS", Direction::Supply, "GROUND"},
    };
    circuit.devices = {
        {"MN", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 640, 130, 1},
        {"MP", "sg13_lv_pmos", "Y", "A", "VVDD", "VVDD", 1440, 150, 2},
    };
    circuit.functions = {{"Y", "~A"}};
    return circuit;
}

// Variant A with one device resized, so that no test depends on the spec's widths
Circuit flop()
{
    Circuit circuit = build_circuit(read_spec(ilkeep::testing::source_path("specs/ilkeep_rsdpffa_1.toml")));
    for (auto& device : circuit.devices) {
        if (device.name == "MP1") {
            device.width = 1440;
            device.length = 150;
            device.fingers = 2;
        }
    }
    return circuit;
}

std::string cdl_of(const Circuit& circuit)
{
    std::ostringstream out;
    write_cdl(out, circuit);
    return out.str();
}

std::string verilog_of(const Circuit& circuit)
{
    std::ostringstream out;
    write_verilog(out, circuit);
    return out.str();
}

std::string between(const std::string& text, const std::string& start, const std::string& end)
{
    auto begin = text.find(start);
    if (begin == std::string::npos)
        return {};
    begin += start.size();
    auto finish = text.find(end, begin);
    if (finish == std::string::npos)
        return {};
    return text.substr(begin, finish - begin);
}

// CDL

TEST(CdlWriter, SubcktListsPortsInOrder)
{
    std::string cdl = cdl_of(small_inverter());
    EXPECT_NE(cdl.find("\n.SUBCKT small_inv A Y VDD VVDD VSS\n"), std::string::npos) << cdl;
    EXPECT_NE(cdl.find("\n.ENDS\n"), std::string::npos) << cdl;
}

TEST(CdlWriter, PininfoGivesDirections)
{
    std::string cdl = cdl_of(small_inverter());
    EXPECT_NE(cdl.find("\n*.PININFO A:I Y:O VDD:B VVDD:B VSS:B\n"), std::string::npos) << cdl;
}

TEST(CdlWriter, DeviceLinesGiveSizesInUm)
{
    std::string cdl = cdl_of(small_inverter());
    EXPECT_NE(cdl.find("\nMN Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1\n"), std::string::npos) << cdl;
    EXPECT_NE(cdl.find("\nMP Y A VVDD VVDD sg13_lv_pmos w=1.44u l=0.15u ng=2\n"), std::string::npos) << cdl;
}

TEST(CdlWriter, FlopGivesPininfoAndRetentionDevice)
{
    std::string cdl = cdl_of(flop());
    EXPECT_NE(cdl.find("\n.SUBCKT ilkeep_rsdpffa_1 D SI SE PL CLR RETN Q SQ VDD VVDD VSS\n"), std::string::npos) << cdl;
    EXPECT_NE(cdl.find("\n*.PININFO D:I SI:I SE:I PL:I CLR:I RETN:I Q:O SQ:O VDD:B VVDD:B VSS:B\n"), std::string::npos)
        << cdl;
    EXPECT_NE(cdl.find("\nMP1 SB RETN N1 VSS sg13_lv_nmos w=1.44u l=0.15u ng=2\n"), std::string::npos) << cdl;
}

// Verilog

TEST(VerilogWriter, SupplyPortsStayInsidePowerPins)
{
    std::string verilog = verilog_of(small_inverter());
    std::string header = between(verilog, "module small_inv (\n", ");\n");
    ASSERT_FALSE(header.empty()) << verilog;
    std::string powered = between(header, "`ifdef USE_POWER_PINS\n", "`endif\n");
    EXPECT_EQ(powered, "    inout VDD,\n    inout VVDD,\n    inout VSS,\n") << verilog;
    auto end_of_supplies = header.find("`endif\n");
    ASSERT_NE(end_of_supplies, std::string::npos) << verilog;
    std::string signals = header.substr(end_of_supplies + 7);
    EXPECT_EQ(signals, "    input A,\n    output Y\n") << verilog;
}

TEST(VerilogWriter, AssignsInBothBranches)
{
    std::string verilog = verilog_of(small_inverter());
    std::string body = between(verilog, ");\n", "endmodule\n");
    std::string powered = between(body, "`ifdef USE_POWER_PINS\n", "`else\n");
    std::string unpowered = between(body, "`else\n", "`endif\n");
    EXPECT_NE(powered.find("    assign Y = powered ? ~A : 1'bx;\n"), std::string::npos) << verilog;
    EXPECT_NE(unpowered.find("    assign Y = ~A;\n"), std::string::npos) << verilog;
    EXPECT_EQ(unpowered.find("powered"), std::string::npos) << verilog;
}

TEST(VerilogWriter, FlopListsSignalsAfterSupplies)
{
    std::string verilog = verilog_of(flop());
    std::string header = between(verilog, "module ilkeep_rsdpffa_1 (\n", ");\n");
    EXPECT_EQ(between(header, "`ifdef USE_POWER_PINS\n", "`endif\n"), "    inout VDD,\n    inout VVDD,\n    inout VSS,\n")
        << verilog;
    EXPECT_NE(header.find("`endif\n    input D,\n    input SI,\n    input SE,\n    input PL,\n    input CLR,\n"
                          "    input RETN,\n    output Q,\n    output SQ\n"),
              std::string::npos)
        << verilog;
}

TEST(VerilogWriter, FlopHoldsStateWhileRetnIsLow)
{
    std::string verilog = verilog_of(flop());
    std::string latch = between(verilog, "    // Retained latch\n", "\n    end\n");
    std::vector<std::string> branches = {
        "        if (!kept)\n            state = 1'bx;\n",
        "        else if (RETN !== 1'b0) begin\n",
        "            if (RETN !== 1'b1 || !powered)\n                state = 1'bx;\n",
        "            else if (CLR)\n                state = 1'b0;\n",
        "            else if (PL)\n                state = data;\n",
    };
    std::size_t at = 0;
    for (const auto& branch : branches) {
        std::size_t found = latch.find(branch, at);
        ASSERT_NE(found, std::string::npos) << "missing or out of order:\n" << branch << "in\n" << verilog;
        at = found + branch.size();
    }
    EXPECT_EQ(latch.find("state = ", at), std::string::npos) << verilog;
}

TEST(VerilogWriter, FlopGivesBothSupplyChecks)
{
    std::string verilog = verilog_of(flop());
    std::string body = between(verilog, ");\n", "endmodule\n");
    std::string powered = between(body, "`ifdef USE_POWER_PINS\n", "`else\n");
    std::string unpowered = between(body, "`else\n", "`endif\n");
    EXPECT_EQ(powered, "    wire powered = VVDD === 1'b1 && VSS === 1'b0;\n    wire kept = VDD === 1'b1 && VSS === 1'b0;\n")
        << verilog;
    EXPECT_EQ(unpowered, "    wire powered = 1'b1;\n    wire kept = 1'b1;\n") << verilog;
    EXPECT_NE(body.find("    assign Q = powered ? state : 1'bx;\n"), std::string::npos) << verilog;
    EXPECT_NE(body.find("    assign SQ = powered ? scan_state : 1'bx;\n"), std::string::npos) << verilog;
    EXPECT_EQ(body.find("specify"), std::string::npos) << verilog;
}

TEST(VerilogWriter, SupplyOnlyCellEndsPortListWithoutComma)
{
    Circuit tap;
    tap.cell = "small_tap";
    tap.family = "tap";
    tap.ports = {{"VDD", Direction::Supply, "POWER"}, {"VSS", Direction::Supply, "GROUND"}};
    std::string verilog = verilog_of(tap);
    EXPECT_NE(verilog.find("    inout VDD,\n    inout VSS\n`endif\n);\n"), std::string::npos) << verilog;
    EXPECT_EQ(verilog.find("assign"), std::string::npos) << verilog;
}

}  // namespace
}  // namespace ilkeep::writers
