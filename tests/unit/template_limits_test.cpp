// Template limit tests
#include <fstream>
#include <ostream>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "support.hpp"
#include "rules/sg13g2_rules.hpp"
#include "template/template.hpp"

namespace ilkeep {
namespace {

using ilkeep::testing::names_all;
using ilkeep::testing::runtime_error_of;
using ilkeep::testing::source_path;
using ilkeep::testing::TemporaryFolder;

struct Edit {
    std::string group;
    std::string key;
    std::string value;
};

// Write the real template with some values replaced.
std::string template_with(const std::vector<Edit>& edits, const TemporaryFolder& folder, const std::string& name)
{
    std::ifstream in(source_path("template/ilkeep_7t.toml"));
    std::stringstream text;
    text << in.rdbuf();
    std::string body = text.str();

    for (const auto& edit : edits) {
        std::size_t group_start = body.find("[" + edit.group + "]");
        EXPECT_NE(group_start, std::string::npos) << edit.group;
        std::size_t line_start = body.find("\n" + edit.key + " = ", group_start);
        EXPECT_NE(line_start, std::string::npos) << edit.group << "." << edit.key;
        std::size_t line_end = body.find('\n', line_start + 1);
        body.replace(line_start, line_end - line_start, "\n" + edit.key + " = " + edit.value);
    }

    auto path = folder.path() / (name + ".toml");
    std::ofstream(path) << body;
    return path.string();
}

// Limits

struct Limit {
    std::string group;
    std::string key;
    std::string at_limit;
    std::string past_limit;
};

void PrintTo(const Limit& limit, std::ostream* out)
{
    *out << limit.group << "." << limit.key << " " << limit.at_limit << " | " << limit.past_limit;
}

class TemplateLimit : public ::testing::TestWithParam<Limit> {};

TEST_P(TemplateLimit, AcceptedAtLimitAndRefusedOneStepPast)
{
    const Limit& limit = GetParam();
    TemporaryFolder folder;

    std::string at = template_with({{limit.group, limit.key, limit.at_limit}}, folder, "at");
    EXPECT_NO_THROW(read_template(at)) << limit.group << "." << limit.key << " = " << limit.at_limit;

    std::string past = template_with({{limit.group, limit.key, limit.past_limit}}, folder, "past");
    std::string message = runtime_error_of([&] { read_template(past); });
    EXPECT_TRUE(names_all(message, {past, limit.group + "." + limit.key}));
}

// Each limit follows from the rule that the reader checks; the values step by the 5 nm grid.
INSTANTIATE_TEST_SUITE_P(
    Rules, TemplateLimit,
    ::testing::Values(
        Limit{"rails", "width", "0.32", "0.33"},
        Limit{"vdd_line", "width", "0.22", "0.225"},
        Limit{"vdd_line", "width", "0.20", "0.195"},
        Limit{"devices", "nmos_top_max", "0.98", "0.985"},
        Limit{"devices", "pmos_bottom_min", "1.60", "1.595"},
        Limit{"devices", "pmos_top", "2.32", "2.325"},
        Limit{"devices", "nmos_bottom", "0.30", "0.295"},
        Limit{"islands", "top_max", "1.45", "1.455"},
        Limit{"islands", "top_max", "1.45", "1.445"},
        Limit{"islands", "bottom_min", "0.51", "0.505"},
        Limit{"islands", "bottom_min", "0.51", "0.515"},
        Limit{"vdd_line", "max_width", "0.22", "0.225"},
        Limit{"vdd_line", "max_width", "0.22", "0.215"},
        Limit{"taps", "pitch", "40.0", "40.01"},
        Limit{"rails", "width", "0.16", "0.15"},
        Limit{"rails", "width", "0.30", "0.295"},
        Limit{"vdd_line", "width", "0.21", "0.215"},
        Limit{"devices", "side_activ", "0.31", "0.305"},
        Limit{"devices", "side_gate", "0.30", "0.295"},
        Limit{"devices", "side_poly", "0.09", "0.085"},
        Limit{"devices", "side_metal1", "0.09", "0.085"},
        Limit{"routing", "metal2_x_offset", "0.24", "0.235"},
        Limit{"routing", "metal2_x_offset", "0.24", "0.245"},
        Limit{"site", "tracks", "7", "8"}),
    [](const ::testing::TestParamInfo<Limit>& info) {
        return info.param.group + "_" + info.param.key + "_" + std::to_string(info.index);
    });

// Strips and island band

struct Band {
    std::string name;
    std::vector<Edit> at_limit;
    std::vector<Edit> past_limit;
    std::vector<std::string> words;
};

void PrintTo(const Band& band, std::ostream* out)
{
    *out << band.name;
}

class TemplateBand : public ::testing::TestWithParam<Band> {};

TEST_P(TemplateBand, AcceptedAtLimitAndRefusedOneStepPast)
{
    const Band& band = GetParam();
    TemporaryFolder folder;

    std::string at = template_with(band.at_limit, folder, "at");
    EXPECT_NO_THROW(read_template(at)) << band.name;

    std::string past = template_with(band.past_limit, folder, "past");
    std::vector<std::string> words = band.words;
    words.insert(words.begin(), past);
    EXPECT_TRUE(names_all(runtime_error_of([&] { read_template(past); }), words));
}

// Each case moves the strip edges with the keys that follow from them, so that only the named limit is reached.
INSTANTIATE_TEST_SUITE_P(
    Rules, TemplateBand,
    ::testing::Values(
        Band{"facing_strips_keep_nw_b",
             {{"wells", "nwell_top", "2.63"}, {"wells", "psd_top", "2.63"}},
             {{"wells", "nwell_top", "2.635"}, {"wells", "psd_top", "2.635"}, {"islands", "top_max", "1.445"}},
             {"wells.nwell_top", "NW.b"}},
        Band{"island_holds_contacted_pmos",
             {{"wells", "nwell_bottom", "1.27"},
              {"wells", "psd_bottom", "1.27"},
              {"devices", "nmos_top_max", "0.95"},
              {"islands", "bottom_min", "0.53"}},
             {{"wells", "nwell_bottom", "1.265"},
              {"wells", "psd_bottom", "1.265"},
              {"devices", "nmos_top_max", "0.95"},
              {"islands", "bottom_min", "0.535"}},
             {"islands", "Cnt.a", "NW.c"}},
        Band{"islands_across_vss_keep_nw_b",
             {{"wells", "nwell_bottom", "1.49"},
              {"wells", "psd_bottom", "1.49"},
              {"devices", "pmos_bottom_min", "1.80"},
              {"islands", "bottom_min", "0.31"}},
             {{"wells", "nwell_bottom", "1.495"},
              {"wells", "psd_bottom", "1.495"},
              {"devices", "pmos_bottom_min", "1.805"},
              {"islands", "bottom_min", "0.305"}},
             {"islands.bottom_min", "NW.b"}},
        Band{"metal2_pitch_holds_two_wires",
             {{"site", "width", "0.41"}, {"routing", "metal2_pitch", "0.41"}, {"routing", "metal2_x_offset", "0.205"}},
             {{"site", "width", "0.40"}, {"routing", "metal2_pitch", "0.40"}, {"routing", "metal2_x_offset", "0.20"}},
             {"routing.metal2_pitch", "Mn.a plus Mn.b"}},
        Band{"site_holds_whole_metal2_pitches",
             {{"site", "width", "0.96"}},
             {{"site", "width", "0.965"}},
             {"site.width", "whole number of Metal2 pitches"}}),
    [](const ::testing::TestParamInfo<Band>& info) { return info.param.name; });

TEST(TemplateBand, RealIslandKeepsNwB1ToBothFacingStrips)
{
    RowTemplate row = read_template(source_path("template/ilkeep_7t.toml"));
    Coord strip_below_top = -row.nwell_bottom;
    Coord strip_above_bottom = 2 * row.height - row.nwell_top;
    EXPECT_EQ(row.island_bottom_min, 510);
    EXPECT_EQ(row.island_top_max, 1450);
    EXPECT_EQ(row.island_bottom_min - strip_below_top, rules::NW_b1);
    EXPECT_EQ(strip_above_bottom - row.island_top_max, rules::NW_b1);
    EXPECT_EQ(strip_above_bottom - row.nwell_top, rules::NW_b);
    EXPECT_GE(row.island_top_max - row.island_bottom_min - 2 * rules::NW_c, rules::Cnt_a + 2 * rules::Cnt_c);
}

// Values that the generator does not draw

struct Refused {
    std::string name;
    std::vector<Edit> edits;
    std::vector<std::string> words;
};

void PrintTo(const Refused& refused, std::ostream* out)
{
    *out << refused.name;
}

class TemplateValue : public ::testing::TestWithParam<Refused> {};

TEST_P(TemplateValue, IsRefusedNamingFileAndKey)
{
    TemporaryFolder folder;
    std::string path = template_with(GetParam().edits, folder, GetParam().name);
    std::vector<std::string> words = GetParam().words;
    words.insert(words.begin(), path);
    EXPECT_TRUE(names_all(runtime_error_of([&] { read_template(path); }), words));
}

INSTANTIATE_TEST_SUITE_P(
    Cases, TemplateValue,
    ::testing::Values(
        Refused{"vdd_line_on_metal3", {{"vdd_line", "layer", "\"Metal3\""}}, {"vdd_line.layer", "Metal2"}},
        Refused{"nwell_on_vdd", {{"wells", "nwell_net", "\"VDD\""}}, {"wells.nwell_net", "VVDD"}},
        Refused{"psd_strip_lower", {{"wells", "psd_top", "2.625"}}, {"wells", "share both edges"}},
        Refused{"psd_strip_higher", {{"wells", "psd_bottom", "1.295"}}, {"wells", "share both edges"}},
        Refused{"island_on_vvdd", {{"islands", "net", "\"VVDD\""}}, {"islands.net", "VDD"}},
        Refused{"rails_on_metal2", {{"rails", "layer", "\"Metal2\""}}, {"rails.layer", "Metal1"}},
        Refused{"pins_on_metal2", {{"pin_tracks", "layer", "\"Metal2\""}}, {"pin_tracks.layer", "Metal1"}},
        Refused{"line_on_vvdd", {{"vdd_line", "net", "\"VVDD\""}}, {"vdd_line.net", "VDD"}},
        Refused{"eight_tracks",
                {{"site", "tracks", "8"},
                 {"site", "height", "3.36"},
                 {"rails", "vvdd_y", "3.36"},
                 {"pin_tracks", "y", "[0.42, 0.84, 1.26, 1.68, 2.10, 2.52, 2.94]"},
                 {"islands", "top_max", "2.29"}},
                {"site.tracks", "7"}},
        Refused{"tracks_past_int", {{"site", "tracks", "4294967303"}}, {"site.tracks"}},
        Refused{"tracks_as_text", {{"site", "tracks", "\"7\""}}, {"site.tracks", "whole number"}},
        Refused{"width_not_finite", {{"site", "width", "inf"}}, {"site.width", "GDS coordinate range"}},
        Refused{"width_not_a_number", {{"site", "width", "nan"}}, {"site.width", "GDS coordinate range"}},
        Refused{"width_past_gds", {{"site", "width", "2147483.65"}}, {"site.width", "GDS coordinate range"}},
        Refused{"site_name_with_space", {{"site", "name", "\"ilkeep 7t\""}}, {"site.name"}},
        Refused{"symmetry_unknown", {{"site", "symmetry", "\"Z\""}}, {"site.symmetry"}},
        Refused{"tap_name_path", {{"taps", "cell", "\"../ilkeep_tap\""}}, {"taps.cell"}},
        Refused{"negative_offset", {{"routing", "metal2_x_offset", "-0.24"}}, {"routing.metal2_x_offset"}},
        Refused{"rail_far_below_m1_a", {{"rails", "width", "0.005"}}, {"rails.width", "M1.a"}},
        Refused{"rail_edges_off_grid", {{"rails", "width", "0.295"}}, {"rails.width", "grid"}},
        Refused{"no_side_activ", {{"devices", "side_activ", "0"}}, {"devices.side_activ", "NW.c"}},
        Refused{"metal2_track_on_side", {{"routing", "metal2_x_offset", "0"}}, {"routing.metal2_x_offset"}},
        Refused{"site_one_grid_step", {{"site", "width", "0.005"}}, {"site.width", "Metal2 pitches"}},
        Refused{"tap_named_module", {{"taps", "cell", "\"module\""}}, {"taps.cell", "Verilog keyword"}}),
    [](const ::testing::TestParamInfo<Refused>& info) { return info.param.name; });

TEST(TemplateValue, GdsCoordinateLimitIsAccepted)
{
    TemporaryFolder folder;
    std::string path = template_with({{"taps", "pitch", "2147483.645"}}, folder, "pitch_at_gds_limit");
    std::string message = runtime_error_of([&] { read_template(path); });
    EXPECT_TRUE(names_all(message, {path, "taps.pitch", "LU.b"}));
}

}  // namespace
}  // namespace ilkeep
