// ---------------------------------------------------------------------------
// commands_temperature_edges.cpp  push-pull fast's 50-ohm edges over temperature
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <memory>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "characterise/characterise.h"
#include "characterise/corners.h"
#include "characterise/merge.h"
#include "characterise/tables.h"
#include "characterise/temperature.h"
#include "characterise/temperature_edges.h"
#include "cli/commands.h"
#include "cli/commands_bench.h"
#include "ibis/crossings.h"
#include "spice/pool.h"

namespace gadrive::cli {

using json = nlohmann::json;

namespace {

const double first_window = characterise::CharacteriseOptions{}.first_window;

// one corner's reference decks and what its runs gave, by temperature
struct CornerRuns {
  Reference                                  reference;
  std::unique_ptr<ReferenceDecks>            decks;
  std::vector<double>                        temperatures;
  std::vector<std::array<std::vector<double>, 2>> levels;   // PAD into 50 ohm to GND and VDDIO, by OUT
  std::vector<json>                          records;
  characterise::CornerEdges                  edges;
};

// typ at its own temperature; min and max at every sampled one and their own
std::vector<double> temperatures_of(const characterise::Corner& corner) {
  if (corner.column == 0) return {corner.temperature};
  std::vector<double> list = characterise::temperature_samples();
  if (std::find(list.begin(), list.end(), corner.temperature) == list.end())
    list.push_back(corner.temperature);
  std::sort(list.begin(), list.end());
  return list;
}

std::string at_temperature(const std::string& corner, double temperature) {
  char text[64];
  std::snprintf(text, sizeof text, " at %s %g C", corner.c_str(), temperature);
  return text;
}

std::string fixed(double value, int digits) {
  char text[32];
  std::snprintf(text, sizeof text, "%.*f", digits, value);
  return text;
}

// a reply that carries an error fails the command, naming what it ran
const json& checked(const json& reply, const std::string& what) {
  if (reply.contains("error"))
    throw std::runtime_error(what + " failed: " + reply.at("error").get<std::string>());
  return reply;
}

std::string markdown(const std::vector<CornerRuns>& corners, const std::string& group,
                     const std::vector<characterise::EdgeFinding>& findings) {
  std::ostringstream text;
  text << "# Edges of " << group << " over temperature\n\n"
       << "The 20, 50 and 80% crossings of the four 50-ohm edges, as times from the OUT edge, and "
          "[Ramp] of the rising edge into 50 ohm to GND and the falling edge into 50 ohm to VDDIO, "
          "by corner and temperature, written by `gadrive temperature-edges`.\n\n"
       << "| corner | temperature | edge | t20 (ns) | t50 (ns) | t80 (ns) | [Ramp] (V/ns) |\n"
       << "|---|---|---|---|---|---|---|\n";
  for (const auto& corner : corners)
    for (const auto& run : corner.edges.runs)
      for (const auto& edge : run.edges) {
        const bool chosen = run.temperature == corner.edges.chosen;
        text << "| " << corner.edges.corner << " | " << fixed(run.temperature, 0) << " C"
             << (chosen ? " (chosen)" : "") << " | " << edge.edge;
        for (const auto& crossing : edge.crossings) text << " | " << fixed(crossing.time * 1e9, 4);
        text << " | " << (edge.ramp ? fixed(*edge.ramp * 1e-9, 4) : "") << " |\n";
      }
  text << "\n## Findings\n\n";
  if (findings.empty()) text << "None.\n";
  for (const auto& finding : findings) text << "- " << finding.line() << "\n";
  return text.str();
}

}  // namespace

// ---------------------------------------------------------------------------
// temperature-edges
// ---------------------------------------------------------------------------
int run_temperature_edges(const Arguments& arguments) {
  arguments.allow({"build", "kit", "spice", "corner", "jobs"});

  // corners: typ always, as the max column's reference
  const std::string        corner_word = arguments.option("corner", "all");
  std::vector<std::string> names       = {"tt"};
  if (corner_word == "all")
    names.insert(names.end(), {"ss", "ff"});
  else if (corner_word == "ss" || corner_word == "ff")
    names.push_back(corner_word);
  else
    throw std::runtime_error("--corner takes ss, ff or all, got '" + corner_word + "'");

  const Paths              paths     = paths_of(arguments);
  const characterise::Mode mode      = mode_of(paths);
  const double             enable_on = mode.enable_active == "0" ? 0.0 : 1.0;

  // one pool for every corner's decks
  spice::Pool             pool(jobs_of(arguments));
  std::vector<CornerRuns> corners(names.size());
  for (size_t c = 0; c < names.size(); ++c) {
    CornerRuns& corner  = corners[c];
    corner.reference    = kit_reference(paths, names[c], "temperatures/edges");
    corner.decks        = std::make_unique<ReferenceDecks>(add_reference_worker(
        pool, corner.reference, mode, paths, reference_copy(corner.reference, mode, paths), "",
        names[c] + "-edges"));
    corner.temperatures = temperatures_of(corner.reference.corner);
    corner.edges        = {names[c], corner.reference.corner.column,
                           corner.reference.corner.temperature, {}};
  }
  characterise::Runner runner = [&pool](const std::vector<std::pair<size_t, json>>& batch) {
    return pool.run_keeping_errors(batch);
  };
  for (size_t c = corners.size(); c-- > 0;)
    runner = [decks = corners[c].decks.get(), next = runner](
                 const std::vector<std::pair<size_t, json>>& batch) { return decks->run(next, batch); };

  // DC levels into 50 ohm to GND and VDDIO
  std::vector<std::pair<size_t, json>> requests;
  std::vector<std::string>             labels;
  for (const auto& corner : corners)
    for (double temperature : corner.temperatures)
      for (double data : {0.0, 1.0}) {
        requests.emplace_back(corner.decks->group(),
                              json{{"op", "loads"}, {"data", data}, {"enable", enable_on},
                                   {"r_load", 50.0},
                                   {"v_term", {0.0, corner.reference.corner.vddio}},
                                   {"temperature", temperature}});
        labels.push_back(std::string("DC levels with OUT ") + (data > 0.5 ? "high" : "low") +
                         at_temperature(corner.edges.corner, temperature));
      }
  std::cerr << "gadrive temperature-edges: " << requests.size() << " DC runs\n";
  std::vector<json> replies = runner(requests);
  size_t next = 0;
  for (auto& corner : corners)
    for (size_t t = 0; t < corner.temperatures.size(); ++t) {
      std::array<std::vector<double>, 2> levels;
      for (int data = 0; data < 2; ++data, ++next) {
        levels[data] = checked(replies[next], labels[next]).at("pad").get<std::vector<double>>();
        if (levels[data].size() != 2 || !std::isfinite(levels[data][0]) ||
            !std::isfinite(levels[data][1]))
          throw std::runtime_error(labels[next] + ": the run gave no two finite PAD levels");
      }
      corner.levels.push_back(levels);
    }

  // the four edges between those levels
  const auto& fixtures = characterise::fixture_edges();
  requests.clear();
  labels.clear();
  for (const auto& corner : corners)
    for (size_t t = 0; t < corner.temperatures.size(); ++t)
      for (const auto& fixture : fixtures) {
        const size_t termination = fixture.v_term_share > 0.5 ? 1 : 0;
        const double start = corner.levels[t][fixture.data_from > 0.5 ? 1 : 0][termination];
        const double level = corner.levels[t][fixture.data_to > 0.5 ? 1 : 0][termination];
        json request = characterise::edge_request(enable_on, fixture.data_from, fixture.data_to,
                                                  50.0,
                                                  fixture.v_term_share * corner.reference.corner.vddio,
                                                  start, level, first_window);
        request["temperature"] = corner.temperatures[t];
        requests.emplace_back(corner.decks->group(), request);
        labels.push_back(fixture.name + at_temperature(corner.edges.corner, corner.temperatures[t]));
      }
  std::cerr << "gadrive temperature-edges: " << requests.size() << " edges\n";
  replies = runner(requests);
  next    = 0;
  for (auto& corner : corners) {
    const auto& c = corner.reference.corner;
    for (size_t t = 0; t < corner.temperatures.size(); ++t) {
      characterise::TemperatureRun run{corner.temperatures[t], {}};
      json edges = json::object();
      for (const auto& fixture : fixtures) {
        const std::string& label = labels[next];
        const json&        reply = checked(replies[next++], label);
        if (!reply.at("settled").get<bool>())
          throw std::runtime_error(label + ": the pad did not settle within its windows");
        const size_t termination = fixture.v_term_share > 0.5 ? 1 : 0;
        const double start = corner.levels[t][fixture.data_from > 0.5 ? 1 : 0][termination];
        const double level = corner.levels[t][fixture.data_to > 0.5 ? 1 : 0][termination];
        characterise::EdgeFigures figures{fixture.name, {}, std::nullopt};
        double time_zero = 0;
        try {
          const auto time = reply.at("time").get<std::vector<double>>();
          const auto pad  = reply.at("pad").get<std::vector<double>>();
          time_zero = characterise::crossing_time(time, reply.at("data").get<std::vector<double>>(),
                                                  0.5 * c.vccd, 0.0);
          figures.crossings =
              characterise::fixture_crossings(fixture.name, time, pad, time_zero, start, level);
          if (!fixture.ramp.empty()) {
            const auto ramp = characterise::ramp_of(time, pad, time_zero, start, level);
            figures.ramp    = ramp.dv / ramp.dt;
          }
        } catch (const std::exception& error) {
          throw std::runtime_error(label + ": " + error.what());
        }
        json crossings = json::object();
        for (const auto& crossing : figures.crossings) crossings[crossing.name] = crossing.time;
        edges[fixture.name] = {{"start_level", start},
                               {"dc_level", level},
                               {"end_level", reply.at("pad").back()},
                               {"window", reply.at("window")},
                               {"time_zero", time_zero},
                               {"samples", reply.at("time").size()},
                               {"crossings", crossings},
                               {"ramp", figures.ramp ? json(*figures.ramp) : json(nullptr)}};
        run.edges.push_back(std::move(figures));
      }
      corner.edges.runs.push_back(run);
      corner.records.push_back({{"temperature", corner.temperatures[t]},
                                {"dc_levels", {{"low", corner.levels[t][0]}, {"high", corner.levels[t][1]}}},
                                {"edges", edges}});
    }
  }

  // findings: min and max against their chosen temperature, max against typ
  std::vector<std::string> edge_names;
  for (const auto& fixture : fixtures) edge_names.push_back(fixture.name);
  std::vector<characterise::EdgeFinding> findings;
  for (const auto& corner : corners) {
    if (corner.edges.column == 0) continue;
    for (auto& finding : characterise::temperature_findings(corner.edges, edge_names))
      findings.push_back(finding);
    if (corner.edges.column == 2)
      for (auto& finding : characterise::typ_findings(corner.edges, corners.front().edges, edge_names))
        findings.push_back(finding);
  }

  // results
  const std::string folder = paths.build + "/temperatures";
  std::filesystem::create_directories(folder);
  const json cost = characterise::report_cost(pool, folder + "/edges_cost.json",
                                              "gadrive temperature-edges");
  json corner_json = json::object(), finding_json = json::array();
  for (const auto& corner : corners) {
    const auto& c = corner.reference.corner;
    corner_json[corner.edges.corner] = {{"column", c.column},
                                        {"vccd", c.vccd},
                                        {"vddio", c.vddio},
                                        {"chosen_temperature", c.temperature},
                                        {"temperatures", corner.temperatures},
                                        {"header", corner.reference.header},
                                        {"runs", corner.records}};
  }
  for (const auto& finding : findings) finding_json.push_back(finding.to_json());
  characterise::write_json_atomic(
      folder + "/edges.json",
      json{{"generator", "gadrive temperature-edges"},
           {"group", mode.model},
           {"reference_netlist", paths.kit_spice},
           {"crossing_bound", {{"fraction", ibis::crossing_time_fraction},
                               {"floor", ibis::crossing_time_floor}}},
           {"corners", corner_json},
           {"findings", finding_json},
           {"cpu_seconds", cost.at("cpu_seconds")},
           {"iterations", cost.at("iterations")},
           {"deck_loads", cost.at("deck_loads")}});
  write_text(folder + "/edges.md", markdown(corners, mode.model, findings));

  for (const auto& finding : findings) std::cout << finding.line() << "\n";
  std::cout << "temperature_edges_findings = " << findings.size() << "\n";
  std::cerr << "gadrive temperature-edges: " << findings.size() << " findings, " << folder
            << "/edges.json and edges.md\n";
  return 0;
}

}  // namespace gadrive::cli
