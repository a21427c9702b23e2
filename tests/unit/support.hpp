// Unit test support
#pragma once

#include <cctype>
#include <filesystem>
#include <functional>
#include <ostream>
#include <stdexcept>
#include <string>
#include <system_error>
#include <vector>

#include <stdlib.h>

#include <gtest/gtest.h>

namespace ilkeep::testing {

inline std::string source_path(const std::string& relative)
{
    return std::string(ILKEEP_SOURCE_DIR) + "/" + relative;
}

// Run an action that must throw std::runtime_error and return its message.
inline std::string runtime_error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::runtime_error& error) {
        return error.what();
    } catch (const std::exception& error) {
        ADD_FAILURE() << "expected std::runtime_error, got another exception: " << error.what();
        return {};
    }
    ADD_FAILURE() << "expected std::runtime_error, nothing was thrown";
    return {};
}

// A file that must be refused, and the words its message must hold beside the path
struct Refusal {
    std::string file;
    std::vector<std::string> words;
};

// Print the case file, so that ctest names the case instead of its bytes
inline void PrintTo(const Refusal& refusal, std::ostream* out)
{
    *out << refusal.file;
}

// Folder of one test, removed when the test ends
class TemporaryFolder {
public:
    TemporaryFolder()
    {
        const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
        std::string name = std::string(test->test_suite_name()) + "_" + test->name();
        for (char& character : name)
            if (!std::isalnum(static_cast<unsigned char>(character)))
                character = '_';
        std::string pattern = (std::filesystem::temp_directory_path() / ("ilkeep_" + name + "_XXXXXX")).string();
        if (!::mkdtemp(pattern.data()))
            throw std::runtime_error("cannot make a temporary folder from " + pattern);
        path_ = pattern;
    }
    ~TemporaryFolder()
    {
        std::error_code ignored;
        std::filesystem::remove_all(path_, ignored);
    }
    TemporaryFolder(const TemporaryFolder&) = delete;
    TemporaryFolder& operator=(const TemporaryFolder&) = delete;

    const std::filesystem::path& path() const { return path_; }

private:
    std::filesystem::path path_;
};

inline ::testing::AssertionResult names_all(const std::string& message, const std::vector<std::string>& words)
{
    for (const auto& word : words)
        if (message.find(word) == std::string::npos)
            return ::testing::AssertionFailure() << "message '" << message << "' does not name '" << word << "'";
    return ::testing::AssertionSuccess();
}

}  // namespace ilkeep::testing
