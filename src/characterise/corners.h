// ---------------------------------------------------------------------------
// corners.h  process corners and the IBIS column each fills
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace gadrive::characterise {

struct Corner {
  std::string name;          // also the kit's .lib section
  int         column;        // IBIS column: 0 typ, 1 min, 2 max
  double      vccd;
  double      vddio;
  double      temperature;
  bool        characterised; // false: left out of the file, listed as pending
};

// Liberty corner voltages. The min and max temperatures are where the search
// of gadrive temperatures lands (doc/gadrive.md section 11); the typical
// corner stays at 25 C.
inline const std::vector<Corner>& corners() {
  static const std::vector<Corner> table = {
      //  name  column  vccd  vddio  temperature  characterised
      {"tt", 0, 1.80, 3.30, 25.0, true},
      {"ss", 1, 1.60, 3.00, 125.0, true},
      {"ff", 2, 1.95, 3.60, -40.0, true},
  };
  return table;
}

// the corners that are characterised and written
std::vector<Corner> characterised_corners();

const Corner& corner_named(const std::string& name);

}  // namespace gadrive::characterise
