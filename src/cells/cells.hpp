// Cell builders
#pragma once

#include <memory>
#include <string>
#include <vector>

#include "cells/plan.hpp"
#include "circuits/circuit.hpp"
#include "geometry/geometry.hpp"
#include "template/template.hpp"

namespace ilkeep::cells {

// Tell whether a family, or one variant of it, has a layout plan yet
bool has_layout(const std::string& family, const std::string& variant = "");

// Draw a cell's layout from its family's plan; throws std::runtime_error naming the spec and the rule.
std::unique_ptr<geometry::Cell> build_cell(const Circuit& circuit, const CellSpec& spec, const RowTemplate& row);

// Parts shared by every family
void add_pin(geometry::Cell& cell, const geometry::Layer& metal, const geometry::Rect& rect, const std::string& net,
             bool label = true);

// Metal2 track positions inside a cell of the given width
std::vector<Coord> metal2_tracks(const RowTemplate& row, Coord width);

// Widths of one device that a plan draws
struct WidthRange {
    std::string device;
    Coord least = 0;
    Coord greatest = 0;
};

// Width ranges of a family's plan, each found with the other devices at the sizes of the committed spec; empty for a
// family without devices. Throws std::logic_error for a family without a plan.
const std::vector<WidthRange>& plan_widths(const std::string& family, const std::string& variant = "");

// Plans of each family, chosen from the circuit and the spec
Plan inverter_plan(const Circuit& circuit, const CellSpec& spec);
Plan tap_plan();
Plan pulse_generator_plan(const Circuit& circuit, const CellSpec& spec, const RowTemplate& row);
Plan retention_flop_plan(const Circuit& circuit, const CellSpec& spec);

}  // namespace ilkeep::cells
