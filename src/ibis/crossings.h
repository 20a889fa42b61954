// ---------------------------------------------------------------------------
// crossings.h  threshold crossing times, model against reference
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <string>
#include <vector>

#include "ibis/extract.h"

namespace gadrive::ibis {

// thresholds as shares of the reference's swing, first value to last
inline constexpr std::array<double, 3> crossing_fractions = {0.2, 0.5, 0.8};

// a crossing's bound: 5% of the reference time from the top edge, or 2 ps
inline constexpr double crossing_time_fraction = 0.05;
inline constexpr double crossing_time_floor    = 2e-12;

// Falling edges into one resistor from PAD to a rail are held to this many
// times the bound: there the pad's segment current depends on how far PAD
// has fallen since the edge began, which no function of time times an I-V
// table holds (gadrive: method and figures, section 7.3).
inline constexpr double resistor_fall_ratio_limit = 2.0;

// The first time the trace reaches level, coming from below when rising and
// from above when falling: the first sample on the far side of the level (or
// on it) whose predecessor is on the near side, linear between the two.
// Throws std::runtime_error naming label when no such sample exists.
double first_crossing(const Trace& trace, double level, bool rising, const std::string& label);

// |model - reference| / max(5% of |reference|, 2 ps), times from the top edge
double crossing_ratio(double model, double reference);

struct Crossing {
  double fraction  = 0;
  double level     = 0;   // V
  double reference = 0;   // s from the top edge
  double model     = 0;
  double ratio     = 0;
  bool   missing   = false;   // the model never crossed; model is its run's end
};

// Every threshold of crossing_fractions, crossed first in the reference and
// then in the model. A threshold the model never crosses is marked missing,
// with the end of the model's run as its time, a lower bound of its error.
// Throws std::runtime_error naming label on a reference whose first and last
// values are equal, or on a threshold the reference never crosses.
std::vector<Crossing> compare_crossings(const Trace& reference, const Trace& model,
                                        const std::string& label);

// The greatest ratio and its index; of equal ratios the first in the list.
// Throws on an empty list or a ratio that is not a number.
struct WorstCrossing {
  Crossing crossing;
  size_t   index = 0;
};
WorstCrossing worst_crossing(const std::vector<Crossing>& crossings);

// A transistor reference's step check: the run kept as the reference
// against the run of the same edge at half its step (finer), which may stop
// once it has passed the last threshold, the crossings taken at the
// reference's swing. Returns the largest move of a crossing over the
// reference's bound. A crossing that either run never makes, or a trace
// that is empty or not in time order, throws std::runtime_error naming label.
double step_move(const Trace& reference, const Trace& finer, const std::string& label);

// the largest step_move at which a reference's step is kept
inline constexpr double step_move_limit = 0.02;

// whether a step with this move is kept; a move that is not a number throws
bool step_kept(double move);

}  // namespace gadrive::ibis
