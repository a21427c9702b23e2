// Template reader tests
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "support.hpp"
#include "template/template.hpp"

namespace ilkeep {
namespace {

using ilkeep::testing::names_all;
using ilkeep::testing::Refusal;
using ilkeep::testing::runtime_error_of;
using ilkeep::testing::source_path;

std::string case_path(const std::string& name)
{
    return source_path("tests/cases/templates/" + name);
}

std::string refusal_of(const std::string& path)
{
    return runtime_error_of([&] { read_template(path); });
}

// Real template

TEST(Template, RealTemplateReads)
{
    RowTemplate row = read_template(source_path("template/ilkeep_7t.toml"));
    EXPECT_EQ(row.site_name, "ilkeep_7t");
    EXPECT_EQ(row.site_width, 480);
    EXPECT_EQ(row.height, 2940);
    EXPECT_EQ(row.tracks, 7);
    EXPECT_EQ(row.track_pitch, 420);
    EXPECT_EQ(row.pin_tracks, (std::vector<Coord>{420, 840, 1260, 1680, 2100, 2520}));
    EXPECT_EQ(row.vdd_line_y, 1680);
    EXPECT_EQ(row.vdd_line_width, 200);
    EXPECT_EQ(row.tap_cell, "ilkeep_tap");
    EXPECT_EQ(row.tap_pitch, 36000);
}

// Cell names that the template takes

TEST(Template, SiteAndTapNamesAreRefusedAsCellNames)
{
    std::string path = source_path("template/ilkeep_7t.toml");
    RowTemplate row = read_template(path);
    for (const std::string cell : {"ilkeep_7t", "ilkeep_7t_site"}) {
        std::string message = runtime_error_of([&] { check_cell_name(row, "spec.toml", cell, "inverter"); });
        EXPECT_TRUE(names_all(message, {"spec.toml: cell", cell, "site", path}));
    }
    std::string message = runtime_error_of([&] { check_cell_name(row, "spec.toml", "ilkeep_tap", "inverter"); });
    EXPECT_TRUE(names_all(message, {"spec.toml: cell", "tap", path}));
    EXPECT_NO_THROW(check_cell_name(row, "spec.toml", "ilkeep_tap", "tap"));
    EXPECT_NO_THROW(check_cell_name(row, "spec.toml", "ilkeep_7t_tap", "inverter"));
}

// Refused templates

class TemplateRefusal : public ::testing::TestWithParam<Refusal> {};

TEST_P(TemplateRefusal, NamesFileAndKey)
{
    std::string path = case_path(GetParam().file);
    std::vector<std::string> words = GetParam().words;
    words.insert(words.begin(), path);
    EXPECT_TRUE(names_all(refusal_of(path), words));
}

INSTANTIATE_TEST_SUITE_P(
    Cases, TemplateRefusal,
    ::testing::Values(
        Refusal{"absent.toml", {}},
        Refusal{"unterminated_string.toml", {}},
        Refusal{"unknown_key.toml", {"rails.spacing", "unknown key"}},
        Refusal{"off_grid.toml", {"site.width", "grid"}},
        Refusal{"pin_track_off_nm.toml", {"pin_tracks.y"}},
        Refusal{"height_off_tracks.toml", {"site.height"}},
        Refusal{"vdd_line_too_wide.toml", {"vdd_line.width", "max_width"}}),
    [](const ::testing::TestParamInfo<Refusal>& info) { return info.param.file.substr(0, info.param.file.find('.')); });

TEST(TemplateFile, MissingTemplateIsNamedWithoutALineNumber)
{
    std::string path = case_path("absent.toml");
    std::string message = refusal_of(path);
    EXPECT_TRUE(names_all(message, {path + ": cannot read"}));
    EXPECT_EQ(message.find(path + ":0"), std::string::npos) << message;
}

}  // namespace
}  // namespace ilkeep
