// ---------------------------------------------------------------------------
// test_settings.cpp  simulator settings against fine references
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "characterise/fixture.h"
#include "characterise/tables.h"
#include "spice/pool.h"
#include "spice/session.h"
#include "support.h"

namespace characterise = gadrive::characterise;
namespace spice        = gadrive::spice;
using json             = nlohmann::json;
using Vectors          = std::map<std::string, std::vector<double>>;

using gadrive::test::fresh_folder;

namespace {

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

// DC agreement: 0.01% of the reference current or 1 nA
constexpr double current_fraction = 1e-4;
constexpr double current_floor    = 1e-9;

// edge crossings: 1% of their time from the input edge
constexpr double timing_fraction = 0.01;

const std::string dc_sweep      = "dc vsweep -1 3.3 0.05";
const std::string dc_currents[] = {"vmos#branch", "vdiode#branch"};

// a deck of tests/cases/session with the kit's tt models in place of {models}
std::string kit_deck(const std::string& name) {
  const char* root = std::getenv("PDK_ROOT");
  if (root == nullptr || *root == '\0') throw std::runtime_error("PDK_ROOT is not set");
  const std::string library = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
  const std::string text =
      characterise::read_text(std::string(GADRIVE_SOURCE_DIR) + "/tests/cases/session/" + name);
  return characterise::render(text, {{"models", characterise::models_header(library, "tt")}});
}

// One deck, one analysis, in a worker of its own: the settings are fixed
// when the session opens.
Vectors simulate(const std::string& run_name, const spice::Settings& settings,
                 const std::string& deck, const std::string& analysis,
                 const std::vector<std::string>& names) {
  spice::Worker worker(
      run_name, fresh_folder("settings", run_name), settings, [](spice::Session&) {},
      [run_name, deck, analysis, names](spice::Session& session, const json&) {
        session.load(deck, run_name);
        session.command(analysis);
        json reply = json::object();
        for (const auto& name : names) reply[name] = session.real_vector(name);
        return reply;
      });
  json    reply = worker.call(json{{"op", "run"}});
  Vectors vectors;
  for (const auto& name : names) vectors[name] = reply.at(name).get<std::vector<double>>();
  return vectors;
}

void expect_same_currents(const Vectors& run, const Vectors& reference) {
  for (const auto& name : dc_currents) {
    const auto& values = run.at(name);
    const auto& truth  = reference.at(name);
    ASSERT_EQ(values.size(), truth.size()) << name;
    double worst = 0;
    for (size_t k = 0; k < truth.size(); ++k) {
      double bound = std::max(current_fraction * std::fabs(truth[k]), current_floor);
      worst        = std::max(worst, std::fabs(values[k] - truth[k]) / bound);
      EXPECT_LE(std::fabs(values[k] - truth[k]), bound)
          << name << " at " << reference.at("v-sweep")[k] << " V: " << values[k] << " against "
          << truth[k];
    }
    ::testing::Test::RecordProperty(name + "_worst_share_of_bound", std::to_string(worst));
  }
}

// the 20, 50 and 80% crossings of an output edge, timed from the input's
// 50% crossing; levels are the output just before and well after the edge
std::vector<double> edge_delays(const Vectors& run, double input_level, double before,
                                double settled) {
  const auto& time   = run.at("time");
  const auto& input  = run.at("in");
  const auto& output = run.at("out");
  const double from  = characterise::interpolate(time, output, before);
  const double to    = characterise::interpolate(time, output, settled);
  const double edge  = characterise::crossing_time(time, input, input_level, before);
  std::vector<double> delays;
  for (double share : {0.2, 0.5, 0.8})
    delays.push_back(characterise::crossing_time(time, output, from + share * (to - from), edge) -
                     edge);
  return delays;
}

}  // namespace

// ---------------------------------------------------------------------------
// DC tolerances
// ---------------------------------------------------------------------------

TEST(Settings, DefaultTolerancesMatchTightDcSweep) {
  const std::string deck = kit_deck("settings_dc.sp");
  const std::vector<std::string> names = {"v-sweep", dc_currents[0], dc_currents[1]};

  spice::Settings tight;
  tight.reltol = 1e-7;
  tight.abstol = 1e-14;

  Vectors run       = simulate("dc_default", spice::Settings{}, deck, dc_sweep, names);
  Vectors reference = simulate("dc_tight", tight, deck, dc_sweep, names);
  ASSERT_EQ(run.at("v-sweep").size(), 87u);
  expect_same_currents(run, reference);
}

TEST(Settings, HspiceBehaviourGivesSameDcCurrents) {
  const std::string deck = kit_deck("settings_dc.sp");
  const std::vector<std::string> names = {"v-sweep", dc_currents[0], dc_currents[1]};

  spice::Settings hspice;
  hspice.behaviour = "hsa";

  Vectors run       = simulate("dc_hsa", hspice, deck, dc_sweep, names);
  Vectors reference = simulate("dc_spe", spice::Settings{}, deck, dc_sweep, names);
  expect_same_currents(run, reference);
}

// ---------------------------------------------------------------------------
// Transient step and solver
// ---------------------------------------------------------------------------

TEST(Settings, FiftyPicosecondStepMatchesFiveOnEdges) {
  const std::string deck = kit_deck("settings_edge.sp");
  const std::vector<std::string> names = {"time", "in", "out"};

  Vectors run       = simulate("edge_50ps", spice::Settings{}, deck, "tran 100p 20n 0 50p", names);
  Vectors reference = simulate("edge_5ps", spice::Settings{}, deck, "tran 10p 20n 0 5p", names);

  // output falling from 0.5 ns, rising from 5.6 ns
  const double input_level = 1.65;
  const std::vector<std::pair<double, double>> edges = {{0.5e-9, 5.5e-9}, {5.6e-9, 20e-9}};
  const char* shares[] = {"20%", "50%", "80%"};
  double      worst    = 0;
  for (const auto& [before, settled] : edges) {
    auto delays = edge_delays(run, input_level, before, settled);
    auto truth  = edge_delays(reference, input_level, before, settled);
    for (size_t k = 0; k < truth.size(); ++k) {
      ASSERT_GT(truth[k], 0.0);
      worst = std::max(worst, std::fabs(delays[k] - truth[k]) / (timing_fraction * truth[k]));
      EXPECT_NEAR(delays[k], truth[k], timing_fraction * truth[k])
          << shares[k] << " crossing of the edge after " << before * 1e9 << " ns";
    }
  }
  RecordProperty("worst_share_of_bound", std::to_string(worst));
}

TEST(Settings, GrowingStepAfterTheEdgeMatchesFiveOnCrossingsAndLevel) {
  const std::string deck = kit_deck("settings_edge.sp");
  const std::vector<std::string> names = {"time", "in", "out"};
  Vectors reference = simulate("grow_5ps", spice::Settings{}, deck, "tran 10p 6n 0 5p", names);

  // the falling output edge after the input rises at 0.5 ns
  const double input_level = 1.65;
  const double before = 0.5e-9, settled = 5.5e-9;
  const double from = characterise::interpolate(reference.at("time"), reference.at("out"), before);
  const double to   = characterise::interpolate(reference.at("time"), reference.at("out"), settled);
  const double release = from + 0.8 * (to - from);

  // held to 50 ps until the 80% level, then up to 200 ps, in two windows
  spice::Worker worker(
      "grow", fresh_folder("settings", "grow"), spice::Settings{}, [](spice::Session&) {},
      [deck, release](spice::Session& session, const json&) {
        session.load(deck, "grow");
        session.set_step_limit(50e-12, 0.5e-9, "out", release, false);
        session.command("stop when time > 2n");
        session.command("tran 100p 6n 0 200p");
        session.command("delete all");
        session.command("stop when time > 5.5n");
        session.command("resume");
        session.command("delete all");
        json reply = {{"time", session.real_vector("time")}, {"in", session.real_vector("in")},
                      {"out", session.real_vector("out")},
                      {"lifted", session.step_limit_lifted_at()}};
        session.clear_step_limit();
        return reply;
      });
  json reply = worker.call(json{{"op", "run"}});
  Vectors run;
  for (const auto& name : names) run[name] = reply.at(name).get<std::vector<double>>();

  // the limit was lifted after the edge, and the tail took longer steps
  const double lifted = reply.at("lifted").get<double>();
  EXPECT_GT(lifted, before);
  EXPECT_LT(lifted, settled);
  const auto& time = run.at("time");
  ASSERT_GT(time.size(), 3u);
  EXPECT_NEAR(time.back(), settled, 200e-12);
  double longest = 0;
  for (size_t k = 1; k < time.size(); ++k)
    if (time[k - 1] >= lifted) longest = std::max(longest, time[k] - time[k - 1]);
  EXPECT_GT(longest, 50e-12);

  auto delays = edge_delays(run, input_level, before, settled);
  auto truth  = edge_delays(reference, input_level, before, settled);
  const char* shares[] = {"20%", "50%", "80%"};
  for (size_t k = 0; k < truth.size(); ++k)
    EXPECT_NEAR(delays[k], truth[k], timing_fraction * truth[k]) << shares[k] << " crossing";
  // a tenth of the settling test's bound, 1% of the level, at the window's end
  const double end = characterise::interpolate(reference.at("time"), reference.at("out"), time.back());
  EXPECT_NEAR(run.at("out").back(), end, 0.1 * 0.01 * std::fabs(end));
}
