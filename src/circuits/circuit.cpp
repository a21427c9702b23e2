// Cell circuits and specs
#include "circuits/circuit.hpp"

#include <functional>
#include <set>
#include <stdexcept>

#include <toml++/toml.hpp>

#include "inputs/toml_input.hpp"
#include "rules/sg13g2_rules.hpp"

namespace ilkeep {

namespace {

const char* nmos_model = "sg13_lv_nmos";
const char* pmos_model = "sg13_lv_pmos";

// Greatest width or length of a device, far beyond any standard cell's, so that no drawn coordinate leaves the
// GDS range
constexpr Coord largest_device_size = 100000;

struct FamilyDevice {
    std::string name;
    std::string model;
    std::string drain;
    std::string gate;
    std::string source;
    std::string body;
};

struct FamilyCircuit {
    std::vector<Port> ports;
    std::vector<FamilyDevice> devices;
    std::vector<std::pair<std::string, std::string>> functions;
};

struct Family {
    std::set<std::string> options;
    // Options that every spec of the family gives, as 0 or 1
    std::set<std::string> switches;
    std::set<std::string> variants;
    std::function<FamilyCircuit(const CellSpec&)> circuit;
};

const std::vector<Port> supply_ports = {
    {"VDD", Direction::Supply, "POWER"},
    {"VVDD", Direction::Supply, "POWER"},
    {"VSS", Direction::Supply, "GROUND"},
};

FamilyCircuit inverter_circuit(const CellSpec&)
{
    FamilyCircuit circuit;
    circuit.ports = {{"A", Direction::Input, "SIGNAL"}, {"Y", Direction::Output, "SIGNAL"}};
    circuit.ports.insert(circuit.ports.end(), supply_ports.begin(), supply_ports.end());
    circuit.devices = {
        {"MN", nmos_model, "Y", "A", "VSS", "VSS"},
        {"MP", pmos_model, "Y", "A", "VVDD", "VVDD"},
    };
    circuit.functions = {{"Y", "~A"}};
    return circuit;
}

FamilyCircuit tap_circuit(const CellSpec&)
{
    FamilyCircuit circuit;
    circuit.ports = supply_ports;
    return circuit;
}

FamilyCircuit pulse_generator_circuit(const CellSpec&)
{
    FamilyCircuit circuit;
    circuit.ports = {{"CLK", Direction::Input, "SIGNAL"}, {"PL", Direction::Output, "SIGNAL"}};
    circuit.ports.insert(circuit.ports.end(), supply_ports.begin(), supply_ports.end());

    // Delay CLK through an odd chain, so that DLY falls one chain delay after CLK rises
    const std::vector<std::string> chain = {"CLK", "N1", "N2", "N3", "N4", "DLY"};
    for (std::size_t stage = 1; stage < chain.size(); ++stage) {
        std::string name = "MC" + std::to_string(stage);
        circuit.devices.push_back({name + "N", nmos_model, chain[stage], chain[stage - 1], "VSS", "VSS"});
        circuit.devices.push_back({name + "P", pmos_model, chain[stage], chain[stage - 1], "VVDD", "VVDD"});
    }

    // Gate CLK with the delayed inverse and drive PL
    circuit.devices.push_back({"MNC", nmos_model, "PLN", "CLK", "X", "VSS"});
    circuit.devices.push_back({"MND", nmos_model, "X", "DLY", "VSS", "VSS"});
    circuit.devices.push_back({"MPD", pmos_model, "PLN", "DLY", "VVDD", "VVDD"});
    circuit.devices.push_back({"MPC", pmos_model, "PLN", "CLK", "VVDD", "VVDD"});
    circuit.devices.push_back({"MON", nmos_model, "PL", "PLN", "VSS", "VSS"});
    circuit.devices.push_back({"MOP", pmos_model, "PL", "PLN", "VVDD", "VVDD"});
    return circuit;
}

// Parts of the flop that its options and variant select
enum class FlopPart { Always, Scan, NoScan, Clear, ClearA, ClearB, ScanOrClear };

bool flop_has(FlopPart part, const CellSpec& spec)
{
    bool scan = spec.options.at("scan") == 1;
    bool clear = spec.options.at("clear") == 1;
    switch (part) {
    case FlopPart::Always: return true;
    case FlopPart::Scan: return scan;
    case FlopPart::NoScan: return !scan;
    case FlopPart::Clear: return clear;
    case FlopPart::ClearA: return clear && spec.variant == "A";
    case FlopPart::ClearB: return clear && spec.variant == "B";
    case FlopPart::ScanOrClear: return scan || clear;
    }
    return false;
}

FamilyCircuit retention_flop_circuit(const CellSpec& spec)
{
    using Part = FlopPart;
    const std::vector<std::pair<Port, Part>> ports = {
        {{"D", Direction::Input, "SIGNAL"}, Part::Always},
        {{"SI", Direction::Input, "SIGNAL"}, Part::Scan},
        {{"SE", Direction::Input, "SIGNAL"}, Part::Scan},
        {{"PL", Direction::Input, "SIGNAL"}, Part::Always},
        {{"CLR", Direction::Input, "SIGNAL"}, Part::Clear},
        {{"RETN", Direction::Input, "SIGNAL"}, Part::Always},
        {{"Q", Direction::Output, "SIGNAL"}, Part::Always},
        {{"SQ", Direction::Output, "SIGNAL"}, Part::Scan},
    };
    const std::string n = nmos_model;
    const std::string p = pmos_model;
    const std::vector<std::pair<FamilyDevice, Part>> devices = {
        // Input zone
        {{"MSEN", n, "SEB", "SE", "VSS", "VSS"}, Part::Scan},
        {{"MSEP", p, "SEB", "SE", "VVDD", "VVDD"}, Part::Scan},
        {{"MDP1", p, "D1", "D", "VVDD", "VVDD"}, Part::Scan},
        {{"MDP1", p, "DN", "D", "VVDD", "VVDD"}, Part::NoScan},
        {{"MDP2", p, "DN", "SE", "D1", "VVDD"}, Part::Scan},
        {{"MDN2", n, "DN", "SEB", "D2", "VSS"}, Part::Scan},
        {{"MDN1", n, "D2", "D", "VSS", "VSS"}, Part::Scan},
        {{"MDN1", n, "DN", "D", "VSS", "VSS"}, Part::NoScan},
        {{"MSIP1", p, "SI1", "SI", "VVDD", "VVDD"}, Part::Scan},
        {{"MSIP2", p, "DN", "SEB", "SI1", "VVDD"}, Part::Scan},
        {{"MSIN2", n, "DN", "SE", "SI2", "VSS"}, Part::Scan},
        {{"MSIN1", n, "SI2", "SI", "VSS", "VSS"}, Part::Scan},
        {{"MDPN", n, "DP", "DN", "VSS", "VSS"}, Part::Always},
        {{"MDPP", p, "DP", "DN", "VVDD", "VVDD"}, Part::Always},

        // Latch zone
        {{"MPASS1", n, "N1", "PL", "DN", "VSS"}, Part::Always},
        {{"MP1", n, "SB", "RETN", "N1", "VSS"}, Part::Always},
        {{"MPASS2", n, "N2", "PL", "DP", "VSS"}, Part::Always},
        {{"MP2", n, "S", "RETN", "N2", "VSS"}, Part::Always},
        {{"MLN1", n, "S", "SB", "VSS", "VSS"}, Part::Always},
        {{"MLP1", p, "S", "SB", "VDD", "VDD"}, Part::Always},
        {{"MLN2", n, "SB", "S", "VSS", "VSS"}, Part::Always},
        {{"MLP2", p, "SB", "S", "VDD", "VDD"}, Part::Always},
        {{"MP3", n, "S", "RETN", "N3", "VSS"}, Part::ClearA},
        {{"MR1", n, "N3", "CLR", "N4", "VSS"}, Part::ClearA},
        {{"MR1", n, "N2", "CLR", "N4", "VSS"}, Part::ClearB},
        {{"MR2", n, "N4", "PLB", "VSS", "VSS"}, Part::Clear},

        // Output zone
        {{"MPLBN", n, "PLB", "PL", "VSS", "VSS"}, Part::ScanOrClear},
        {{"MPLBP", p, "PLB", "PL", "VVDD", "VVDD"}, Part::ScanOrClear},
        {{"MQN", n, "Q", "SB", "VSS", "VSS"}, Part::Always},
        {{"MQP", p, "Q", "SB", "VVDD", "VVDD"}, Part::Always},
        {{"MFN", n, "F", "S", "VSS", "VSS"}, Part::Scan},
        {{"MFP", p, "F", "S", "VVDD", "VVDD"}, Part::Scan},
        {{"MT2N", n, "X", "PLB", "F", "VSS"}, Part::Scan},
        {{"MT2P", p, "X", "PL", "F", "VVDD"}, Part::Scan},
        {{"MSQN", n, "SQ", "X", "VSS", "VSS"}, Part::Scan},
        {{"MSQP", p, "SQ", "X", "VVDD", "VVDD"}, Part::Scan},
    };

    FamilyCircuit circuit;
    for (const auto& [port, part] : ports)
        if (flop_has(part, spec))
            circuit.ports.push_back(port);
    circuit.ports.insert(circuit.ports.end(), supply_ports.begin(), supply_ports.end());
    for (const auto& [device, part] : devices)
        if (flop_has(part, spec))
            circuit.devices.push_back(device);
    return circuit;
}

const std::map<std::string, Family>& families()
{
    static const std::map<std::string, Family> table = {
        {"inverter", {{}, {}, {}, inverter_circuit}},
        {"tap", {{}, {}, {}, tap_circuit}},
        {"pulse_generator", {{}, {}, {}, pulse_generator_circuit}},
        {"retention_flop", {{"scan", "clear"}, {"scan", "clear"}, {"A", "B"}, retention_flop_circuit}},
    };
    return table;
}

using inputs::refuse;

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
    const toml::table root = inputs::parse_file(path);
    CellSpec spec;
    spec.path = path;

    // Check top-level keys
    for (const auto& [key, node] : root) {
        std::string name(key.str());
        if (name != "cell" && name != "family" && name != "variant" && name != "options" && name != "devices")
            refuse(path, name, "unknown key");
    }
    spec.cell = inputs::read_cell_name(root["cell"], path, "cell");
    auto family_name = root["family"].value<std::string>();
    if (!family_name || family_name->empty())
        refuse(path, "family", "missing");
    spec.family = *family_name;
    auto found_family = families().find(spec.family);
    if (found_family == families().end())
        refuse(path, "family", "unknown family '" + spec.family + "'");
    const Family& family = found_family->second;

    // Read the variant, which only some families have
    auto variant = root["variant"];
    if (family.variants.empty() && variant)
        refuse(path, "variant", "family " + spec.family + " has no variants");
    if (!family.variants.empty()) {
        if (!variant)
            refuse(path, "variant", "missing");
        auto name = variant.value<std::string>();
        if (!name || !family.variants.count(*name)) {
            std::string allowed;
            for (const auto& known : family.variants)
                allowed += (allowed.empty() ? "" : ", ") + known;
            refuse(path, "variant", "must be one of " + allowed);
        }
        spec.variant = *name;
    }

    // Read the options that the family uses
    if (auto node = root["options"]) {
        const auto* options = node.as_table();
        if (!options)
            refuse(path, "options", "must be a table");
        for (const auto& [key, value] : *options) {
            std::string name(key.str());
            if (!family.options.count(name))
                refuse(path, "options." + name, "family " + spec.family + " has no such option");
            spec.options[name] = inputs::read_integer(inputs::Node(value), path, "options." + name, 0, 1);
        }
    }
    for (const auto& name : family.switches)
        if (!spec.options.count(name))
            refuse(path, "options." + name, "missing");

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

            // Keep every finger at least Act.a wide and every gate at least Gat.a long
            DeviceSize size;
            size.width = inputs::read_length((*table)["width"], path, prefix + ".width", rules::Act_a,
                                             largest_device_size);
            size.length = inputs::read_length((*table)["length"], path, prefix + ".length", rules::Gat_a,
                                              largest_device_size);
            size.fingers = static_cast<int>(
                inputs::read_integer((*table)["fingers"], path, prefix + ".fingers", 1, size.width / rules::Act_a));
            if (size.width % (size.fingers * rules::grid_nm) != 0)
                refuse(path, prefix + ".width", "does not split into fingers on the grid");
            spec.devices[name] = size;
        }
    }
    return spec;
}

Circuit build_circuit(const CellSpec& spec)
{
    const Family& family = families().at(spec.family);

    // Match the device sizes against the circuit of these options
    FamilyCircuit parts = family.circuit(spec);
    std::string circuit_name = spec.family + (spec.variant.empty() ? "" : " variant " + spec.variant);
    std::set<std::string> known;
    for (const auto& device : parts.devices)
        known.insert(device.name);

    // Name the option that leaves out a device that the spec sizes
    for (const auto& option : family.switches) {
        if (spec.options.at(option) != 0)
            continue;
        CellSpec with_option = spec;
        with_option.options[option] = 1;
        std::string left_out;
        for (const auto& device : family.circuit(with_option).devices)
            if (!known.count(device.name) && spec.devices.count(device.name))
                left_out += (left_out.empty() ? "" : ", ") + device.name;
        if (!left_out.empty())
            refuse(spec.path, "options." + option,
                   "0 leaves " + left_out + " out of the " + circuit_name +
                       " circuit, but the spec sizes them; remove their sizes or set options." + option + " = 1");
    }
    for (const auto& [name, size] : spec.devices)
        if (!known.count(name))
            refuse(spec.path, "devices." + name, "the " + circuit_name + " circuit has no such device");

    Circuit circuit;
    circuit.cell = spec.cell;
    circuit.family = spec.family;
    circuit.ports = parts.ports;
    circuit.functions = parts.functions;
    for (const auto& entry : parts.devices) {
        auto found = spec.devices.find(entry.name);
        if (found == spec.devices.end())
            refuse(spec.path, "devices." + entry.name, "missing size");
        const DeviceSize& size = found->second;
        circuit.devices.push_back({entry.name, entry.model, entry.drain, entry.gate, entry.source, entry.body,
                                   size.width, size.length, size.fingers});
    }
    return circuit;
}

}  // namespace ilkeep
