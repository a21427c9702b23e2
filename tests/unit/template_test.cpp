// Template reader tests
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "support.hpp"
#include "template/template.hpp"

namespace ilkeep {
namespace {

using ilkeep::testing::names_all;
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

// Refused templates

TEST(Template, MissingFileIsRefused)
{
    std::string path = case_path("absent.toml");
    EXPECT_TRUE(names_all(refusal_of(path), {path}));
}

TEST(Template, UnterminatedStringIsRefused)
{
    std::string path = case_path("unterminated_string.toml");
    EXPECT_TRUE(names_all(refusal_of(path), {path}));
}

TEST(Template, UnknownKeyIsRefused)
{
    std::string path = case_path("unknown_key.toml");
    EXPECT_TRUE(names_all(refusal_of(path), {path, "rails.spacing", "unknown key"}));
}

TEST(Template, ValueOffGridIsRefused)
{
    std::string path = case_path("off_grid.toml");
    EXPECT_TRUE(names_all(refusal_of(path), {path, "site.width", "grid"}));
}

TEST(Template, PinTrackOffWholeNanometreIsRefused)
{
    std::string path = case_path("pin_track_off_nm.toml");
    EXPECT_TRUE(names_all(refusal_of(path), {path, "pin_tracks.y"}));
}

TEST(Template, HeightOffTracksTimesPitchIsRefused)
{
    std::string path = case_path("height_off_tracks.toml");
    EXPECT_TRUE(names_all(refusal_of(path), {path, "site.height"}));
}

TEST(Template, VddLineAboveMaxWidthIsRefused)
{
    std::string path = case_path("vdd_line_too_wide.toml");
    EXPECT_TRUE(names_all(refusal_of(path), {path, "vdd_line.width", "max_width"}));
}

}  // namespace
}  // namespace ilkeep
