// ---------------------------------------------------------------------------
// crossings.cpp  threshold crossing times, model against reference
// ---------------------------------------------------------------------------
#include "ibis/crossings.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "netlist/deck.h"

namespace gadrive::ibis {

namespace {

std::string number(double value) {
  return netlist::detail::format_number(value, 6);
}

}  // namespace

double first_crossing(const Trace& trace, double level, bool rising, const std::string& label) {
  check_trace(trace, label);
  if (!std::isfinite(level)) throw std::runtime_error(label + ": threshold is not finite");

  // distance past the level in the edge's direction
  auto past = [&](size_t k) { return rising ? trace.voltage[k] - level : level - trace.voltage[k]; };
  for (size_t k = 1; k < trace.time.size(); ++k) {
    if (!(past(k - 1) < 0.0) || past(k) < 0.0) continue;
    double share = -past(k - 1) / (past(k) - past(k - 1));
    return trace.time[k - 1] + share * (trace.time[k] - trace.time[k - 1]);
  }
  throw std::runtime_error(label + ": never " + (rising ? "rises" : "falls") + " through " +
                           number(level) + " V in " + std::to_string(trace.time.size()) +
                           " samples up to " + time_label(trace.time.back()));
}

double crossing_ratio(double model, double reference) {
  double bound = std::max(crossing_time_fraction * std::fabs(reference), crossing_time_floor);
  return std::fabs(model - reference) / bound;
}

std::vector<Crossing> compare_crossings(const Trace& reference, const Trace& model,
                                        const std::string& label) {
  check_trace(reference, label + ", reference");
  check_trace(model, label + ", model");
  double start = reference.voltage.front();
  double swing = reference.voltage.back() - start;
  if (!(swing != 0.0))
    throw std::runtime_error(label + ": the reference ends where it starts, at " +
                             number(start) + " V, so it has no thresholds");

  bool rising = swing > 0;
  std::vector<Crossing> crossings;
  for (double fraction : crossing_fractions) {
    Crossing crossing;
    crossing.fraction  = fraction;
    crossing.level     = start + fraction * swing;
    std::string name   = label + ", " + number(100 * fraction) + "% threshold";
    crossing.reference = first_crossing(reference, crossing.level, rising, name + ", reference");
    // A model that never crosses is at least as late as its run's end: that
    // lower bound is its ratio, and the crossing is marked missing.
    try {
      crossing.model = first_crossing(model, crossing.level, rising, name + ", model");
    } catch (const std::runtime_error&) {
      crossing.missing = true;
      crossing.model   = model.time.back();
    }
    crossing.ratio = crossing_ratio(crossing.model, crossing.reference);
    crossings.push_back(crossing);
  }
  return crossings;
}

WorstCrossing worst_crossing(const std::vector<Crossing>& crossings) {
  if (crossings.empty()) throw std::runtime_error("no crossings to pick a worst from");
  WorstCrossing worst;
  for (size_t k = 0; k < crossings.size(); ++k) {
    if (std::isnan(crossings[k].ratio)) throw std::runtime_error("a crossing ratio is not a number");
    if (k == 0 || crossings[k].ratio > worst.crossing.ratio) worst = {crossings[k], k};
  }
  return worst;
}

double step_move(const Trace& reference, const Trace& finer, const std::string& label) {
  const std::vector<Crossing> crossings = compare_crossings(reference, finer, label);
  for (const auto& crossing : crossings)
    if (crossing.missing)
      throw std::runtime_error(label + ": the run at half the step never crosses " +
                               number(crossing.level) + " V");
  return worst_crossing(crossings).crossing.ratio;
}

bool step_kept(double move) {
  if (std::isnan(move)) throw std::runtime_error("a step move is not a number");
  return move <= step_move_limit;
}

}  // namespace gadrive::ibis
