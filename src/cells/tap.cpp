// Tap cell
#include <algorithm>
#include <stdexcept>

#include "cells/cells.hpp"
#include "devices/devices.hpp"

namespace ilkeep::cells {

using geometry::Rect;
namespace layers = devices::layers;
using geometry::round_up;

std::unique_ptr<geometry::Cell> build_tap(const Circuit& circuit, const RowTemplate& row)
{
    auto cell = std::make_unique<geometry::Cell>(circuit.cell);
    Coord tie_width = rules::Cnt_a + 2 * rules::Cnt_c;
    Coord cut_width = tie_width + 2 * rules::pSD_d;
    Coord width = round_up(std::max(tie_width + 2 * row.side_activ, cut_width + 2 * rules::pSD_a), row.site_width);
    Coord tie_left = (width - tie_width) / 2 / rules::grid_nm * rules::grid_nm;
    draw_frame(*cell, row, width, false);

    // Draw the substrate tie above the VSS rail
    // Keep the tie's pSD half of pSD.b above the rail, so that it never meets a facing tap's pSD at a corner.
    Coord psd_bottom = round_up(rules::pSD_b / 2, rules::grid_nm);
    Coord tie_height = round_up((rules::Act_d + tie_width - 1) / tie_width, rules::grid_nm);
    Rect ptap{tie_left, psd_bottom + rules::pSD_c1, tie_left + tie_width, psd_bottom + rules::pSD_c1 + tie_height};
    Coord psd_top = std::max(ptap.y1 + rules::pSD_c1, psd_bottom + round_up((rules::pSD_k + width - 1) / width, rules::grid_nm));
    if (row.nwell_bottom - ptap.y1 < rules::NW_f || row.nwell_bottom - psd_top < rules::pSD_b)
        throw std::runtime_error(row.path + ": wells.nwell_bottom: leaves no room for the substrate tie (NW.f, pSD.b)");
    cell->add(layers::psd(), {0, psd_bottom, width, psd_top});
    Rect vss = devices::draw_tie(*cell, ptap);
    vss.y0 = row.vss_y;
    cell->add(layers::metal1(), vss, "VSS", true);

    // Draw the well tie below the VVDD rail
    Rect ntap{tie_left, row.nwell_bottom + rules::NW_e, tie_left + tie_width, row.nwell_top - rules::NW_e};

    // Cut the pSD strip around the well tie and keep a piece of pSD.a at each side.
    // The cut then never reaches a side, so taps abut each other and any cell at every offset.
    Coord cut_left = ntap.x0 - rules::pSD_d;
    Coord cut_right = ntap.x1 + rules::pSD_d;
    cell->add(layers::psd(), {0, row.psd_bottom, cut_left, row.psd_top});
    cell->add(layers::psd(), {cut_right, row.psd_bottom, width, row.psd_top});
    Rect vvdd = devices::draw_tie(*cell, ntap);
    vvdd.y1 = row.vvdd_y;
    cell->add(layers::metal1(), vvdd, "VVDD", true);
    return cell;
}

}  // namespace ilkeep::cells
