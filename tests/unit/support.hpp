// Unit test support
#pragma once

#include <functional>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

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

inline ::testing::AssertionResult names_all(const std::string& message, const std::vector<std::string>& words)
{
    for (const auto& word : words)
        if (message.find(word) == std::string::npos)
            return ::testing::AssertionFailure() << "message '" << message << "' does not name '" << word << "'";
    return ::testing::AssertionSuccess();
}

}  // namespace ilkeep::testing
