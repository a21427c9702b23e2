// Row template
#pragma once

#include <string>
#include <vector>

#include "geometry/geometry.hpp"

namespace ilkeep {

using geometry::Coord;

struct RowTemplate {
    std::string site_name;
    Coord site_width = 0;
    Coord height = 0;
    int tracks = 0;
    Coord track_pitch = 0;
    std::string symmetry;

    Coord rail_width = 0;
    Coord vss_y = 0;
    Coord vvdd_y = 0;
    std::vector<Coord> pin_tracks;

    Coord vdd_line_y = 0;
    Coord vdd_line_width = 0;
    Coord vdd_line_max_width = 0;

    Coord metal2_x_offset = 0;
    Coord metal2_pitch = 0;

    Coord nwell_bottom = 0;
    Coord nwell_top = 0;
    Coord psd_bottom = 0;
    Coord psd_top = 0;

    Coord nmos_bottom = 0;
    Coord nmos_top_max = 0;
    Coord pmos_bottom_min = 0;
    Coord pmos_top = 0;
    Coord side_activ = 0;
    Coord side_gate = 0;
    Coord side_poly = 0;
    Coord side_metal1 = 0;

    Coord island_top_max = 0;
    Coord island_bottom_min = 0;

    std::string tap_cell;
    Coord tap_pitch = 0;

    std::string path;
};

// Read and check a template; throws std::runtime_error naming the file and key.
RowTemplate read_template(const std::string& path);

// Refuse a cell name that the template's site or tap takes; throws std::runtime_error naming the spec and key.
void check_cell_name(const RowTemplate& row, const std::string& spec_path, const std::string& cell,
                     const std::string& family);

}  // namespace ilkeep
