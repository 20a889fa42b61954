// ---------------------------------------------------------------------------
// corners.h  process corners and the IBIS column each fills
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace gadrive::characterise {

struct Corner {
  std::string name;      // also the kit's .lib section
  int         column;    // IBIS column: 0 typ, 1 min, 2 max
  double      vccd;
  double      vddio;
  double      temperature;
};

// Liberty corner voltages; temperatures fixed until the search lands
inline const std::vector<Corner>& corners() {
  static const std::vector<Corner> table = {
      //  name  column  vccd  vddio  temperature
      {"tt", 0, 1.80, 3.30, 25.0},
      {"ss", 1, 1.60, 3.00, 125.0},
      {"ff", 2, 1.95, 3.60, -40.0},
  };
  return table;
}

const Corner& corner_named(const std::string& name);

}  // namespace gadrive::characterise
