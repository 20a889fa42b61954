// ---------------------------------------------------------------------------
// commands_playback.cpp  DC playback and table agreement benches
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "characterise/bench.h"
#include "characterise/characterise.h"
#include "characterise/corners.h"
#include "characterise/tables.h"
#include "cli/commands.h"
#include "cli/commands_bench.h"
#include "ibis/extract.h"
#include "ibis/playback.h"
#include "ibis/staged.h"
#include "ibis/reader.h"
#include "netlist/netlist.h"
#include "spice/cache.h"
#include "spice/pool.h"

namespace gadrive::cli {

using json = nlohmann::json;

namespace {

// table agreement bound: 0.5% of the current or 2 uA
constexpr double agreement_fraction = 0.005;
constexpr double agreement_floor    = 2e-6;

// I/O strong DC loads
const std::vector<double>& strong_loads = characterise::io_strong_loads;
constexpr size_t           minimum_dc_points = 24;

std::string environment(const char* name) {
  const char* value = std::getenv(name);
  return value == nullptr ? "" : value;
}

std::string number(double value) {
  char text[64];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

}  // namespace

Reference reference_of(const Arguments& arguments, const Paths& paths, const std::string& step) {
  Reference reference;
  std::string name = arguments.option("corner", environment("SIGNOFF_CORNER"));
  if (name.empty()) throw std::runtime_error("no corner: give --corner or run under signoff");
  reference.corner  = characterise::corner_named(name);
  if (!reference.corner.characterised)
    throw std::runtime_error("corner " + name + " is not characterised (see signoff/pending)");
  reference.header  = arguments.option("header", environment("SIGNOFF_HEADER"));
  reference.netlist = arguments.option("netlist", environment("SIGNOFF_NETLIST"));
  if (reference.header.empty() || reference.netlist.empty())
    throw std::runtime_error("no reference: give --header and --netlist or run under signoff");
  // workers run in their own folders
  reference.header  = std::filesystem::absolute(reference.header).string();
  reference.netlist = std::filesystem::absolute(reference.netlist).string();

  // the corner signoff runs must be the one the model claims
  const auto& c = reference.corner;
  auto agrees   = [](const std::string& text, double value) {
    return text.empty() || std::fabs(std::stod(text) - value) < 1e-6;
  };
  if (!agrees(environment("SIGNOFF_VDD"), c.vccd) ||
      !agrees(environment("SIGNOFF_VDDIO"), c.vddio) ||
      !agrees(environment("SIGNOFF_TEMP"), c.temperature))
    throw std::runtime_error("signoff's corner " + name + " differs from gadrive's (vccd " +
                             number(c.vccd) + ", vddio " + number(c.vddio) + ", temperature " +
                             number(c.temperature) + ")");
  std::string process = environment("SIGNOFF_PROCESS");
  if (!process.empty() && process != name)
    throw std::runtime_error("signoff's process " + process + " is not corner " + name);

  reference.folder = std::filesystem::absolute(paths.build + "/" + step + "/" + name).string();
  std::filesystem::create_directories(reference.folder);
  return reference;
}

Reference corner_reference(const Arguments& arguments, const Paths& paths,
                           const std::string& corner, const std::string& step) {
  if (arguments.has("netlist") || !environment("SIGNOFF_NETLIST").empty()) {
    Reference reference = reference_of(arguments, paths, step);
    if (reference.corner.name != corner)
      throw std::runtime_error("the reference netlist is at " + reference.corner.name +
                               ", not at " + corner);
    return reference;
  }
  return kit_reference(paths, corner, step);
}

Reference kit_reference(const Paths& paths, const std::string& corner, const std::string& step) {
  Reference reference;
  reference.corner  = characterise::corner_named(corner);
  reference.folder  = std::filesystem::absolute(paths.build + "/" + step + "/" + corner).string();
  reference.netlist = paths.kit_spice;
  reference.header  = reference.folder + "/header.spice";
  std::filesystem::create_directories(reference.folder);
  write_text(reference.header, characterise::models_header(paths.models_library, corner) +
                                   ".temp " + std::to_string(reference.corner.temperature) + "\n");
  return reference;
}

ReferenceCopy reference_copy(const Reference& reference, const characterise::Mode& mode,
                             const Paths& paths) {
  SimulationCopy copy = simulation_copy(paths, reference.netlist, mode.cell);
  ReferenceCopy result{reference.folder + "/reference.spice", copy.ports};
  write_text(result.path, copy.text);
  return result;
}

ReferenceDecks add_reference_worker(spice::Pool& pool, const Reference& reference,
                                    const characterise::Mode& mode, const Paths& paths,
                                    const std::string& load, const std::string& name) {
  return add_reference_worker(pool, reference, mode, paths, reference_copy(reference, mode, paths),
                              load, name);
}

ReferenceDecks add_reference_worker(spice::Pool& pool, const Reference& reference,
                                    const characterise::Mode& mode, const Paths& paths,
                                    const ReferenceCopy& copy, const std::string& load,
                                    const std::string& name) {
  characterise::FixtureInputs inputs{".include " + reference.header, copy.path, false, copy.ports,
                                     load};
  std::vector<spice::ReferenceCache> caches;
  for (const auto& start : characterise::deck_starts(mode)) {
    inputs.data_high       = start.data_high;
    inputs.nodesets        = start.nodesets;
    const std::string deck = characterise::fixture_deck(mode, reference.corner, inputs);
    const std::string each = name + start.suffix;
    const size_t group = pool.add(each, reference.folder + "/run-" + each, spice::Settings{},
                                  characterise::fixture_setup(deck, "reference"),
                                  characterise::fixture_handler(reference.corner));
    caches.emplace_back(paths.build + "/cache", spice::DeckSource{deck, reference.header, copy.path},
                        group, spice::ngspice_version());
  }
  return ReferenceDecks(std::move(caches), mode, mode.enable_active == "0" ? 0.0 : 1.0);
}

std::vector<json> ReferenceDecks::run(const characterise::Runner& run,
                                      const std::vector<std::pair<size_t, json>>& requests) {
  // a request's start: OUT at data, or at data_from for an edge, and the
  // driver enabled or not
  std::vector<std::pair<size_t, json>> routed = requests;
  for (auto& [group, request] : routed) {
    if (group != this->group()) continue;
    const double data    = request.contains("data_from") ? request.at("data_from").get<double>()
                                                         : request.value("data", 0.0);
    const bool   enabled = std::fabs(request.value("enable", enable_on_) - enable_on_) < 0.5;
    group = caches_.at(characterise::start_of(mode_, data, enabled)).group();
  }

  // each cache answers its own deck and passes the rest on
  std::vector<characterise::Runner> chain(caches_.size() + 1);
  chain.back() = run;
  for (size_t k = caches_.size(); k-- > 0;)
    chain[k] = [this, k, &chain](const std::vector<std::pair<size_t, json>>& batch) {
      return caches_[k].run(chain[k + 1], batch);
    };
  return chain.front()(routed);
}

std::string ReferenceDecks::summary() const {
  long hits = 0, misses = 0;
  for (const auto& cache : caches_) {
    hits += cache.hits();
    misses += cache.misses();
  }
  return std::to_string(hits) + (hits == 1 ? " hit, " : " hits, ") + std::to_string(misses) +
         (misses == 1 ? " miss" : " misses") + " (" + caches_.front().folder() + ")";
}

characterise::Runner runner_of(spice::Pool& pool) {
  return [&pool](const std::vector<std::pair<size_t, json>>& requests) {
    return pool.run(requests);
  };
}

void report_cache(const std::string& bench, const ReferenceDecks& cache) {
  std::cerr << "gadrive " << bench << ": reference cache: " << cache.summary() << "\n";
}

const ibis::Model& model_of(const ibis::File& file, const characterise::Mode& mode,
                            const std::string& path) {
  const ibis::Model* model = file.find_model(mode.model);
  if (model == nullptr) throw std::runtime_error(path + ": no model " + mode.model);
  return *model;
}

BenchInputs bench_inputs(const Arguments& arguments, const std::string& step) {
  arguments.allow({"build", "kit", "mode", "spice", "corner", "header", "netlist", "ibis", "jobs",
                   "loads"});
  if (arguments.has("loads") && step != "playback")
    throw std::runtime_error("--loads belongs to gadrive playback, not " + step);
  BenchInputs inputs;
  inputs.paths     = paths_of(arguments);
  inputs.mode      = mode_of(inputs.paths);
  inputs.reference = reference_of(arguments, inputs.paths, step);
  inputs.ibis_file = arguments.option("ibis", ibis_path(inputs.paths));
  inputs.file      = ibis::read_ibis(inputs.ibis_file);
  inputs.model();
  return inputs;
}

namespace {

// the worst ratio of a bench, kept in build/<bench>/<corner>/<model>.json
// and printed as <bench>_worst_ratio and <bench>_points for signoff
int report_worst(const BenchInputs& inputs, const std::string& bench,
                 const std::vector<double>& ratios, const json& rows, json result) {
  characterise::Worst worst = characterise::worst_of(ratios);
  const ibis::Model& model  = inputs.model();
  const auto& corner        = inputs.reference.corner;
  result.update({{"generator", "gadrive " + bench}, {"model", model.name},
                 {"corner", corner.name}, {"ibis", inputs.ibis_file},
                 {bench + "_worst_ratio", worst.ratio}, {"worst", rows[worst.index]},
                 {"points", ratios.size()}, {"rows", rows}});
  characterise::write_json_atomic(
      inputs.paths.build + "/" + bench + "/" + corner.name + "/" + model.name + ".json", result);
  std::cout << bench << "_worst_ratio = " << number(worst.ratio) << "\n"
            << bench << "_points = " << ratios.size() << "\n";
  return 0;
}

}  // namespace

// ---------------------------------------------------------------------------
// playback: IBIS model against the transistor pad on DC loads
// ---------------------------------------------------------------------------
int run_playback(const Arguments& arguments) {
  BenchInputs inputs = bench_inputs(arguments, "playback");
  auto& [paths, mode, reference, ibis_file, file] = inputs;
  const ibis::Model& model = inputs.model();
  const auto& corner      = reference.corner;
  const int column        = corner.column;

  spice::Pool pool(jobs_of(arguments));
  ReferenceDecks cache = add_reference_worker(pool, reference, mode, paths);

  // Two readings of the model, each a deck per drive state: the top model's
  // own tables, and the scheduled models' tables summed with the top model's
  // clamps, which a simulator that reads [Driver Schedule] uses at DC
  struct Reading {
    std::string         name;
    std::string         subckt;
    std::vector<size_t> groups;
  };
  std::vector<Reading> readings = {
      {"top", ibis::playback_subckt(model, column, "ibis_top"), {}},
      {"scheduled", ibis::scheduled_dc_subckt(file, model, column, "ibis_scheduled"), {}}};
  for (auto& reading : readings)
    for (int state = 0; state < 2; ++state) {
      const std::string name = "model-" + reading.name + (state == 0 ? "-low" : "-high");
      std::string deck = characterise::render(
          characterise::deck_template("playback_dc.sp"),
          {{"model", model.name + " (" + reading.name + " reading)"},
           {"column", ibis::column_names[column]},
           {"state", state == 0 ? "driving low" : "driving high"}, {"subckt", reading.subckt},
           {"subckt_name", "ibis_" + reading.name}, {"vddio", number(corner.vddio)},
           {"ku", state == 0 ? "0" : "1"}, {"kd", state == 0 ? "1" : "0"}});
      reading.groups.push_back(pool.add(
          name, reference.folder + "/run-" + name, spice::Settings{},
          [deck](spice::Session& session) { session.load(deck, "model"); },
          [](spice::Session& session, const json& request) {
            return characterise::load_sweep(session, request.at("r_load").get<double>(),
                                            request.at("v_term").get<std::vector<double>>());
          }));
    }

  // every load, both data levels: the reference, then each reading
  const double enable_on = mode.enable_active == "0" ? 0.0 : 1.0;
  const std::vector<double> levels = {0.0, corner.vddio / 2, corner.vddio};
  const size_t per_load = 1 + readings.size();
  std::vector<std::pair<size_t, json>> requests;
  for (int data = 0; data < 2; ++data)
    for (double r_load : strong_loads) {
      requests.emplace_back(cache.group(),
                            json{{"op", "loads"}, {"data", data}, {"enable", enable_on},
                                 {"r_load", r_load}, {"v_term", levels}});
      for (const auto& reading : readings)
        requests.emplace_back(reading.groups[data], json{{"r_load", r_load}, {"v_term", levels}});
    }
  auto replies = cache.run(runner_of(pool), requests);
  report_cache("playback", cache);

  json result = {{"generator", "gadrive playback"}, {"model", model.name},
                 {"corner", corner.name}, {"ibis", ibis_file},
                 {"reference_netlist", reference.netlist},
                 {"dc_minimum_points", minimum_dc_points}};
  bool passed = true;
  for (size_t r = 0; r < readings.size(); ++r) {
    json points = json::array();
    std::vector<double> ratios;
    for (size_t k = 0; k < requests.size(); k += per_load) {
      auto reference_current = replies[k].at("current").get<std::vector<double>>();
      auto model_current     = replies[k + 1 + r].at("current").get<std::vector<double>>();
      auto reference_pad     = replies[k].at("pad").get<std::vector<double>>();
      for (size_t j = 0; j < levels.size(); ++j) {
        double bound = ibis::current_bound(reference_current[j]);
        double ratio = std::fabs(model_current[j] - reference_current[j]) / bound;
        ratios.push_back(ratio);
        points.push_back({{"data", requests[k].second["data"]},
                          {"r_load", requests[k].second["r_load"]},
                          {"v_term", levels[j]},
                          {"pad", reference_pad[j]},
                          {"reference_current", reference_current[j]},
                          {"model_current", model_current[j]},
                          {"ratio", ratio}});
      }
    }
    characterise::Worst worst = characterise::worst_of(ratios);
    passed = passed && worst.ratio <= 1.0 && ratios.size() >= minimum_dc_points;
    // the top reading keeps the figure names it always had
    const std::string figure = r == 0 ? "dc" : "dc_" + readings[r].name;
    result[figure + "_worst_ratio"] = worst.ratio;
    result[figure + "_worst_point"] = points[worst.index];
    result[figure + "_points"]      = ratios.size();
    result[readings[r].name + "_points"] = points;
    std::cout << figure << "_worst_ratio = " << number(worst.ratio) << "\n"
              << figure << "_points = " << ratios.size() << "\n";
  }
  result["passed"] = passed;
  characterise::write_json_atomic(paths.build + "/playback/" + corner.name + "/" + model.name +
                                      ".json",
                                  result);

  // a user's own loads, played back as edges
  if (arguments.has("loads"))
    return run_user_loads(inputs, arguments.option("loads", ""), jobs_of(arguments));
  return 0;
}

// ---------------------------------------------------------------------------
// agreement: written pull tables against a direct DC run
// ---------------------------------------------------------------------------
int run_agreement(const Arguments& arguments) {
  BenchInputs inputs = bench_inputs(arguments, "agreement");
  auto& [paths, mode, reference, ibis_file, file] = inputs;
  const ibis::Model& model = inputs.model();
  const auto& corner      = reference.corner;
  const int column        = corner.column;

  spice::Pool pool(1);
  ReferenceDecks cache = add_reference_worker(pool, reference, mode, paths);
  const size_t group      = cache.group();
  const double enable_on  = mode.enable_active == "0" ? 0.0 : 1.0;
  const double enable_off = 1.0 - enable_on;

  struct Table {
    const char*          name;
    const ibis::IvTable* iv;
    double               data;
    bool                 relative;
  };
  const std::vector<Table> tables = {{"pulldown", &model.pulldown, 0.0, false},
                                     {"pullup", &model.pullup, 1.0, true}};
  std::vector<double> ratios;
  json worst_points = json::object();
  json rows         = json::array();
  for (const auto& table : tables) {
    std::vector<double> pad;
    for (double v : table.iv->voltage) pad.push_back(table.relative ? corner.vddio - v : v);
    auto replies = cache.run(
        runner_of(pool),
        {{group, {{"op", "sweep"}, {"data", table.data}, {"enable", enable_on}, {"points", pad}}},
         {group, {{"op", "sweep"}, {"data", 0.0}, {"enable", enable_off}, {"points", pad}}}});
    auto on  = replies[0].at("current").get<std::vector<double>>();
    auto off = replies[1].at("current").get<std::vector<double>>();
    for (size_t k = 0; k < pad.size(); ++k) {
      double written = table.iv->current[k][column];
      if (std::isnan(written))
        throw std::runtime_error(std::string(table.name) + " has NA at a grid point in column " +
                                 ibis::column_names[column]);
      double direct = on[k] - off[k];
      double bound  = std::max(agreement_fraction * std::fabs(direct), agreement_floor);
      double ratio  = std::fabs(written - direct) / bound;
      ratios.push_back(ratio);
      rows.push_back({{"table", table.name}, {"voltage", table.iv->voltage[k]},
                      {"written", written}, {"direct", direct}, {"ratio", ratio}});
    }
  }

  report_cache("agreement", cache);
  return report_worst(inputs, "agreement", ratios, rows, json::object());
}

// ---------------------------------------------------------------------------
// thresholds: written Vinh and Vinl against the transistor pad's input pin
// ---------------------------------------------------------------------------
int run_thresholds(const Arguments& arguments) {
  BenchInputs inputs = bench_inputs(arguments, "thresholds");
  auto& [paths, mode, reference, ibis_file, file] = inputs;
  const ibis::Model& model = inputs.model();
  if (mode.input_pin.empty()) throw std::runtime_error(paths.mode_file + ": the mode names no input pin");
  const auto& corner       = reference.corner;
  const int column         = corner.column;

  spice::Pool pool(1);
  ReferenceDecks cache = add_reference_worker(pool, reference, mode, paths);
  const double enable_on  = mode.enable_active == "0" ? 0.0 : 1.0;
  json measured = characterise::measure_thresholds(
      [&](const auto& requests) { return cache.run(runner_of(pool), requests); },
      {{cache.group(), corner}}, 1.0 - enable_on, mode.input_pin)[0];
  report_cache("thresholds", cache);
  const double step = measured.at("step").get<double>();

  std::vector<double> ratios;
  json rows = json::array();
  for (const char* name : {"vinh", "vinl"}) {
    double written = (std::string(name) == "vinh" ? model.vinh : model.vinl)[column];
    if (std::isnan(written))
      throw std::runtime_error(ibis_file + ": " + model.name + " has no " + name + " in column " +
                               ibis::column_names[column]);
    double found = measured.at(name).get<double>();
    double ratio = characterise::threshold_ratio(written, found, step);
    ratios.push_back(ratio);
    rows.push_back({{"threshold", name}, {"written", written}, {"measured", found}, {"ratio", ratio}});
  }

  return report_worst(inputs, "thresholds", ratios, rows, json{{"step", step}});
}

}  // namespace gadrive::cli
