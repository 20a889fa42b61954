// ---------------------------------------------------------------------------
// temperature_edges.cpp  50-ohm edges over temperature against the chosen one
// ---------------------------------------------------------------------------
#include "characterise/temperature_edges.h"

#include "characterise/temperature.h"

#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "ibis/crossings.h"

namespace gadrive::characterise {

using json = nlohmann::json;

namespace {

std::string celsius(double temperature) {
  char text[32];
  std::snprintf(text, sizeof text, "%g C", temperature);
  return text;
}

std::string crossing_name(const std::string& edge, double fraction) {
  return edge + "_" + std::to_string(std::lround(100 * fraction));
}

void check_finite(double value, const std::string& what) {
  if (!std::isfinite(value)) throw std::runtime_error("edges over temperature: " + what + " is not a number");
}

const TemperatureRun* run_at(const CornerEdges& corner, double temperature) {
  const TemperatureRun* found = nullptr;
  for (const auto& run : corner.runs) {
    if (run.temperature != temperature) continue;
    if (found != nullptr)
      throw std::runtime_error("edges over temperature: " + corner.corner + " holds " +
                               celsius(temperature) + " twice");
    found = &run;
  }
  return found;
}

// the one item of the list that name_of names name; none or two fail
template <typename Item, typename NameOf>
const Item& only(const std::vector<Item>& items, const std::string& name, NameOf name_of,
                 const std::string& where, const std::string& kind) {
  const Item* found = nullptr;
  for (const auto& item : items)
    if (name_of(item) == name) {
      if (found != nullptr)
        throw std::runtime_error("edges over temperature: " + where + " holds " + name + " twice");
      found = &item;
    }
  if (found == nullptr)
    throw std::runtime_error("edges over temperature: " + where + " has no " + kind + " " + name);
  return *found;
}

// the time of one crossing, which must stand exactly once
double time_of(const CornerEdges& corner, const TemperatureRun& run, const std::string& edge,
               const std::string& crossing) {
  const std::string  where   = corner.corner + " at " + celsius(run.temperature);
  const EdgeFigures& figures = only(
      run.edges, edge, [](const EdgeFigures& each) { return each.edge; }, where, "edge");
  const MergeCrossing& found = only(
      figures.crossings, crossing, [](const MergeCrossing& each) { return each.name; }, where,
      "crossing");
  check_finite(found.time, where + " " + crossing);
  if (figures.ramp) check_finite(*figures.ramp, where + " " + edge + "'s [Ramp]");
  return found.time;
}

// every run of the corner, each edge and crossing checked, and the chosen run
const TemperatureRun& checked_runs(const CornerEdges& corner, const std::vector<std::string>& edges) {
  if (edges.empty()) throw std::runtime_error("edges over temperature: no edge named");
  check_finite(corner.chosen, corner.corner + "'s chosen temperature");
  for (const auto& run : corner.runs) check_finite(run.temperature, corner.corner + "'s run temperature");
  std::vector<double> needed = {corner.chosen};
  if (corner.column != 0)
    needed.insert(needed.end(), temperature_samples().begin(), temperature_samples().end());
  for (double temperature : needed)
    if (run_at(corner, temperature) == nullptr)
      throw std::runtime_error("edges over temperature: " + corner.corner + " has no run at " +
                               celsius(temperature));
  for (const auto& run : corner.runs) {
    run_at(corner, run.temperature);
    for (const auto& edge : edges)
      for (double fraction : ibis::crossing_fractions)
        time_of(corner, run, edge, crossing_name(edge, fraction));
  }
  return *run_at(corner, corner.chosen);
}

std::string nanoseconds(double time) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4f ns", time * 1e9);
  return text;
}

}  // namespace

std::string EdgeFinding::line() const {
  char ratio_text[32];
  std::snprintf(ratio_text, sizeof ratio_text, "%.3g", ratio);
  const std::string word = slower ? "slower" : "faster";
  const std::string against =
      against_corner == corner
          ? nanoseconds(against_time) + " at " + celsius(against_temperature) + " (chosen)"
          : against_corner + "'s " + nanoseconds(against_time) + " at " + celsius(against_temperature);
  return corner + " " + crossing + " at " + celsius(temperature) + ": " + nanoseconds(time) + ", " +
         word + " than " + against + ", " + ratio_text + " times the crossing bound";
}

json EdgeFinding::to_json() const {
  return json{{"corner", corner},
              {"crossing", crossing},
              {"temperature", temperature},
              {"time", time},
              {"against_corner", against_corner},
              {"against_temperature", against_temperature},
              {"against_time", against_time},
              {"ratio", ratio},
              {"slower", slower},
              {"line", line()}};
}

// ---------------------------------------------------------------------------
// findings
// ---------------------------------------------------------------------------
std::vector<EdgeFinding> temperature_findings(const CornerEdges& corner,
                                              const std::vector<std::string>& edges) {
  if (corner.column != 1 && corner.column != 2)
    throw std::runtime_error("edges over temperature: " + corner.corner +
                             " is neither a min nor a max column");
  const TemperatureRun& chosen = checked_runs(corner, edges);
  const bool slower_is_worse = corner.column == 1;

  std::vector<EdgeFinding> findings;
  for (const auto& run : corner.runs) {
    if (&run == &chosen) continue;
    for (const auto& edge : edges)
      for (double fraction : ibis::crossing_fractions) {
        const std::string name = crossing_name(edge, fraction);
        const double reference = time_of(corner, chosen, edge, name);
        const double time      = time_of(corner, run, edge, name);
        const double ratio     = ibis::crossing_ratio(time, reference);
        const bool   slower    = time > reference;
        if (ratio > 1 && slower == slower_is_worse)
          findings.push_back({corner.corner, name, run.temperature, time, corner.corner,
                              chosen.temperature, reference, ratio, slower});
      }
  }
  return findings;
}

std::vector<EdgeFinding> typ_findings(const CornerEdges& max, const CornerEdges& typ,
                                      const std::vector<std::string>& edges) {
  if (max.column != 2) throw std::runtime_error("edges over temperature: " + max.corner + " is not the max column");
  if (typ.column != 0) throw std::runtime_error("edges over temperature: " + typ.corner + " is not the typ column");
  const TemperatureRun& max_run = checked_runs(max, edges);
  const TemperatureRun& typ_run = checked_runs(typ, edges);

  std::vector<EdgeFinding> findings;
  for (const auto& edge : edges)
    for (double fraction : ibis::crossing_fractions) {
      const std::string name = crossing_name(edge, fraction);
      const double reference = time_of(typ, typ_run, edge, name);
      const double time      = time_of(max, max_run, edge, name);
      if (time > reference)
        findings.push_back({max.corner, name, max_run.temperature, time, typ.corner,
                            typ_run.temperature, reference, ibis::crossing_ratio(time, reference),
                            true});
    }
  return findings;
}

}  // namespace gadrive::characterise
