// Cell circuits and specs
#include "circuits/circuit.hpp"

#include <functional>
#include <set>
#include <stdexcept>

#include <toml++/toml.hpp>

#include "rules/sg13g2_rules.hpp"

namespace ilkeep {

namespace {

const char* nmos_model = "sg13_lv_nmos";
const char* pmos_model = "sg13_lv_pmos";

struct FamilyDevice {
    std::string name;
    std::string model;
    std::string drain;
    std::string gate;
    std::string source;
    std::string body;
};

struct Family {
    std::vector<Port> ports;
    std::vector<FamilyDevice> devices;
    std::vector<std::pair<std::string, std::string>> functions;
    std::set<std::string> options;
};

const std::vector<Port> supply_ports = {
    {"VDD", Direction::Supply, "POWER"},
    {"VVDD", Direction::Supply, "POWER"},
    {"VSS", Direction::Supply, "GROUND"},
};

Family inverter_family()
{
    Family family;
    family.ports = {{"A", Direction::Input, "SIGNAL"}, {"Y", Direction::Output, "SIGNAL"}};
    family.ports.insert(family.ports.end(), supply_ports.begin(), supply_ports.end());
    family.devices = {
        {"MN", nmos_model, "Y", "A", "VSS", "VSS"},
        {"MP", pmos_model, "Y", "A", "VVDD", "VVDD"},
    };
    family.functions = {{"Y", "~A"}};
    family.options = {"drive"};
    return family;
}

Family tap_family()
{
    Family family;
    family.ports = supply_ports;
    return family;
}

const std::map<std::string, std::function<Family()>>& families()
{
    static const std::map<std::string, std::function<Family()>> table = {
        {"inverter", inverter_family},
        {"tap", tap_family},
    };
    return table;
}

[[noreturn]] void refuse(const std::string& path, const std::string& key, const std::string& message)
{
    throw std::runtime_error(path + ": " + key + ": " + message);
}

Coord spec_length(const toml::node_view<const toml::node>& node, const std::string& path, const std::string& key)
{
    auto value = node.value<double>();
    if (!value)
        refuse(path, key, node ? "not a number" : "missing");
    Coord nm = 0;
    try {
        nm = geometry::from_um_on_grid(*value, rules::grid_nm);
    } catch (const std::invalid_argument& error) {
        refuse(path, key, error.what());
    }
    if (nm <= 0)
        refuse(path, key, "must be positive");
    return nm;
}

}  // namespace

bool Device::pmos() const
{
    return model == pmos_model;
}

const Device& Circuit::device(const std::string& name) const
{
    for (const auto& device : devices)
        if (device.name == name)
            return device;
    throw std::out_of_range("cell " + cell + " has no device " + name);
}

std::vector<std::string> Circuit::port_names() const
{
    std::vector<std::string> names;
    for (const auto& port : ports)
        names.push_back(port.name);
    return names;
}

CellSpec read_spec(const std::string& path)
{
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(path + ":" + std::to_string(error.source().begin.line) + ": " +
                                 std::string(error.description()));
    }

    CellSpec spec;
    spec.path = path;

    // Check top-level keys
    for (const auto& [key, node] : root) {
        std::string name(key.str());
        if (name != "cell" && name != "family" && name != "options" && name != "devices")
            refuse(path, name, "unknown key");
    }
    auto cell = root["cell"].value<std::string>();
    auto family = root["family"].value<std::string>();
    if (!cell || cell->empty())
        refuse(path, "cell", "missing");
    if (!family || family->empty())
        refuse(path, "family", "missing");
    spec.cell = *cell;
    spec.family = *family;
    if (!families().count(spec.family))
        refuse(path, "family", "unknown family '" + spec.family + "'");

    // Read options
    if (auto node = root["options"]) {
        const auto* options = node.as_table();
        if (!options)
            refuse(path, "options", "must be a table");
        for (const auto& [key, value] : *options) {
            auto number = value.value<std::int64_t>();
            if (!number)
                refuse(path, "options." + std::string(key.str()), "must be a whole number");
            spec.options[std::string(key.str())] = *number;
        }
    }

    // Read device sizes
    if (auto node = root["devices"]) {
        const auto* devices = node.as_table();
        if (!devices)
            refuse(path, "devices", "must be a table");
        for (const auto& [key, value] : *devices) {
            std::string name(key.str());
            std::string prefix = "devices." + name;
            const auto* table = value.as_table();
            if (!table)
                refuse(path, prefix, "must be a table");
            for (const auto& [field, field_value] : *table) {
                std::string field_name(field.str());
                if (field_name != "width" && field_name != "length" && field_name != "fingers")
                    refuse(path, prefix + "." + field_name, "unknown key");
            }
            DeviceSize size;
            size.width = spec_length((*table)["width"], path, prefix + ".width");
            size.length = spec_length((*table)["length"], path, prefix + ".length");
            auto fingers = (*table)["fingers"].value<std::int64_t>();
            if (!fingers || *fingers < 1)
                refuse(path, prefix + ".fingers", "must be a whole number of at least 1");
            size.fingers = static_cast<int>(*fingers);
            if (size.width % (size.fingers * rules::grid_nm) != 0)
                refuse(path, prefix + ".width", "does not split into fingers on the grid");
            spec.devices[name] = size;
        }
    }
    return spec;
}

Circuit build_circuit(const CellSpec& spec)
{
    Family family = families().at(spec.family)();

    // Match the spec against the family
    for (const auto& [name, value] : spec.options)
        if (!family.options.count(name))
            refuse(spec.path, "options." + name, "family " + spec.family + " has no such option");
    std::set<std::string> known;
    for (const auto& device : family.devices)
        known.insert(device.name);
    for (const auto& [name, size] : spec.devices)
        if (!known.count(name))
            refuse(spec.path, "devices." + name, "the " + spec.family + " circuit has no such device");

    Circuit circuit;
    circuit.cell = spec.cell;
    circuit.family = spec.family;
    circuit.ports = family.ports;
    circuit.functions = family.functions;
    for (const auto& entry : family.devices) {
        auto found = spec.devices.find(entry.name);
        if (found == spec.devices.end())
            refuse(spec.path, "devices." + entry.name, "missing size");
        const DeviceSize& size = found->second;
        if (size.length < rules::Gat_a)
            refuse(spec.path, "devices." + entry.name + ".length", "shorter than Gat.a");
        if (size.width / size.fingers < rules::Act_a)
            refuse(spec.path, "devices." + entry.name + ".width", "finger narrower than Act.a");
        circuit.devices.push_back({entry.name, entry.model, entry.drain, entry.gate, entry.source, entry.body,
                                   size.width, size.length, size.fingers});
    }
    return circuit;
}

}  // namespace ilkeep
