// ---------------------------------------------------------------------------
// characterise.cpp  joint grids over corners, C_comp, 50-ohm edges
// ---------------------------------------------------------------------------
#include "characterise/characterise.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <tuple>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "characterise/bench.h"
#include "characterise/tables.h"
#include "spice/pool.h"

namespace gadrive::characterise {

using json = nlohmann::json;

double highest_vddio() {
  double highest = 0;
  for (const auto& corner : corners()) highest = std::max(highest, corner.vddio);
  return highest;
}

void write_json_atomic(const std::string& path, const json& data) {
  write_text(path, data.dump(1) + "\n");
}

namespace {

// initial step of every grid before bisection
constexpr double initial_step   = 0.6;
// doublings of a transient window before the job fails
constexpr int    window_doublings = 4;
// settling: the last sample within this share of the DC level
constexpr double settle_fraction  = 0.01;
// C_comp: AC admittance at this frequency, PAD at VDDIO/2
constexpr double ccomp_frequency  = 10e6;
// data edge of the fixture
constexpr double data_delay = 1e-9;
constexpr double data_edge  = 100e-12;
// transient maximum step
constexpr double step_max = 50e-12;
// receiver thresholds: largest PAD step over 0 to VDDIO. With 27.5 mV steps
// at tt the path left the input buffer's branch inside its hysteresis, and
// IN crossed half of VCCD three times on the falling sweep; with 10 mV steps
// it crossed once each way (runs of 2026-12-20).
constexpr double threshold_step = 0.01;

struct Run {
  spice::Pool         pool;
  std::vector<Corner> corners;
  double              enable_on;
  double              enable_off;

  // currents already simulated: corner, state key, pad voltage
  std::map<std::tuple<size_t, std::string, double>, double> known;

  explicit Run(int jobs) : pool(jobs) {}
};

// one batch of sweeps: per state, per corner, the pad voltages wanted;
// every point already simulated is taken from the record
struct SweepState {
  double data;
  double enable;
  std::string key() const { return std::to_string(data) + "/" + std::to_string(enable); }
};

std::vector<CornerValues> sweep_states(Run& run, const std::vector<SweepState>& states,
                                       const std::vector<std::vector<std::vector<double>>>& pads) {
  std::vector<std::pair<size_t, json>> requests;
  std::vector<std::pair<size_t, size_t>> owners;   // state, corner
  for (size_t s = 0; s < states.size(); ++s)
    for (size_t c = 0; c < run.corners.size(); ++c) {
      std::set<double> missing;
      for (double v : pads[s][c])
        if (!run.known.count({c, states[s].key(), v})) missing.insert(v);
      if (missing.empty()) continue;
      json request = {{"op", "sweep"}, {"data", states[s].data}, {"enable", states[s].enable},
                      {"points", std::vector<double>(missing.begin(), missing.end())}};
      requests.emplace_back(c, request);
      owners.emplace_back(s, c);
    }
  auto replies = run.pool.run(requests);
  for (size_t r = 0; r < replies.size(); ++r) {
    auto [s, c]  = owners[r];
    auto points  = requests[r].second.at("points").get<std::vector<double>>();
    auto current = replies[r].at("current").get<std::vector<double>>();
    for (size_t k = 0; k < points.size(); ++k) run.known[{c, states[s].key(), points[k]}] = current[k];
  }
  std::vector<CornerValues> values(states.size(), CornerValues(run.corners.size()));
  for (size_t s = 0; s < states.size(); ++s)
    for (size_t c = 0; c < run.corners.size(); ++c)
      for (double v : pads[s][c]) values[s][c].push_back(run.known.at({c, states[s].key(), v}));
  return values;
}

spice::Handler fixture_handler(const Corner& corner) {
  return [corner](spice::Session& session, const json& request) {
    return fixture_request(session, corner, request);
  };
}

spice::Setup fixture_setup(const std::string& deck, const std::string& name) {
  return [deck, name](spice::Session& session) { session.load(deck, name); };
}

// the pad voltage of each corner for a table point
std::vector<std::vector<double>> pad_points(const Run& run, const std::vector<double>& points,
                                            bool relative_to_vddio) {
  std::vector<std::vector<double>> pads;
  for (const auto& corner : run.corners) {
    std::vector<double> pad;
    for (double point : points) pad.push_back(relative_to_vddio ? corner.vddio - point : point);
    pads.push_back(pad);
  }
  return pads;
}

CornerValues subtract(const CornerValues& a, const CornerValues& b) {
  CornerValues out = a;
  for (size_t c = 0; c < a.size(); ++c)
    for (size_t k = 0; k < a[c].size(); ++k) out[c][k] = a[c][k] - b[c][k];
  return out;
}

// ---------------------------------------------------------------------------
// table simulations
// ---------------------------------------------------------------------------
Simulate pull_table(Run& run, double data, bool relative) {
  return [&run, data, relative](const std::vector<double>& points) {
    auto pads   = pad_points(run, points, relative);
    auto values = sweep_states(run, {{data, run.enable_on}, {0.0, run.enable_off}}, {pads, pads});
    return subtract(values[0], values[1]);
  };
}

// GND clamp: the driver-off current up to VDDIO, held at its VDDIO value above
Simulate gnd_clamp_table(Run& run) {
  return [&run](const std::vector<double>& points) {
    std::vector<std::vector<double>> pads;
    for (const auto& corner : run.corners) {
      std::vector<double> pad;
      for (double point : points) pad.push_back(std::min(point, corner.vddio));
      pads.push_back(pad);
    }
    return sweep_states(run, {{0.0, run.enable_off}}, {pads})[0];
  };
}

// POWER clamp: the driver-off current above VDDIO less its value at VDDIO
Simulate power_clamp_table(Run& run) {
  return [&run](const std::vector<double>& points) {
    auto pads = pad_points(run, points, true);
    for (size_t c = 0; c < run.corners.size(); ++c) pads[c].push_back(run.corners[c].vddio);
    auto values = sweep_states(run, {{0.0, run.enable_off}}, {pads})[0];
    for (auto& column : values) {
      double at_vddio = column.back();
      column.pop_back();
      for (double& value : column) value -= at_vddio;
    }
    return values;
  };
}

json table_json(const Grid& grid, size_t corner) {
  return json{{"voltage", grid.points},
              {"current", grid.values.at(corner)},
              {"midpoint_worst_ratio", worst_of(grid.midpoint_ratio).ratio},
              {"midpoints", grid.midpoints.size()},
              {"rounds", grid.rounds}};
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
// receiver thresholds
// ---------------------------------------------------------------------------
std::vector<json> measure_thresholds(const Runner& run,
                                     const std::vector<std::pair<size_t, Corner>>& workers,
                                     double enable_off, const std::string& input_pin) {
  std::string probe = "nc_" + node_name(input_pin);
  std::vector<std::pair<size_t, json>> requests;
  for (const auto& [worker, corner] : workers) {
    const int steps = static_cast<int>(std::ceil(corner.vddio / threshold_step));
    std::vector<double> up;
    for (int k = 0; k <= steps; ++k) up.push_back(corner.vddio * k / steps);
    std::vector<double> down(up.rbegin(), up.rend());
    for (const auto& points : {up, down})
      requests.emplace_back(worker, json{{"op", "path"}, {"data", 0.0}, {"enable", enable_off},
                                         {"points", points}, {"probe", probe}});
  }
  auto replies = run(requests);
  std::vector<json> thresholds;
  for (size_t w = 0; w < workers.size(); ++w) {
    const Corner& corner = workers[w].second;
    double half          = 0.5 * corner.vccd;
    // PAD level where the probe crosses half of VCCD, either sweep
    // direction; more than one crossing means the path jumped between the
    // buffer's two states, and the threshold is not decided
    auto crossing_of = [&](const json& reply, const char* what) {
      auto pad   = reply.at("pad").get<std::vector<double>>();
      auto level = reply.at("probe").get<std::vector<double>>();
      std::string where = corner.name + ": " + input_pin + " on the " + what + " sweep: ";
      size_t count      = crossing_count(level, half);
      if (count != 1)
        throw std::runtime_error(where + "crosses half of VCCD " + std::to_string(count) +
                                 " times, not once");
      try {
        return crossing_time(pad, level, half, -INFINITY);
      } catch (const std::runtime_error& error) {
        throw std::runtime_error(where + error.what());
      }
    };
    const double step = corner.vddio / std::ceil(corner.vddio / threshold_step);
    thresholds.push_back({{"vinh", crossing_of(replies[2 * w], "rising")},
                          {"vinl", crossing_of(replies[2 * w + 1], "falling")},
                          {"step", step},
                          {"probe", input_pin}});
  }
  return thresholds;
}

// ---------------------------------------------------------------------------
// characterise
// ---------------------------------------------------------------------------
void characterise(const CharacteriseOptions& options) {
  Run run(options.jobs);
  for (const auto& name : options.corners) run.corners.push_back(corner_named(name));
  run.enable_on  = options.mode.enable_active == "0" ? 0.0 : 1.0;
  run.enable_off = 1.0 - run.enable_on;

  const std::string model      = options.mode.model;
  const std::string grid_path  = options.build + "/char/" + model + ".grid.json";
  const bool        joint      = run.corners.size() == characterised_corners().size();

  // workers
  for (const auto& corner : run.corners) {
    FixtureInputs inputs{models_header(options.models_library, corner.name), options.netlist,
                         true, options.ports};
    std::string   deck = fixture_deck(options.mode, corner, inputs);
    run.pool.add(corner.name, options.build + "/run/char/" + corner.name, spice::Settings{},
                 fixture_setup(deck, "fixture"), fixture_handler(corner));
  }

  // grids: refined jointly over all corners, or checked on the kept grid
  const double top = highest_vddio();
  struct TableSpec {
    std::string name;
    double      low, high;
    Simulate    simulate;
  };
  std::vector<TableSpec> specs = {
      {"pulldown", -top, 2 * top, pull_table(run, 0.0, false)},
      {"pullup", -top, 2 * top, pull_table(run, 1.0, true)},
      {"gnd_clamp", -top, top, gnd_clamp_table(run)},
      {"power_clamp", -top, 0.0, power_clamp_table(run)},
  };

  json kept;
  if (!joint) {
    if (!std::filesystem::exists(grid_path))
      throw std::runtime_error(grid_path + ": no kept grid; characterise every corner together first");
    kept = json::parse(read_text(grid_path));
  }

  std::map<std::string, Grid> grids;
  json grid_file;
  for (const auto& spec : specs) {
    std::cerr << "gadrive: " << model << " " << spec.name << "\n";
    Grid grid = joint ? refine_grid(spec.name, uniform_points(spec.low, spec.high, initial_step),
                                    spec.simulate, run.corners.size())
                      : check_grid(spec.name, kept.at(spec.name).get<std::vector<double>>(),
                                   spec.simulate, run.corners.size());
    grid_file[spec.name] = grid.points;
    grids[spec.name]     = std::move(grid);
  }
  if (joint) write_json_atomic(grid_path, grid_file);

  // receiver thresholds: PAD up from 0 and down from VDDIO, driver off
  std::vector<json> thresholds(run.corners.size());
  if (!options.mode.input_pin.empty()) {
    std::vector<std::pair<size_t, Corner>> workers;
    for (size_t c = 0; c < run.corners.size(); ++c) workers.emplace_back(c, run.corners[c]);
    thresholds = measure_thresholds(
        [&run](const auto& requests) { return run.pool.run(requests); }, workers, run.enable_off, options.mode.input_pin);
  }

  // C_comp from the AC admittance with the driver off
  std::vector<std::pair<size_t, json>> ac_requests;
  for (size_t c = 0; c < run.corners.size(); ++c)
    ac_requests.emplace_back(c, json{{"op", "ac"}, {"enable", run.enable_off},
                                     {"level", run.corners[c].vddio / 2},
                                     {"frequency", ccomp_frequency}});
  auto ac_replies = run.pool.run(ac_requests);

  // 50-ohm edges: rising into GND, falling into VDDIO
  std::vector<CornerTables> tables(run.corners.size());
  for (size_t c = 0; c < run.corners.size(); ++c) {
    auto& t = tables[c];
    t.pd_v  = grids["pulldown"].points;    t.pd_i = grids["pulldown"].values[c];
    t.pu_v  = grids["pullup"].points;      t.pu_i = grids["pullup"].values[c];
    t.gc_v  = grids["gnd_clamp"].points;   t.gc_i = grids["gnd_clamp"].values[c];
    t.pc_v  = grids["power_clamp"].points; t.pc_i = grids["power_clamp"].values[c];
  }

  struct Edge {
    std::string name;
    double      data_from, data_to, ku, kd, v_term_share;
  };
  const std::vector<Edge> edges = {{"rise", 0.0, 1.0, 1.0, 0.0, 0.0},
                                   {"fall", 1.0, 0.0, 0.0, 1.0, 1.0}};
  std::vector<json> edge_results(run.corners.size());
  for (const auto& edge : edges) {
    std::vector<double> window(run.corners.size(), options.first_window);
    std::vector<bool>   settled(run.corners.size(), false);
    for (int attempt = 0; attempt <= window_doublings; ++attempt) {
      std::vector<std::pair<size_t, json>> requests;
      std::vector<size_t> which;
      for (size_t c = 0; c < run.corners.size(); ++c) {
        if (settled[c]) continue;
        requests.emplace_back(c, json{{"op", "tran"}, {"enable", run.enable_on},
                                      {"data_from", edge.data_from}, {"data_to", edge.data_to},
                                      {"delay", data_delay}, {"edge", data_edge},
                                      {"stop", data_delay + window[c]}, {"step_max", step_max},
                                      {"r_load", 50.0},
                                      {"v_term", edge.v_term_share * run.corners[c].vddio}});
        which.push_back(c);
      }
      if (requests.empty()) break;
      auto replies = run.pool.run(requests);
      for (size_t j = 0; j < replies.size(); ++j) {
        size_t c              = which[j];
        const Corner& corner  = run.corners[c];
        auto time             = replies[j].at("time").get<std::vector<double>>();
        auto pad              = replies[j].at("pad").get<std::vector<double>>();
        auto data             = replies[j].at("data").get<std::vector<double>>();
        double v_term         = edge.v_term_share * corner.vddio;
        double level          = predicted_level(tables[c], corner, edge.ku, edge.kd, 50.0, v_term);
        double miss           = std::fabs(pad.back() - level);
        bool   ok             = miss <= settle_fraction * std::fabs(level);
        std::cerr << "gadrive: " << corner.name << " " << edge.name << " window "
                  << window[c] * 1e9 << " ns: end " << pad.back() << " V, DC level " << level
                  << " V\n";
        if (!ok) {
          if (attempt == window_doublings) {
            char text[240];
            std::snprintf(text, sizeof text,
                          "%s %s edge: after %.4g ns the pad is at %.6g V, %.3g%% from the DC level "
                          "%.6g V that the tables predict (limit %.3g%%)",
                          corner.name.c_str(), edge.name.c_str(), window[c] * 1e9, pad.back(),
                          100 * miss / std::fabs(level), level, 100 * settle_fraction);
            throw std::runtime_error(text);
          }
          window[c] *= 2;
          continue;
        }
        settled[c]        = true;
        double time_zero  = crossing_time(time, data, 0.5 * corner.vccd, 0.0);
        RampMeasure ramp  = ramp_of(time, pad, time_zero);
        edge_results[c][edge.name] = {
            {"window", window[c]},       {"dc_level", level},     {"end_level", pad.back()},
            {"settle_miss", miss},       {"time_zero", time_zero},
            {"dv", ramp.dv},             {"dt", ramp.dt},
            {"v20", ramp.v20},           {"v80", ramp.v80},
            {"t20", ramp.t20},           {"t80", ramp.t80},
            {"r_load", 50.0},            {"v_term", v_term}};
        json waves = {{"time", time}, {"pad", pad}, {"data", data}};
        write_json_atomic(options.build + "/char/" + corner.name + "/" + model + "." + edge.name +
                              ".wave.json",
                          waves);
      }
    }
  }

  // results
  for (size_t c = 0; c < run.corners.size(); ++c) {
    const Corner& corner = run.corners[c];
    double imag          = ac_replies[c].at("admittance_imag").get<double>();
    double c_comp        = std::fabs(imag) / (2 * M_PI * ccomp_frequency);
    json result = {
        {"generator", "gadrive characterise"},
        {"model", model},
        {"model_type", options.mode.model_type},
        {"corner", {{"name", corner.name}, {"column", corner.column}, {"vccd", corner.vccd},
                    {"vddio", corner.vddio}, {"temperature", corner.temperature}}},
        {"tables", {{"pulldown", table_json(grids["pulldown"], c)},
                    {"pullup", table_json(grids["pullup"], c)},
                    {"gnd_clamp", table_json(grids["gnd_clamp"], c)},
                    {"power_clamp", table_json(grids["power_clamp"], c)}}},
        {"interpolation_bound", {{"fraction", interpolation_fraction},
                                 {"floor", interpolation_floor}}},
        {"c_comp", {{"value", c_comp}, {"frequency", ccomp_frequency},
                    {"admittance_real", ac_replies[c].at("admittance_real")},
                    {"admittance_imag", imag}, {"level", corner.vddio / 2}}},
        {"edges", edge_results[c]},
        {"thresholds", thresholds[c]},
    };
    write_json_atomic(options.build + "/char/" + corner.name + "/" + model + ".json", result);
  }

  // effect of the bin substitution: the same tables with the device removed
  if (!options.removed_netlist.empty()) {
    const Corner& corner = corner_named("tt");
    auto where = std::find_if(run.corners.begin(), run.corners.end(),
                              [](const Corner& c) { return c.name == "tt"; });
    if (where == run.corners.end()) return;
    size_t tt = static_cast<size_t>(where - run.corners.begin());

    Run removed(1);
    removed.corners    = {corner};
    removed.enable_on  = run.enable_on;
    removed.enable_off = run.enable_off;
    FixtureInputs inputs{models_header(options.models_library, corner.name),
                         options.removed_netlist, true, options.ports};
    removed.pool.add("tt-removed", options.build + "/run/char/tt-removed", spice::Settings{},
                     fixture_setup(fixture_deck(options.mode, corner, inputs), "fixture"),
                     fixture_handler(corner));
    json effect = {{"generator", "gadrive characterise"}, {"corner", "tt"}, {"model", model}};
    for (const auto& [name, relative, data] :
         std::vector<std::tuple<std::string, bool, double>>{{"pulldown", false, 0.0},
                                                            {"pullup", true, 1.0}}) {
      const Grid& grid = grids[name];
      auto values      = pull_table(removed, data, relative)(grid.points);
      double largest_share = 0, largest_current = 0, at = 0;
      for (size_t k = 0; k < grid.points.size(); ++k) {
        double difference = std::fabs(values[0][k] - grid.values[tt][k]);
        double share      = difference / interpolation_bound(grid.values[tt][k]);
        if (share > largest_share) {
          largest_share   = share;
          largest_current = difference;
          at              = grid.points[k];
        }
      }
      effect[name] = {{"largest_difference", largest_current},
                      {"share_of_interpolation_bound", largest_share},
                      {"at_voltage", at}, {"points", grid.points.size()}};
    }
    write_json_atomic(options.build + "/char/tt/" + model + ".substitution.json", effect);
  }
}

}  // namespace gadrive::characterise
