// Device drawing
#include "devices/devices.hpp"

#include <stdexcept>

namespace ilkeep::devices {

Layer layer(const rules::GdsLayer& gds)
{
    return {gds.number, gds.datatype, gds.name};
}

namespace layers {

#define ILKEEP_LAYER(function, constant)       \
    const Layer& function()                    \
    {                                          \
        static const Layer value = layer(constant); \
        return value;                          \
    }

ILKEEP_LAYER(activ, rules::Activ_drawing)
ILKEEP_LAYER(poly, rules::GatPoly_drawing)
ILKEEP_LAYER(contact, rules::Cont_drawing)
ILKEEP_LAYER(psd, rules::pSD_drawing)
ILKEEP_LAYER(nwell, rules::NWell_drawing)
ILKEEP_LAYER(metal1, rules::Metal1_drawing)
ILKEEP_LAYER(metal1_pin, rules::Metal1_pin)
ILKEEP_LAYER(metal1_text, rules::Metal1_text)
ILKEEP_LAYER(via1, rules::Via1_drawing)
ILKEEP_LAYER(metal2, rules::Metal2_drawing)
ILKEEP_LAYER(metal2_pin, rules::Metal2_pin)
ILKEEP_LAYER(metal2_text, rules::Metal2_text)
ILKEEP_LAYER(boundary, rules::cell_boundary)

#undef ILKEEP_LAYER

}  // namespace layers

namespace {

Coord snap_down(Coord value)
{
    Coord remainder = ((value % rules::grid_nm) + rules::grid_nm) % rules::grid_nm;
    return value - remainder;
}

Coord end_diffusion()
{
    return rules::Cnt_c + rules::Cnt_a + rules::Cnt_f;
}

Coord inner_diffusion()
{
    return rules::Cnt_f + rules::Cnt_a + rules::Cnt_f;
}

}  // namespace

Coord mos_active_width(Coord length, int fingers)
{
    return 2 * end_diffusion() + fingers * length + (fingers - 1) * inner_diffusion();
}

Coord diffusion_contact_left(Coord length, int diffusion)
{
    if (diffusion == 0)
        return rules::Cnt_c;
    return end_diffusion() + length + (diffusion - 1) * (inner_diffusion() + length) + rules::Cnt_f;
}

std::vector<Rect> contact_column(Coord x_left, Coord span_bottom, Coord span_top)
{
    Coord span = span_top - span_bottom;
    if (span < rules::Cnt_a)
        throw std::invalid_argument("contact span of " + geometry::um_text(span) + " um is below Cnt.a");
    Coord count = (span + rules::Cnt_b) / (rules::Cnt_a + rules::Cnt_b);
    Coord used = count * rules::Cnt_a + (count - 1) * rules::Cnt_b;
    Coord y = span_bottom + snap_down((span - used) / 2);
    std::vector<Rect> contacts;
    for (Coord i = 0; i < count; ++i) {
        contacts.push_back({x_left, y, x_left + rules::Cnt_a, y + rules::Cnt_a});
        y += rules::Cnt_a + rules::Cnt_b;
    }
    return contacts;
}

MosGeometry draw_mos(Cell& cell, const MosPlacement& placement)
{
    if (static_cast<int>(placement.diffusion_nets.size()) != placement.fingers + 1)
        throw std::invalid_argument("a MOS row of " + std::to_string(placement.fingers) + " fingers needs " +
                                    std::to_string(placement.fingers + 1) + " diffusion nets");
    if (placement.finger_width < rules::Act_a)
        throw std::invalid_argument("finger width below Act.a");

    MosGeometry result;
    Coord width = mos_active_width(placement.length, placement.fingers);
    Coord top = placement.active_bottom + placement.finger_width;
    result.active = {placement.active_left, placement.active_bottom, placement.active_left + width, top};
    cell.add(layers::activ(), result.active);

    // Draw gates with their end caps
    for (int finger = 0; finger < placement.fingers; ++finger) {
        Coord x = placement.active_left + end_diffusion() + finger * (placement.length + inner_diffusion());
        Rect gate{x, placement.active_bottom - rules::Gat_c, x + placement.length, top + rules::Gat_c};
        if (placement.draw_gates)
            cell.add(layers::poly(), gate, placement.gate_net);
        result.gates.push_back(gate);
    }

    // Draw contact columns and straps
    for (int diffusion = 0; diffusion <= placement.fingers; ++diffusion) {
        Coord x = placement.active_left + diffusion_contact_left(placement.length, diffusion);
        auto contacts = contact_column(x, placement.active_bottom + rules::Cnt_c, top - rules::Cnt_c);
        for (const auto& contact : contacts)
            cell.add(layers::contact(), contact);
        Rect strap{x, contacts.front().y0 - rules::M1_c1, x + rules::Cnt_a, contacts.back().y1 + rules::M1_c1};
        result.diffusion_straps.push_back(strap);
    }
    return result;
}

Rect draw_poly_contact(Cell& cell, Coord contact_left, Coord contact_bottom, const Rect& gate, const std::string& net)
{
    Rect contact{contact_left, contact_bottom, contact_left + rules::Cnt_a, contact_bottom + rules::Cnt_a};
    Rect pad = contact.expanded(rules::Cnt_d, rules::Cnt_d);
    pad = pad.united({gate.x0, pad.y0, gate.x1, pad.y1});
    cell.add(layers::poly(), pad, net);
    cell.add(layers::contact(), contact);
    return contact;
}

Rect draw_tie(Cell& cell, const Rect& active)
{
    cell.add(layers::activ(), active);
    Coord x = active.centre().x - rules::Cnt_a / 2;
    auto contacts = contact_column(x, active.y0 + rules::Cnt_c, active.y1 - rules::Cnt_c);
    for (const auto& contact : contacts)
        cell.add(layers::contact(), contact);
    return {x, contacts.front().y0 - rules::M1_c1, x + rules::Cnt_a, contacts.back().y1 + rules::M1_c1};
}

}  // namespace ilkeep::devices
