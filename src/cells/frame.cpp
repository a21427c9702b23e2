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

namespace {

using Planner = std::function<Plan(const Circuit&, const CellSpec&, const RowTemplate&)>;

const std::map<std::string, Planner>& planners()
{
    static const std::map<std::string, Planner> table = {
        {"inverter", [](const Circuit& circuit, const CellSpec& spec, const RowTemplate&) {
             return inverter_plan(circuit, spec);
         }},
        {"tap", [](const Circuit& circuit, const CellSpec& spec, const RowTemplate& row) {
             // Keep the tap's name as the template gives it, because the block flow places taps by that name
             if (circuit.cell != row.tap_cell)
                 throw std::runtime_error(spec.path + ": cell: the tap is named " + row.tap_cell + " in " + row.path);
             return tap_plan();
         }},
        {"pulse_generator", [](const Circuit& circuit, const CellSpec& spec, const RowTemplate& row) {
             return pulse_generator_plan(circuit, spec, row);
         }},
        {"retention_flop/A", [](const Circuit& circuit, const CellSpec& spec, const RowTemplate&) {
             return retention_flop_plan(circuit, spec);
         }},
    };
    return table;
}

std::string planner_key(const std::string& family, const std::string& variant)
{
    return variant.empty() ? family : family + "/" + variant;
}

}  // namespace

bool has_layout(const std::string& family, const std::string& variant)
{
    return planners().count(planner_key(family, variant)) > 0;
}

std::unique_ptr<geometry::Cell> build_cell(const Circuit& circuit, const CellSpec& spec, const RowTemplate& row)
{
    auto planner = planners().find(planner_key(circuit.family, spec.variant));
    if (planner == planners().end())
        throw std::runtime_error(spec.path + ": family: family " + planner_key(circuit.family, spec.variant) +
                                 " has no layout plan yet");
    Plan plan = planner->second(circuit, spec, row);
    try {
        return draw_plan(circuit, plan, row);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(spec.path + ": " + error.what());
    }
}

}  // namespace ilkeep::cells
