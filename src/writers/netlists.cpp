// CDL and Verilog writers
#include <stdexcept>

#include "writers/writers.hpp"

namespace ilkeep::writers {

using geometry::um_text;

namespace {

char pin_kind(Direction direction)
{
    switch (direction) {
    case Direction::Input: return 'I';
    case Direction::Output: return 'O';
    case Direction::Supply: return 'B';
    }
    return 'B';
}

const char* verilog_direction(Direction direction)
{
    switch (direction) {
    case Direction::Input: return "input";
    case Direction::Output: return "output";
    case Direction::Supply: return "inout";
    }
    return "inout";
}

}  // namespace

void write_cdl(std::ostream& out, const Circuit& circuit)
{
    out << "* " << circuit.cell << "\n";
    out << ".SUBCKT " << circuit.cell;
    for (const auto& port : circuit.ports)
        out << " " << port.name;
    out << "\n*.PININFO";
    for (const auto& port : circuit.ports)
        out << " " << port.name << ":" << pin_kind(port.direction);
    out << "\n";
    for (const auto& device : circuit.devices) {
        out << device.name << " " << device.drain << " " << device.gate << " " << device.source << " " << device.body
            << " " << device.model << " w=" << um_text(device.width) << "u l=" << um_text(device.length)
            << "u ng=" << device.fingers << "\n";
    }
    out << ".ENDS\n";
}

void write_verilog(std::ostream& out, const Circuit& circuit)
{
    std::vector<const Port*> supplies;
    std::vector<const Port*> signals;
    for (const auto& port : circuit.ports)
        (port.direction == Direction::Supply ? supplies : signals).push_back(&port);

    out << "// " << circuit.cell << "\n";
    out << "`timescale 1ns / 1ps\n";
    out << "`celldefine\n";
    out << "module " << circuit.cell << " (\n";

    // List supplies ahead of signals, so the comma stays valid either way
    out << "`ifdef USE_POWER_PINS\n";
    for (std::size_t i = 0; i < supplies.size(); ++i) {
        bool last = i + 1 == supplies.size() && signals.empty();
        out << "    inout " << supplies[i]->name << (last ? "\n" : ",\n");
    }
    out << "`endif\n";
    for (std::size_t i = 0; i < signals.size(); ++i) {
        bool last = i + 1 == signals.size();
        out << "    " << verilog_direction(signals[i]->direction) << " " << signals[i]->name << (last ? "\n" : ",\n");
    }
    out << ");\n";

    // Drive outputs, unknown while the switched supply is off
    if (!circuit.functions.empty()) {
        out << "\n`ifdef USE_POWER_PINS\n";
        out << "    wire powered = VVDD === 1'b1 && VSS === 1'b0;\n";
        for (const auto& [pin, expression] : circuit.functions)
            out << "    assign " << pin << " = powered ? " << expression << " : 1'bx;\n";
        out << "`else\n";
        for (const auto& [pin, expression] : circuit.functions)
            out << "    assign " << pin << " = " << expression << ";\n";
        out << "`endif\n";
    }
    out << "endmodule\n";
    out << "`endcelldefine\n";
}

}  // namespace ilkeep::writers
