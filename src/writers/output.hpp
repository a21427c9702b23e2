// View output
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace ilkeep::writers {

struct View {
    std::filesystem::path path;
    std::string bytes;
};

// A run stopped by SIGINT, SIGTERM or SIGHUP while it wrote its views, after every view was put back
class Interrupted : public std::runtime_error {
public:
    explicit Interrupted(int signal_number);
    int signal_number() const { return signal_number_; }

private:
    int signal_number_;
};

// Write one file, flushed and closed; throws std::runtime_error naming the path.
void write_file(const std::filesystem::path& path, const std::string& bytes);

// Write every view or none. Throws std::runtime_error naming the path that failed, or Interrupted, in both cases
// with every earlier view as it was and no temporary file or made folder left.
void write_views(const std::vector<View>& views);

}  // namespace ilkeep::writers
