// TOML input reading
#pragma once

#include <cstddef>
#include <cstdint>
#include <string>

#include <toml++/toml.hpp>

#include "geometry/geometry.hpp"

namespace ilkeep::inputs {

using geometry::Coord;

using Node = toml::node_view<const toml::node>;

// Throw std::runtime_error as "FILE: KEY: MESSAGE"
[[noreturn]] void refuse(const std::string& path, const std::string& key, const std::string& message);

// Parse a TOML file; a missing or unreadable file is named without a line number.
toml::table parse_file(const std::string& path);

// Read a length in um on the rule grid, within [least, greatest] nm
Coord read_length(Node node, const std::string& path, const std::string& key, Coord least, Coord greatest);

// Read a whole number within [least, greatest]
std::int64_t read_integer(Node node, const std::string& path, const std::string& key, std::int64_t least,
                          std::int64_t greatest);

// Read a name that may serve as a file name and a LEF, CDL and Verilog identifier
std::string read_name(Node node, const std::string& path, const std::string& key);

// Read a cell name, which must also be no Verilog keyword and fit a GDS structure name
std::string read_cell_name(Node node, const std::string& path, const std::string& key);

// Longest cell name, the GDSII format's limit for a structure name
inline constexpr std::size_t cell_name_limit = 32;

// Read a text that must equal what the generator draws
void read_fixed_text(Node node, const std::string& path, const std::string& key, const std::string& drawn);

// Greatest coordinate that a GDS file holds at 1 nm per database unit
inline constexpr Coord gds_coordinate_limit = 2147483647;

}  // namespace ilkeep::inputs
