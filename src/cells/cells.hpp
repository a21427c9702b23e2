// Cell builders
#pragma once

#include <memory>
#include <string>
#include <vector>

#include "circuits/circuit.hpp"
#include "geometry/geometry.hpp"
#include "template/template.hpp"

namespace ilkeep::cells {

// Tell whether a family has a layout builder yet
bool has_layout(const std::string& family);

// Draw a cell's layout from its circuit; throws std::runtime_error naming the spec and rule.
std::unique_ptr<geometry::Cell> build_cell(const Circuit& circuit, const CellSpec& spec, const RowTemplate& row);

// Parts shared by every family
void draw_frame(geometry::Cell& cell, const RowTemplate& row, Coord width, bool psd_strip);
void add_pin(geometry::Cell& cell, const geometry::Layer& metal, const geometry::Rect& rect, const std::string& net,
             bool label = true);

// Metal2 track positions inside a cell of the given width
std::vector<Coord> metal2_tracks(const RowTemplate& row, Coord width);

std::unique_ptr<geometry::Cell> build_inverter(const Circuit& circuit, const CellSpec& spec, const RowTemplate& row);
std::unique_ptr<geometry::Cell> build_tap(const Circuit& circuit, const RowTemplate& row);

}  // namespace ilkeep::cells
