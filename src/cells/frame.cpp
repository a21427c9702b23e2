// Cell frame
#include <functional>
#include <map>
#include <stdexcept>

#include "cells/cells.hpp"
#include "devices/devices.hpp"

namespace ilkeep::cells {

using geometry::Rect;
namespace layers = devices::layers;

void add_pin(geometry::Cell& cell, const geometry::Layer& metal, const Rect& rect, const std::string& net, bool label)
{
    cell.add(metal, rect, net, true);
    if (metal == layers::metal1()) {
        cell.add(layers::metal1_pin(), rect, net, true);
        if (label)
            cell.add_label(layers::metal1_text(), rect.centre(), net);
    } else if (metal == layers::metal2()) {
        cell.add(layers::metal2_pin(), rect, net, true);
        if (label)
            cell.add_label(layers::metal2_text(), rect.centre(), net);
    } else {
        throw std::logic_error("pins lie on Metal1 or Metal2 only");
    }
}

std::vector<Coord> metal2_tracks(const RowTemplate& row, Coord width)
{
    std::vector<Coord> tracks;
    for (Coord x = row.metal2_x_offset; x < width; x += row.metal2_pitch)
        tracks.push_back(x);
    return tracks;
}

void draw_frame(geometry::Cell& cell, const RowTemplate& row, Coord width, bool psd_strip)
{
    if (width % row.site_width != 0)
        throw std::runtime_error(cell.name() + ": width is not a whole number of sites");

    // Draw boundary and wells
    cell.add(layers::boundary(), {0, 0, width, row.height});
    cell.add(layers::nwell(), {0, row.nwell_bottom, width, row.nwell_top}, "VVDD");
    if (psd_strip)
        cell.add(layers::psd(), {0, row.psd_bottom, width, row.psd_top});

    // Draw rails and the always-on line
    Coord half_rail = row.rail_width / 2;
    add_pin(cell, layers::metal1(), {0, row.vss_y - half_rail, width, row.vss_y + half_rail}, "VSS");
    add_pin(cell, layers::metal1(), {0, row.vvdd_y - half_rail, width, row.vvdd_y + half_rail}, "VVDD");
    Coord half_line = row.vdd_line_width / 2;
    add_pin(cell, layers::metal2(), {0, row.vdd_line_y - half_line, width, row.vdd_line_y + half_line}, "VDD");
}

namespace {

using Builder = std::function<std::unique_ptr<geometry::Cell>(const Circuit&, const CellSpec&, const RowTemplate&)>;

const std::map<std::string, Builder>& builders()
{
    static const std::map<std::string, Builder> table = {
        {"inverter", build_inverter},
        {"tap", [](const Circuit& circuit, const CellSpec& spec, const RowTemplate& row) {
             // Keep the tap's name as the template gives it, because the block flow places taps by that name
             if (circuit.cell != row.tap_cell)
                 throw std::runtime_error(spec.path + ": cell: the tap is named " + row.tap_cell + " in " + row.path);
             return build_tap(circuit, row);
         }},
    };
    return table;
}

}  // namespace

bool has_layout(const std::string& family)
{
    return builders().count(family) > 0;
}

std::unique_ptr<geometry::Cell> build_cell(const Circuit& circuit, const CellSpec& spec, const RowTemplate& row)
{
    auto builder = builders().find(circuit.family);
    if (builder == builders().end())
        throw std::runtime_error(spec.path + ": family: family " + circuit.family + " has no layout builder yet");
    return builder->second(circuit, spec, row);
}

}  // namespace ilkeep::cells
