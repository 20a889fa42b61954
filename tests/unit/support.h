// ---------------------------------------------------------------------------
// support.h  helpers shared by the unit tests
// ---------------------------------------------------------------------------
#pragma once

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>

#include <gtest/gtest.h>

namespace gadrive::test {

// ---------------------------------------------------------------------------
// Text
// ---------------------------------------------------------------------------

inline bool contains(const std::string& text, const std::string& part) {
  return text.find(part) != std::string::npos;
}

inline bool starts_with(const std::string& text, const std::string& prefix) {
  return text.compare(0, prefix.size(), prefix) == 0;
}

// message of the runtime_error the call throws, empty if none
inline std::string error_of(const std::function<void()>& call) {
  try {
    call();
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return {};
}

// ---------------------------------------------------------------------------
// Files
// ---------------------------------------------------------------------------

inline std::string file_text(const std::string& path) {
  std::ifstream      file(path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

// the running test's full name, or "outside-a-test" before main's tests start
inline std::string running_test() {
  const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
  if (!info) return "outside-a-test";
  return std::string(info->test_suite_name()) + "." + info->name();
}

// an empty folder of one test's own below the system temporary folder;
// the running test's name leads the path, because ctest runs the tests in
// parallel processes and two tests may ask for the same suite and name
inline std::string fresh_folder(const std::string& suite, const std::string& name) {
  std::filesystem::path folder = std::filesystem::temp_directory_path() / "gadrive-tests" /
                                 running_test() / suite / name;
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  return folder.string();
}

// ---------------------------------------------------------------------------
// Environment
// ---------------------------------------------------------------------------

// sets or clears one environment variable and puts it back on exit
class EnvironmentGuard {
 public:
  EnvironmentGuard(const std::string& name, const char* value) : name_(name) {
    if (const char* old = std::getenv(name.c_str())) saved_ = old;
    if (value) setenv(name.c_str(), value, 1);
    else unsetenv(name.c_str());
  }
  ~EnvironmentGuard() {
    if (saved_) setenv(name_.c_str(), saved_->c_str(), 1);
    else unsetenv(name_.c_str());
  }
  EnvironmentGuard(const EnvironmentGuard&)            = delete;
  EnvironmentGuard& operator=(const EnvironmentGuard&) = delete;

 private:
  std::string                name_;
  std::optional<std::string> saved_;
};

}  // namespace gadrive::test
