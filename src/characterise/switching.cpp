// ---------------------------------------------------------------------------
// switching.cpp  segment switching functions from whole-pad edges
// ---------------------------------------------------------------------------
#include "characterise/switching.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "characterise/tables.h"

namespace gadrive::characterise {

using json = nlohmann::json;

namespace {

ibis::Trace trace_of(const std::vector<double>& time, const std::vector<double>& value,
                     const std::string& label) {
  ibis::Trace trace{time, value};
  ibis::check_trace(trace, label);
  return trace;
}

// both runs' time points, sorted, without repeats
std::vector<double> union_of(const std::vector<double>& first, const std::vector<double>& second) {
  std::vector<double> time = first;
  time.insert(time.end(), second.begin(), second.end());
  std::sort(time.begin(), time.end());
  std::vector<double> unique;
  for (double t : time)
    if (unique.empty() || t - unique.back() > 1e-15) unique.push_back(t);
  return unique;
}

const std::vector<double>& current_of(const FixtureRun& run, const std::string& segment) {
  auto found = run.segment_current.find(segment);
  if (found == run.segment_current.end())
    throw std::runtime_error("a fixture run has no drain current of segment " + segment);
  if (found->second.size() != run.time.size())
    throw std::runtime_error("segment " + segment + "'s drain current and the run's time differ in length");
  return found->second;
}

}  // namespace

// ---------------------------------------------------------------------------
// runs and tables
// ---------------------------------------------------------------------------
FixtureRun fixture_run_of(const json& wave, const std::string& label) {
  auto time        = wave.at("time").get<std::vector<double>>();
  auto pad         = wave.at("pad").get<std::vector<double>>();
  double time_zero = wave.at("time_zero").get<double>();
  if (time.size() != pad.size() || time.size() < 2)
    throw std::runtime_error(label + ": time and PAD differ in length or hold under two samples");
  if (!(time_zero > time.front() && time_zero < time.back()))
    throw std::runtime_error(label + ": time zero lies outside the run");

  // samples after time zero, and the run interpolated at time zero first
  size_t first = 0;
  while (first < time.size() && time[first] <= time_zero) ++first;
  auto shifted = [&](const std::vector<double>& value) {
    std::vector<double> out = {interpolate(time, value, time_zero)};
    out.insert(out.end(), value.begin() + static_cast<long>(first), value.end());
    return out;
  };

  FixtureRun run;
  run.time = {0.0};
  for (size_t k = first; k < time.size(); ++k) run.time.push_back(time[k] - time_zero);
  run.pad    = shifted(pad);
  run.r_load = wave.at("r_load").get<double>();
  run.v_term = wave.at("v_term").get<double>();
  for (const auto& [segment, sides] : wave.at("segments").items()) {
    auto pulldown = sides.at("pulldown").get<std::vector<double>>();
    auto pullup   = sides.at("pullup").get<std::vector<double>>();
    if (pulldown.size() != time.size() || pullup.size() != time.size())
      throw std::runtime_error(label + ": segment " + segment + "'s currents and time differ in length");
    std::vector<double> sum(time.size());
    for (size_t k = 0; k < sum.size(); ++k) sum[k] = pulldown[k] + pullup[k];
    run.segment_current[segment] = shifted(sum);
  }
  return run;
}

ibis::IvTable typ_table(const std::vector<double>& voltage, const std::vector<double>& current) {
  if (voltage.size() != current.size())
    throw std::runtime_error("a table's voltages and currents differ in length");
  ibis::IvTable table;
  table.voltage = voltage;
  for (double value : current) table.current.push_back({value, NAN, NAN});
  return table;
}

// ---------------------------------------------------------------------------
// residual segment
// ---------------------------------------------------------------------------
std::string last_to_half(const std::vector<std::string>& segments, const FixtureRun& first,
                         const FixtureRun& second) {
  if (segments.empty()) throw std::runtime_error("no segment to choose from");
  std::string latest;
  double latest_time = -INFINITY;
  for (const auto& segment : segments) {
    const FixtureRun* chosen = nullptr;
    double change            = 0;
    for (const FixtureRun* run : {&first, &second}) {
      const auto& current = current_of(*run, segment);
      double here         = current.back() - current.front();
      if (std::fabs(here) > std::fabs(change)) {
        change = here;
        chosen = run;
      }
    }
    if (chosen == nullptr || change == 0)
      throw std::runtime_error("segment " + segment + "'s drain current does not change on either run");
    const auto& current = current_of(*chosen, segment);
    double half         = current.front() + change / 2;
    double at = crossing_time(chosen->time, current, half, -INFINITY);
    if (at > latest_time) {
      latest_time = at;
      latest      = segment;
    }
  }
  return latest;
}

// ---------------------------------------------------------------------------
// switching functions
// ---------------------------------------------------------------------------
SegmentSwitching segment_switching(const std::vector<SegmentTables>& segments,
                                   const PadTables& pad, double vddio, const FixtureRun& first,
                                   const FixtureRun& second, const std::string& label,
                                   const std::vector<FixtureRun>& joined, RowWeight weight) {
  if (segments.empty()) throw std::runtime_error(label + ": no segments");
  std::vector<std::string> names;
  for (const auto& segment : segments) names.push_back(segment.name);

  SegmentSwitching result;
  result.residual = last_to_half(names, first, second);

  const std::vector<double> time = union_of(first.time, second.time);
  std::vector<const FixtureRun*> runs = {&first, &second};
  for (const auto& run : joined) {
    if (!(run.r_load > 0) || !std::isfinite(run.r_load))
      throw std::runtime_error(label + ": a joined run's load of " + std::to_string(run.r_load) +
                               " ohm is not a positive resistance");
    runs.push_back(&run);
  }
  std::vector<ibis::Trace> levels;
  for (const FixtureRun* run : runs) levels.push_back(trace_of(run->time, run->pad, label + ": PAD"));
  // each run's steepest PAD slope over its own time points
  std::vector<double> steepest(runs.size(), 0.0);
  for (size_t r = 0; r < runs.size(); ++r) {
    for (double t : runs[r]->time)
      steepest[r] = std::max(steepest[r], std::fabs(levels[r].slope_at(t)));
    if (!(steepest[r] > 0))
      throw std::runtime_error(label + ": PAD does not move in the run into " +
                               std::to_string(runs[r]->r_load) + " ohm");
  }

  const ibis::Curve gnd_clamp(pad.gnd_clamp, 0, label + ": GND clamp");
  const ibis::Curve power_clamp(pad.power_clamp, 0, label + ": POWER clamp");
  std::vector<ibis::Curve> pulldowns, pullups;
  for (const auto& segment : segments) {
    pulldowns.emplace_back(segment.pulldown, 0, label + ": " + segment.name + " pulldown");
    pullups.emplace_back(segment.pullup, 0, label + ": " + segment.name + " pullup");
  }

  // measured segments first, then the residual one from what is left
  std::vector<size_t> order;
  size_t residual = 0;
  for (size_t s = 0; s < segments.size(); ++s) {
    if (segments[s].name == result.residual) residual = s;
    else order.push_back(s);
  }
  for (size_t s = 0; s < segments.size(); ++s) {
    ibis::Switching& switching = result.segments[segments[s].name];
    switching.time = time;
    switching.ku.assign(time.size(), NAN);
    switching.kd.assign(time.size(), NAN);
  }

  std::vector<std::vector<ibis::Trace>> currents(runs.size());
  for (size_t r = 0; r < runs.size(); ++r)
    for (const auto& segment : segments)
      currents[r].push_back(trace_of(runs[r]->time, current_of(*runs[r], segment.name),
                                     label + ": " + segment.name + " current"));

  for (size_t k = 0; k < time.size(); ++k) {
    const double t = time[k];
    std::vector<double> v(runs.size()), slope(runs.size());
    std::vector<size_t> live = {0, 1};
    for (size_t r = 0; r < runs.size(); ++r) {
      v[r]     = levels[r].voltage_at(t);
      slope[r] = levels[r].slope_at(t);
      if (r >= 2 && t <= runs[r]->time.back()) live.push_back(r);
    }
    auto weight_of = [&](size_t r) {
      if (weight == RowWeight::pad_error) return runs[r]->r_load / 50.0;
      return runs[r]->r_load / std::max(std::fabs(slope[r]), slope_floor_share * steepest[r]);
    };
    auto row = [&](size_t s, size_t r, double required) {
      return ibis::FixtureRow{pullups[s].at(vddio - v[r]), pulldowns[s].at(v[r]), required};
    };

    // The two 50-ohm rows decide alone and must be well apart. Joined rows
    // turn it into a weighted least-squares fit, by its normal equations.
    auto fit = [&](size_t s, const std::vector<double>& required, const std::string& name) {
      ibis::Drive drive = ibis::solve(row(s, 0, required[0]), row(s, 1, required[1]), name, t);
      if (live.size() == 2) return drive;
      double uu = 0, ud = 0, dd = 0, uy = 0, dy = 0;
      for (size_t r : live) {
        const double w          = weight_of(r);
        const ibis::FixtureRow x = row(s, r, required[r]);
        const double w2         = w * w;
        uu += w2 * x.pullup * x.pullup;
        ud += w2 * x.pullup * x.pulldown;
        dd += w2 * x.pulldown * x.pulldown;
        uy += w2 * x.pullup * x.required;
        dy += w2 * x.pulldown * x.required;
      }
      const double determinant = uu * dd - ud * ud;
      drive.ku = (uy * dd - ud * dy) / determinant;
      drive.kd = (uu * dy - ud * uy) / determinant;
      return drive;
    };

    std::vector<double> others(runs.size(), 0.0);
    for (size_t s : order) {
      std::vector<double> measured(runs.size());
      for (size_t r : live) measured[r] = currents[r][s].voltage_at(t);
      ibis::Drive drive = fit(s, measured, label + ", segment " + segments[s].name);
      ibis::Switching& switching = result.segments[segments[s].name];
      switching.ku[k] = drive.ku;
      switching.kd[k] = drive.kd;
      for (size_t r : live)
        others[r] += drive.ku * pullups[s].at(vddio - v[r]) + drive.kd * pulldowns[s].at(v[r]);
    }

    std::vector<double> required(runs.size());
    for (size_t r : live)
      required[r] = (runs[r]->v_term - v[r]) / runs[r]->r_load - pad.c_comp * slope[r] -
                    gnd_clamp.at(v[r]) - power_clamp.at(vddio - v[r]) - others[r];
    ibis::Drive drive =
        fit(residual, required, label + ", segment " + result.residual + " (from the whole pad)");
    ibis::Switching& switching = result.segments[result.residual];
    switching.ku[k] = drive.ku;
    switching.kd[k] = drive.kd;
  }
  return result;
}

}  // namespace gadrive::characterise
