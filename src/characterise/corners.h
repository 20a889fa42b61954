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
  double      gmin;          // ngspice junction conductance for this corner
  double      off_gmin;      // the same with the driver off
  bool        characterised; // false: left out of the file, listed as pending
};

// Liberty corner voltages; temperatures fixed until the search lands.
// At tt a gmin of 1e-10 S takes a sweep point from about 37 Newton
// iterations to under 4; at ss it loses the operating point with OUT low,
// so ss keeps ngspice's 1e-12 S. With the driver off at tt, 1e-10 S left a
// sweep unfinished after 200 s (OE_N at 1.80 V, and at 1.81 V, while 1.79 V
// and 1.95 V took 20 s and 36 s), so that state keeps 1e-12 S. No setting tried let ff's DC sweeps finish
// (see the pending list), so ff is not characterised.
inline const std::vector<Corner>& corners() {
  static const std::vector<Corner> table = {
      //  name  column  vccd  vddio  temperature  gmin   off_gmin  characterised
      {"tt", 0, 1.80, 3.30, 25.0, 1e-10, 1e-12, true},
      {"ss", 1, 1.60, 3.00, 125.0, 1e-12, 1e-12, true},
      {"ff", 2, 1.95, 3.60, -40.0, 1e-12, 1e-12, false},
  };
  return table;
}

// the corners that are characterised and written
std::vector<Corner> characterised_corners();

const Corner& corner_named(const std::string& name);

}  // namespace gadrive::characterise
