// ---------------------------------------------------------------------------
// characterise.cpp  joint grids over corners, C_comp, 50-ohm edges
// ---------------------------------------------------------------------------
#include "characterise/characterise.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>

#include <nlohmann/json.hpp>

#include "characterise/bench.h"
#include "characterise/switching.h"
#include "characterise/tables.h"
#include "spice/pool.h"

namespace gadrive::characterise {

using json = nlohmann::json;

double highest_vddio() {
  double highest = 0;
  for (const auto& corner : corners()) highest = std::max(highest, corner.vddio);
  return highest;
}

LoadPoint load_point(const std::vector<double>& pad, const std::vector<double>& current,
                     double r_load, double v_term) {
  if (pad.size() < 2 || pad.size() != current.size())
    throw std::runtime_error("a load point needs two simulated levels or more");
  if (!(r_load > 0)) throw std::runtime_error("a load point needs a positive load");
  // the current the source supplied less the load's, linear between levels
  auto excess = [&](size_t k) {
    if (!std::isfinite(current[k])) throw std::runtime_error("a load point's current is not a number");
    return current[k] - (v_term - pad[k]) / r_load;
  };
  std::vector<LoadPoint> roots;
  for (size_t k = 0; k < pad.size(); ++k) {
    if (k > 0 && !(pad[k] > pad[k - 1])) throw std::runtime_error("load point levels are not increasing");
    const double a = excess(k);
    if (a == 0) roots.push_back({pad[k], (v_term - pad[k]) / r_load});
    if (k + 1 == pad.size()) break;
    const double b = excess(k + 1);
    if (a * b < 0) {
      const double level = pad[k] + a / (a - b) * (pad[k + 1] - pad[k]);
      roots.push_back({level, (v_term - level) / r_load});
    }
  }
  if (roots.size() != 1) {
    char text[160];
    std::snprintf(text, sizeof text,
                  "%zu load points for %.6g ohm to %.6g V on the simulated levels, not one",
                  roots.size(), r_load, v_term);
    throw std::runtime_error(text);
  }
  return roots.front();
}

std::string dc_point_name(double r_load, size_t termination, double data) {
  static const char* const terminations[] = {"gnd", "half", "vddio"};
  if (termination > 2) throw std::runtime_error("a DC point's termination is gnd, half or vddio");
  if (!(r_load > 0)) throw std::runtime_error("a DC point needs a positive load");
  char text[80];
  std::snprintf(text, sizeof text, "%gohm_%s_%s", r_load, terminations[termination],
                data > 0.5 ? "high" : "low");
  return text;
}

void write_json_atomic(const std::string& path, const json& data) {
  write_text(path, data.dump(1) + "\n");
}

namespace {

// longest interval of a table
constexpr double longest_step   = 0.6;
// first pass: every state swept from 0 V both ways on this lattice (0.6/16),
// which holds 0 V and every corner's VDDIO
constexpr double coarse_step    = 0.0375;
// a region is swept again at most this often
constexpr int    max_passes     = 4;
// doublings of a transient window before the job fails
constexpr int    window_doublings = 4;
// settling: the last sample within this share of the DC level
constexpr double settle_fraction  = 0.01;
// C_comp: AC admittance at this frequency, PAD at VDDIO/2
constexpr double ccomp_frequency  = 10e6;
// data edge of the fixture
constexpr double data_delay = 1e-9;
constexpr double data_edge  = 100e-12;
// Transient step: at most 50 ps until PAD has passed 80% of its swing,
// then up to 200 ps in the tail. With 1 ns the inverter edge of the unit
// tests ended 2.5 mV from its 5 ps reference, with 200 ps within 1 mV.
constexpr double step_max      = 50e-12;
constexpr double step_tail     = 200e-12;
constexpr double release_share = 0.8;
// receiver thresholds: largest PAD step over 0 to VDDIO. With 27.5 mV steps
// at tt the path left the input buffer's branch inside its hysteresis, and
// IN crossed half of VCCD three times on the falling sweep; with 10 mV steps
// it crossed once each way (runs of 2026-12-20).
constexpr double threshold_step = 0.01;

long long nanovolts(double volts) {
  return std::llround(volts * 1e9);
}

double volts_of(long long key) {
  return static_cast<double>(key) * 1e-9;
}

// ---------------------------------------------------------------------------
// drive states and their simulated currents
// ---------------------------------------------------------------------------
// current into PAD by PAD level in whole nanovolts
using Curve = std::map<long long, double>;

// a drive state: the data and enable levels. Every table reads one of the
// three; a segment's tables read the same states at its own drains.
using State = size_t;
constexpr State driving_low = 0, driving_high = 1, driver_off = 2;

struct StateDef {
  std::string name;
  double      data;
  bool        enabled;
};

// The pad's decks by deck_starts. With one deck nodeset at OUT low for
// every state, the OUT-high state at tt gave -36.43 mA at PAD 37.5 mV on a
// sweep and -36.47 mA on a walk from 0 V, and the driver-off state at ss
// landed on the pad's second solution near 0 V.
struct Decks {
  const Mode*         mode = nullptr;
  std::vector<size_t> groups;   // by deck_starts

  size_t at(double data, bool enabled) const {
    return groups.at(start_of(*mode, data, enabled));
  }
};

// Adds one worker group a start, named name and its suffix. The first deck
// serves the driven states, so it takes what the others leave of workers.
Decks add_decks(spice::Pool& pool, const Mode& mode, const Corner& corner, FixtureInputs inputs,
                const std::string& folder, const std::string& name, int workers) {
  const std::vector<DeckStart> starts = deck_starts(mode);
  const int each  = std::max(1, workers / static_cast<int>(starts.size()));
  const int first = std::max(1, workers - (static_cast<int>(starts.size()) - 1) * each);
  Decks     decks;
  decks.mode = &mode;
  for (const auto& start : starts) {
    inputs.data_high = start.data_high;
    inputs.nodesets  = start.nodesets;
    decks.groups.push_back(pool.add(
        name + start.suffix, folder + "/" + name + start.suffix, spice::Settings{},
        fixture_setup(fixture_deck(mode, corner, inputs), "fixture"), fixture_handler(corner),
        decks.groups.empty() ? first : each));
  }
  return decks;
}

struct Run {
  spice::Pool         pool;
  std::vector<Corner> corners;
  double              enable_on  = 1;
  double              enable_off = 0;
  std::vector<StateDef>    states;
  std::vector<SegmentDeck> segments;    // the mode's segments
  std::vector<std::string> drains;      // every segment's drain sources, in order
  // curves[corner][state][channel]: PAD's current under "", and each
  // segment's current into its drains under its name
  std::vector<std::vector<std::map<std::string, Curve>>> curves;
  // Worker groups by corner: every DC state and transient on the deck with
  // drain sources, the driver off on a deck of its own (deck_starts).
  std::vector<Decks> dc_group;

  size_t group_of(size_t corner, State state) const {
    return dc_group[corner].at(states[state].data, states[state].enabled);
  }
  int                 passes = 0;

  explicit Run(int jobs) : pool(jobs) {}

  double data_of(State state) const { return states[state].data; }
  double enable_of(State state) const { return states[state].enabled ? enable_on : enable_off; }
  const char* name_of(State state) const { return states[state].name.c_str(); }

  // a request names every segment's drain sources, whose currents the
  // segments' tables read
  json state_request(State state, const std::string& op) const {
    json request = {{"op", op}, {"data", data_of(state)}, {"enable", enable_of(state)}};
    if (!drains.empty()) request["save"] = drains;
    return request;
  }

  // keeps a segment whose drains the requests then save
  void add_segment(const SegmentDeck& deck) {
    segments.push_back(deck);
    for (const auto* list : {&deck.pulldown_drains, &deck.pullup_drains})
      drains.insert(drains.end(), list->begin(), list->end());
  }

  // a reply's currents by channel: PAD's, and each segment's pull-down and
  // pull-up drains together
  std::map<std::string, std::vector<double>> channels_of(const json& reply) const {
    std::map<std::string, std::vector<double>> channels;
    channels[""] = reply.at("current").get<std::vector<double>>();
    for (const auto& deck : segments) {
      std::vector<double> sum(channels[""].size(), 0.0);
      for (const auto* list : {&deck.pulldown_drains, &deck.pullup_drains})
        for (const auto& name : *list) {
          auto values = reply.at("vectors").at(name).get<std::vector<double>>();
          if (values.size() != sum.size())
            throw std::runtime_error("drain vector " + name + " differs in length from PAD's");
          for (size_t k = 0; k < sum.size(); ++k) sum[k] += values[k];
        }
      channels[deck.name] = sum;
    }
    return channels;
  }
};

// one evenly spaced sweep of a state at a corner
struct Lattice {
  size_t corner;
  State  state;
  double from, to, step;
};

json lattice_request(const Run& run, const Lattice& sweep) {
  json request = run.state_request(sweep.state, "lattice");
  request.update({{"from", sweep.from}, {"to", sweep.to}, {"step", sweep.step}});
  return request;
}

// A range on the step's lattice. One that holds 0 V, as every range of the
// first pass does, becomes two sweeps leaving 0 V, so that no level is
// reached across the clamps; later passes read only a range's ends, for
// their walks from 0 V.
void add_range(std::vector<Lattice>& sweeps, size_t corner, State state, double low, double high,
               double step) {
  low  = volts_of(nanovolts(std::floor(low / step + 1e-9) * step));
  high = volts_of(nanovolts(std::ceil(high / step - 1e-9) * step));
  if (low < 0 && high > 0) {
    sweeps.push_back({corner, state, 0.0, high, step});
    sweeps.push_back({corner, state, 0.0, low, step});
  } else if (high <= 0) {
    sweeps.push_back({corner, state, high, low, step});
  } else {
    sweeps.push_back({corner, state, low, high, step});
  }
}

// The ranges of each state at each corner as stretches on the two sides of
// 0 V. Overlapping stretches keep their own steps: the walk takes the finest
// only where they overlap.
std::map<std::tuple<size_t, size_t, int>, std::vector<Stretch>> stretches_of(
    const std::vector<Lattice>& sweeps) {
  std::map<std::tuple<size_t, size_t, int>, std::vector<Stretch>> result;
  for (const auto& sweep : sweeps) {
    const double low  = std::min(sweep.from, sweep.to);
    const double high = std::max(sweep.from, sweep.to);
    if (high > 0)
      result[{sweep.corner, sweep.state, 1}].push_back({std::max(low, 0.0), high, sweep.step});
    if (low < 0)
      result[{sweep.corner, sweep.state, -1}].push_back({std::max(-high, 0.0), -low, sweep.step});
  }
  return result;
}

// files one reply's currents; a level already known must come out the
// same, or the pad has two solutions there and the job fails
void file_currents(Run& run, size_t corner, State state, const std::vector<long long>& keys,
                   const std::vector<double>& current, const std::string& how,
                   const std::string& channel) {
  Curve& curve = run.curves[corner][state][channel];
  for (size_t k = 0; k < current.size(); ++k) {
    auto known = curve.find(keys[k]);
    if (known != curve.end() && !same_current(known->second, current[k])) {
      char text[320];
      std::snprintf(text, sizeof text,
                    "%s, state %s: PAD at %.6g V gave %.6g A on one sweep and %.6g A on %s",
                    run.corners[corner].name.c_str(), run.name_of(state), volts_of(keys[k]),
                    known->second, current[k], how.c_str());
      throw std::runtime_error(text);
    }
    if (known == curve.end()) curve[keys[k]] = current[k];
  }
}

// First pass: plain evenly spaced sweeps from 0 V.
void run_lattices(Run& run, const std::vector<Lattice>& sweeps) {
  std::vector<std::pair<size_t, json>> requests;
  for (const auto& sweep : sweeps)
    requests.emplace_back(run.group_of(sweep.corner, sweep.state), lattice_request(run, sweep));
  auto replies = run.pool.run(requests);
  for (size_t r = 0; r < sweeps.size(); ++r) {
    const Lattice& sweep = sweeps[r];
    auto channels = run.channels_of(replies[r]);
    double direction = sweep.to > sweep.from ? 1.0 : -1.0;
    std::vector<long long> keys;
    for (size_t k = 0; k < channels.at("").size(); ++k)
      keys.push_back(nanovolts(sweep.from + direction * sweep.step * static_cast<double>(k)));
    char how[120];
    std::snprintf(how, sizeof how, "the sweep from %.6g to %.6g V in %.6g V steps", sweep.from,
                  sweep.to, sweep.step);
    for (const auto& [channel, current] : channels)
      file_currents(run, sweep.corner, sweep.state, keys, current, how, channel);
  }
  ++run.passes;
}

// Later passes: each state and side is walked once from 0 V through all its
// finer stretches. An operating point away from 0 V can land in another
// state: at ss with the driver off, PAD at -0.2625 V gave -1.51 uA from its
// own operating point and -1.30 uA when reached from 0 V in steps of
// 37.5 mV or 2.3 mV (runs of 2026-12-20).
void run_walks(Run& run, const std::vector<Lattice>& wanted) {
  struct Walk {
    size_t corner;
    State  state;
    std::vector<double> knots;
    int    divisions;
  };
  std::vector<Walk> walks;
  for (const auto& [key, stretches] : stretches_of(wanted)) {
    auto [corner, state, side] = key;
    int divisions = 16;
    std::vector<double> knots = walk_knots(stretches, divisions, coarse_step, finest_step);
    if (knots.size() > static_cast<size_t>(knot_count)) {
      divisions = 32;
      knots     = walk_knots(stretches, divisions, coarse_step, finest_step);
    }
    if (knots.size() > static_cast<size_t>(knot_count))
      throw std::runtime_error(run.corners[corner].name + ", state " + run.name_of(state) +
                               ": a walk needs " + std::to_string(knots.size()) +
                               " knots, over the fixture's " + std::to_string(knot_count));
    for (double& knot : knots) knot = volts_of(nanovolts(side * knot));
    if (std::getenv("GADRIVE_TRACE") != nullptr) {
      std::fprintf(stderr, "gadrive: walk %s %s:", run.corners[corner].name.c_str(), run.name_of(state));
      for (const auto& stretch : stretches)
        std::fprintf(stderr, " [%.6g, %.6g] by %.6g", side * stretch.near, side * stretch.far, stretch.step);
      std::fprintf(stderr, "; %zu knots, %d divisions\n", knots.size(), divisions);
    }
    walks.push_back({corner, static_cast<State>(state), knots, divisions});
  }
  std::vector<std::pair<size_t, json>> requests;
  for (const auto& walk : walks) {
    json request = run.state_request(walk.state, "path");
    request.update({{"knots", walk.knots}, {"divisions", walk.divisions}});
    requests.emplace_back(run.group_of(walk.corner, walk.state), request);
  }
  auto replies = run.pool.run(requests);
  for (size_t r = 0; r < walks.size(); ++r) {
    const Walk& walk = walks[r];
    auto channels = run.channels_of(replies[r]);
    std::vector<long long> keys;
    // the walk's first level is its operating point, which the lattice's
    // Newton solution at 0 V stands for (see the lattice sweep)
    for (auto& [channel, current] : channels) current.erase(current.begin());
    for (size_t j = 1; j <= channels.at("").size(); ++j) {
      size_t k     = std::min(j / walk.divisions, walk.knots.size() - 2);
      long long a  = nanovolts(walk.knots[k]);
      long long b  = nanovolts(walk.knots[k + 1]);
      long long m  = static_cast<long long>(j - k * walk.divisions);
      if (((b - a) * m) % walk.divisions != 0)
        throw std::runtime_error("a walk level falls between whole nanovolts");
      keys.push_back(a + (b - a) * m / walk.divisions);
    }
    char how[120];
    std::snprintf(how, sizeof how, "a walk from 0 V to %.6g V through %zu knots",
                  walk.knots.back(), walk.knots.size());
    for (const auto& [channel, current] : channels)
      file_currents(run, walk.corner, walk.state, keys, current, how, channel);
  }
  ++run.passes;
}

// ---------------------------------------------------------------------------
// tables as functions of the state currents
// ---------------------------------------------------------------------------
// a table point needs these (state, PAD level) pairs at a corner
struct Need {
  State       state;
  double      pad;
  std::string channel;
};

struct TableSpec {
  std::string name;        // pulldown, s3_pullup, ...
  std::string kind;        // pulldown, pullup, gnd_clamp or power_clamp
  double      low, high;   // table voltage range
  State       on_state;    // the driven state of a pull table
  State       off_state;   // the state it is taken less
  std::string channel;     // PAD's current, or a segment's drains

  // A segment's table is the current into its drains, pull-down and
  // pull-up together, with the segment alone driven, less the same with the
  // driver off. Taken at its own drains, it is not the small difference of
  // two clamp currents of hundreds of mA beyond the rails. Both sides count
  // because s1's pull-down and pull-up share a series resistor: with OUT low,
  // the pull-up's drain current at 6.9 V was 0.50 mA against 6.17 mA with
  // the driver off (tt).
  std::vector<Need> needs(const Corner& corner, double v) const {
    if (kind == "pulldown") return {{on_state, v, channel}, {off_state, v, channel}};
    if (kind == "pullup")
      return {{on_state, corner.vddio - v, channel}, {off_state, corner.vddio - v, channel}};
    if (kind == "gnd_clamp") return {{driver_off, std::min(v, corner.vddio), ""}};
    return {{driver_off, corner.vddio - v, ""}, {driver_off, corner.vddio, ""}};
  }

  std::vector<State> states() const {
    if (kind == "pulldown" || kind == "pullup") return {on_state, off_state};
    return {driver_off};
  }

  // the table's current from the curves, NaN where one is missing
  double value(const Run& run, size_t c, double v) const {
    auto needs_here = needs(run.corners[c], v);
    std::vector<double> currents;
    for (const auto& need : needs_here) {
      auto channel = run.curves[c][need.state].find(need.channel);
      if (channel == run.curves[c][need.state].end()) return NAN;
      const Curve& curve = channel->second;
      auto found         = curve.find(nanovolts(need.pad));
      if (found == curve.end()) return NAN;
      currents.push_back(found->second);
    }
    if (kind == "gnd_clamp") return currents[0];
    return currents[0] - currents[1];
  }

  // the table voltage at which a PAD level falls at a corner
  double voltage_of(const Corner& corner, long long pad) const {
    double level = volts_of(pad);
    if (kind == "pullup" || kind == "power_clamp") return corner.vddio - level;
    return level;
  }
};

// every table voltage at which all corners know the table's current
Samples samples_of(const Run& run, const TableSpec& spec) {
  std::set<long long> candidates;
  for (size_t c = 0; c < run.corners.size(); ++c)
    for (State s : spec.states())
      for (const auto& [pad, current] : run.curves[c][s].at("")) {
        double v = spec.voltage_of(run.corners[c], pad);
        if (nanovolts(v) >= nanovolts(spec.low) && nanovolts(v) <= nanovolts(spec.high))
          candidates.insert(nanovolts(v));
      }
  // the GND clamp is held at its VDDIO value above VDDIO: every lattice
  // level there is a candidate
  if (spec.kind == "gnd_clamp")
    for (long long key = nanovolts(spec.low); key <= nanovolts(spec.high);
         key += nanovolts(coarse_step))
      candidates.insert(key);

  Samples samples;
  samples.values.assign(run.corners.size(), {});
  for (long long key : candidates) {
    double v = volts_of(key);
    std::vector<double> values;
    for (size_t c = 0; c < run.corners.size(); ++c) values.push_back(spec.value(run, c, v));
    if (std::any_of(values.begin(), values.end(), [](double x) { return std::isnan(x); })) continue;
    samples.voltage.push_back(v);
    for (size_t c = 0; c < run.corners.size(); ++c) samples.values[c].push_back(values[c]);
  }
  return samples;
}

// the sweeps that give a table's voltage range [low, high] at a step
void add_table_range(std::vector<Lattice>& sweeps, const Run& run, const TableSpec& spec,
                     double low, double high, double step) {
  for (size_t c = 0; c < run.corners.size(); ++c) {
    auto at_low  = spec.needs(run.corners[c], low);
    auto at_high = spec.needs(run.corners[c], high);
    for (size_t k = 0; k < at_low.size(); ++k) {
      // a level that stays put, as [POWER Clamp]'s VDDIO, is the first pass's
      if (nanovolts(at_low[k].pad) == nanovolts(at_high[k].pad)) continue;
      add_range(sweeps, c, at_low[k].state, std::min(at_low[k].pad, at_high[k].pad),
                std::max(at_low[k].pad, at_high[k].pad), step);
    }
  }
}

// a step of the lattice, the coarse step over a power of two, for a shortfall
double finer_step(const Shortfall& shortfall) {
  double spacing = shortfall.spacing / 2;   // the mid-point's distance
  double wanted  = std::isfinite(shortfall.ratio) ? spacing / std::sqrt(shortfall.ratio) / 2
                                                  : spacing / 2;
  double step = coarse_step;
  while (step > wanted * (1 + 1e-9) && step / 2 >= finest_step * (1 - 1e-9)) step /= 2;
  return step;
}

json table_json(const Grid& grid, size_t corner) {
  return json{{"voltage", grid.points},
              {"current", grid.values.at(corner)},
              {"midpoint_worst_ratio", worst_of(grid.midpoint_ratio).ratio},
              {"midpoints", grid.midpoints.size()},
              {"sample_worst_ratio", grid.sample_worst_ratio},
              {"samples_checked", grid.samples_checked},
              {"rounds", grid.rounds}};
}

// the whole pad's four tables, then each segment's pull tables
std::vector<TableSpec> table_specs(const Run& run) {
  const double top = highest_vddio();
  std::vector<TableSpec> specs = {
      {"pulldown", "pulldown", -top, 2 * top, driving_low, driver_off, ""},
      {"pullup", "pullup", -top, 2 * top, driving_high, driver_off, ""},
      {"gnd_clamp", "gnd_clamp", -top, top, driver_off, driver_off, ""},
      {"power_clamp", "power_clamp", -top, 0.0, driver_off, driver_off, ""}};
  for (const auto& segment : run.segments) {
    specs.push_back({segment.name + "_pulldown", "pulldown", -top, 2 * top, driving_low, driver_off,
                     segment.name});
    specs.push_back({segment.name + "_pullup", "pullup", -top, 2 * top, driving_high, driver_off,
                     segment.name});
  }
  return specs;
}

// First pass: every state from 0 V both ways over the whole range of the
// tables that read it, on the coarse lattice.
void first_pass(Run& run) {
  std::vector<Lattice> sweeps;
  for (size_t c = 0; c < run.corners.size(); ++c) {
    std::vector<std::pair<double, double>> ranges(run.states.size(), {INFINITY, -INFINITY});
    for (const auto& spec : table_specs(run))
      for (double v : {spec.low, spec.high})
        for (const auto& need : spec.needs(run.corners[c], v)) {
          ranges[need.state].first  = std::min(ranges[need.state].first, need.pad);
          ranges[need.state].second = std::max(ranges[need.state].second, need.pad);
        }
    for (State s = 0; s < run.states.size(); ++s)
      if (ranges[s].first <= ranges[s].second)
        add_range(sweeps, c, s, ranges[s].first, ranges[s].second, coarse_step);
  }
  run_lattices(run, sweeps);
}

// Grids chosen jointly over corners; each shortfall is swept again, finer,
// over its interval and one coarse step either side, until none is left.
std::map<std::string, Grid> joint_grids(Run& run) {
  first_pass(run);
  for (;;) {
    std::map<std::string, Grid> grids;
    std::vector<Lattice> sweeps;
    std::string missing;
    for (const auto& spec : table_specs(run)) {
      std::vector<Shortfall> shortfalls;
      Samples samples = samples_of(run, spec);
      Grid grid       = select_grid(spec.name, samples, longest_step, shortfalls);
      grid.rounds     = run.passes;
      std::cerr << "gadrive: " << spec.name << " pass " << run.passes << ": " << grid.points.size()
                << " rows from " << samples.voltage.size() << " samples, " << shortfalls.size()
                << " intervals short\n";
      for (const auto& shortfall : shortfalls) {
        double step = finer_step(shortfall);
        if (std::getenv("GADRIVE_TRACE") != nullptr)
          std::fprintf(stderr, "gadrive: %s short %.6g to %.6g V, %.3g of the bound, next step %.4g mV\n",
                       spec.name.c_str(), shortfall.low, shortfall.high, shortfall.ratio, step * 1e3);
        if (!(step < shortfall.spacing / 2 * (1 - 1e-9))) {
          char text[200];
          std::snprintf(text, sizeof text,
                        " %s %.6g to %.6g V (%.3g of the bound with samples %.3g mV apart);",
                        spec.name.c_str(), shortfall.low, shortfall.high, shortfall.ratio,
                        shortfall.spacing * 500);
          missing += text;
          continue;
        }
        add_table_range(sweeps, run, spec, std::max(spec.low, shortfall.low - coarse_step),
                        std::min(spec.high, shortfall.high + coarse_step), step);
      }
      grids[spec.name] = std::move(grid);
    }
    if (!missing.empty())
      throw std::runtime_error("no grid meets the interpolation bound at the finest step:" + missing);
    if (sweeps.empty()) return grids;
    if (run.passes >= max_passes)
      throw std::runtime_error("grids still short of the interpolation bound after " +
                               std::to_string(max_passes) + " passes");
    run_walks(run, sweeps);
  }
}

// A kept grid at the corners of the run. Every interval is swept on the
// coarsest lattice that holds both its ends with a level inside it, which
// the first pass is for most intervals; the rest are walked, then every
// interval is checked as the joint choice checked it.
std::map<std::string, Grid> kept_grids(Run& run, const json& kept) {
  first_pass(run);
  std::vector<Lattice> sweeps;
  std::map<std::string, std::vector<double>> points;
  for (const auto& spec : table_specs(run)) {
    points[spec.name] = kept.at(spec.name).get<std::vector<double>>();
    const auto& rows  = points[spec.name];
    for (size_t k = 0; k + 1 < rows.size(); ++k) {
      long long a = nanovolts(rows[k]), b = nanovolts(rows[k + 1]);
      double step = coarse_step;
      while ((a % nanovolts(step) != 0 || b % nanovolts(step) != 0 || b - a < 2 * nanovolts(step)) &&
             step / 2 >= finest_step * (1 - 1e-9))
        step /= 2;
      if (a % nanovolts(step) != 0 || b % nanovolts(step) != 0 || b - a < 2 * nanovolts(step))
        throw std::runtime_error(spec.name + ": the kept interval " + std::to_string(rows[k]) +
                                 " to " + std::to_string(rows[k + 1]) +
                                 " V has no lattice of the sweeps with a level inside it");
      if (step < coarse_step * (1 - 1e-9)) add_table_range(sweeps, run, spec, rows[k], rows[k + 1], step);
    }
  }
  if (!sweeps.empty()) run_walks(run, sweeps);

  std::map<std::string, Grid> grids;
  for (const auto& spec : table_specs(run)) {
    Grid grid   = check_grid(spec.name, points[spec.name], samples_of(run, spec));
    grid.rounds = run.passes;
    grids[spec.name] = std::move(grid);
  }
  return grids;
}

// ---------------------------------------------------------------------------
// tables as the model sees them, for the DC level of a fixture
// ---------------------------------------------------------------------------
struct CornerTables {
  std::vector<double> pd_v, pd_i, pu_v, pu_i, gc_v, gc_i, pc_v, pc_i;

  double buffer_current(double pad, double vddio, double ku, double kd) const {
    return kd * interpolate(pd_v, pd_i, pad) + ku * interpolate(pu_v, pu_i, vddio - pad) +
           interpolate(gc_v, gc_i, pad) + interpolate(pc_v, pc_i, vddio - pad);
  }
};

double predicted_level(const CornerTables& tables, const Corner& corner, double ku, double kd,
                       double r_load, double v_term) {
  auto balance = [&](double pad) {
    return tables.buffer_current(pad, corner.vddio, ku, kd) - (v_term - pad) / r_load;
  };
  return solve_level(balance, -corner.vddio, 2 * corner.vddio);
}

}  // namespace

// ---------------------------------------------------------------------------
// cost report
// ---------------------------------------------------------------------------
json report_cost(const spice::Pool& pool, const std::string& path, const std::string& generator) {
  const json rows = pool.cost_report();
  double total = 0;
  long   iterations = 0;
  for (const auto& row : rows) {
    total += row.at("cpu_seconds").get<double>();
    iterations += row.at("iterations").get<long>();
  }

  // deck loads by corner: a group's name starts with its corner's
  const json loads_by_group = pool.starts_by_group();
  json       loads_by_corner = json::object();
  for (const auto& [group, count] : loads_by_group.items()) {
    const std::string corner = group.substr(0, group.find('-'));
    loads_by_corner[corner]  = loads_by_corner.value(corner, 0L) + count.get<long>();
  }
  const double per_iteration = iterations > 0 ? 1e3 * total / static_cast<double>(iterations) : 0;
  const json report = {{"generator", generator}, {"rows", rows},
                       {"cpu_seconds", total}, {"iterations", iterations},
                       {"cpu_ms_per_iteration", per_iteration},
                       {"jobs", pool.jobs()}, {"deck_loads", pool.total_starts()},
                       {"deck_loads_by_group", loads_by_group},
                       {"deck_loads_by_corner", loads_by_corner},
                       {"peak_resident_kb", pool.peak_resident_kb()}};
  write_json_atomic(path, report);
  std::fprintf(stderr, "%-14s %-8s %6s %8s %10s %8s %9s\n", "worker", "request", "count", "points",
               "iterations", "tran_op", "cpu_s");
  for (const auto& row : rows)
    std::fprintf(stderr, "%-14s %-8s %6ld %8ld %10ld %8ld %9.1f\n",
                 row.at("worker").get<std::string>().c_str(), row.at("op").get<std::string>().c_str(),
                 row.at("count").get<long>(), row.at("points").get<long>(),
                 row.at("iterations").get<long>(), row.at("transient_ops").get<long>(),
                 row.at("cpu_seconds").get<double>());
  std::fprintf(stderr, "total CPU %.1f s (%.2f min), %ld iterations, %.2f ms of CPU an iteration\n",
               total, total / 60, iterations, per_iteration);
  std::string by_corner;
  for (const auto& [corner, count] : loads_by_corner.items())
    by_corner += (by_corner.empty() ? "" : ", ") + corner + " " + std::to_string(count.get<long>());
  std::fprintf(stderr, "deck loads %ld (%s), at most %d live workers, peak resident memory %.0f MB\n",
               pool.total_starts(), by_corner.c_str(), pool.jobs(),
               static_cast<double>(pool.peak_resident_kb()) / 1024.0);
  std::fprintf(stderr, "cost report: %s\n", path.c_str());
  return report;
}

// ---------------------------------------------------------------------------
// receiver thresholds
// ---------------------------------------------------------------------------
// One walk from 0 V up to VDDIO and back to 0 V. The falling half starts
// from the rising half's end, not from an operating point at VDDIO: at ff
// that operating point and the path down from it took 19,356 iterations and
// 113 s, the whole walk 3,640 iterations and 22 s, with the same Vinh and
// Vinl (runs of 2026-12-20).
json threshold_request(const Corner& corner, double enable_off, const std::string& input_pin) {
  const int divisions = static_cast<int>(std::ceil(corner.vddio / threshold_step));
  return json{{"op", "path"},         {"data", 0.0},
              {"enable", enable_off}, {"knots", {0.0, corner.vddio, 0.0}},
              {"divisions", divisions}, {"probe", "nc_" + node_name(input_pin)}};
}

json thresholds_of(const Corner& corner, const std::string& input_pin, const json& reply) {
  const double half      = 0.5 * corner.vccd;
  const size_t divisions = static_cast<size_t>(std::ceil(corner.vddio / threshold_step));
  auto pad   = reply.at("pad").get<std::vector<double>>();
  auto level = reply.at("probe").get<std::vector<double>>();
  if (pad.size() != 2 * divisions + 1 || level.size() != pad.size())
    throw std::runtime_error(corner.name + ": threshold walk of " + std::to_string(pad.size()) +
                             " points, expected " + std::to_string(2 * divisions + 1));
  // PAD level where the probe crosses half of VCCD on each half of the walk;
  // more than one crossing means the path jumped between the buffer's two
  // states, and the threshold is not decided
  auto crossing_of = [&](size_t first, size_t last, const char* what) {
    std::vector<double> part_pad(pad.begin() + first, pad.begin() + last + 1);
    std::vector<double> part_level(level.begin() + first, level.begin() + last + 1);
    std::string where = corner.name + ": " + input_pin + " on the " + what + " sweep: ";
    size_t count      = crossing_count(part_level, half);
    if (count != 1)
      throw std::runtime_error(where + "crosses half of VCCD " + std::to_string(count) +
                               " times, not once");
    try {
      return crossing_time(part_pad, part_level, half, -INFINITY);
    } catch (const std::runtime_error& error) {
      throw std::runtime_error(where + error.what());
    }
  };
  const double step = corner.vddio / static_cast<double>(divisions);
  return json{{"vinh", crossing_of(0, divisions, "rising")},
              {"vinl", crossing_of(divisions, 2 * divisions, "falling")},
              {"step", step},
              {"probe", input_pin}};
}

const std::vector<FixtureEdge>& fixture_edges() {
  static const std::vector<FixtureEdge> edges = {
      //  name         data_from  data_to  v_term_share  ramp
      {"rise_gnd",   0.0,       1.0,     0.0,          "rise"},
      {"fall_vddio", 1.0,       0.0,     1.0,          "fall"},
      {"rise_vddio", 0.0,       1.0,     1.0,          ""},
      {"fall_gnd",   1.0,       0.0,     0.0,          ""},
  };
  return edges;
}

double matched_load(const std::vector<double>& voltage, const std::vector<double>& current,
                    double vddio, const std::string& label) {
  if (voltage.size() != current.size() || voltage.size() < 2)
    throw std::runtime_error(label + ": a table of under two rows, or of voltages and currents "
                             "that differ in length, has no matched load");
  const double quarter = vddio / 4;
  if (!(quarter >= voltage.front() && quarter <= voltage.back()))
    throw std::runtime_error(label + ": the table does not reach a quarter of VDDIO");
  const double at = interpolate(voltage, current, quarter);
  if (!std::isfinite(at) || at == 0)
    throw std::runtime_error(label + ": the table carries no current at a quarter of VDDIO");
  return quarter / std::fabs(at);
}

std::vector<FixtureEdge> joined_edges(double matched_rise) {
  if (!(matched_rise > 0) || !std::isfinite(matched_rise))
    throw std::runtime_error("a matched load of " + std::to_string(matched_rise) +
                             " ohm is not a positive resistance");
  return {{"fall_half", 1.0, 0.0, 0.5, "", 100.0}, {"rise_matched", 0.0, 1.0, 0.5, "", matched_rise}};
}

json edge_request(double enable_on, double data_from, double data_to,
                  double r_load, double v_term, double start, double level, double first_window) {
  std::vector<double> windows;
  for (int k = 0; k <= window_doublings; ++k) windows.push_back(first_window * (1 << k));
  return json{{"op", "tran"},         {"enable", enable_on},
              {"data_from", data_from}, {"data_to", data_to},
              {"delay", data_delay},  {"edge", data_edge},
              {"windows", windows},   {"step_max", step_max},
              {"step_tail", step_tail}, {"r_load", r_load}, {"v_term", v_term},
              {"settle_level", level},  {"settle_bound", settle_bound(start, level)},
              {"release_level", start + release_share * (level - start)},
              {"release_rising", level > start}};
}

std::vector<json> measure_thresholds(const Runner& run,
                                     const std::vector<std::pair<size_t, Corner>>& workers,
                                     double enable_off, const std::string& input_pin) {
  std::vector<std::pair<size_t, json>> requests;
  for (const auto& [worker, corner] : workers)
    requests.emplace_back(worker, threshold_request(corner, enable_off, input_pin));
  auto replies = run(requests);
  std::vector<json> thresholds;
  for (size_t w = 0; w < workers.size(); ++w)
    thresholds.push_back(thresholds_of(workers[w].second, input_pin, replies[w]));
  return thresholds;
}

// ---------------------------------------------------------------------------
// characterise
// ---------------------------------------------------------------------------
namespace {

// a run with segment tables, whose states read the drain-source netlist
bool staged_run(const CharacteriseOptions& options) {
  return !options.segments.empty() && !options.tables_only;
}

// the run's corners and whole-pad states, and the decks of each corner
void open_run(Run& run, const CharacteriseOptions& options, const std::string& folder) {
  if (options.mode.enable_pin.empty())
    throw std::runtime_error("mode " + options.mode.model +
                             " has no output enable, so its driver-off state cannot be set");
  for (const auto& name : options.corners) run.corners.push_back(corner_named(name));
  run.enable_on  = options.mode.enable_active == "0" ? 0.0 : 1.0;
  run.enable_off = 1.0 - run.enable_on;
  run.states     = {{"low", 0.0, true}, {"high", 1.0, true}, {"off", 0.0, false}};

  // the decks of a corner are busy one after the other, so each may use the
  // corner's share; workers start only when a request needs them
  const int per_group = spice::workers_per_group(options.jobs, run.corners.size());
  for (const auto& corner : run.corners) {
    auto add = [&](const std::string& netlist, const std::string& suffix) {
      FixtureInputs inputs{models_header(options.models_library, corner.name), netlist, true,
                           options.ports, ""};
      return add_decks(run.pool, options.mode, corner, inputs, folder, corner.name + suffix,
                       per_group);
    };
    // Every DC state and transient runs on the netlist with drain sources,
    // whose 0 V sources leave the circuit as it was.
    run.dc_group.push_back(add(staged_run(options) ? options.drain_netlist : options.netlist, ""));
  }
}

// Segments of the mode: a segment whose gates are at their on level at
// one data level, by an operating point at the first corner. Its tables
// then read its own drains in the whole pad's states.
void add_segments(Run& run, const CharacteriseOptions& options) {
  if (!staged_run(options)) return;
  const Corner& corner = run.corners[0];
  std::vector<std::pair<size_t, json>> requests;
  for (State s : {driving_low, driving_high}) {
    json request = run.state_request(s, "levels");
    std::vector<std::string> nodes;
    for (const auto& segment : options.segments) {
      nodes.insert(nodes.end(), segment.pulldown_gates.begin(), segment.pulldown_gates.end());
      nodes.insert(nodes.end(), segment.pullup_gates.begin(), segment.pullup_gates.end());
    }
    request.update({{"pad", 0.0}, {"nodes", nodes}});
    requests.emplace_back(run.dc_group[0].at(run.data_of(s), true), request);
  }
  auto replies = run.pool.run(requests);
  const json& low  = replies[0].at("levels");
  const json& high = replies[1].at("levels");

  // a gate is on past half of VDDIO from its off rail
  const double half = corner.vddio / 2;
  auto all_on = [&](const json& levels, const std::vector<std::string>& gates, bool pulldown) {
    bool on = !gates.empty();
    for (const auto& gate : gates) {
      double level = levels.at(gate).get<double>();
      on = on && (pulldown ? level > half : level < half);
    }
    return on;
  };
  auto any_on = [&](const json& levels, const std::vector<std::string>& gates, bool pulldown) {
    bool on = false;
    for (const auto& gate : gates) {
      double level = levels.at(gate).get<double>();
      on = on || (pulldown ? level > half : level < half);
    }
    return on;
  };
  for (const auto& segment : options.segments) {
    bool pulls_down = any_on(low, segment.pulldown_gates, true);
    bool pulls_up   = any_on(high, segment.pullup_gates, false);
    std::cerr << "gadrive: segment " << segment.name << " at " << corner.name << ": pull-down "
              << (pulls_down ? "on" : "off") << " with OUT low, pull-up "
              << (pulls_up ? "on" : "off") << " with OUT high\n";
    if (!pulls_down && !pulls_up) continue;
    // a push-pull segment: both sides follow OUT, and neither is on at the
    // other level
    if (!all_on(low, segment.pulldown_gates, true) || !all_on(high, segment.pullup_gates, false) ||
        any_on(high, segment.pulldown_gates, true) || any_on(low, segment.pullup_gates, false))
      throw std::runtime_error("segment " + segment.name +
                               " does not follow OUT as a push-pull pair at " + corner.name);
    run.add_segment(segment);
  }
  if (run.segments.empty()) throw std::runtime_error("no segment of the driver follows OUT");
}

}  // namespace

TablesRun characterise_tables(const CharacteriseOptions& options) {
  Run run(options.jobs);
  open_run(run, options, options.build + "/run/tables");
  run.curves.assign(run.corners.size(), std::vector<std::map<std::string, Curve>>(run.states.size()));
  TablesRun result;
  result.corners = run.corners;
  result.grids   = joint_grids(run);
  result.cost    = run.pool.cost_report();
  return result;
}

void characterise(const CharacteriseOptions& options) {
  Run run(options.jobs);
  open_run(run, options, options.build + "/run/char");
  add_segments(run, options);
  run.curves.assign(run.corners.size(), std::vector<std::map<std::string, Curve>>(run.states.size()));

  const std::string model      = options.mode.model;
  const std::string grid_path  = options.build + "/char/" + model + ".grid.json";
  const bool        joint      = run.corners.size() == characterised_corners().size();

  // the substitutions' effect: the same pull tables with the device removed
  const bool removed = joint && !options.removed_netlist.empty() && !options.tables_only;
  Decks removed_group;
  if (removed) {
    const Corner& tt = corner_named("tt");
    FixtureInputs inputs{models_header(options.models_library, tt.name), options.removed_netlist,
                         true, options.ports, ""};
    removed_group = add_decks(run.pool, options.mode, tt, inputs, options.build + "/run/char",
                              "tt-removed", 1);
  }

  // grids: chosen jointly over all corners, or the kept grid checked
  json kept;
  if (!joint) {
    if (!std::filesystem::exists(grid_path))
      throw std::runtime_error(grid_path + ": no kept grid; characterise every corner together first");
    kept = json::parse(read_text(grid_path));
  }
  std::map<std::string, Grid> grids = joint ? joint_grids(run) : kept_grids(run, kept);
  if (joint) {
    json grid_file;
    for (const auto& [name, grid] : grids) grid_file[name] = grid.points;
    write_json_atomic(grid_path, grid_file);
  }

  std::vector<CornerTables> tables(run.corners.size());
  for (size_t c = 0; c < run.corners.size(); ++c) {
    auto& t = tables[c];
    t.pd_v  = grids["pulldown"].points;    t.pd_i = grids["pulldown"].values[c];
    t.pu_v  = grids["pullup"].points;      t.pu_i = grids["pullup"].values[c];
    t.gc_v  = grids["gnd_clamp"].points;   t.gc_i = grids["gnd_clamp"].values[c];
    t.pc_v  = grids["power_clamp"].points; t.pc_i = grids["power_clamp"].values[c];
  }
  // each segment's pull tables, and how far their sum lies from the whole
  // pad's at the whole pad's rows, in interpolation bounds
  auto segment_results = [&](size_t c) {
    json segments = json::object();
    for (const auto& segment : run.segments) {
      const Grid& pulldown = grids.at(segment.name + "_pulldown");
      const Grid& pullup   = grids.at(segment.name + "_pullup");
      segments[segment.name] = {{"pulldown", table_json(pulldown, c)},
                                {"pullup", table_json(pullup, c)}};
    }
    if (run.segments.empty()) return segments;
    json sums = json::object();
    for (const char* side : {"pulldown", "pullup"}) {
      std::vector<PartTable> parts;
      for (const auto& segment : run.segments) {
        const Grid& grid = grids.at(segment.name + "_" + side);
        parts.push_back({grid.points, grid.values[c]});
      }
      const Grid& whole = grids.at(side);
      SumCheck check    = sum_check(whole.points, whole.values[c], parts);
      sums[side] = {{"worst_ratio", check.worst_ratio}, {"at_voltage", check.at},
                    {"points", check.points}};
      std::cerr << "gadrive: " << run.corners[c].name << " segment " << side
                << " tables against the whole pad's: " << check.worst_ratio
                << " of the interpolation bound at " << check.at << " V\n";
    }
    segments["sum_against_whole"] = sums;
    return segments;
  };
  auto table_results = [&](size_t c) {
    return json{{"pulldown", table_json(grids["pulldown"], c)},
                {"pullup", table_json(grids["pullup"], c)},
                {"gnd_clamp", table_json(grids["gnd_clamp"], c)},
                {"power_clamp", table_json(grids["power_clamp"], c)}};
  };

  // DC tables only: the corner's other results are kept as they were
  if (options.tables_only) {
    for (size_t c = 0; c < run.corners.size(); ++c) {
      std::string path = options.build + "/char/" + run.corners[c].name + "/" + model + ".json";
      if (!std::filesystem::exists(path))
        throw std::runtime_error(path + ": no result to update; characterise the corner first");
      json result = json::parse(read_text(path));
      result["tables"] = table_results(c);
      write_json_atomic(path, result);
    }
    report_cost(run.pool, options.build + "/char/cost.json", "gadrive characterise");
    return;
  }

  // one batch: thresholds, C_comp, the four 50-ohm edges and the removed-device tables
  std::vector<std::pair<size_t, json>> requests;
  std::vector<size_t> threshold_at(run.corners.size()), ac_at(run.corners.size());
  for (size_t c = 0; c < run.corners.size(); ++c) {
    threshold_at[c] = requests.size();
    if (!options.mode.input_pin.empty()) {
      requests.emplace_back(run.dc_group[c].at(0.0, false),
                            threshold_request(run.corners[c], run.enable_off, options.mode.input_pin));
    }
    ac_at[c] = requests.size();
    requests.emplace_back(run.dc_group[c].at(0.0, false),
                          json{{"op", "ac"}, {"enable", run.enable_off},
                               {"level", run.corners[c].vddio / 2},
                               {"frequency", ccomp_frequency}});
  }

  // every segment's drain currents are saved on every edge
  std::vector<std::string> drains;
  for (const auto& segment : run.segments)
    for (const auto* list : {&segment.pulldown_drains, &segment.pullup_drains})
      drains.insert(drains.end(), list->begin(), list->end());

  // The settling test's levels: the transistor pad's own DC levels in each
  // 50-ohm fixture at each data level, by operating points. The tables'
  // prediction lay 7 mV off at tt on the rising edge into 50 ohm to GND, so
  // the edge stopped at 64 ns, 9 mV short of its level.
  std::vector<std::pair<size_t, json>> level_requests;
  for (size_t c = 0; c < run.corners.size(); ++c)
    for (double data : {0.0, 1.0})
      level_requests.emplace_back(
          run.dc_group[c].at(data, true),
          json{{"op", "loads"}, {"data", data}, {"enable", run.enable_on}, {"r_load", 50.0},
               {"v_term", {0.0, run.corners[c].vddio}}});
  // and in each joined run's load, after them
  const bool joined = staged_run(options);
  std::vector<std::vector<FixtureEdge>> edges_at(run.corners.size(), fixture_edges());
  std::vector<size_t> joined_levels_at(run.corners.size());
  if (joined)
    for (size_t c = 0; c < run.corners.size(); ++c) {
      const double vddio = run.corners[c].vddio;
      const double matched_rise =
          matched_load(tables[c].pu_v, tables[c].pu_i, vddio, run.corners[c].name + " [Pullup]");
      joined_levels_at[c] = level_requests.size();
      for (const auto& edge : joined_edges(matched_rise)) {
        edges_at[c].push_back(edge);
        for (double data : {0.0, 1.0})
          level_requests.emplace_back(
              run.dc_group[c].at(data, true),
              json{{"op", "loads"}, {"data", data}, {"enable", run.enable_on},
                   {"r_load", edge.r_load}, {"v_term", {0.0, edge.v_term_share * vddio}}});
      }
    }
  auto level_replies = run.pool.run(level_requests);
  // the DC playback points of the model type, the merge check's DC figures,
  // solved on the driven states' simulated PAD currents
  auto dc_points = [&](size_t c) {
    json points = json::array();
    for (State state : {driving_low, driving_high}) {
      std::vector<double> pads, currents;
      for (const auto& [key, current] : run.curves[c][state].at("")) {
        pads.push_back(volts_of(key));
        currents.push_back(current);
      }
      for (double r_load : io_strong_loads)
        for (size_t j = 0; j < 3; ++j) {
          const double v_term = run.corners[c].vddio * static_cast<double>(j) / 2;
          const LoadPoint point = load_point(pads, currents, r_load, v_term);
          points.push_back({{"name", dc_point_name(r_load, j, run.data_of(state))},
                            {"current", point.current},
                            {"pad", point.pad}});
        }
    }
    return points;
  };
  // PAD's DC level of an edge's load at a data level: the fixtures' from
  // the first replies, each joined edge's from its own
  const size_t fixture_count = fixture_edges().size();
  auto fixture_level = [&](size_t c, size_t e, double data) {
    const FixtureEdge& edge = edges_at[c][e];
    if (e >= fixture_count) {
      const json& reply =
          level_replies[joined_levels_at[c] + 2 * (e - fixture_count) + (data > 0.5 ? 1 : 0)];
      return reply.at("pad").at(1).get<double>();
    }
    const json& reply = level_replies[2 * c + (data > 0.5 ? 1 : 0)];
    return reply.at("pad").at(edge.v_term_share > 0.5 ? 1 : 0).get<double>();
  };

  std::vector<std::map<std::string, double>> table_levels(run.corners.size());
  struct EdgeRun {
    size_t corner, edge, request;
    double start, level, v_term;
  };
  std::vector<EdgeRun> edge_runs;
  for (size_t c = 0; c < run.corners.size(); ++c)
    for (size_t e = 0; e < edges_at[c].size(); ++e) {
      const Corner&      corner = run.corners[c];
      const FixtureEdge& edge   = edges_at[c][e];
      double v_term = edge.v_term_share * corner.vddio;
      double start  = fixture_level(c, e, edge.data_from);
      double level  = fixture_level(c, e, edge.data_to);
      double table_level =
          predicted_level(tables[c], corner, edge.data_to, 1 - edge.data_to, edge.r_load, v_term);
      table_levels[c][edge.name] = table_level;
      edge_runs.push_back({c, e, requests.size(), start, level, v_term});
      json request = edge_request(run.enable_on, edge.data_from, edge.data_to, edge.r_load,
                                  v_term, start, level, options.first_window);
      request["save"] = drains;
      requests.emplace_back(run.dc_group[c].at(edge.data_from, true), request);
    }

  size_t removed_at = requests.size();
  const Grid& pulldown = grids["pulldown"];
  const Grid& pullup   = grids["pullup"];
  if (removed) {
    const Corner& tt = corner_named("tt");
    std::vector<double> pullup_pads;
    for (double v : pullup.points) pullup_pads.push_back(tt.vddio - v);
    for (const auto& [data, enable, pads] :
         std::vector<std::tuple<double, double, std::vector<double>>>{
             {0.0, run.enable_on, pulldown.points}, {0.0, run.enable_off, pulldown.points},
             {1.0, run.enable_on, pullup_pads}, {0.0, run.enable_off, pullup_pads}})
      requests.emplace_back(removed_group.at(data, enable == run.enable_on),
                            json{{"op", "sweep"}, {"data", data}, {"enable", enable},
                                 {"points", pads}});
  }

  auto replies = run.pool.run(requests);

  // edges
  std::vector<json> edge_results(run.corners.size());
  std::vector<std::map<std::string, json>> waves(run.corners.size());
  for (const auto& edge_run : edge_runs) {
    const Corner&      corner = run.corners[edge_run.corner];
    const FixtureEdge& edge   = edges_at[edge_run.corner][edge_run.edge];
    const json&        reply  = replies[edge_run.request];
    auto time   = reply.at("time").get<std::vector<double>>();
    auto pad    = reply.at("pad").get<std::vector<double>>();
    auto data   = reply.at("data").get<std::vector<double>>();
    double window = reply.at("window").get<double>();
    double miss   = std::fabs(pad.back() - edge_run.level);
    double bound  = settle_bound(edge_run.start, edge_run.level);
    std::cerr << "gadrive: " << corner.name << " " << edge.name << " window " << window * 1e9
              << " ns: end " << pad.back() << " V, DC level " << edge_run.level
              << " V (tables " << table_levels[edge_run.corner][edge.name] << " V)\n";
    if (!reply.at("settled").get<bool>()) {
      char text[240];
      std::snprintf(text, sizeof text,
                    "%s %s edge: after %.4g ns the pad is at %.6g V, %.4g mV from its DC level "
                    "%.6g V (limit %.4g mV, 1%% of the swing from %.6g V or 1 mV)",
                    corner.name.c_str(), edge.name.c_str(), window * 1e9, pad.back(),
                    miss * 1e3, edge_run.level, bound * 1e3, edge_run.start);
      throw std::runtime_error(text);
    }
    double time_zero = crossing_time(time, data, 0.5 * corner.vccd, 0.0);
    // The swing runs between the fixture's DC operating points, not to the
    // window's end, which may lie 1% of the swing short. Where the 80% point
    // falls in a slow tail that moves it far: the rising edge at ss ended
    // 10 mV short at 128 ns, and the swing to that end gave a [Ramp] 27%
    // steeper (runs of 2026-12-21).
    RampMeasure ramp = ramp_of(time, pad, time_zero, edge_run.start, edge_run.level);
    json& edge_result = edge_results[edge_run.corner][edge.name];
    edge_result = {
        {"window", window},          {"dc_level", edge_run.level}, {"end_level", pad.back()},
        {"start_level", edge_run.start}, {"settle_bound", bound},
        {"table_level", table_levels[edge_run.corner][edge.name]},
        {"settle_miss", miss},       {"time_zero", time_zero},
        {"dv", ramp.dv},             {"dt", ramp.dt},
        {"v20", ramp.v20},           {"v80", ramp.v80},
        {"t20", ramp.t20},           {"t80", ramp.t80},
        {"r_load", edge.r_load},     {"v_term", edge_run.v_term},
        {"samples", time.size()},
        {"step_limit_lifted", reply.at("step_limit_lifted")}};
    if (!edge.ramp.empty()) edge_results[edge_run.corner][edge.ramp] = edge_result;

    // each segment's pull-down and pull-up drain currents, summed over its sources
    json segment_currents = json::object();
    const json& vectors   = reply.at("vectors");
    for (const auto& segment : run.segments)
      for (const auto& [side, list] : {std::pair<const char*, const std::vector<std::string>*>{
                                           "pulldown", &segment.pulldown_drains},
                                       {"pullup", &segment.pullup_drains}}) {
        std::vector<double> sum(time.size(), 0.0);
        for (const auto& name : *list) {
          auto values = vectors.at(name).get<std::vector<double>>();
          for (size_t k = 0; k < sum.size(); ++k) sum[k] += values[k];
        }
        segment_currents[segment.name][side] = sum;
      }
    json wave = {{"generator", "gadrive characterise"}, {"time", time}, {"pad", pad},
                 {"data", data}, {"time_zero", time_zero}, {"r_load", edge.r_load},
                 {"v_term", edge_run.v_term}, {"segments", segment_currents}};
    write_json_atomic(options.build + "/char/" + corner.name + "/" + model + "." + edge.name +
                          ".wave.json", wave);
    waves[edge_run.corner][edge.name] = std::move(wave);
  }

  // results
  for (size_t c = 0; c < run.corners.size(); ++c) {
    const Corner& corner = run.corners[c];
    const json&   ac     = replies[ac_at[c]];
    double imag          = ac.at("admittance_imag").get<double>();
    double c_comp        = std::fabs(imag) / (2 * M_PI * ccomp_frequency);

    // each segment's switching functions on both edges
    if (!run.segments.empty()) {
      std::vector<SegmentTables> segment_tables;
      for (const auto& segment : run.segments) {
        const Grid& down = grids.at(segment.name + "_pulldown");
        const Grid& up   = grids.at(segment.name + "_pullup");
        segment_tables.push_back({segment.name, typ_table(down.points, down.values[c]),
                                  typ_table(up.points, up.values[c])});
      }
      PadTables pad_tables{typ_table(grids["gnd_clamp"].points, grids["gnd_clamp"].values[c]),
                           typ_table(grids["power_clamp"].points, grids["power_clamp"].values[c]),
                           c_comp};
      json switching_file = {{"generator", "gadrive characterise"}, {"corner", corner.name}};
      for (const auto& [edge, first, second] :
           std::vector<std::tuple<std::string, std::string, std::string>>{
               {"rise", "rise_gnd", "rise_vddio"}, {"fall", "fall_gnd", "fall_vddio"}}) {
        std::string label = corner.name + " " + edge + " edge";
        std::vector<FixtureRun> joined_runs;
        for (size_t e = fixture_count; e < edges_at[c].size(); ++e)
          if (const FixtureEdge& joined_edge = edges_at[c][e];
              joined_edge.data_to == (edge == "rise" ? 1.0 : 0.0))
            joined_runs.push_back(fixture_run_of(waves[c].at(joined_edge.name),
                                                 label + " " + joined_edge.name));
        // the rising rows count by their crossing times, the falling ones by
        // their PAD errors (gadrive: method and figures, section 7.1)
        SegmentSwitching switching = segment_switching(
            segment_tables, pad_tables, corner.vddio,
            fixture_run_of(waves[c].at(first), label + " " + first),
            fixture_run_of(waves[c].at(second), label + " " + second), label, joined_runs,
            edge == "rise" ? RowWeight::crossing_time : RowWeight::pad_error);
        json segments = json::object();
        for (const auto& [name, functions] : switching.segments)
          segments[name] = {{"ku", functions.ku}, {"kd", functions.kd}};
        switching_file[edge] = {{"residual", switching.residual},
                                {"time", switching.segments.begin()->second.time},
                                {"segments", segments}};
        std::cerr << "gadrive: " << label << ": segment " << switching.residual
                  << " solved from the whole pad\n";
      }
      write_json_atomic(options.build + "/char/" + corner.name + "/" + model + ".switching.json",
                        switching_file);
    }
    json thresholds      = options.mode.input_pin.empty()
                               ? json()
                               : thresholds_of(corner, options.mode.input_pin, replies[threshold_at[c]]);
    json result = {
        {"generator", "gadrive characterise"},
        {"model", model},
        {"model_type", options.mode.model_type},
        {"corner", {{"name", corner.name}, {"column", corner.column}, {"vccd", corner.vccd},
                    {"vddio", corner.vddio}, {"temperature", corner.temperature}}},
        {"tables", table_results(c)},
        {"interpolation_bound", {{"fraction", interpolation_fraction},
                                 {"floor", interpolation_floor}}},
        {"c_comp", {{"value", c_comp}, {"frequency", ccomp_frequency},
                    {"admittance_real", ac.at("admittance_real")},
                    {"admittance_imag", imag}, {"level", corner.vddio / 2}}},
        {"edges", edge_results[c]},
        {"dc_points", dc_points(c)},
        {"segments", segment_results(c)},
        {"thresholds", thresholds},
    };
    write_json_atomic(options.build + "/char/" + corner.name + "/" + model + ".json", result);
  }

  // effect of the bin substitution at tt
  if (removed) {
    auto where = std::find_if(run.corners.begin(), run.corners.end(),
                              [](const Corner& c) { return c.name == "tt"; });
    size_t tt = static_cast<size_t>(where - run.corners.begin());
    json effect = {{"generator", "gadrive characterise"}, {"corner", "tt"}, {"model", model}};
    for (const auto& [name, grid, on, off] :
         std::vector<std::tuple<std::string, const Grid*, size_t, size_t>>{
             {"pulldown", &pulldown, removed_at, removed_at + 1},
             {"pullup", &pullup, removed_at + 2, removed_at + 3}}) {
      auto on_current  = replies[on].at("current").get<std::vector<double>>();
      auto off_current = replies[off].at("current").get<std::vector<double>>();
      double largest_share = 0, largest_current = 0, at = 0;
      for (size_t k = 0; k < grid->points.size(); ++k) {
        double difference = std::fabs(on_current[k] - off_current[k] - grid->values[tt][k]);
        double share      = difference / interpolation_bound(grid->values[tt][k]);
        if (share > largest_share) {
          largest_share   = share;
          largest_current = difference;
          at              = grid->points[k];
        }
      }
      effect[name] = {{"largest_difference", largest_current},
                      {"share_of_interpolation_bound", largest_share},
                      {"at_voltage", at}, {"points", grid->points.size()}};
    }
    write_json_atomic(options.build + "/char/tt/" + model + ".substitution.json", effect);
  }

  report_cost(run.pool, options.build + "/char/cost.json", "gadrive characterise");
}

}  // namespace gadrive::characterise
