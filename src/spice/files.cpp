// ---------------------------------------------------------------------------
// files.cpp  whole-file reads and writes that fail by name
// ---------------------------------------------------------------------------
#include "spice/files.h"

#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <system_error>

namespace gadrive::spice {

namespace fs = std::filesystem;

std::string read_text(const std::string& path, const std::string& from) {
  std::error_code      error;
  std::ifstream        file;
  if (fs::is_regular_file(path, error)) file.open(path, std::ios::binary | std::ios::ate);
  const std::streamoff size = file.is_open() ? static_cast<std::streamoff>(file.tellg()) : -1;
  std::string          text(size > 0 ? static_cast<size_t>(size) : 0, '\0');
  if (size >= 0) file.seekg(0).read(text.data(), size);
  if (size < 0 || !file) throw std::runtime_error(path + ": cannot be read" + from);
  return text;
}

void write_text(const std::string& path, const std::string& text) {
  fs::create_directories(fs::path(path).parent_path());
  const std::string temporary = path + ".part";
  {
    std::ofstream file(temporary, std::ios::binary);
    if (!file || !(file << text)) throw std::runtime_error(path + ": cannot be written");
  }
  fs::rename(temporary, path);
}

}  // namespace gadrive::spice
