// ---------------------------------------------------------------------------
// commands_staged.cpp  scheduled segment models and fixture waveforms
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <map>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "characterise/characterise.h"
#include "characterise/corners.h"
#include "characterise/switching.h"
#include "characterise/tables.h"
#include "cli/commands.h"
#include "ibis/extract.h"

namespace gadrive::cli {

using json = nlohmann::json;

namespace {

// A waveform table keeps at most 1000 of the runs' time points, chosen so
// that every written waveform of every corner stays within this of its own
// samples between the kept points.
constexpr double waveform_tolerance = 1e-3;

// fixture resistances tried for a segment's own waveforms, in this order
const std::vector<double> segment_fixtures = {50.0, 100.0, 200.0, 500.0, 1000.0};

// a scheduled model's extraction must keep its rows this far from singular
constexpr double segment_row_sine = 10 * ibis::minimum_row_sine;

struct CornerData {
  characterise::Corner                         corner;
  json                                         result;
  json                                         switching;
  std::map<std::string, characterise::FixtureRun> runs;   // rise_gnd, ...
};

std::string char_path(const Paths& paths, const std::string& corner, const std::string& model,
                      const std::string& suffix) {
  return paths.build + "/char/" + corner + "/" + model + suffix;
}

ibis::Switching switching_on(const json& functions, const std::vector<double>& grid) {
  ibis::Switching source;
  source.time = functions.at("time_grid").get<std::vector<double>>();
  source.ku   = functions.at("ku").get<std::vector<double>>();
  source.kd   = functions.at("kd").get<std::vector<double>>();
  ibis::Switching out;
  out.time = grid;
  for (double t : grid) {
    ibis::Drive drive = source.at(t);
    out.ku.push_back(drive.ku);
    out.kd.push_back(drive.kd);
  }
  return out;
}

}  // namespace

// ---------------------------------------------------------------------------
// fixture of a segment's own waveforms
// ---------------------------------------------------------------------------
double least_row_sine(const ibis::Model& segment, int column, double vddio,
                      const std::vector<double>& low, const std::vector<double>& high) {
  if (low.size() != high.size() || low.empty())
    throw std::runtime_error(segment.name + ": fixture levels are empty or differ in count");
  ibis::Curve pullup(segment.pullup, column, segment.name + " pullup");
  ibis::Curve pulldown(segment.pulldown, column, segment.name + " pulldown");
  double least = INFINITY;
  for (size_t k = 0; k < low.size(); ++k)
    least = std::min(least, ibis::row_sine({pullup.at(vddio - low[k]), pulldown.at(low[k]), 0.0},
                                           {pullup.at(vddio - high[k]), pulldown.at(high[k]), 0.0}));
  return least;
}

double first_conditioned_fixture(const std::vector<double>& resistances,
                                 const std::function<double(double)>& least_sine, double limit,
                                 const std::string& label) {
  for (double resistance : resistances) {
    double least = least_sine(resistance);
    if (std::isnan(least)) throw std::runtime_error(label + ": a row sine is not a number");
    if (least > limit) return resistance;
  }
  throw std::runtime_error(label + ": no fixture of the list keeps its extraction conditioned");
}

// ---------------------------------------------------------------------------
// staged models
// ---------------------------------------------------------------------------
std::vector<ibis::Model> staged_models(const Paths& paths, const characterise::Mode& mode,
                                       ibis::Model& top, json& report) {
  std::vector<CornerData> corners;
  for (const auto& corner : characterise::characterised_corners()) {
    CornerData data;
    data.corner    = corner;
    data.result    = json::parse(characterise::read_text(char_path(paths, corner.name, mode.model, ".json")));
    data.switching = json::parse(
        characterise::read_text(char_path(paths, corner.name, mode.model, ".switching.json")));
    for (const char* edge : {"rise_gnd", "rise_vddio", "fall_gnd", "fall_vddio"}) {
      std::string path = char_path(paths, corner.name, mode.model, std::string(".") + edge + ".wave.json");
      data.runs[edge]  = characterise::fixture_run_of(json::parse(characterise::read_text(path)), path);
    }
    corners.push_back(std::move(data));
  }

  // segments of the mode, as characterised at every corner
  std::vector<std::string> segments;
  for (const auto& [name, entry] : corners[0].result.at("segments").items())
    if (name != "sum_against_whole") segments.push_back(name);
  if (segments.empty()) throw std::runtime_error("the characterisation holds no segment of " + mode.model);

  // scheduled models: the segment's own pull tables, C_comp 0, no clamps
  std::vector<ibis::Model> scheduled;
  for (const auto& segment : segments) {
    ibis::Model model;
    model.name              = top.name + "_" + segment;
    // a segment has a driver and an enable and no receiver, so it carries
    // no Vinl or Vinh
    model.model_type        = "3-state";
    model.enable            = top.enable;
    model.c_comp            = {0.0, 0.0, 0.0};
    model.temperature_range = top.temperature_range;
    model.voltage_range     = top.voltage_range;
    model.has_ramp          = true;
    for (const auto& data : corners) {
      const json& tables = data.result.at("segments").at(segment);
      const int c        = data.corner.column;
      for (const auto& [name, table] : {std::pair<const char*, ibis::IvTable*>{"pulldown", &model.pulldown},
                                        {"pullup", &model.pullup}}) {
        auto voltage = tables.at(name).at("voltage").get<std::vector<double>>();
        auto current = tables.at(name).at("current").get<std::vector<double>>();
        if (table->voltage.empty()) {
          table->voltage = voltage;
          table->current.assign(voltage.size(), ibis::na_triple());
        } else if (table->voltage != voltage) {
          throw std::runtime_error(segment + " " + name + ": the grid differs between corners");
        }
        for (size_t k = 0; k < voltage.size(); ++k) table->current[k][c] = current[k];
      }
    }
    scheduled.push_back(model);
  }

  // each edge's time points over every corner, the whole pad's levels on
  // both fixtures and every segment's switching functions there
  struct EdgeData {
    std::string name, low_run, high_run;
    std::vector<double> grid;
    std::vector<std::vector<std::vector<double>>> top_levels{2};     // [fixture][corner]
    std::vector<std::vector<ibis::Switching>> functions;             // [segment][corner]
    std::vector<std::vector<std::vector<double>>> segment_levels;    // [segment][2 corner + fixture]
  };
  std::vector<EdgeData> edges(2);
  edges[0].name = "rise", edges[0].low_run = "rise_gnd", edges[0].high_run = "rise_vddio";
  edges[1].name = "fall", edges[1].low_run = "fall_gnd", edges[1].high_run = "fall_vddio";
  for (auto& edge : edges) {
    std::vector<double> candidates;
    for (const auto& data : corners) {
      auto time = data.switching.at(edge.name).at("time").get<std::vector<double>>();
      candidates.insert(candidates.end(), time.begin(), time.end());
    }
    std::sort(candidates.begin(), candidates.end());
    for (double t : candidates)
      if (edge.grid.empty() || t - edge.grid.back() > 1e-15) edge.grid.push_back(t);

    for (const auto& data : corners)
      for (int f = 0; f < 2; ++f) {
        // the run's pad level, held at its end past it
        const auto& run = data.runs.at(f == 0 ? edge.low_run : edge.high_run);
        const ibis::Trace trace{run.time, run.pad};
        std::vector<double> levels;
        for (double t : edge.grid) levels.push_back(trace.voltage_at(t));
        edge.top_levels[f].push_back(levels);
      }
    edge.functions.resize(segments.size());
    edge.segment_levels.resize(segments.size());
    for (size_t s = 0; s < segments.size(); ++s)
      for (const auto& data : corners) {
        json functions = data.switching.at(edge.name).at("segments").at(segments[s]);
        functions["time_grid"] = data.switching.at(edge.name).at("time");
        edge.functions[s].push_back(switching_on(functions, edge.grid));
      }
  }

  // Each segment's own waveforms: the segment alone, driven by its
  // functions, into fixtures to GND and to VDDIO with no capacitance. A weak
  // segment barely moves the pad into 50 ohm, and the two fixture rows of
  // its extraction then lie close together, so the first resistance that
  // keeps them apart on both edges is taken.
  std::vector<double> fixture_of(segments.size(), NAN);
  for (size_t s = 0; s < segments.size(); ++s) {
    auto least_at = [&](double r_fixture) {
      double least = INFINITY;
      for (auto& edge : edges) {
        edge.segment_levels[s].clear();
        for (size_t c = 0; c < corners.size(); ++c) {
          const auto& corner = corners[c].corner;
          std::string label  = top.name + " " + segments[s] + " " + edge.name + " " + corner.name;
          for (double v_fixture : {0.0, corner.vddio})
            edge.segment_levels[s].push_back(ibis::synthesise_voltage(
                scheduled[s].pullup, scheduled[s].pulldown, corner.column, corner.vddio,
                edge.functions[s][c], r_fixture, v_fixture, label));
          least = std::min(least, least_row_sine(scheduled[s], corner.column, corner.vddio,
                                                 edge.segment_levels[s][2 * c],
                                                 edge.segment_levels[s][2 * c + 1]));
        }
      }
      report["segments"][segments[s]]["least_row_sine_" + std::to_string(static_cast<int>(r_fixture))] = least;
      return least;
    };
    // the last call leaves the chosen fixture's levels in segment_levels
    fixture_of[s] = first_conditioned_fixture(segment_fixtures, least_at, segment_row_sine,
                                              top.name + " " + segments[s]);
    scheduled[s].ramp.r_load = fixture_of[s];
    report["segments"][segments[s]]["r_fixture"] = fixture_of[s];
  }

  // one time column for every corner and waveform of an edge
  for (auto& edge : edges) {
    const bool rising = edge.name == "rise";
    std::vector<std::vector<double>> traces;
    for (int f = 0; f < 2; ++f)
      traces.insert(traces.end(), edge.top_levels[f].begin(), edge.top_levels[f].end());
    for (size_t s = 0; s < segments.size(); ++s)
      traces.insert(traces.end(), edge.segment_levels[s].begin(), edge.segment_levels[s].end());
    std::vector<size_t> kept = ibis::resample(edge.grid, traces, waveform_tolerance);
    std::vector<double> times;
    for (size_t k : kept) times.push_back(edge.grid[k]);

    auto table_of = [&](double r_fixture, bool to_vddio, auto&& level) {
      ibis::Waveform wave;
      wave.r_fixture = r_fixture;
      for (const auto& data : corners)
        wave.v_fixture[data.corner.column] = to_vddio ? data.corner.vddio : 0.0;
      wave.time = times;
      wave.voltage.assign(times.size(), ibis::na_triple());
      for (size_t c = 0; c < corners.size(); ++c)
        for (size_t j = 0; j < kept.size(); ++j)
          wave.voltage[j][corners[c].corner.column] = level(c, kept[j]);
      return wave;
    };
    auto& top_tables = rising ? top.rising : top.falling;
    for (int f = 0; f < 2; ++f)
      top_tables.push_back(
          table_of(50.0, f == 1, [&](size_t c, size_t k) { return edge.top_levels[f][c][k]; }));
    for (size_t s = 0; s < segments.size(); ++s) {
      auto& tables = rising ? scheduled[s].rising : scheduled[s].falling;
      for (int f = 0; f < 2; ++f)
        tables.push_back(table_of(fixture_of[s], f == 1, [&](size_t c, size_t k) {
          return edge.segment_levels[s][2 * c + static_cast<size_t>(f)][k];
        }));

      // [Ramp]: into the fixture to GND rising and to VDDIO falling
      for (size_t c = 0; c < corners.size(); ++c) {
        // A segment alone has no fixture operating point. Each level of its
        // waveform is a DC balance of its own tables at its functions'
        // values with no capacitance, so the first and last levels are that
        // model's DC levels at the two ends of its functions.
        const auto& levels = edge.segment_levels[s][2 * c + (rising ? 0 : 1)];
        characterise::RampMeasure ramp =
            characterise::ramp_of(edge.grid, levels, 0.0, levels.front(), levels.back());
        const int column = corners[c].corner.column;
        (rising ? scheduled[s].ramp.dv_rise : scheduled[s].ramp.dv_fall)[column] = ramp.dv;
        (rising ? scheduled[s].ramp.dt_rise : scheduled[s].ramp.dt_fall)[column] = ramp.dt;
      }
      report["segments"][segments[s]][edge.name]["residual"] =
          corners[0].switching.at(edge.name).at("residual");
    }
    report["waveform_rows"][edge.name] = times.size();
    std::cerr << "gadrive write: " << edge.name << " waveforms of " << times.size()
              << " rows from " << edge.grid.size() << " time points\n";
  }

  // the schedule: every segment turns over at the top edge, its delay kept
  // inside its own switching functions
  for (size_t s = 0; s < segments.size(); ++s) {
    top.driver_schedule.push_back({scheduled[s].name, 0.0, NAN, 0.0, NAN});
    scheduled[s].description = {"Segment " + segments[s] + " of " + top.name +
                                ", scheduled by its [Driver Schedule]."};
  }
  return scheduled;
}

}  // namespace gadrive::cli
