// Template limit tests
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "support.hpp"
#include "template/template.hpp"

namespace ilkeep {
namespace {

using ilkeep::testing::names_all;
using ilkeep::testing::runtime_error_of;
using ilkeep::testing::source_path;

struct Limit {
    std::string group;
    std::string key;
    std::string at_limit;
    std::string past_limit;
    std::string named_key;
};

// Write the real template with one value of one group replaced.
std::string template_with(const std::string& group, const std::string& key, const std::string& value,
                          const std::string& name)
{
    std::ifstream in(source_path("template/ilkeep_7t.toml"));
    std::stringstream text;
    text << in.rdbuf();
    std::string body = text.str();

    std::size_t group_start = body.find("[" + group + "]");
    EXPECT_NE(group_start, std::string::npos) << group;
    std::size_t line_start = body.find("\n" + key + " = ", group_start);
    EXPECT_NE(line_start, std::string::npos) << group << "." << key;
    std::size_t line_end = body.find('\n', line_start + 1);
    body.replace(line_start, line_end - line_start, "\n" + key + " = " + value);

    auto folder = std::filesystem::temp_directory_path() / "ilkeep_template_limits";
    std::filesystem::create_directories(folder);
    auto path = folder / (name + ".toml");
    std::ofstream(path) << body;
    return path.string();
}

class TemplateLimit : public ::testing::TestWithParam<Limit> {};

TEST_P(TemplateLimit, AcceptedAtLimitAndRefusedOneStepPast)
{
    const Limit& limit = GetParam();
    std::string stem = limit.group + "_" + limit.key;

    std::string at = template_with(limit.group, limit.key, limit.at_limit, stem + "_at");
    EXPECT_NO_THROW(read_template(at)) << limit.group << "." << limit.key << " = " << limit.at_limit;

    std::string past = template_with(limit.group, limit.key, limit.past_limit, stem + "_past");
    std::string message = runtime_error_of([&] { read_template(past); });
    EXPECT_TRUE(names_all(message, {past, limit.named_key}));
}

// Each limit follows from the rule that the reader checks; the values step by the 5 nm grid.
INSTANTIATE_TEST_SUITE_P(
    Rules, TemplateLimit,
    ::testing::Values(
        Limit{"rails", "width", "0.32", "0.33", "rails.width"},
        Limit{"vdd_line", "width", "0.22", "0.225", "vdd_line.width"},
        Limit{"devices", "nmos_top_max", "0.98", "0.985", "devices.nmos_top_max"},
        Limit{"devices", "pmos_bottom_min", "1.60", "1.595", "devices.pmos_bottom_min"},
        Limit{"devices", "pmos_top", "2.63", "2.635", "devices.pmos_top"},
        Limit{"devices", "nmos_bottom", "0.30", "0.295", "devices.nmos_bottom"},
        Limit{"islands", "top_max", "1.14", "1.145", "islands.top_max"},
        Limit{"islands", "bottom_min", "0.31", "0.305", "islands.bottom_min"},
        Limit{"taps", "pitch", "40.0", "40.01", "taps.pitch"}),
    [](const ::testing::TestParamInfo<Limit>& info) { return info.param.group + "_" + info.param.key; });

TEST(TemplateLimit, VddLineBelowMetal2WidthIsRefused)
{
    std::string path = template_with("vdd_line", "width", "0.195", "vdd_line_narrow");
    EXPECT_TRUE(names_all(runtime_error_of([&] { read_template(path); }), {path, "vdd_line.width"}));
}

}  // namespace
}  // namespace ilkeep
