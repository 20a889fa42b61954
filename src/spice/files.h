// ---------------------------------------------------------------------------
// files.h  whole-file reads and writes that fail by name
// ---------------------------------------------------------------------------
#pragma once

#include <string>

namespace gadrive::spice {

// a file's text; a folder, a missing and an unreadable file fail alike,
// naming the path and then from
std::string read_text(const std::string& path, const std::string& from = "");

// through a temporary file, so a reader never sees half a file
void write_text(const std::string& path, const std::string& text);

}  // namespace gadrive::spice
