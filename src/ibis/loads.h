// ---------------------------------------------------------------------------
// loads.h  playback loads: list reader and SPICE lines
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace gadrive::ibis {

// ---------------------------------------------------------------------------
// Loads
// ---------------------------------------------------------------------------

// R and C carry value; T carries z0 in value and its delay. Nodes are lower
// case: pad, gnd, vddio, half or a local name.
struct LoadElement {
  char        kind = 'R';   // R, C or T
  std::string a, b;
  double      value = 0;
  double      delay = 0;
  int         line  = 0;
};

struct Load {
  std::string              name;
  std::string              probe = "pad";
  std::vector<LoadElement> elements;
  int                      line  = 0;
};

// Throws std::runtime_error as "<source>:<line>: <message>".
std::vector<Load> parse_loads(const std::string& text, const std::string& source);
std::vector<Load> read_loads(const std::string& path);

// ---------------------------------------------------------------------------
// SPICE text
// ---------------------------------------------------------------------------

// One line per element, ground as 0. Local nodes and element names carry
// prefix, which must be non-empty and differ between the loads of one deck.
std::string load_lines(const Load& load, const std::string& pad, const std::string& vddio,
                       const std::string& half, const std::string& prefix);

// the probe's SPICE node under the mapping of load_lines
std::string probe_node(const Load& load, const std::string& pad, const std::string& vddio,
                       const std::string& half, const std::string& prefix);

// whether an element reaches the VDDIO/2 source
bool uses_half(const Load& load);

// whether the load is one resistor from PAD to GND, VDDIO or VDDIO/2,
// probed at PAD: a plain termination
bool resistor_to_rail(const Load& load);

}  // namespace gadrive::ibis
