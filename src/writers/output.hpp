// View output
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace ilkeep::writers {

struct View {
    std::filesystem::path path;
    std::string bytes;
};

// Write one file, flushed and closed; throws std::runtime_error naming the path.
void write_file(const std::filesystem::path& path, const std::string& bytes);

// Write every view or none; throws std::runtime_error naming the path that failed.
void write_views(const std::vector<View>& views);

}  // namespace ilkeep::writers
