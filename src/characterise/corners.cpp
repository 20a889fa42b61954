// ---------------------------------------------------------------------------
// corners.cpp  corner look-up
// ---------------------------------------------------------------------------
#include "characterise/corners.h"

#include <stdexcept>

namespace gadrive::characterise {

const Corner& corner_named(const std::string& name) {
  for (const auto& corner : corners())
    if (corner.name == name) return corner;
  throw std::runtime_error("unknown corner '" + name + "' (known: tt, ss, ff)");
}

std::vector<Corner> characterised_corners() {
  std::vector<Corner> list;
  for (const auto& corner : corners())
    if (corner.characterised) list.push_back(corner);
  return list;
}

}  // namespace gadrive::characterise
