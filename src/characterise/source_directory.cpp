// ---------------------------------------------------------------------------
// source_directory.cpp  absolute path of the gadrive source tree
// ---------------------------------------------------------------------------
#include "characterise/source_directory.h"

namespace gadrive::characterise {

std::string source_directory() {
  return GADRIVE_SOURCE_DIR;
}

}  // namespace gadrive::characterise
