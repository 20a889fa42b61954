// ---------------------------------------------------------------------------
// commands_edges.cpp  staged and single-stage edges against the pad
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "characterise/bench.h"
#include "characterise/characterise.h"
#include "characterise/switching.h"
#include "characterise/tables.h"
#include "cli/commands.h"
#include "cli/commands_bench.h"
#include "ibis/crossings.h"
#include "ibis/extract.h"
#include "ibis/staged.h"

namespace gadrive::cli {

using json = nlohmann::json;

namespace {

// model runs: the largest step, and the time before the top edge
constexpr double model_step = 5e-12;
constexpr double model_lead = 1e-9;

// the first held-out load, which no table used: 50 ohm to VDDIO/2
constexpr double held_out_r = 50.0;

struct Load {
  std::string name;
  bool        rising;
  double      r_load, v_term;
  ibis::Trace reference;
};

}  // namespace

// ---------------------------------------------------------------------------
// edges: the staged model on its own fixtures and on a held-out one
// ---------------------------------------------------------------------------
int run_edges(const Arguments& arguments) {
  BenchInputs inputs = bench_inputs(arguments, "edges");
  auto& [paths, mode, reference, ibis_file, file] = inputs;
  const ibis::Model& top = inputs.model();
  const auto& corner     = reference.corner;
  const int column       = corner.column;
  if (top.driver_schedule.empty())
    throw std::runtime_error(ibis_file + ": " + top.name + " has no [Driver Schedule]");

  spice::Pool pool(jobs_of(arguments));
  spice::ReferenceCache cache = add_reference_worker(pool, reference, mode, paths);
  const size_t model_group = pool.add(
      "model", reference.folder + "/run-model-edges", spice::Settings{}, [](spice::Session&) {},
      [](spice::Session& session, const json& request) {
        ibis::EdgeBench bench;
        bench.rising   = request.at("rising").get<bool>();
        bench.lead     = request.at("lead").get<double>();
        bench.duration = request.at("duration").get<double>();
        bench.step     = request.at("step").get<double>();
        bench.r_load   = request.at("r_load").get<double>();
        bench.v_term   = request.at("v_term").get<double>();
        ibis::Trace trace = ibis::run_edge(session, request.at("deck").get<std::string>(), bench,
                                           request.at("name").get<std::string>());
        session.destroy_plots();
        return json{{"time", trace.time}, {"pad", trace.voltage}};
      });

  // the top model's own four fixture waveforms, as written
  std::vector<Load> own;
  for (const auto* tables : {&top.rising, &top.falling})
    for (const auto& wave : *tables) {
      bool rising = tables == &top.rising;
      char name[64];
      std::snprintf(name, sizeof name, "%s_%gohm_to_%gV", rising ? "rise" : "fall",
                    wave.r_fixture, wave.v_fixture[column]);
      own.push_back({name, rising, wave.r_fixture, wave.v_fixture[column],
                     ibis::trace_of(wave, column, top.name + " " + name)});
    }
  if (own.size() != 4)
    throw std::runtime_error(top.name + " has " + std::to_string(own.size()) +
                             " fixture waveforms, not two an edge");

  // the held-out fixture on the transistor pad, behind the reference cache
  const double enable_on = mode.enable_active == "0" ? 0.0 : 1.0;
  const double v_half    = corner.vddio / 2;
  // the pad's own DC levels at both data levels, for the settling test
  std::vector<std::pair<size_t, json>> level_requests;
  for (double data : {0.0, 1.0})
    level_requests.emplace_back(cache.group(),
                                json{{"op", "loads"}, {"data", data}, {"enable", enable_on},
                                     {"r_load", held_out_r}, {"v_term", {v_half, corner.vddio}}});
  auto levels = cache.run(runner_of(pool), level_requests);
  auto level_at = [&](bool high) { return levels[high ? 1 : 0].at("pad").at(0).get<double>(); };

  std::vector<std::pair<size_t, json>> requests;
  for (bool rising : {true, false})
    requests.emplace_back(cache.group(),
                          characterise::edge_request(enable_on, rising ? 0.0 : 1.0,
                                                     rising ? 1.0 : 0.0, held_out_r, v_half,
                                                     level_at(!rising), level_at(rising), 32e-9));
  auto replies = cache.run(runner_of(pool), requests);
  report_cache("edges", cache);
  std::vector<Load> held_out;
  for (size_t k = 0; k < replies.size(); ++k) {
    const json& reply = replies[k];
    bool rising = k == 0;
    std::string name = std::string(rising ? "rise" : "fall") + "_50ohm_to_half_vddio";
    if (!reply.at("settled").get<bool>())
      throw std::runtime_error(name + ": the transistor pad did not settle within its windows");
    auto time = reply.at("time").get<std::vector<double>>();
    auto data = reply.at("data").get<std::vector<double>>();
    json wave = {{"time", time},       {"pad", reply.at("pad")},
                 {"time_zero", characterise::crossing_time(time, data, 0.5 * corner.vccd, 0.0)},
                 {"r_load", held_out_r}, {"v_term", v_half}, {"segments", json::object()}};
    characterise::FixtureRun run = characterise::fixture_run_of(wave, name);
    held_out.push_back({name, rising, held_out_r, v_half, ibis::Trace{run.time, run.pad}});
  }

  // every load played back with the staged model and with the single stage
  struct Play {
    std::string form;
    const Load* load;
  };
  std::vector<Play> plays;
  std::vector<std::pair<size_t, json>> model_requests;
  for (const char* form : {"staged", "single_stage"})
    for (const auto* loads : {&own, &held_out})
      for (const auto& load : *loads) {
        ibis::EdgeBench bench;
        bench.rising   = load.rising;
        bench.lead     = model_lead;
        bench.duration = load.reference.time.back();
        bench.step     = model_step;
        bench.r_load   = load.r_load;
        bench.v_term   = load.v_term;
        auto edges     = ibis::edges_of(bench);
        std::vector<ibis::Stage> stages =
            std::string(form) == "staged"
                ? ibis::scheduled_stages(file, top, column, edges)
                : std::vector<ibis::Stage>{ibis::single_stage(top, column, edges)};
        std::string subckt = ibis::stages_subckt(top, column, stages, "ibis_edge");
        std::string deck   = ibis::edge_deck(subckt, "ibis_edge", corner.vddio, bench,
                                             "* gadrive edge playback: " + std::string(form) + " " +
                                                 top.name + " " + load.name);
        plays.push_back({form, &load});
        model_requests.emplace_back(
            model_group, json{{"deck", deck},        {"name", std::string(form) + "_" + load.name},
                              {"rising", load.rising}, {"lead", bench.lead},
                              {"duration", bench.duration}, {"step", bench.step},
                              {"r_load", bench.r_load}, {"v_term", bench.v_term}});
      }
  auto model_replies = pool.run(model_requests);

  // crossings at 20, 50 and 80% of the swing each reference reaches
  json rows = json::array();
  std::map<std::string, std::vector<ibis::Crossing>> figures;   // self, held_out, single_stage
  for (size_t k = 0; k < plays.size(); ++k) {
    const Play& play = plays[k];
    ibis::Trace model{model_replies[k].at("time").get<std::vector<double>>(),
                      model_replies[k].at("pad").get<std::vector<double>>()};
    bool own_load = play.load >= &own.front() && play.load <= &own.back();
    std::string figure = play.form == "single_stage" ? "single_stage" : own_load ? "self" : "held_out";
    auto crossings = ibis::compare_crossings(play.load->reference, model,
                                             play.form + " " + play.load->name);
    for (const auto& crossing : crossings) {
      figures[figure].push_back(crossing);
      rows.push_back({{"form", play.form}, {"load", play.load->name}, {"figure", figure},
                      {"fraction", crossing.fraction}, {"level", crossing.level},
                      {"reference", crossing.reference}, {"model", crossing.model},
                      {"missing", crossing.missing}, {"ratio", crossing.ratio}});
    }
  }

  json result = {{"generator", "gadrive edges"}, {"model", top.name}, {"corner", corner.name},
                 {"ibis", ibis_file}, {"reference_netlist", reference.netlist}, {"rows", rows}};
  bool passed = true;
  for (const char* figure : {"self", "held_out", "single_stage"}) {
    // a missing crossing counts at its lower bound in the worst ratio and
    // not at all in the count
    const auto& crossings = figures[figure];
    ibis::WorstCrossing worst = ibis::worst_crossing(crossings);
    size_t found = 0;
    for (const auto& crossing : crossings) found += crossing.missing ? 0 : 1;
    result[std::string(figure)] = {{"worst_ratio", worst.crossing.ratio}, {"crossings", found},
                                   {"missing", crossings.size() - found}};
    std::cout << "edges_" << figure << "_worst_ratio = " << worst.crossing.ratio << "\n"
              << "edges_" << figure << "_crossings = " << found << "\n";
    if (std::string(figure) != "single_stage")
      passed = passed && worst.crossing.ratio <= 1.0 && found == crossings.size();
  }
  result["passed"] = passed;
  characterise::write_json_atomic(paths.build + "/edges/" + corner.name + "/" + top.name + ".json",
                                  result);
  return 0;
}

}  // namespace gadrive::cli
