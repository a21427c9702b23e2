// View output tests
#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "support.hpp"
#include "writers/output.hpp"

namespace ilkeep::writers {
namespace {

namespace fs = std::filesystem;
using ilkeep::testing::names_all;
using ilkeep::testing::runtime_error_of;
using ilkeep::testing::TemporaryFolder;

std::vector<fs::path> entries_under(const fs::path& folder)
{
    std::vector<fs::path> entries;
    for (const auto& entry : fs::recursive_directory_iterator(folder))
        entries.push_back(entry.path());
    std::sort(entries.begin(), entries.end());
    return entries;
}

std::string text_of(const fs::path& path)
{
    std::ifstream in(path, std::ios::binary);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

TEST(Output, FullDiskIsReported)
{
    std::string message = runtime_error_of([] { write_file("/dev/full", std::string(100, 'x')); });
    EXPECT_TRUE(names_all(message, {"/dev/full", "No space left"}));
}

TEST(Output, ViewsAreWrittenWithNoTemporaryLeft)
{
    TemporaryFolder folder;
    write_views({{folder.path() / "lef" / "a.lef", "MACRO a"}, {folder.path() / "cdl" / "a.cdl", ".SUBCKT a"}});
    EXPECT_EQ(entries_under(folder.path()),
              (std::vector<fs::path>{folder.path() / "cdl", folder.path() / "cdl" / "a.cdl", folder.path() / "lef",
                                     folder.path() / "lef" / "a.lef"}));
    EXPECT_EQ(text_of(folder.path() / "lef" / "a.lef"), "MACRO a");
}

TEST(Output, BlockedFolderLeavesNoNewFile)
{
    TemporaryFolder folder;
    std::ofstream(folder.path() / "verilog") << "in the way";
    auto before = entries_under(folder.path());

    std::string message = runtime_error_of([&] {
        write_views({{folder.path() / "lef" / "a.lef", "MACRO a"}, {folder.path() / "verilog" / "a.v", "module a;"}});
    });
    EXPECT_TRUE(names_all(message, {(folder.path() / "verilog").string(), "not a folder"}));
    EXPECT_EQ(entries_under(folder.path()), before);
}

TEST(Output, ViewOverAFolderIsRefusedBeforeWriting)
{
    TemporaryFolder folder;
    fs::create_directories(folder.path() / "lef" / "a.lef");
    auto before = entries_under(folder.path());
    std::string message = runtime_error_of([&] {
        write_views({{folder.path() / "cdl" / "a.cdl", ".SUBCKT a"}, {folder.path() / "lef" / "a.lef", "MACRO a"}});
    });
    EXPECT_TRUE(names_all(message, {"a.lef", "is a folder"}));
    EXPECT_EQ(entries_under(folder.path()), before);
}

TEST(Output, PathNamedTwiceIsRefused)
{
    TemporaryFolder folder;
    std::string message = runtime_error_of([&] {
        write_views({{folder.path() / "lef" / "a.lef", "one"}, {folder.path() / "lef" / ".." / "lef" / "a.lef", "two"}});
    });
    EXPECT_TRUE(names_all(message, {"a.lef", "share the path"}));
    EXPECT_TRUE(entries_under(folder.path()).empty());
}

}  // namespace
}  // namespace ilkeep::writers
