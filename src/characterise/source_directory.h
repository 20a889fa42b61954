// ---------------------------------------------------------------------------
// source_directory.h  absolute path of the gadrive source tree
// ---------------------------------------------------------------------------
#pragma once

#include <string>

namespace gadrive::characterise {

std::string source_directory();

}  // namespace gadrive::characterise
