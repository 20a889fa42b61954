// ---------------------------------------------------------------------------
// fixture.h  drive mode vector and fixture deck text
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/corners.h"
#include "spice/files.h"

namespace gadrive::characterise {

// a drive mode: the pin levels that select it
struct Mode {
  std::string                        model;
  std::string                        cell;
  std::string                        model_type;
  std::string                        pad;
  std::string                        data_pin;
  std::string                        input_pin;       // receiver output, empty if none
  std::string                        enable_pin;      // empty if the pad has no output enable
  std::string                        enable_active;   // level that enables the driver
  std::map<std::string, std::string> vector;          // pin -> 0, vccd or vddio
  std::map<std::string, std::string> rails;           // rail -> 0, vccd or vddio
  std::map<std::string, double>      pulled_down;     // pin -> ohms to ground
  std::map<std::string, std::string> nodeset_low;     // latch node -> level, data pin at 0
  std::map<std::string, std::string> nodeset_high;    // the same, data pin at its high level
};

Mode read_mode(const std::string& path);

// knots of the indexed pad-forcing table in every fixture. Each knot is a
// term of the forcing source that ngspice evaluates at every iteration: with
// 512 knots an iteration of the pad took 10.7 ms against 8.1 ms with a plain
// source (tt, run of 2026-12-20).
inline constexpr int knot_count = 128;

// largest PAD step between two sweep points; longer gaps get filler points
inline constexpr double sweep_step = 0.1;

struct FixtureInputs {
  std::string              models;        // .lib or .include lines, as the deck needs them
  std::string              netlist;       // absolute path of the cell's hierarchy
  bool                     set_temperature = true;
  std::vector<std::string> ports;         // the cell's ports in order
  std::string              load;          // extra load lines on pad_n, empty for none
  bool                     data_high = false;   // data pin's level at the start
  bool                     nodesets  = true;    // nodeset to the latch levels at that level
};

std::string fixture_deck(const Mode& mode, const Corner& corner, const FixtureInputs& inputs);

// The decks a fixture netlist is loaded as, by the state a request starts
// in. A mode whose vector leaves latch nodes undriven nodesets them to
// their levels at each OUT level, and a deck keeps the nodesets it was
// loaded with, so OUT low, OUT high and the driver off (a vector the tracer
// gives no latch levels for) get a deck each. Without nodesets OUT low and
// high share one deck, on which alter sets OUT. The driver-off states keep
// a deck of their own either way: at ss the pad has two DC solutions near
// 0 V with the driver off, and a driver-off sweep that followed driven
// states on one worker gave 3.8 uA at 0.136 V where a sweep from its own
// operating point gave 4 nA (runs of 2026-12-20).
struct DeckStart {
  std::string suffix;      // of the deck's worker name
  bool        data_high;
  bool        nodesets;
};
std::vector<DeckStart> deck_starts(const Mode& mode);

// the index into deck_starts(mode) of a state with OUT at data (a share of
// VCCD) and the driver enabled or not
size_t start_of(const Mode& mode, double data, bool enabled);

// whether the mode's decks carry nodesets
bool has_nodesets(const Mode& mode);

// {key} replacement; a key left in the text fails
std::string render(std::string text, const std::map<std::string, std::string>& values);

// whole-file reads and writes (spice/files.h)
using spice::read_text;
using spice::write_text;

std::string deck_template(const std::string& name);   // decks/<name> in the source tree

// ngspice node name of a port (lower case, brackets made plain)
std::string node_name(const std::string& port);

// the fixture's node for a port of the cell
std::string fixture_node(const Mode& mode, const std::string& port);

// The fixture's node for a node of the tracer: a port of the cell by its
// port name, any other node (xopath_q0.pd_h<3>, or a net of the cell's
// own) below Xdut.
std::string deck_node(const Mode& mode, const std::vector<std::string>& ports,
                      const std::string& node);

double level_value(const std::string& level, const Corner& corner);

// the node a level is driven from: 0, vccd_n or vddio_n
std::string level_node(const std::string& level);

// The .lib section of a corner as plain lines with absolute .include paths.
// ngspice reads these in 0.3 s against 7 s for the same section through .lib.
std::string models_header(const std::string& library_path, const std::string& section);

}  // namespace gadrive::characterise
