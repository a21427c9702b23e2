// Row template
#include "template/template.hpp"

#include <set>
#include <stdexcept>

#include <toml++/toml.hpp>

#include "rules/sg13g2_rules.hpp"

namespace ilkeep {

namespace {

class Reader {
public:
    Reader(const toml::table& root, std::string path) : root_(root), path_(std::move(path)) {}

    [[noreturn]] void fail(const std::string& key, const std::string& message) const
    {
        throw std::runtime_error(path_ + ": " + key + ": " + message);
    }

    const toml::table& group(const std::string& name)
    {
        groups_.insert(name);
        const auto* table = root_[name].as_table();
        if (!table)
            fail(name, "missing group");
        return *table;
    }

    Coord on_grid(double value, const std::string& full_key)
    {
        try {
            return geometry::from_um_on_grid(value, rules::grid_nm);
        } catch (const std::invalid_argument& error) {
            fail(full_key, error.what());
        }
    }

    Coord length(const toml::table& table, const std::string& group, const std::string& key)
    {
        seen_.insert(group + "." + key);
        auto node = table[key];
        double value = 0;
        if (auto number = node.value<double>())
            value = *number;
        else
            fail(group + "." + key, node ? "not a number" : "missing");
        return on_grid(value, group + "." + key);
    }

    std::vector<Coord> lengths(const toml::table& table, const std::string& group, const std::string& key)
    {
        seen_.insert(group + "." + key);
        const auto* array = table[key].as_array();
        if (!array || array->empty())
            fail(group + "." + key, "missing or empty list");
        std::vector<Coord> result;
        for (const auto& element : *array) {
            auto number = element.value<double>();
            if (!number)
                fail(group + "." + key, "not a list of numbers");
            result.push_back(on_grid(*number, group + "." + key));
        }
        return result;
    }

    std::string text(const toml::table& table, const std::string& group, const std::string& key)
    {
        seen_.insert(group + "." + key);
        auto value = table[key].value<std::string>();
        if (!value || value->empty())
            fail(group + "." + key, "missing text");
        return *value;
    }

    int integer(const toml::table& table, const std::string& group, const std::string& key)
    {
        seen_.insert(group + "." + key);
        auto value = table[key].value<std::int64_t>();
        if (!value)
            fail(group + "." + key, "missing whole number");
        return static_cast<int>(*value);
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
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(path + ":" + std::to_string(error.source().begin.line) + ": " +
                                 std::string(error.description()));
    }

    Reader reader(root, path);
    RowTemplate row;
    row.path = path;

    // Read site and rails
    const auto& site = reader.group("site");
    row.site_name = reader.text(site, "site", "name");
    row.site_width = reader.length(site, "site", "width");
    row.height = reader.length(site, "site", "height");
    row.tracks = reader.integer(site, "site", "tracks");
    row.track_pitch = reader.length(site, "site", "track_pitch");
    row.symmetry = reader.text(site, "site", "symmetry");

    const auto& rails = reader.group("rails");
    reader.text(rails, "rails", "layer");
    row.rail_width = reader.length(rails, "rails", "width");
    row.vss_y = reader.length(rails, "rails", "vss_y");
    row.vvdd_y = reader.length(rails, "rails", "vvdd_y");

    const auto& tracks = reader.group("pin_tracks");
    reader.text(tracks, "pin_tracks", "layer");
    row.pin_tracks = reader.lengths(tracks, "pin_tracks", "y");

    // Read supply line and routing grid
    const auto& vdd = reader.group("vdd_line");
    reader.text(vdd, "vdd_line", "layer");
    reader.text(vdd, "vdd_line", "net");
    row.vdd_line_y = reader.length(vdd, "vdd_line", "y");
    row.vdd_line_width = reader.length(vdd, "vdd_line", "width");
    row.vdd_line_max_width = reader.length(vdd, "vdd_line", "max_width");

    const auto& routing = reader.group("routing");
    row.metal2_x_offset = reader.length(routing, "routing", "metal2_x_offset");
    row.metal2_pitch = reader.length(routing, "routing", "metal2_pitch");

    // Read wells and device bands
    const auto& wells = reader.group("wells");
    row.nwell_bottom = reader.length(wells, "wells", "nwell_bottom");
    row.nwell_top = reader.length(wells, "wells", "nwell_top");
    row.psd_bottom = reader.length(wells, "wells", "psd_bottom");
    row.psd_top = reader.length(wells, "wells", "psd_top");
    reader.text(wells, "wells", "nwell_net");

    const auto& devices = reader.group("devices");
    row.nmos_bottom = reader.length(devices, "devices", "nmos_bottom");
    row.nmos_top_max = reader.length(devices, "devices", "nmos_top_max");
    row.pmos_bottom_min = reader.length(devices, "devices", "pmos_bottom_min");
    row.pmos_top = reader.length(devices, "devices", "pmos_top");
    row.side_activ = reader.length(devices, "devices", "side_activ");
    row.side_gate = reader.length(devices, "devices", "side_gate");
    row.side_poly = reader.length(devices, "devices", "side_poly");
    row.side_metal1 = reader.length(devices, "devices", "side_metal1");

    const auto& islands = reader.group("islands");
    reader.text(islands, "islands", "net");
    row.island_gap = reader.length(islands, "islands", "gap");
    row.island_top_max = reader.length(islands, "islands", "top_max");
    row.island_bottom_min = reader.length(islands, "islands", "bottom_min");

    const auto& taps = reader.group("taps");
    row.tap_cell = reader.text(taps, "taps", "cell");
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
    if (row.vdd_line_width < rules::Mn_a || row.vdd_line_width > row.vdd_line_max_width)
        reader.fail("vdd_line.width", "must lie between Mn.a and max_width");
    bool on_track = false;
    for (Coord track : row.pin_tracks)
        on_track = on_track || track == row.vdd_line_y;
    if (!on_track)
        reader.fail("vdd_line.y", "must lie on a pin track");
    if (row.nwell_bottom != row.psd_bottom || row.nwell_top != row.height || row.psd_top != row.height)
        reader.fail("wells", "NWell and pSD must share the bottom edge and end at the cell top");
    if (row.nmos_top_max > row.nwell_bottom - rules::NW_d)
        reader.fail("devices.nmos_top_max", "breaks NW.d");
    if (row.pmos_bottom_min < row.nwell_bottom + rules::NW_c)
        reader.fail("devices.pmos_bottom_min", "breaks NW.c");
    if (row.pmos_top > row.nwell_top - rules::NW_c)
        reader.fail("devices.pmos_top", "breaks NW.c");
    if (row.nmos_bottom < rules::pSD_j)
        reader.fail("devices.nmos_bottom", "breaks pSD.j to a tap in the facing row");
    if (row.island_gap != rules::NW_b1)
        reader.fail("islands.gap", "must equal NW.b1");
    if (row.island_top_max > row.height - rules::NW_b1)
        reader.fail("islands.top_max", "breaks NW.b1 to the facing row's strip");
    if (2 * row.island_bottom_min < rules::NW_b)
        reader.fail("islands.bottom_min", "leaves less than NW.b to an island of the facing row");
    if (row.tap_pitch / 2 > rules::LU_b)
        reader.fail("taps.pitch", "leaves cells more than LU.b from a tap");
    return row;
}

}  // namespace ilkeep
