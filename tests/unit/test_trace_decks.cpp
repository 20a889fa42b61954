// ---------------------------------------------------------------------------
// test_trace_decks.cpp  held and following gate cuts in ngspice
// ---------------------------------------------------------------------------
#include <cmath>
#include <functional>
#include <string>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "characterise/fixture.h"
#include "netlist/netlist.h"
#include "spice/pool.h"
#include "spice/session.h"
#include "support.h"
#include "trace/drivers.h"

namespace spice = gadrive::spice;
namespace trace = gadrive::trace;
using json      = nlohmann::json;

namespace {

// a held-off segment's drain current: a few gmin-picoamperes, against the
// milliamperes of an on segment
constexpr double off_current = 1e-11;

std::string case_path(const std::string& name) {
  return std::string(GADRIVE_SOURCE_DIR) + "/tests/cases/trace/" + name;
}

// The held stage with level-1 devices: A low puts every pull-down gate at
// VDD and every pull-up gate at VDD, so the pull-downs are on; PAD at 1 V.
std::string stage_deck(const trace::Edits& edits, trace::Drivers& drivers) {
  gadrive::netlist::Library library = gadrive::netlist::read_spice(case_path("held_stage.spice"));
  drivers = trace::find_drivers(library, "held_top", "PAD", {{"VDD", "vddio"}, {"VSS", "0"}});
  std::string text = gadrive::netlist::hierarchy_text(library, "held_top");
  return "* held stage\n.include " + case_path("level1_devices.spice") + "\n" +
         trace::edit_hierarchy(text, drivers, edits) +
         "\nVdd vdd 0 3.3\nVa a 0 0\nVpad pad 0 1.0\nXdut pad a vdd 0 held_top\n.end\n";
}

// operating points in a forked worker, after each list of alters
json run_points(const std::string& deck, const std::vector<std::string>& vectors,
                const std::vector<std::vector<std::string>>& alters, const std::string& name) {
  spice::Worker worker(
      "trace-deck", gadrive::test::fresh_folder("trace_decks", name), spice::Settings{},
      [](spice::Session&) {},
      [deck, vectors, alters](spice::Session& session, const json&) {
        session.load(deck, "held");
        json points = json::array();
        for (const auto& list : alters) {
          for (const auto& command : list) session.command(command);
          session.command("op");
          json point = json::object();
          for (const auto& vector : vectors) point[vector] = session.real_vector(vector).at(0);
          points.push_back(point);
          session.destroy_plots();
        }
        return json{{"points", points}};
      });
  return worker.call(json{{"op", "run"}}).at("points");
}

std::string branch(const trace::Drivers& drivers, const std::string& segment, trace::Side side) {
  auto names = trace::drain_branches(drivers, segment, side, "xdut");
  EXPECT_EQ(names.size(), 1u);
  return names.empty() ? "" : names[0];
}

}  // namespace

TEST(TraceDecks, HeldOffSegmentCarriesNoDrainCurrent) {
  trace::Drivers drivers;
  trace::Edits edits;
  edits.holds         = {{"pd<2>", trace::Level::off}, {"pu<2>", trace::Level::off}};
  edits.drain_sources = true;
  std::string deck  = stage_deck(edits, drivers);
  std::string s1_pd = branch(drivers, "s1", trace::Side::pull_down);
  std::string s2_pd = branch(drivers, "s2", trace::Side::pull_down);
  std::string s2_pu = branch(drivers, "s2", trace::Side::pull_up);
  json point = run_points(deck, {s1_pd, s2_pd, s2_pu}, {{}}, "held")[0];

  // s1's pull-down is on and draws from PAD at 1 V; s2, held off, carries
  // only what ngspice's gmin of 1e-12 S passes across its drain junctions
  // (1 V and 2.3 V)
  EXPECT_GT(point[s1_pd].get<double>(), 1e-4);
  EXPECT_LT(std::fabs(point[s2_pd].get<double>()), off_current);
  EXPECT_LT(std::fabs(point[s2_pu].get<double>()), off_current);
}

TEST(TraceDecks, FollowingCutMatchesTheUncutStageAndHoldsAtGainZero) {
  trace::Drivers drivers;
  trace::Edits drains;
  drains.drain_sources = true;
  trace::Edits follow = drains;
  follow.holds = {{"pd<2>", trace::Level::follow}, {"pu<2>", trace::Level::follow}};

  std::string uncut = stage_deck(drains, drivers);
  std::string s2_pd = branch(drivers, "s2", trace::Side::pull_down);
  std::string cut   = stage_deck(follow, drivers);
  const std::string gain = "alter e.xdut." + std::string("ecut_pd_2") + " gain = ";

  double reference = run_points(uncut, {s2_pd}, {{}}, "uncut")[0][s2_pd].get<double>();
  json points = run_points(cut, {s2_pd}, {{gain + "1"}, {gain + "0"}, {gain + "1"}}, "follow");
  // gain 1: the cut gate follows its driver, as if uncut
  EXPECT_GT(reference, 1e-4);
  EXPECT_NEAR(points[0][s2_pd].get<double>(), reference, 1e-9 * reference);
  // gain 0: held at its off rail, no current; then back
  EXPECT_LT(std::fabs(points[1][s2_pd].get<double>()), off_current);
  EXPECT_NEAR(points[2][s2_pd].get<double>(), reference, 1e-9 * reference);
}
