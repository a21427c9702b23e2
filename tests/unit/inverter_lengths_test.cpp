// Inverter gate length tests
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "cells/cells.hpp"
#include "support.hpp"

namespace ilkeep::cells {
namespace {

using ilkeep::testing::names_all;
using ilkeep::testing::runtime_error_of;
using ilkeep::testing::source_path;
using ilkeep::testing::TemporaryFolder;

// Write the inverter's spec with both gates of the given length in um
std::string inverter_of_length(const std::string& length, const TemporaryFolder& folder)
{
    std::ifstream in(source_path("specs/ilkeep_inv_1.toml"));
    std::stringstream text;
    text << in.rdbuf();
    std::string body = text.str();
    const std::string drawn = "length = 0.13\n";
    const std::string wanted = "length = " + length + "\n";
    for (std::size_t at = body.find(drawn); at != std::string::npos; at = body.find(drawn, at + wanted.size()))
        body.replace(at, drawn.size(), wanted);
    auto path = folder.path() / ("ilkeep_inv_1_" + length + ".toml");
    std::ofstream(path) << body;
    return path.string();
}

std::string um_text(int nm)
{
    std::ostringstream text;
    text << nm / 1000 << "." << std::string(3 - std::to_string(nm % 1000).size(), '0') << nm % 1000;
    return text.str();
}

TEST(InverterLength, EveryLengthUpToTheLimitIsDrawn)
{
    RowTemplate row = read_template(source_path("template/ilkeep_7t.toml"));
    TemporaryFolder folder;

    // Sweep the short lengths on the grid and a few long ones up to the limit
    std::vector<int> lengths;
    for (int nm = 130; nm <= 1000; nm += 5)
        lengths.push_back(nm);
    for (int nm : {1500, 2000, 5000, 10000, 20000, 50000, 99995, 100000})
        lengths.push_back(nm);

    int drawn = 0;
    for (int nm : lengths) {
        std::string path = inverter_of_length(um_text(nm), folder);
        try {
            CellSpec spec = read_spec(path);
            build_cell(build_circuit(spec), spec, row);
            ++drawn;
        } catch (const std::exception& error) {
            ADD_FAILURE() << um_text(nm) << " um: " << error.what();
        }
    }
    std::cout << "inverter: " << drawn << " of " << lengths.size() << " lengths from 0.13 to 100 um drawn\n";
}

TEST(InverterLength, OneStepPastTheLimitIsRefusedWithTheKey)
{
    TemporaryFolder folder;
    std::string path = inverter_of_length("100.005", folder);
    std::string message = runtime_error_of([&] { build_circuit(read_spec(path)); });
    EXPECT_TRUE(names_all(message, {path, "devices.MN.length", "100 um"}));
}

}  // namespace
}  // namespace ilkeep::cells
