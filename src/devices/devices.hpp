// Device drawing
#pragma once

#include <string>
#include <vector>

#include "geometry/geometry.hpp"
#include "rules/sg13g2_rules.hpp"

namespace ilkeep::devices {

using geometry::Cell;
using geometry::Coord;
using geometry::Layer;
using geometry::Rect;

Layer layer(const rules::GdsLayer& gds);

namespace layers {
const Layer& activ();
const Layer& poly();
const Layer& contact();
const Layer& psd();
const Layer& nwell();
const Layer& metal1();
const Layer& metal1_pin();
const Layer& metal1_text();
const Layer& via1();
const Layer& metal2();
const Layer& metal2_pin();
const Layer& metal2_text();
const Layer& boundary();
}  // namespace layers

// One MOS row: fingers side by side with a contacted diffusion between each pair.
struct MosPlacement {
    Coord finger_width = 0;
    Coord length = 0;
    int fingers = 1;
    Coord active_left = 0;
    Coord active_bottom = 0;
    std::vector<std::string> diffusion_nets;
    std::string gate_net;
    // Leave the poly to the caller, which joins the gates of an NMOS and a PMOS row into one shape
    bool draw_gates = true;
};

struct MosGeometry {
    Rect active;
    std::vector<Rect> gates;
    std::vector<Rect> diffusion_straps;
};

// Width of the active that draw_mos fills for a placement
Coord mos_active_width(Coord length, int fingers);

// Offset of a diffusion's contact column from the active's left edge
Coord diffusion_contact_left(Coord length, int diffusion);

MosGeometry draw_mos(Cell& cell, const MosPlacement& placement);

// Contacts of one column across a span, centred; returns their rectangles.
std::vector<Rect> contact_column(Coord x_left, Coord span_bottom, Coord span_top);

// Contacted poly pad beside a gate, with the contact's lower left corner given
Rect draw_poly_contact(Cell& cell, Coord contact_left, Coord contact_bottom, const Rect& gate, const std::string& net);

// Tie: an active with one contact column and its Metal1 strap
Rect draw_tie(Cell& cell, const Rect& active);

}  // namespace ilkeep::devices
