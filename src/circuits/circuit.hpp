// Cell circuits and specs
#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry/geometry.hpp"

namespace ilkeep {

using geometry::Coord;

enum class Direction { Input, Output, Supply };

struct Port {
    std::string name;
    Direction direction = Direction::Input;
    std::string use = "SIGNAL";
};

struct Device {
    std::string name;
    std::string model;
    std::string drain;
    std::string gate;
    std::string source;
    std::string body;
    Coord width = 0;
    Coord length = 0;
    int fingers = 1;

    bool pmos() const;
};

struct DeviceSize {
    Coord width = 0;
    Coord length = 0;
    int fingers = 1;
};

struct CellSpec {
    std::string path;
    std::string cell;
    std::string family;
    std::string variant;
    std::map<std::string, long long> options;
    std::map<std::string, DeviceSize> devices;
};

struct Circuit {
    std::string cell;
    std::string family;
    std::vector<Port> ports;
    std::vector<Device> devices;
    // Output pin and its Verilog expression
    std::vector<std::pair<std::string, std::string>> functions;

    const Device& device(const std::string& name) const;
    std::vector<std::string> port_names() const;
};

// Read a spec; throws std::runtime_error naming the file and the key.
CellSpec read_spec(const std::string& path);

// Build the circuit of a spec's family with the spec's sizes.
Circuit build_circuit(const CellSpec& spec);

}  // namespace ilkeep
