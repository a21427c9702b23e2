// LEF writer
#include <map>
#include <set>
#include <stdexcept>

#include "devices/devices.hpp"
#include "writers/writers.hpp"

namespace ilkeep::writers {

using geometry::um_text;

namespace {

void header(std::ostream& out)
{
    out << "VERSION 5.8 ;\n";
    out << "BUSBITCHARS \"[]\" ;\n";
    out << "DIVIDERCHAR \"/\" ;\n\n";
}

std::string rect_text(const geometry::Rect& rect)
{
    return "RECT " + um_text(rect.x0) + " " + um_text(rect.y0) + " " + um_text(rect.x1) + " " + um_text(rect.y1) + " ;";
}

const char* direction_text(Direction direction)
{
    switch (direction) {
    case Direction::Input: return "INPUT";
    case Direction::Output: return "OUTPUT";
    case Direction::Supply: return "INOUT";
    }
    return "INOUT";
}

struct MetalLayer {
    geometry::Layer layer;
    std::string lef_name;
};

std::vector<MetalLayer> routing_layers()
{
    return {{devices::layers::metal1(), "Metal1"}, {devices::layers::metal2(), "Metal2"}};
}

void write_rects(std::ostream& out, const std::vector<geometry::Shape>& shapes, const std::string& indent)
{
    for (const auto& metal : routing_layers()) {
        bool first = true;
        for (const auto& shape : shapes) {
            if (!(shape.layer == metal.layer))
                continue;
            if (first)
                out << indent << "LAYER " << metal.lef_name << " ;\n";
            first = false;
            out << indent << "  " << rect_text(shape.rect) << "\n";
        }
    }
}

}  // namespace

void write_site_lef(std::ostream& out, const RowTemplate& row)
{
    header(out);
    out << "SITE " << row.site_name << "\n";
    out << "  CLASS CORE ;\n";
    out << "  SYMMETRY " << row.symmetry << " ;\n";
    out << "  SIZE " << um_text(row.site_width) << " BY " << um_text(row.height) << " ;\n";
    out << "END " << row.site_name << "\n\n";
    out << "END LIBRARY\n";
}

void write_lef(std::ostream& out, const geometry::Cell& cell, const Circuit& circuit, const RowTemplate& row)
{
    // Find the boundary
    auto boundaries = cell.on_layer(devices::layers::boundary());
    if (boundaries.size() != 1)
        throw std::runtime_error("cell " + cell.name() + " needs exactly one boundary");
    const auto& size = boundaries.front().rect;

    // Sort metal into pins and obstructions
    std::set<std::string> port_names;
    for (const auto& port : circuit.ports)
        port_names.insert(port.name);
    std::map<std::string, std::vector<geometry::Shape>> pins;
    std::vector<geometry::Shape> obstructions;
    for (const auto& shape : cell.flattened()) {
        bool metal = false;
        for (const auto& layer : routing_layers())
            metal = metal || shape.layer == layer.layer;
        if (!metal)
            continue;
        if (port_names.count(shape.net))
            pins[shape.net].push_back(shape);
        else
            obstructions.push_back(shape);
    }

    header(out);
    out << "MACRO " << cell.name() << "\n";
    out << "  CLASS " << (circuit.family == "tap" ? "CORE WELLTAP" : "CORE") << " ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << cell.name() << " 0 0 ;\n";
    out << "  SIZE " << um_text(size.width()) << " BY " << um_text(size.height()) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE " << row.site_name << " ;\n";
    for (const auto& port : circuit.ports) {
        auto found = pins.find(port.name);
        if (found == pins.end())
            throw std::runtime_error("cell " + cell.name() + " has no metal for pin " + port.name);
        out << "  PIN " << port.name << "\n";
        out << "    DIRECTION " << direction_text(port.direction) << " ;\n";
        out << "    USE " << port.use << " ;\n";
        if (port.name == "VSS" || port.name == "VVDD")
            out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n";
        write_rects(out, found->second, "      ");
        out << "    END\n";
        out << "  END " << port.name << "\n";
    }
    if (!obstructions.empty()) {
        out << "  OBS\n";
        write_rects(out, obstructions, "    ");
        out << "  END\n";
    }
    out << "END " << cell.name() << "\n\n";
    out << "END LIBRARY\n";
}

}  // namespace ilkeep::writers
