// Inverter cell
#include <algorithm>
#include <stdexcept>

#include "cells/cells.hpp"
#include "devices/devices.hpp"

namespace ilkeep::cells {

using geometry::Rect;
namespace layers = devices::layers;
using geometry::round_up;

namespace {

[[noreturn]] void refuse(const CellSpec& spec, const std::string& key, const std::string& message)
{
    throw std::runtime_error(spec.path + ": " + key + ": " + message);
}

}  // namespace

std::unique_ptr<geometry::Cell> build_inverter(const Circuit& circuit, const CellSpec& spec, const RowTemplate& row)
{
    const Device& nmos = circuit.device("MN");
    const Device& pmos = circuit.device("MP");
    for (const Device* device : {&nmos, &pmos})
        if (device->fingers != 1)
            refuse(spec, "devices." + device->name + ".fingers", "the inverter builder draws one finger per device");
    if (nmos.length != pmos.length)
        refuse(spec, "devices.MP.length", "MN and MP share one gate, so their lengths must match");

    auto cell = std::make_unique<geometry::Cell>(circuit.cell);
    Coord active_width = devices::mos_active_width(nmos.length, 1);
    Coord width = round_up(active_width + 2 * row.side_activ, row.site_width);
    Coord active_left = (width - active_width) / 2 / rules::grid_nm * rules::grid_nm;
    draw_frame(*cell, row, width, true);

    // Place both devices in their bands
    Coord nmos_top = row.nmos_bottom + nmos.width;
    if (nmos_top > row.nmos_top_max)
        refuse(spec, "devices.MN.width", "reaches above the NMOS band, which ends NW.d below the NWell");
    Coord pmos_bottom = row.pmos_top - pmos.width;
    if (pmos_bottom < row.pmos_bottom_min)
        refuse(spec, "devices.MP.width", "reaches below the PMOS band, which starts NW.c inside the NWell");

    auto n = devices::draw_mos(*cell, {nmos.width, nmos.length, 1, active_left, row.nmos_bottom, {"VSS", "Y"}, "A", false});
    auto p = devices::draw_mos(*cell, {pmos.width, pmos.length, 1, active_left, pmos_bottom, {"VVDD", "Y"}, "A", false});
    if (n.gates.front().x0 < row.side_gate)
        refuse(spec, "devices.MN.length", "gate lies closer than pSD.j to the cell side");

    // Join the gates
    Rect gate{n.gates.front().x0, n.gates.front().y0, n.gates.front().x1, p.gates.front().y1};
    cell->add(layers::poly(), gate, "A");

    // Wire supplies and output
    Rect vss = n.diffusion_straps[0];
    vss.y0 = row.vss_y;
    cell->add(layers::metal1(), vss, "VSS", true);
    Rect vvdd = p.diffusion_straps[0];
    vvdd.y1 = row.vvdd_y;
    cell->add(layers::metal1(), vvdd, "VVDD", true);
    Rect output{n.diffusion_straps[1].x0, n.diffusion_straps[1].y0, n.diffusion_straps[1].x1, p.diffusion_straps[1].y1};
    if (output.y0 < row.vss_y + row.rail_width / 2 + rules::M1_b)
        refuse(spec, "devices.MN.width", "output strap lies closer than M1.b to the VSS rail");
    add_pin(*cell, layers::metal1(), output, "Y");

    // Pick the pin track for the gate contact
    Coord contact_bottom = -1;
    Coord best_distance = 0;
    Coord gap_middle = (n.active.y1 + p.active.y0) / 2;
    for (Coord track : row.pin_tracks) {
        if (track == row.vdd_line_y)
            continue;
        Coord bottom = track - rules::Cnt_a / 2;
        if (bottom - n.active.y1 < rules::Cnt_e || p.active.y0 - (bottom + rules::Cnt_a) < rules::Cnt_e)
            continue;
        Coord distance = std::abs(track - gap_middle);
        if (contact_bottom < 0 || distance < best_distance) {
            contact_bottom = bottom;
            best_distance = distance;
        }
    }
    if (contact_bottom < 0)
        refuse(spec, "devices", "no pin track between the devices keeps Cnt.e for the gate contact");

    // Size Via1 landings on Metal1, with the end cap across the Metal2 track
    Coord landing_half_x = rules::V1_a / 2 + rules::V1_c1;
    Coord landing_half_y = rules::V1_a / 2 + rules::V1_c;
    Coord rail_clear_low = row.vss_y + row.rail_width / 2 + rules::M1_b;
    Coord rail_clear_high = row.vvdd_y - row.rail_width / 2 - rules::M1_b;
    auto tracks = metal2_tracks(row, width);

    // Draw the gate contact and its input pad, reaching the nearest Metal2 track on the left
    Coord contact_right = output.x0 - rules::M1_b - rules::M1_c1;
    Coord contact_left = contact_right - rules::Cnt_a;
    Rect contact = devices::draw_poly_contact(*cell, contact_left, contact_bottom, gate, "A");
    if (contact.x0 - rules::Cnt_d < row.side_poly)
        refuse(spec, "devices", "the gate contact lies too close to the cell side");
    Coord input_track = -1;
    for (Coord x : tracks)
        if (x - landing_half_x >= row.side_metal1 && x + landing_half_x <= contact.x1 + rules::M1_c1)
            input_track = x;
    if (input_track < 0)
        refuse(spec, "devices", "no Metal2 track reaches the input pad");
    Coord track_y = contact.centre().y;
    Rect pad{input_track - landing_half_x, track_y - landing_half_y, contact.x1 + rules::M1_c1, track_y + landing_half_y};
    if (pad.area() < rules::M1_d || !pad.contains(contact) || pad.y0 < vss.y1 + rules::M1_b || pad.y1 > vvdd.y0 - rules::M1_b)
        refuse(spec, "devices", "the input pad does not fit between the supply straps with M1.b and M1.d");
    add_pin(*cell, layers::metal1(), pad, "A");

    // Reach the output from the first Metal2 track on its right at every free pin track
    Coord output_track = -1;
    for (Coord x : tracks)
        if (output_track < 0 && x - landing_half_x >= output.x0)
            output_track = x;
    if (output_track < 0 || output_track + landing_half_x > width - row.side_metal1)
        refuse(spec, "devices", "no Metal2 track reaches the output strap inside the cell");
    for (Coord y : row.pin_tracks) {
        Rect landing{std::min(output_track - landing_half_x, output.x1), y - landing_half_y, output_track + landing_half_x,
                     y + landing_half_y};
        bool beside_line = y == row.vdd_line_y;
        bool on_strap = landing.y0 >= output.y0 && landing.y1 <= output.y1;
        bool clear_of_rails = landing.y0 >= rail_clear_low && landing.y1 <= rail_clear_high;
        bool clear_of_input = landing.y0 >= pad.y1 + rules::M1_b || landing.y1 <= pad.y0 - rules::M1_b ||
                              landing.x0 >= pad.x1 + rules::M1_b;
        if (!beside_line && on_strap && clear_of_rails && clear_of_input)
            add_pin(*cell, layers::metal1(), landing, "Y", false);
    }
    return cell;
}

}  // namespace ilkeep::cells
