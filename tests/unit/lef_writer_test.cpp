// LEF writer tests
#include <sstream>
#include <stdexcept>
#include <string>

#include <gtest/gtest.h>

#include "devices/devices.hpp"
#include "support.hpp"
#include "template/template.hpp"
#include "writers/writers.hpp"

namespace ilkeep::writers {
namespace {

namespace layers = devices::layers;
using geometry::Cell;
using ilkeep::testing::source_path;

RowTemplate small_row()
{
    RowTemplate row;
    row.site_name = "ilkeep_7t";
    row.site_width = 480;
    row.height = 2940;
    row.symmetry = "Y";
    return row;
}

Circuit one_input_circuit()
{
    Circuit circuit;
    circuit.cell = "small";
    circuit.family = "inverter";
    circuit.ports = {{"A", Direction::Input, "SIGNAL"}};
    return circuit;
}

Cell small_cell()
{
    Cell cell("small");
    cell.add(layers::boundary(), {0, 0, 960, 2940});
    cell.add(layers::metal1(), {100, 400, 260, 760}, "A", true);
    cell.add(layers::metal1_pin(), {100, 400, 260, 760}, "A", true);
    cell.add(layers::metal1(), {500, 1000, 660, 1500}, "n1");
    return cell;
}

// Text from the line that starts a block to the first later line that ends it
std::string block(const std::string& text, const std::string& start, const std::string& end)
{
    auto begin = text.find(start);
    if (begin == std::string::npos)
        return {};
    auto finish = text.find(end, begin + start.size());
    if (finish == std::string::npos)
        return {};
    return text.substr(begin, finish + end.size() - begin);
}

std::string lef_of(const Cell& cell, const Circuit& circuit)
{
    std::ostringstream out;
    write_lef(out, cell, circuit, small_row());
    return out.str();
}

std::size_t count_of(const std::string& text, const std::string& part)
{
    std::size_t count = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++count;
    return count;
}

TEST(LefWriter, MacroGivesSizeAndSite)
{
    std::string lef = lef_of(small_cell(), one_input_circuit());
    EXPECT_NE(lef.find("MACRO small\n"), std::string::npos) << lef;
    EXPECT_NE(lef.find("  SIZE 0.96 BY 2.94 ;\n"), std::string::npos) << lef;
    EXPECT_NE(lef.find("  SITE ilkeep_7t ;\n"), std::string::npos) << lef;
    EXPECT_NE(lef.find("END LIBRARY\n"), std::string::npos) << lef;
}

TEST(LefWriter, PinHoldsItsMetal1Rectangle)
{
    std::string lef = lef_of(small_cell(), one_input_circuit());
    std::string pin = block(lef, "  PIN A\n", "  END A\n");
    ASSERT_FALSE(pin.empty()) << lef;
    EXPECT_NE(pin.find("DIRECTION INPUT ;"), std::string::npos) << pin;
    EXPECT_NE(pin.find("LAYER Metal1 ;"), std::string::npos) << pin;
    EXPECT_NE(pin.find("RECT 0.1 0.4 0.26 0.76 ;"), std::string::npos) << pin;
    EXPECT_EQ(pin.find("RECT 0.5 1 0.66 1.5 ;"), std::string::npos) << pin;
}

TEST(LefWriter, PinLayerShapeIsNotWrittenTwice)
{
    std::string lef = lef_of(small_cell(), one_input_circuit());
    EXPECT_EQ(count_of(lef, "RECT 0.1 0.4 0.26 0.76 ;"), 1u) << lef;
}

TEST(LefWriter, InternalNetGoesToObstructions)
{
    std::string lef = lef_of(small_cell(), one_input_circuit());
    std::string obstructions = block(lef, "  OBS\n", "  END\n");
    ASSERT_FALSE(obstructions.empty()) << lef;
    EXPECT_NE(obstructions.find("LAYER Metal1 ;"), std::string::npos) << obstructions;
    EXPECT_NE(obstructions.find("RECT 0.5 1 0.66 1.5 ;"), std::string::npos) << obstructions;
    EXPECT_EQ(obstructions.find("RECT 0.1 0.4 0.26 0.76 ;"), std::string::npos) << obstructions;
}

TEST(LefWriter, PortWithoutMetalThrows)
{
    Circuit circuit = one_input_circuit();
    circuit.ports.push_back({"Y", Direction::Output, "SIGNAL"});
    Cell cell = small_cell();
    std::string message = ilkeep::testing::runtime_error_of([&] { lef_of(cell, circuit); });
    EXPECT_TRUE(ilkeep::testing::names_all(message, {"small", "Y"}));
}

TEST(LefWriter, CellWithoutBoundaryThrows)
{
    Cell cell("bare");
    cell.add(layers::metal1(), {100, 400, 260, 760}, "A", true);
    EXPECT_THROW(lef_of(cell, one_input_circuit()), std::runtime_error);
}

TEST(LefWriter, SiteLefGivesTemplateSiteAndSize)
{
    RowTemplate row = read_template(source_path("template/ilkeep_7t.toml"));
    std::ostringstream out;
    write_site_lef(out, row);
    std::string site = block(out.str(), "SITE ilkeep_7t\n", "END ilkeep_7t\n");
    ASSERT_FALSE(site.empty()) << out.str();
    EXPECT_NE(site.find("  SIZE 0.48 BY 2.94 ;\n"), std::string::npos) << site;
    EXPECT_NE(site.find("  SYMMETRY Y ;\n"), std::string::npos) << site;
    EXPECT_NE(site.find("  CLASS CORE ;\n"), std::string::npos) << site;
}

}  // namespace
}  // namespace ilkeep::writers
