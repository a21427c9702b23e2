// Inverter cell
#include <algorithm>
#include <stdexcept>

#include "cells/cells.hpp"
#include "devices/devices.hpp"

namespace ilkeep::cells {

using geometry::Rect;
namespace layers = devices::layers;

namespace {

Coord round_up(Coord value, Coord step)
{
    return (value + step - 1) / step * step;
}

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

    auto n = devices::draw_mos(*cell, {nmos.width, nmos.length, 1, active_left, row.nmos_bottom, {"VSS", "Y"}, "A"});
    auto p = devices::draw_mos(*cell, {pmos.width, pmos.length, 1, active_left, pmos_bottom, {"VVDD", "Y"}, "A"});
    if (n.gates.front().x0 - active_left + active_left < row.side_gate)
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

    // Draw the gate contact and its input pad
    Coord contact_right = output.x0 - rules::M1_b - rules::M1_c1;
    Coord contact_left = contact_right - rules::Cnt_a;
    Rect contact = devices::draw_poly_contact(*cell, contact_left, contact_bottom, gate, "A");
    Coord pad_width = contact.width() + 2 * rules::M1_c1;
    Coord pad_height = std::max(contact.height() + 2 * rules::M1_c1, round_up((rules::M1_d + pad_width - 1) / pad_width, rules::grid_nm));
    Coord low = vss.y1 + rules::M1_b;
    Coord high = vvdd.y0 - rules::M1_b;
    Coord pad_bottom = std::clamp(contact.centre().y - pad_height / 2 / rules::grid_nm * rules::grid_nm, low, high - pad_height);
    Rect pad{contact.x0 - rules::M1_c1, pad_bottom, contact.x1 + rules::M1_c1, pad_bottom + pad_height};
    if (!pad.contains(contact.expanded(rules::M1_c1, rules::M1_c1)) || pad.y1 > high)
        refuse(spec, "devices", "the input pad does not fit between the supply straps with M1.b");
    if (pad.x0 < row.side_metal1 || contact.x0 - rules::Cnt_d < row.side_poly)
        refuse(spec, "devices", "the input pad lies too close to the cell side");
    add_pin(*cell, layers::metal1(), pad, "A");
    return cell;
}

}  // namespace ilkeep::cells
