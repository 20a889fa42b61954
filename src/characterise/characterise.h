// ---------------------------------------------------------------------------
// characterise.h  DC tables, C_comp and ramp of one mode
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/fixture.h"
#include "characterise/tables.h"
#include "spice/cache.h"
#include "spice/pool.h"
#include "spice/session.h"

namespace gadrive::characterise {

// one segment of a staged driver: the driver-side gate nodes and the branch
// vectors of its drain sources in the deck, as ngspice names them
struct SegmentDeck {
  std::string              name;               // s1, s2, ...
  std::vector<std::string> pulldown_gates;
  std::vector<std::string> pullup_gates;
  std::vector<std::string> pulldown_drains;
  std::vector<std::string> pullup_drains;
};

struct CharacteriseOptions {
  std::string              build;           // build folder
  std::vector<std::string> corners;         // tt ss ff, or one of them on a kept grid
  int                      jobs = 1;
  Mode                     mode;
  std::string              netlist;         // simulation copy of the hierarchy
  std::string              removed_netlist; // copy without the substituted device; empty: skip
  std::vector<std::string> ports;
  std::string              models_library;  // sky130.lib.spice
  double                   first_window = 32e-9;
  bool                     tables_only = false;   // DC tables of the kept grid, nothing else
  // staged driver: every segment the tracer found and the netlist with
  // drain sources, on which every DC state and transient runs; no
  // segments: the whole pad alone on options.netlist
  std::vector<SegmentDeck> segments;
  std::string              drain_netlist;
};

void characterise(const CharacteriseOptions& options);

// The DC tables of the mode at the options' corners, on a grid chosen for
// those corners alone; nothing is written. For comparisons of method.
struct TablesRun {
  std::vector<Corner>         corners;
  std::map<std::string, Grid> grids;       // pulldown, pullup, gnd_clamp, power_clamp
  nlohmann::json              cost;        // the workers' cost rows
};
TablesRun characterise_tables(const CharacteriseOptions& options);

// The cost of every worker by request kind, with its totals, deck loads by
// corner (the text of a group's name before its first hyphen) and the peak
// resident memory: a table on stderr, written to path and returned.
nlohmann::json report_cost(const spice::Pool& pool, const std::string& path,
                           const std::string& generator);

// write through a temporary file so a reader never sees half a file
void write_json_atomic(const std::string& path, const nlohmann::json& data);

// Vinh and Vinl: the PAD levels where the input pin crosses half of VCCD on
// a path up from 0 V and one down from VDDIO, driver off, in steps of 10 mV
// or less; a path that crosses more than once fails. One request pair goes
// to each listed worker, with its corner.
using Runner = spice::Runner;

// the finest step at which a stretch of a table is swept again (0.6 V / 512)
inline constexpr double finest_step = 0.6 / 512;

std::vector<nlohmann::json> measure_thresholds(const Runner& run,
                                               const std::vector<std::pair<size_t, Corner>>& workers,
                                               double enable_off, const std::string& input_pin);

// the walk request for one corner's Vinh and Vinl: PAD from 0 V up to VDDIO
// and back, driver off, steps of 10 mV or less, the input pin probed
nlohmann::json threshold_request(const Corner& corner, double enable_off,
                                 const std::string& input_pin);

// Vinh from the rising half of that walk's reply, Vinl from the falling
// half; a reply of the wrong length, or a half on which the probe crosses
// half of VCCD other than once, fails
nlohmann::json thresholds_of(const Corner& corner, const std::string& input_pin,
                             const nlohmann::json& reply);

// The four 50-ohm fixture edges: the data pin's share of VCCD before and
// after, the termination's share of VDDIO, and the [Ramp] each fills.
// [Ramp] reads the rising edge into 50 ohm to GND and the falling edge
// into 50 ohm to VDDIO.
struct FixtureEdge {
  std::string name;
  double      data_from, data_to, v_term_share;
  std::string ramp;   // rise, fall, or empty
  double      r_load = 50.0;
};
const std::vector<FixtureEdge>& fixture_edges();

// The matched load of a driver side: the resistance in which the side's
// table settles PAD a quarter of VDDIO from its rail, a quarter of VDDIO over
// the table's current there (the table's voltage runs from the side's rail).
// A table that does not reach a quarter of VDDIO, or carries no current
// there, fails with the label.
double matched_load(const std::vector<double>& voltage, const std::vector<double>& current,
                    double vddio, const std::string& label);

// The edges that join the two 50-ohm runs of their edge in the segments'
// switching functions (segment_switching): the falling edge into 100 ohm to
// VDDIO/2 and the rising edge into [Pullup]'s matched load to VDDIO/2. In
// both, PAD lies near mid-rail while the segments turn on, where the 50-ohm
// runs hold it near one rail or the other.
std::vector<FixtureEdge> joined_edges(double matched_rise);

// A transient of an OUT edge into r_load to v_term: the data pin from one
// share of VCCD to another, windows from first_window doubled up to four
// times until PAD lies within the settling bound of level (from start), a
// 50 ps step until 80% of the swing and a growing one after it.
nlohmann::json edge_request(double enable_on, double data_from,
                            double data_to, double r_load, double v_term, double start,
                            double level, double first_window);

// table ranges shared by every corner: -VDDIO to 2 VDDIO of the highest VDDIO
double highest_vddio();

// The I/O strong DC playback loads: each resistance to GND, VDDIO/2 and
// VDDIO at both data levels, 24 points. The characterisation keeps the
// transistor pad's current at each, solved on its driven states' simulated
// PAD currents, as the merge check's DC figures.
inline const std::vector<double> io_strong_loads = {25.0, 100.0, 330.0, 1000.0};

// Where a load r_load to v_term meets a pad whose forced PAD levels (pad,
// increasing) drew current into PAD, linear between levels: the PAD level
// and the current from the load into PAD. No crossing or more than one on
// the levels, a load that is not positive, levels that do not increase or a
// current that is not a number fails.
struct LoadPoint {
  double pad     = 0;
  double current = 0;
};
LoadPoint load_point(const std::vector<double>& pad, const std::vector<double>& current,
                     double r_load, double v_term);

// a DC point's name: resistance, termination (gnd, half or vddio) and data
// level, as 25ohm_half_high
std::string dc_point_name(double r_load, size_t termination, double data);

}  // namespace gadrive::characterise
