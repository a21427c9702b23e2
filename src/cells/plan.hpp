// Cell plans
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

#include "circuits/circuit.hpp"
#include "geometry/geometry.hpp"
#include "template/template.hpp"

namespace ilkeep::cells {

// Place on the x axis where a wire starts, ends or turns
struct Anchor {
    enum class Kind { Gate, Line, Between };
    Kind kind = Kind::Gate;
    int index = 0;
    // On a line: -1 for the end of the active on its left, +1 for the start of the active on its right, 0 for either
    int side = 0;
};

Anchor gate(int column);
// Line N lies between columns N - 1 and N; a tie's contacts lie on the line of its own column
Anchor line(int gap, int side = 0);
// Middle of the space between the gates of columns N - 1 and N, where a wire may turn clear of contacts
Anchor between(int gap);

struct GateContact {
    std::string net;
    int column = 0;
    Coord y = 0;
};

struct Run {
    std::string net;
    Coord y = 0;
    Anchor from;
    Anchor to;
};

struct Via {
    std::string net;
    Anchor at;
    Coord y = 0;
};

// Poly across the gap between the bands, joining the gates of one net in a span of columns
struct Bar {
    std::string net;
    int first = 0;
    int last = 0;
    Coord y = 0;
};

struct PinAccess {
    std::string net;
    Coord y = 0;
    Anchor near;
};

// Columns whose devices sit in a VDD island, and the columns that the strip cut around it spans
struct Island {
    int first = 0;
    int last = 0;
    int cut_first = 0;
    int cut_last = 0;
};

// Bands are written left to right as diffusion nets and devices: "VSS MN1 Y MN2 VSS | A MN3 B".
// "~X" is a shared diffusion without a contact, "|" breaks the diffusion, "." leaves a column empty
// and "+NET" is a well or substrate tie of that net.
struct Plan {
    std::string lower;
    std::string upper;
    std::string island;
    std::vector<Island> islands;
    // Distance from the previous column's gate, where the plan sets it rather than the rules
    std::map<int, Coord> pitches;
    std::vector<GateContact> gate_contacts;
    std::vector<Bar> bars;
    std::vector<Run> metal1;
    std::vector<Run> metal2;
    std::vector<Via> vias;
    std::vector<PinAccess> pins;

    Plan& contact(const std::string& net, int column, double y_um);
    Plan& bar(const std::string& net, int first, int last, double y_um);
    Plan& wire1(const std::string& net, double y_um, Anchor from, Anchor to);
    Plan& wire2(const std::string& net, double y_um, Anchor from, Anchor to);
    Plan& via(const std::string& net, Anchor at, double y_um);
    Plan& pin(const std::string& net, double y_um, Anchor near);
    Plan& pitch(int column, double pitch_um);
};

// Draw a plan; throws std::runtime_error naming the cell and the column or net, before anything is written.
std::unique_ptr<geometry::Cell> draw_plan(const Circuit& circuit, const Plan& plan, const RowTemplate& row);

}  // namespace ilkeep::cells
