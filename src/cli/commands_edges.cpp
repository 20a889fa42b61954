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
#include "characterise/source_directory.h"
#include "characterise/characterise.h"
#include "characterise/switching.h"
#include "characterise/tables.h"
#include "cli/commands.h"
#include "cli/commands_bench.h"
#include "ibis/crossings.h"
#include "ibis/extract.h"
#include "ibis/loads.h"
#include "ibis/staged.h"

namespace gadrive::cli {

using json = nlohmann::json;

namespace {

// model runs: the largest step, and the time before the top edge
constexpr double model_step = 5e-12;
constexpr double model_lead = 1e-9;

// A load as both sides see it: the top model's own fixture, whose
// reference is its written waveform, or a playback load, whose reference
// is the transistor pad's run.
struct Load {
  std::string name;
  std::string listed;                     // the playback load's name in its list
  bool        rising;
  double      r_load = 0, v_term = 0;     // own fixture
  std::string model_load, model_probe;    // playback load, on the model deck's nodes
  bool        resistor_to_rail = false;   // playback load of one resistor to a rail
  ibis::Trace reference;
};

// The transistor reference's step: each edge runs at reference_step, and
// again at half of it up to just past its last threshold. While a crossing
// moves by more than ibis::step_move_limit of its bound between the two,
// the step is halved, at most reference_halvings times, after which the
// bench fails. The step limit lifts when the load's probe has passed 80% of
// its swing, the last threshold, and the tail runs at the
// characterisation's steps.
constexpr double reference_step     = 20e-12;
constexpr int    reference_halvings = 3;
// the run at half the step ends this share past the time at which the
// reference's step limit lifted, and this long after it
constexpr double check_margin_share = 0.1;
constexpr double check_margin       = 0.2e-9;

// one reference edge at step, its probe saved; the pad's DC levels are the
// probe's, as no load holds a DC drop between them
json reference_request(double enable_on, bool rising, double start, double level,
                       const std::string& probe, double step) {
  json request = characterise::edge_request(enable_on, rising ? 0.0 : 1.0, rising ? 1.0 : 0.0,
                                            1e12, 0.0, start, level, 32e-9);
  request["step_max"]       = step;
  request["release_vector"] = probe;
  request["save"]           = {probe};
  return request;
}

// The transistor pad on each playback load, rising and falling: the pad's
// own DC levels at both data levels by operating points, then both edges
// with the load's probe saved, each load on a reference deck of its own, at
// the step that the step check keeps.
std::vector<Load> reference_edges(spice::Pool& pool, const BenchInputs& inputs,
                                  const std::vector<ibis::Load>& loads, json& steps) {
  const auto& corner     = inputs.reference.corner;
  const double enable_on = inputs.mode.enable_active == "0" ? 0.0 : 1.0;
  const ReferenceCopy copy = reference_copy(inputs.reference, inputs.mode, inputs.paths);
  std::vector<Load> edges;
  for (size_t k = 0; k < loads.size(); ++k) {
    const ibis::Load& load   = loads[k];
    const std::string prefix = "ld" + std::to_string(k) + "_";
    std::string lines = ibis::load_lines(load, "pad_n", "vddio_n", "half_n", prefix);
    if (ibis::uses_half(load))
      lines += "Vhalf_" + prefix + " half_n 0 dc " + std::to_string(corner.vddio / 2) + "\n";
    const std::string probe = ibis::probe_node(load, "pad_n", "vddio_n", "half_n", prefix);
    ReferenceDecks cache = add_reference_worker(pool, inputs.reference, inputs.mode, inputs.paths,
                                                copy, lines, "reference-" + load.name);

    std::vector<std::pair<size_t, json>> level_requests;
    for (double data : {0.0, 1.0})
      level_requests.emplace_back(cache.group(), json{{"op", "levels"}, {"data", data},
                                                      {"enable", enable_on},
                                                      {"nodes", {"pad_n"}}});
    auto levels = cache.run(runner_of(pool), level_requests);
    auto level_at = [&](bool high) {
      return levels[high ? 1 : 0].at("levels").at("pad_n").get<double>();
    };

    // each edge's reference at its step, and its move at half the step
    struct StepRuns {
      bool        rising;
      std::string name;
      double      step = NAN, lifted = NAN, move = NAN;
      ibis::Trace reference = {};
      bool        kept = false;
    };
    std::vector<StepRuns> runs;
    for (bool rising : {true, false})
      runs.push_back({rising, std::string(rising ? "rise_" : "fall_") + load.name});
    // a reply's probe from the OUT edge on; a reference must have settled,
    // and every run's step limit must have lifted
    auto trace_of_reply = [&](const json& reply, const std::string& name, bool settles) {
      if (settles && !reply.at("settled").get<bool>())
        throw std::runtime_error(name + ": the transistor pad did not settle within its windows");
      if (!(reply.at("step_limit_lifted").get<double>() >= 0))
        throw std::runtime_error(name + ": the probe never passed 80% of its swing, so the step "
                                 "limit never lifted");
      auto time = reply.at("time").get<std::vector<double>>();
      auto data = reply.at("data").get<std::vector<double>>();
      json wave = {{"time", time},
                   {"pad", reply.at("vectors").at(probe)},
                   {"time_zero", characterise::crossing_time(time, data, 0.5 * corner.vccd, 0.0)},
                   {"r_load", 1e12},
                   {"v_term", 0.0},
                   {"segments", json::object()}};
      characterise::FixtureRun run = characterise::fixture_run_of(wave, name);
      return ibis::Trace{run.time, run.pad};
    };
    for (int halving = 0;; ++halving) {
      std::vector<size_t> open;
      for (size_t e = 0; e < runs.size(); ++e)
        if (!runs[e].kept) open.push_back(e);
      if (open.empty()) break;
      const double step = reference_step / static_cast<double>(1 << halving);
      if (halving > reference_halvings) {
        std::string names;
        for (size_t e : open)
          names += (names.empty() ? "" : ", ") + runs[e].name + " (" +
                   std::to_string(runs[e].move) + " of the bound)";
        throw std::runtime_error(
            "the transistor reference's crossings still move by more than " +
            std::to_string(ibis::step_move_limit) + " of their bound when the step is halved from " +
            std::to_string(2 * step * 1e12) + " ps: " + names);
      }
      auto request_of = [&](size_t e, double at) {
        return reference_request(enable_on, runs[e].rising, level_at(!runs[e].rising),
                                 level_at(runs[e].rising), probe, at);
      };
      // the references at this step
      std::vector<std::pair<size_t, json>> requests;
      for (size_t e : open) requests.emplace_back(cache.group(), request_of(e, step));
      auto replies = cache.run(runner_of(pool), requests);
      for (size_t r = 0; r < open.size(); ++r) {
        StepRuns& edge = runs[open[r]];
        edge.step      = step;
        edge.lifted    = replies[r].at("step_limit_lifted").get<double>();
        edge.reference = trace_of_reply(replies[r], edge.name, true);
      }
      // the same edges at half the step, up to just past the last threshold
      requests.clear();
      for (size_t e : open) {
        json request = request_of(e, step / 2);
        const double delay = request.at("delay").get<double>();
        request["windows"] = {(runs[e].lifted - delay) * (1 + check_margin_share) + check_margin};
        requests.emplace_back(cache.group(), request);
      }
      replies = cache.run(runner_of(pool), requests);
      for (size_t r = 0; r < open.size(); ++r) {
        StepRuns& edge = runs[open[r]];
        const std::string label = edge.name + " at " + std::to_string(step / 2 * 1e12) + " ps";
        edge.move = ibis::step_move(edge.reference, trace_of_reply(replies[r], label, false), label);
        edge.kept = ibis::step_kept(edge.move);
      }
    }
    report_cache("edges " + load.name, cache);

    for (const auto& edge_runs : runs) {
      Load edge;
      edge.name        = edge_runs.name;
      edge.listed      = load.name;
      edge.rising      = edge_runs.rising;
      edge.model_load  = ibis::load_lines(load, "pad", "pu_ref", "half", prefix);
      edge.model_probe = ibis::probe_node(load, "pad", "pu_ref", "half", prefix);
      edge.resistor_to_rail = ibis::resistor_to_rail(load);
      edge.reference   = edge_runs.reference;
      edges.push_back(edge);
      steps[edge_runs.name] = {{"step", edge_runs.step}, {"move_at_half_step", edge_runs.move}};
    }
  }
  return edges;
}

// the worker group that runs the model decks
size_t add_model_worker(spice::Pool& pool, const std::string& folder) {
  return pool.add(
      "model", folder, spice::Settings{}, [](spice::Session&) {},
      [](spice::Session& session, const json& request) {
        ibis::EdgeBench bench;
        bench.rising   = request.at("rising").get<bool>();
        bench.lead     = request.at("lead").get<double>();
        bench.duration = request.at("duration").get<double>();
        bench.step     = request.at("step").get<double>();
        bench.r_load   = request.at("r_load").get<double>();
        bench.v_term   = request.at("v_term").get<double>();
        bench.load     = request.at("load").get<std::string>();
        bench.probe    = request.at("probe").get<std::string>();
        ibis::Trace trace = ibis::run_edge(session, request.at("deck").get<std::string>(), bench,
                                           request.at("name").get<std::string>());
        session.destroy_plots();
        return json{{"time", trace.time}, {"pad", trace.voltage}};
      });
}

// crossings of every load of every group, played back with the staged model
// and with the single stage, by "form group" and by "form listed"; rows and
// traces for the report
struct Played {
  json                                               rows   = json::array();
  json                                               traces = json::object();
  std::map<std::string, std::vector<ibis::Crossing>> figures;
  std::map<std::string, std::vector<ibis::Crossing>> by_load;   // "form listed"
};

Played play_loads(spice::Pool& pool, size_t model_group, const BenchInputs& inputs,
                  const std::vector<std::pair<std::string, const std::vector<Load>*>>& groups) {
  const ibis::Model& top = inputs.model();
  const auto& corner     = inputs.reference.corner;
  const int column       = corner.column;
  struct Play {
    std::string form, group;
    const Load* load;
  };
  std::vector<Play> plays;
  std::vector<std::pair<size_t, json>> requests;
  for (const char* form : {"staged", "single_stage"})
    for (const auto& [group, loads] : groups)
      for (const auto& load : *loads) {
        ibis::EdgeBench bench;
        bench.rising   = load.rising;
        bench.lead     = model_lead;
        bench.duration = load.reference.time.back();
        bench.step     = model_step;
        bench.r_load   = load.model_load.empty() ? load.r_load : 1e12;
        bench.v_term   = load.v_term;
        bench.load     = load.model_load;
        bench.probe    = load.model_probe.empty() ? "pad" : load.model_probe;
        auto edges     = ibis::edges_of(bench);
        std::vector<ibis::Stage> stages =
            std::string(form) == "staged"
                ? ibis::scheduled_stages(inputs.file, top, column, edges)
                : std::vector<ibis::Stage>{ibis::single_stage(top, column, edges)};
        std::string subckt = ibis::stages_subckt(top, column, stages, "ibis_edge");
        std::string deck   = ibis::edge_deck(subckt, "ibis_edge", corner.vddio, bench,
                                             "* gadrive edge playback: " + std::string(form) + " " +
                                                 top.name + " " + load.name);
        plays.push_back({form, group, &load});
        requests.emplace_back(
            model_group, json{{"deck", deck},        {"name", std::string(form) + "_" + load.name},
                              {"rising", load.rising}, {"lead", bench.lead},
                              {"duration", bench.duration}, {"step", bench.step},
                              {"r_load", bench.r_load}, {"v_term", bench.v_term},
                              {"load", bench.load}, {"probe", bench.probe}});
      }
  auto replies = pool.run(requests);

  // crossings at 20, 50 and 80% of the swing each reference reaches
  Played played;
  for (size_t k = 0; k < plays.size(); ++k) {
    const Play& play = plays[k];
    ibis::Trace model{replies[k].at("time").get<std::vector<double>>(),
                      replies[k].at("pad").get<std::vector<double>>()};
    auto crossings = ibis::compare_crossings(play.load->reference, model,
                                             play.form + " " + play.load->name);
    const std::string figure = play.form + " " + play.group;
    for (const auto& crossing : crossings) {
      played.figures[figure].push_back(crossing);
      if (!play.load->listed.empty())
        played.by_load[play.form + " " + play.load->listed].push_back(crossing);
      played.rows.push_back({{"form", play.form}, {"group", play.group},
                             {"load", play.load->name}, {"fraction", crossing.fraction},
                             {"level", crossing.level}, {"reference", crossing.reference},
                             {"model", crossing.model}, {"missing", crossing.missing},
                             {"ratio", crossing.ratio}});
    }
    json& trace = played.traces[play.load->name];
    trace["reference"] = {{"time", play.load->reference.time}, {"v", play.load->reference.voltage}};
    trace[play.form]   = {{"time", model.time}, {"v", model.voltage}};
  }
  return played;
}

// the worst ratio and the count of a set of crossings, printed as
// <name>_worst_ratio and <name>_crossings; a missing crossing counts at its
// lower bound in the ratio and not at all in the count
json report_crossings(const std::string& name, const std::vector<ibis::Crossing>& crossings) {
  ibis::WorstCrossing worst = ibis::worst_crossing(crossings);
  size_t found = 0;
  for (const auto& crossing : crossings) found += crossing.missing ? 0 : 1;
  std::cout << name << "_worst_ratio = " << worst.crossing.ratio << "\n"
            << name << "_crossings = " << found << "\n";
  return json{{"worst_ratio", worst.crossing.ratio}, {"crossings", found},
              {"missing", crossings.size() - found}};
}

// Every extracted Ku and Kd at the end of its edge against 1 (on) or 0
// (off): the scheduled models' own reading, without clamps and C_comp, and
// the top model's single-stage reading with them; printed as
// edges_end_worst_ratio and edges_end_points
json report_ends(const BenchInputs& inputs) {
  const ibis::Model& top = inputs.model();
  const int column       = inputs.reference.corner.column;
  const double vpu_ref   = top.voltage_range[column];
  std::vector<ibis::ModelEndError> errors =
      ibis::model_end_errors(top, column, vpu_ref, true);
  for (const auto& row : top.driver_schedule) {
    const ibis::Model* model = inputs.file.find_model(row.model);
    if (model == nullptr)
      throw std::runtime_error(inputs.ibis_file + ": no model " + row.model + " scheduled by " +
                               top.name);
    auto own = ibis::model_end_errors(*model, column, vpu_ref, false);
    errors.insert(errors.end(), own.begin(), own.end());
  }

  std::vector<double> ratios;
  json rows = json::array();
  for (const auto& error : errors) {
    ratios.push_back(error.end.ratio);
    rows.push_back({{"model", error.model}, {"edge", error.rising ? "rise" : "fall"},
                    {"v_fixture", error.v_fixture}, {"side", error.end.side},
                    {"time", error.end.time}, {"voltage", error.end.voltage},
                    {"target", error.end.target}, {"value", error.end.value},
                    {"error", error.end.error}, {"bound", error.end.bound},
                    {"ratio", error.end.ratio}});
  }
  characterise::Worst worst = characterise::worst_of(ratios);
  std::cout << "edges_end_worst_ratio = " << worst.ratio << "\n"
            << "edges_end_points = " << ratios.size() << "\n";
  return json{{"worst_ratio", worst.ratio}, {"points", ratios.size()},
              {"worst", rows.at(worst.index)}, {"rows", rows}};
}

}  // namespace

bool edges_passed(const json& result) {
  bool passed = true;
  for (const auto& [figure, limit] :
       {std::pair<const char*, double>{"self", 1.0}, {"held_out", 1.0},
        {"held_out_resistor_fall", ibis::resistor_fall_ratio_limit}, {"single_stage_self", 1.0}})
    passed = passed && result.at(figure).at("worst_ratio").get<double>() <= limit &&
             result.at(figure).at("missing").get<size_t>() == 0;
  return passed && result.at("end").at("worst_ratio").get<double>() <= 1.0;
}

// ---------------------------------------------------------------------------
// edges: the staged model on its own fixtures and on the held-out loads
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
  const size_t model_group = add_model_worker(pool, reference.folder + "/run-model-edges");

  // the top model's own four fixture waveforms, as written
  std::vector<Load> own;
  for (const auto* tables : {&top.rising, &top.falling})
    for (const auto& wave : *tables) {
      bool rising = tables == &top.rising;
      char name[64];
      std::snprintf(name, sizeof name, "%s_%gohm_to_%gV", rising ? "rise" : "fall",
                    wave.r_fixture, wave.v_fixture[column]);
      Load fixture;
      fixture.name      = name;
      fixture.rising    = rising;
      fixture.r_load    = wave.r_fixture;
      fixture.v_term    = wave.v_fixture[column];
      fixture.reference = ibis::trace_of(wave, column, top.name + " " + name);
      own.push_back(fixture);
    }
  if (own.size() != 4)
    throw std::runtime_error(top.name + " has " + std::to_string(own.size()) +
                             " fixture waveforms, not two an edge");

  // the held-out loads on the transistor pad, 50 ohm to VDDIO/2 first
  std::vector<ibis::Load> loads =
      ibis::read_loads(characterise::source_directory() + "/decks/loads_io_strong.txt");
  json steps = json::object();
  std::vector<Load> held_out, resistor_fall;
  for (const auto& edge : reference_edges(pool, inputs, loads, steps))
    (edge.resistor_to_rail && !edge.rising ? resistor_fall : held_out).push_back(edge);

  Played played = play_loads(pool, model_group, inputs,
                             {{"own", &own}, {"held_out", &held_out},
                              {"resistor_fall", &resistor_fall}});

  json result = {{"generator", "gadrive edges"}, {"model", top.name}, {"corner", corner.name},
                 {"ibis", ibis_file}, {"reference_netlist", reference.netlist},
                 {"rows", played.rows}, {"reference_steps", steps}};
  result["self"]     = report_crossings("edges_self", played.figures["staged own"]);
  result["held_out"] = report_crossings("edges_held_out", played.figures["staged held_out"]);
  result["held_out_resistor_fall"] = report_crossings("edges_held_out_resistor_fall",
                                                      played.figures["staged resistor_fall"]);

  // The single-stage reading is gated on the fixtures it was extracted from.
  // On the held-out loads it is a compatibility figure for simulators
  // without [Driver Schedule], printed and kept but held to no limit.
  result["single_stage_self"] = report_crossings("edges_single_stage_self",
                                                 played.figures["single_stage own"]);
  std::vector<ibis::Crossing> single_stage = played.figures["single_stage held_out"];
  for (const auto& crossing : played.figures["single_stage resistor_fall"])
    single_stage.push_back(crossing);
  result["single_stage_held_out"] = report_crossings("edges_single_stage_held_out", single_stage);
  json by_load = json::object();
  for (const auto& load : loads)
    by_load[load.name] =
        ibis::worst_crossing(played.by_load.at("single_stage " + load.name)).crossing.ratio;
  result["single_stage_held_out"]["by_load"] = by_load;

  result["end"] = report_ends(inputs);

  result["passed"] = edges_passed(result);
  const std::string stem = paths.build + "/edges/" + corner.name + "/" + top.name;
  characterise::write_json_atomic(stem + ".json", result);
  characterise::write_json_atomic(stem + ".traces.json", played.traces);
  return 0;
}

// ---------------------------------------------------------------------------
// user loads: the same playback on a list of the user's own
// ---------------------------------------------------------------------------
int run_user_loads(const BenchInputs& inputs, const std::string& path, int jobs) {
  const ibis::Model& top = inputs.model();
  const auto& corner     = inputs.reference.corner;
  if (top.driver_schedule.empty())
    throw std::runtime_error(inputs.ibis_file + ": " + top.name + " has no [Driver Schedule]");
  std::vector<ibis::Load> loads = ibis::read_loads(path);

  spice::Pool pool(jobs);
  const size_t model_group = add_model_worker(pool, inputs.reference.folder + "/run-model-user");
  json steps = json::object();
  std::vector<Load> user   = reference_edges(pool, inputs, loads, steps);
  Played played            = play_loads(pool, model_group, inputs, {{"user", &user}});

  json result = {{"generator", "gadrive playback --loads"}, {"model", top.name},
                 {"corner", corner.name}, {"loads", path}, {"rows", played.rows},
                 {"reference_steps", steps}};
  result["staged"]       = report_crossings("user_loads", played.figures["staged user"]);
  result["single_stage"] = report_crossings("user_loads_single_stage",
                                            played.figures["single_stage user"]);
  const std::string stem = inputs.paths.build + "/user_loads/" + corner.name + "/" + top.name;
  characterise::write_json_atomic(stem + ".json", result);
  characterise::write_json_atomic(stem + ".traces.json", played.traces);
  return 0;
}

}  // namespace gadrive::cli
