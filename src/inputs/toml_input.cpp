// TOML input reading
#include "inputs/toml_input.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <stdexcept>

#include "rules/sg13g2_rules.hpp"

namespace ilkeep::inputs {

void refuse(const std::string& path, const std::string& key, const std::string& message)
{
    throw std::runtime_error(path + ": " + key + ": " + message);
}

toml::table parse_file(const std::string& path)
{
    // Open the file first, because the parser reports a missing file at line 0
    std::error_code ignored;
    if (std::filesystem::is_directory(path, ignored))
        throw std::runtime_error(path + ": cannot read: is a folder");
    std::ifstream probe(path);
    if (!probe)
        throw std::runtime_error(path + ": cannot read: " + std::strerror(errno));
    probe.close();

    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(path + ":" + std::to_string(error.source().begin.line) + ": " +
                                 std::string(error.description()));
    }
}

Coord read_length(Node node, const std::string& path, const std::string& key, Coord least, Coord greatest)
{
    auto value = node.value<double>();
    if (!value)
        refuse(path, key, node ? "not a number" : "missing");
    if (!std::isfinite(*value) || std::fabs(*value) * geometry::nm_per_um > static_cast<double>(gds_coordinate_limit))
        refuse(path, key, "lies outside the GDS coordinate range");

    Coord nm = 0;
    try {
        nm = geometry::from_um_on_grid(*value, rules::grid_nm);
    } catch (const std::invalid_argument& error) {
        refuse(path, key, error.what());
    }
    if (nm < least || nm > greatest)
        refuse(path, key, geometry::um_text(nm) + " um lies outside " + geometry::um_text(least) + " to " +
                              geometry::um_text(greatest) + " um");
    return nm;
}

std::int64_t read_integer(Node node, const std::string& path, const std::string& key, std::int64_t least,
                          std::int64_t greatest)
{
    if (!node)
        refuse(path, key, "missing");
    if (!node.is_integer())
        refuse(path, key, "not a whole number");
    std::int64_t value = *node.value<std::int64_t>();
    if (value < least || value > greatest)
        refuse(path, key, std::to_string(value) + " lies outside " + std::to_string(least) + " to " +
                              std::to_string(greatest));
    return value;
}

std::string read_name(Node node, const std::string& path, const std::string& key)
{
    auto value = node.value<std::string>();
    if (!node || !node.is_string())
        refuse(path, key, node ? "not a text" : "missing");
    if (value->empty())
        refuse(path, key, "empty");

    // Allow a letter first, then letters, digits and underscores
    bool letter_first = std::isalpha(static_cast<unsigned char>(value->front()));
    bool word = true;
    for (char character : *value)
        word = word && (std::isalnum(static_cast<unsigned char>(character)) || character == '_');
    if (!letter_first || !word)
        refuse(path, key, "'" + *value + "' is not a name of letters, digits and underscores starting with a letter");
    return *value;
}

void read_fixed_text(Node node, const std::string& path, const std::string& key, const std::string& drawn)
{
    if (!node)
        refuse(path, key, "missing");
    auto value = node.value<std::string>();
    if (!node.is_string())
        refuse(path, key, "not a text");
    if (*value != drawn)
        refuse(path, key, "'" + *value + "' differs from the '" + drawn + "' that the generator draws");
}

}  // namespace ilkeep::inputs
