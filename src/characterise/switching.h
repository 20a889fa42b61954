// ---------------------------------------------------------------------------
// switching.h  segment switching functions from whole-pad edges
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "ibis/extract.h"
#include "ibis/model.h"

namespace gadrive::characterise {

// one 50-ohm fixture run of an edge, time from the OUT edge
struct FixtureRun {
  std::vector<double>                        time;
  std::vector<double>                        pad;
  double                                     r_load = 50.0;
  double                                     v_term = 0.0;
  std::map<std::string, std::vector<double>> segment_current;   // into the segment's drains
};

// A run as characterise saves it (time, pad, time_zero, r_load, v_term and
// each segment's pulldown and pullup drain currents), from its time zero
// on: the first sample is the run interpolated at time zero.
FixtureRun fixture_run_of(const nlohmann::json& wave, const std::string& label);

// one segment's pull tables, in the typ column
struct SegmentTables {
  std::string   name;
  ibis::IvTable pulldown;
  ibis::IvTable pullup;
};

// the whole pad's clamps and C_comp, in the typ column
struct PadTables {
  ibis::IvTable gnd_clamp;
  ibis::IvTable power_clamp;
  double        c_comp = 0;
};

// a table of one column from a grid's voltages and currents
ibis::IvTable typ_table(const std::vector<double>& voltage, const std::vector<double>& current);

// The segment whose drain current reaches half of its change last, on the
// run where each segment's current ends furthest from where it began. Of
// equal times the first segment in the list wins.
std::string last_to_half(const std::vector<std::string>& segments, const FixtureRun& first,
                         const FixtureRun& second);

struct SegmentSwitching {
  std::string                             residual;   // solved from the whole pad
  std::map<std::string, ibis::Switching>  segments;
};

// How the rows of joined runs are weighted in the least-squares fit of
// segment_switching. pad_error: each row by its run's r_load over 50 ohm, so
// that it counts by the PAD error that its current error makes. crossing_time:
// each row by the time by which its current error moves PAD at that point,
// its run's r_load over its PAD slope there, the slope taken no less than
// slope_floor_share of the run's steepest, so that a row where PAD stands
// still counts as one on a slow tail and not without bound.
enum class RowWeight { pad_error, crossing_time };
inline constexpr double slope_floor_share = 0.02;

// Ku and Kd of every segment on the union of both runs' time points. Every
// segment but the residual one shares its own measured drain current
// between its pull tables; the residual one takes what the fixture current
// leaves after the others, the clamps and C_comp dV/dt. A singular or
// ill-conditioned point of the two runs fails with the segment, label and
// time, and so does a run whose PAD never moves. Each joined run adds its
// own rows up to its last time point, and the rows are then met by least
// squares, weighted as weight says; without joined runs the two rows are
// met exactly.
SegmentSwitching segment_switching(const std::vector<SegmentTables>& segments,
                                   const PadTables& pad, double vddio, const FixtureRun& first,
                                   const FixtureRun& second, const std::string& label,
                                   const std::vector<FixtureRun>& joined = {},
                                   RowWeight weight = RowWeight::pad_error);

}  // namespace gadrive::characterise
