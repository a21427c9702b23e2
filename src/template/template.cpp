// Row template
#include "template/template.hpp"

#include <algorithm>
#include <set>
#include <stdexcept>

#include <toml++/toml.hpp>

#include "inputs/toml_input.hpp"
#include "rules/sg13g2_rules.hpp"

namespace ilkeep {

namespace {

using inputs::Node;

// Rows of the one template that the library is drawn on
constexpr std::int64_t library_tracks = 7;

// Name a layer as the template does, without its purpose
std::string layer_name(const rules::GdsLayer& layer)
{
    std::string name = layer.name;
    return name.substr(0, name.find('.'));
}

class Reader {
public:
    Reader(const toml::table& root, std::string path) : root_(root), path_(std::move(path)) {}

    [[noreturn]] void fail(const std::string& key, const std::string& message) const
    {
        inputs::refuse(path_, key, message);
    }

    const toml::table& group(const std::string& name)
    {
        groups_.insert(name);
        const auto* table = root_[name].as_table();
        if (!table)
            fail(name, "missing group");
        return *table;
    }

    Node take(const toml::table& table, const std::string& group, const std::string& key)
    {
        seen_.insert(group + "." + key);
        return Node(table[key]);
    }

    // Read a length of at least one grid step, or of at least zero for a position
    Coord length(const toml::table& table, const std::string& group, const std::string& key, bool position = false)
    {
        Coord least = position ? 0 : rules::grid_nm;
        return inputs::read_length(take(table, group, key), path_, group + "." + key, least,
                                   inputs::gds_coordinate_limit);
    }

    std::vector<Coord> positions(const toml::table& table, const std::string& group, const std::string& key)
    {
        const auto* array = take(table, group, key).as_array();
        if (!array || array->empty())
            fail(group + "." + key, "missing or empty list");
        std::vector<Coord> result;
        for (std::size_t i = 0; i < array->size(); ++i)
            result.push_back(inputs::read_length(Node((*array)[i]), path_, group + "." + key, 0,
                                                 inputs::gds_coordinate_limit));
        return result;
    }

    std::string name(const toml::table& table, const std::string& group, const std::string& key)
    {
        return inputs::read_name(take(table, group, key), path_, group + "." + key);
    }

    std::string cell_name(const toml::table& table, const std::string& group, const std::string& key)
    {
        return inputs::read_cell_name(take(table, group, key), path_, group + "." + key);
    }

    std::string text(const toml::table& table, const std::string& group, const std::string& key)
    {
        auto value = take(table, group, key).value<std::string>();
        if (!value || value->empty())
            fail(group + "." + key, "missing text");
        return *value;
    }

    void fixed_text(const toml::table& table, const std::string& group, const std::string& key,
                    const std::string& drawn)
    {
        inputs::read_fixed_text(take(table, group, key), path_, group + "." + key, drawn);
    }

    std::int64_t integer(const toml::table& table, const std::string& group, const std::string& key,
                         std::int64_t least, std::int64_t greatest)
    {
        return inputs::read_integer(take(table, group, key), path_, group + "." + key, least, greatest);
    }

    // Refuse keys that the reader did not take, so a typing error is never ignored.
    void check_unknown(const std::set<std::string>& free_text)
    {
        for (const auto& [group_key, node] : root_) {
            std::string group(group_key.str());
            if (!groups_.count(group))
                fail(group, "unknown group");
            for (const auto& [key, value] : *node.as_table()) {
                std::string full = group + "." + std::string(key.str());
                if (!seen_.count(full) && !free_text.count(std::string(key.str())))
                    fail(full, "unknown key");
            }
        }
    }

private:
    const toml::table& root_;
    std::string path_;
    std::set<std::string> groups_;
    std::set<std::string> seen_;
};

}  // namespace

RowTemplate read_template(const std::string& path)
{
    toml::table root = inputs::parse_file(path);
    Reader reader(root, path);
    RowTemplate row;
    row.path = path;

    // Read site and rails
    const auto& site = reader.group("site");
    row.site_name = reader.name(site, "site", "name");
    row.site_width = reader.length(site, "site", "width");
    row.height = reader.length(site, "site", "height");
    std::int64_t tracks = reader.integer(site, "site", "tracks", 1, inputs::gds_coordinate_limit);
    if (tracks != library_tracks)
        reader.fail("site.tracks", "the library is drawn on one template of " + std::to_string(library_tracks) +
                                       " tracks, not " + std::to_string(tracks));
    row.tracks = static_cast<int>(tracks);
    row.track_pitch = reader.length(site, "site", "track_pitch");
    row.symmetry = reader.text(site, "site", "symmetry");
    const std::set<std::string> symmetries = {"X", "Y", "R90", "X Y", "X R90", "Y R90", "X Y R90"};
    if (!symmetries.count(row.symmetry))
        reader.fail("site.symmetry", "'" + row.symmetry + "' is not a LEF site symmetry");

    const auto& rails = reader.group("rails");
    reader.fixed_text(rails, "rails", "layer", layer_name(rules::Metal1_drawing));
    row.rail_width = reader.length(rails, "rails", "width");
    row.vss_y = reader.length(rails, "rails", "vss_y", true);
    row.vvdd_y = reader.length(rails, "rails", "vvdd_y", true);

    const auto& tracks_group = reader.group("pin_tracks");
    reader.fixed_text(tracks_group, "pin_tracks", "layer", layer_name(rules::Metal1_drawing));
    row.pin_tracks = reader.positions(tracks_group, "pin_tracks", "y");

    // Read supply line and routing grid
    const auto& vdd = reader.group("vdd_line");
    reader.fixed_text(vdd, "vdd_line", "layer", layer_name(rules::Metal2_drawing));
    reader.fixed_text(vdd, "vdd_line", "net", "VDD");
    row.vdd_line_y = reader.length(vdd, "vdd_line", "y", true);
    row.vdd_line_width = reader.length(vdd, "vdd_line", "width");
    row.vdd_line_max_width = reader.length(vdd, "vdd_line", "max_width");

    const auto& routing = reader.group("routing");
    row.metal2_x_offset = reader.length(routing, "routing", "metal2_x_offset", true);
    row.metal2_pitch = reader.length(routing, "routing", "metal2_pitch");

    // Read wells and device bands
    const auto& wells = reader.group("wells");
    row.nwell_bottom = reader.length(wells, "wells", "nwell_bottom", true);
    row.nwell_top = reader.length(wells, "wells", "nwell_top", true);
    row.psd_bottom = reader.length(wells, "wells", "psd_bottom", true);
    row.psd_top = reader.length(wells, "wells", "psd_top", true);
    reader.fixed_text(wells, "wells", "nwell_net", "VVDD");

    const auto& devices = reader.group("devices");
    row.nmos_bottom = reader.length(devices, "devices", "nmos_bottom", true);
    row.nmos_top_max = reader.length(devices, "devices", "nmos_top_max", true);
    row.pmos_bottom_min = reader.length(devices, "devices", "pmos_bottom_min", true);
    row.pmos_top = reader.length(devices, "devices", "pmos_top", true);
    row.side_activ = reader.length(devices, "devices", "side_activ", true);
    row.side_gate = reader.length(devices, "devices", "side_gate", true);
    row.side_poly = reader.length(devices, "devices", "side_poly", true);
    row.side_metal1 = reader.length(devices, "devices", "side_metal1", true);

    const auto& islands = reader.group("islands");
    reader.fixed_text(islands, "islands", "net", "VDD");
    row.island_top_max = reader.length(islands, "islands", "top_max", true);
    row.island_bottom_min = reader.length(islands, "islands", "bottom_min", true);

    const auto& taps = reader.group("taps");
    row.tap_cell = reader.cell_name(taps, "taps", "cell");
    row.tap_pitch = reader.length(taps, "taps", "pitch");

    reader.check_unknown({"reason", "nmos_reason", "pmos_reason", "side_reason"});

    // Check the values against each other and the rules
    if (row.height != row.tracks * row.track_pitch)
        reader.fail("site.height", "is not tracks times track_pitch");
    if (row.vss_y != 0 || row.vvdd_y != row.height)
        reader.fail("rails", "the rails must lie on the cell's bottom and top edges");
    if (static_cast<int>(row.pin_tracks.size()) != row.tracks - 1)
        reader.fail("pin_tracks.y", "needs one track for each pitch between the rails");
    for (std::size_t i = 0; i < row.pin_tracks.size(); ++i)
        if (row.pin_tracks[i] != static_cast<Coord>(i + 1) * row.track_pitch)
            reader.fail("pin_tracks.y", "tracks must lie at whole multiples of the pitch");
    if (row.pin_tracks.front() - rules::M1_a / 2 - row.rail_width / 2 < rules::M1_b)
        reader.fail("rails.width", "leaves less than M1.b to the first track");
    if (row.rail_width < rules::M1_a)
        reader.fail("rails.width", geometry::um_text(row.rail_width) + " um is narrower than M1.a (" +
                                       geometry::um_text(rules::M1_a) + " um)");

    // Keep the edges of shapes centred on a line on the grid
    if (row.rail_width % (2 * rules::grid_nm) != 0)
        reader.fail("rails.width", "puts the edges of a rail centred on the cell's edge off the " +
                                       geometry::um_text(rules::grid_nm) + " um grid");
    if (row.vdd_line_width % (2 * rules::grid_nm) != 0)
        reader.fail("vdd_line.width", "puts the edges of a line centred on its track off the " +
                                          geometry::um_text(rules::grid_nm) + " um grid");

    // Keep Mn.b from the line to a Via1 landing that runs along it on the next track
    Coord landing_half = rules::V1_a / 2 + rules::Mn_c;
    Coord line_limit = 2 * (row.track_pitch - landing_half - rules::Mn_b);
    if (row.vdd_line_max_width != line_limit)
        reader.fail("vdd_line.max_width", "must be " + geometry::um_text(line_limit) +
                                              " um, the widest line that keeps Mn.b to a Via1 landing on the next track");
    if (row.vdd_line_width < rules::Mn_a || row.vdd_line_width > row.vdd_line_max_width)
        reader.fail("vdd_line.width", "must lie between Mn.a and max_width");
    bool on_track = false;
    for (Coord track : row.pin_tracks)
        on_track = on_track || track == row.vdd_line_y;
    if (!on_track)
        reader.fail("vdd_line.y", "must lie on a pin track");
    if (row.nwell_bottom != row.psd_bottom || row.nwell_top != row.psd_top)
        reader.fail("wells", "NWell and pSD strips must share both edges");
    if (2 * (row.height - row.nwell_top) < rules::NW_b)
        reader.fail("wells.nwell_top", "breaks NW.b to the strip of the row that shares the VVDD rail");
    if (row.nmos_top_max > row.nwell_bottom - rules::NW_d)
        reader.fail("devices.nmos_top_max", "breaks NW.d");
    if (row.pmos_bottom_min < row.nwell_bottom + rules::NW_c)
        reader.fail("devices.pmos_bottom_min", "breaks NW.c");
    if (row.pmos_top > row.nwell_top - rules::NW_c)
        reader.fail("devices.pmos_top", "breaks NW.c");
    if (row.nmos_bottom < rules::pSD_j)
        reader.fail("devices.nmos_bottom", "breaks pSD.j to a tap in the facing row");

    // Keep every shape far enough from a side that two cells abut with any neighbour
    auto half = [](Coord rule) { return (rule / 2 + rules::grid_nm - 1) / rules::grid_nm * rules::grid_nm; };
    const struct {
        const char* key;
        Coord value;
        Coord least;
        const char* rule;
    } sides[] = {
        {"devices.side_activ", row.side_activ, rules::NW_c, "NW.c, which a PMOS at the end of a row needs"},
        {"devices.side_gate", row.side_gate, std::max(rules::pSD_i, rules::pSD_j),
         "pSD.i and pSD.j, which a tap's pSD reaching its own side needs"},
        {"devices.side_poly", row.side_poly, half(rules::Gat_b), "half of Gat.b"},
        {"devices.side_metal1", row.side_metal1, half(rules::M1_b), "half of M1.b"},
    };
    for (const auto& side : sides)
        if (side.value < side.least)
            reader.fail(side.key, geometry::um_text(side.value) + " um is less than the " +
                                      geometry::um_text(side.least) + " um of " + side.rule);

    // Put the Metal2 tracks at the same places in a cell and in its mirror image
    if (row.metal2_pitch < rules::Mn_a + rules::Mn_b)
        reader.fail("routing.metal2_pitch", geometry::um_text(row.metal2_pitch) + " um is less than Mn.a plus Mn.b (" +
                                                geometry::um_text(rules::Mn_a + rules::Mn_b) + " um)");
    if (row.site_width % row.metal2_pitch != 0)
        reader.fail("site.width", "is not a whole number of Metal2 pitches (routing.metal2_pitch)");
    if (2 * row.metal2_x_offset != row.metal2_pitch)
        reader.fail("routing.metal2_x_offset", "must be half of routing.metal2_pitch, so that the tracks lie at the "
                                               "same places in a cell and in its mirror image");

    // Derive the island band from the strips of the mirrored rows below and above
    Coord island_bottom = rules::NW_b1 - row.nwell_bottom;
    Coord island_top = 2 * row.height - row.nwell_top - rules::NW_b1;
    if (row.island_bottom_min != island_bottom)
        reader.fail("islands.bottom_min", "must be " + geometry::um_text(island_bottom) +
                                              " um, NW.b1 above the strip of the row below");
    if (row.island_top_max != island_top)
        reader.fail("islands.top_max", "must be " + geometry::um_text(island_top) +
                                           " um, NW.b1 below the strip of the row above");
    if (2 * row.island_bottom_min < rules::NW_b)
        reader.fail("islands.bottom_min", "breaks NW.b to the islands of the row below");
    Coord contacted = rules::Cnt_a + 2 * rules::Cnt_c + 2 * rules::NW_c;
    if (row.island_top_max - row.island_bottom_min < contacted)
        reader.fail("islands", "the band from " + geometry::um_text(row.island_bottom_min) + " to " +
                                   geometry::um_text(row.island_top_max) +
                                   " um holds no contacted PMOS (Cnt.a, twice Cnt.c and twice NW.c)");
    if (row.tap_pitch / 2 > rules::LU_b)
        reader.fail("taps.pitch", "leaves cells more than LU.b from a tap");
    return row;
}

void check_cell_name(const RowTemplate& row, const std::string& spec_path, const std::string& cell,
                     const std::string& family)
{
    if (cell == row.site_name || cell == row.site_name + "_site")
        inputs::refuse(spec_path, "cell", "'" + cell + "' is taken by the site " + row.site_name + " of " + row.path +
                                              " and its LEF");
    if (cell == row.tap_cell && family != "tap")
        inputs::refuse(spec_path, "cell", "'" + cell + "' is the tap's name in " + row.path +
                                              ", so only a spec of family tap may take it");
}

}  // namespace ilkeep
