// View output
#include "writers/output.hpp"

#include <unistd.h>

#include <cerrno>
#include <cstring>
#include <fstream>
#include <set>
#include <stdexcept>
#include <system_error>

namespace ilkeep::writers {

namespace fs = std::filesystem;

namespace {

[[noreturn]] void fail(const fs::path& path, const std::string& message)
{
    throw std::runtime_error("cannot write " + path.string() + ": " + message);
}

// Folders, files and renames of one run, undone unless the run completes
class Transaction {
public:
    ~Transaction()
    {
        if (done_)
            return;
        std::error_code ignored;
        for (const auto& file : files_)
            fs::remove(file, ignored);
        for (auto folder = folders_.rbegin(); folder != folders_.rend(); ++folder)
            fs::remove(*folder, ignored);
    }

    // Create a folder and its missing parents, remembering each one created
    void make_folder(const fs::path& folder)
    {
        std::vector<fs::path> missing;
        for (fs::path step = folder; !step.empty(); step = step.parent_path()) {
            std::error_code error;
            fs::file_status status = fs::status(step, error);
            if (fs::exists(status)) {
                if (!fs::is_directory(status))
                    fail(step, "exists and is not a folder");
                break;
            }
            missing.insert(missing.begin(), step);
            if (step == step.parent_path())
                break;
        }
        for (const auto& step : missing) {
            std::error_code error;
            if (!fs::create_directory(step, error) && error)
                fail(step, error.message());
            folders_.push_back(step);
        }
    }

    void add_file(const fs::path& file) { files_.push_back(file); }
    void complete() { done_ = true; }

private:
    std::vector<fs::path> folders_;
    std::vector<fs::path> files_;
    bool done_ = false;
};

fs::path temporary_name(const fs::path& path)
{
    return path.parent_path() / ("." + path.filename().string() + ".tmp" + std::to_string(::getpid()));
}

}  // namespace

void write_file(const fs::path& path, const std::string& bytes)
{
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    if (!file)
        fail(path, std::strerror(errno));
    file.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));

    // Close before the check, because a full disk shows only when the buffer is flushed
    errno = 0;
    file.close();
    if (file.fail())
        fail(path, errno ? std::strerror(errno) : "the write did not complete");
}

void write_views(const std::vector<View>& views)
{
    // Refuse a path named twice and a view that would replace a folder
    std::set<fs::path> paths;
    for (const auto& view : views) {
        if (!paths.insert(view.path.lexically_normal()).second)
            fail(view.path, "two views of this run share the path");
        std::error_code error;
        if (fs::is_directory(view.path, error))
            fail(view.path, "is a folder");
    }

    // Write every view under a temporary name
    Transaction transaction;
    std::vector<std::pair<fs::path, fs::path>> renames;
    for (const auto& view : views) {
        transaction.make_folder(view.path.parent_path());
        fs::path temporary = temporary_name(view.path);
        transaction.add_file(temporary);
        write_file(temporary, view.bytes);
        renames.push_back({temporary, view.path});
    }

    // Rename them once all are written
    for (const auto& [temporary, path] : renames) {
        std::error_code error;
        fs::rename(temporary, path, error);
        if (error)
            fail(path, error.message());
    }
    transaction.complete();
}

}  // namespace ilkeep::writers
