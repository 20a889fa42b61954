// ---------------------------------------------------------------------------
// test_temperature.cpp  requests at a temperature, and the temperature search
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "characterise/bench.h"
#include "characterise/corners.h"
#include "characterise/fixture.h"
#include "characterise/temperature.h"
#include "spice/pool.h"
#include "support.h"

namespace characterise = gadrive::characterise;
namespace spice        = gadrive::spice;

using gadrive::test::contains;
using gadrive::test::error_of;
using gadrive::test::fresh_folder;
using json = nlohmann::json;

namespace {

std::string case_path(const std::string& name) {
  return std::string(GADRIVE_SOURCE_DIR) + "/tests/cases/" + name;
}

// resistor_pad.spice: PAD to ground through 1 kohm at 27 C, rising 0.4% a
// degree, so 0.4 V on PAD draws 0.4 V / (1 kohm (1 + 0.004 (T - 27)))
double resistor_current(double temperature) {
  return 0.4 / (1e3 * (1 + 0.004 * (temperature - 27)));
}

characterise::Mode resistor_mode() {
  characterise::Mode mode;
  mode.model         = "resistor";
  mode.cell          = "resistor_pad";
  mode.model_type    = "I/O";
  mode.pad           = "PAD";
  mode.data_pin      = "OUT";
  mode.enable_pin    = "OE_N";
  mode.enable_active = "0";
  mode.vector        = {{"OE_N", "0"}};
  mode.rails         = {{"VDDIO", "vddio"}, {"VCCD", "vccd"}, {"VSSD", "0"}};
  return mode;
}

// one worker on the resistor pad at tt (25 C by the deck's .temp line)
struct ResistorPad {
  spice::Pool pool{1};
  size_t      group = 0;

  explicit ResistorPad(const std::string& name) {
    const characterise::Corner& tt = characterise::corner_named("tt");
    characterise::FixtureInputs inputs{"", case_path("temperature/resistor_pad.spice"), true,
                                       {"PAD", "OUT", "OE_N", "VDDIO", "VCCD", "VSSD"}, ""};
    const std::string deck = characterise::fixture_deck(resistor_mode(), tt, inputs);
    group = pool.add(name, fresh_folder("temperature", name), spice::Settings{},
                     characterise::fixture_setup(deck, "fixture"),
                     characterise::fixture_handler(tt));
  }
};

json points_at(const std::vector<double>& temperatures) {
  return {{"op", "temperatures"}, {"data", 0.0}, {"enable", 0.0}, {"pad", 0.4},
          {"temperatures", temperatures}};
}

}  // namespace

// ---------------------------------------------------------------------------
// Requests at a temperature
// ---------------------------------------------------------------------------

// Each point runs at its own temperature, in the order given, and a request
// after them runs at the corner's 25 C again.
TEST(TemperatureRequest, PointsRunAtTheirTemperaturesAndTheCornerComesBack) {
  ResistorPad pad("points");
  auto replies = pad.pool.run({{pad.group, points_at({125, -40, 85})},
                               {pad.group, points_at({25})}});
  const auto current = replies[0].at("current").get<std::vector<double>>();
  ASSERT_EQ(current.size(), 3u);
  EXPECT_NEAR(current[0], resistor_current(125), 1e-9);
  EXPECT_NEAR(current[1], resistor_current(-40), 1e-9);
  EXPECT_NEAR(current[2], resistor_current(85), 1e-9);
  EXPECT_NEAR(replies[1].at("current")[0].get<double>(), resistor_current(25), 1e-9);

  // a plain operating point after them is at the deck's 25 C
  json levels = {{"op", "levels"}, {"data", 0.0}, {"enable", 0.0}, {"pad", 0.4},
                 {"nodes", {"vsense#branch"}}};
  auto plain = pad.pool.run({{pad.group, levels}});
  EXPECT_NEAR(plain[0].at("levels").at("vsense#branch").get<double>(), resistor_current(25), 1e-9);
}

// Any request takes "temperature", and the next one is at the corner's again.
TEST(TemperatureRequest, AnyRequestRunsAtItsTemperatureOnce) {
  ResistorPad pad("any");
  json levels = {{"op", "levels"}, {"data", 0.0}, {"enable", 0.0}, {"pad", 0.4},
                 {"nodes", {"vsense#branch"}}};
  json hot     = levels;
  hot["temperature"] = 125.0;
  auto replies = pad.pool.run({{pad.group, hot}});
  replies.push_back(pad.pool.run({{pad.group, levels}})[0]);
  EXPECT_NEAR(replies[0].at("levels").at("vsense#branch").get<double>(), resistor_current(125),
              1e-9);
  EXPECT_NEAR(replies[1].at("levels").at("vsense#branch").get<double>(), resistor_current(25),
              1e-9);
}

// An empty list fails, and the corner's temperature still comes back.
TEST(TemperatureRequest, EmptyListFailsAndTheCornerComesBack) {
  ResistorPad pad("empty");
  const std::string error = error_of([&] { pad.pool.run({{pad.group, points_at({})}}); });
  EXPECT_TRUE(contains(error, "no temperature")) << error;
  auto replies = pad.pool.run({{pad.group, points_at({25})}});
  EXPECT_NEAR(replies[0].at("current")[0].get<double>(), resistor_current(25), 1e-9);
}

// ---------------------------------------------------------------------------
// The golden-section search
// ---------------------------------------------------------------------------
namespace {

using characterise::Extreme;
using characterise::TemperaturePoint;

// the samples of f, then golden-section steps until the bracket is 1 C
TemperaturePoint searched(const std::function<double(double)>& f, Extreme extreme,
                          bool reversed = false) {
  std::vector<TemperaturePoint> samples;
  for (double t : characterise::temperature_samples()) samples.push_back({t, f(t)});
  if (reversed) std::reverse(samples.begin(), samples.end());
  auto search = characterise::search_from_samples(samples, extreme);
  while (!search.done()) search.give(f(search.next()));
  return search.best();
}

}  // namespace

TEST(TemperatureSearch, InteriorWeakestIsFoundWithinOneDegree) {
  auto f    = [](double t) { return std::fabs(t - 37.3) + 1.0; };
  auto best = searched(f, Extreme::weakest);
  EXPECT_NEAR(best.temperature, 37.3, 1.0);
}

TEST(TemperatureSearch, InteriorStrongestIsFoundWithinOneDegree) {
  auto f    = [](double t) { return 10.0 - (t - 61.0) * (t - 61.0) / 1000.0; };
  auto best = searched(f, Extreme::strongest);
  EXPECT_NEAR(best.temperature, 61.0, 1.0);
}

TEST(TemperatureSearch, ExtremeAtTheRangeEndsIsTheEndExactly) {
  auto rising = [](double t) { return 100.0 + t; };
  EXPECT_EQ(searched(rising, Extreme::weakest).temperature, -40.0);
  EXPECT_EQ(searched(rising, Extreme::strongest).temperature, 125.0);
  auto falling = [](double t) { return 300.0 - t; };
  EXPECT_EQ(searched(falling, Extreme::weakest).temperature, 125.0);
  EXPECT_EQ(searched(falling, Extreme::strongest).temperature, -40.0);
}

// a flat function: every tie goes to the lower temperature, whatever the
// order the samples came in
TEST(TemperatureSearch, FlatFunctionGivesTheSameInBothOrders) {
  auto flat = [](double) { return 5.0; };
  for (auto extreme : {Extreme::weakest, Extreme::strongest}) {
    EXPECT_EQ(searched(flat, extreme).temperature, -40.0);
    EXPECT_EQ(searched(flat, extreme, true).temperature, -40.0);
  }
}

// [0, 85] to 1 C takes 11 evaluations: 85 x 0.618^10 = 0.69 C, and
// 85 x 0.618^9 = 1.12 C
TEST(TemperatureSearch, OneStepMoreThanItsCountFails) {
  auto run = [](int steps) {
    characterise::GoldenSection search(0.0, 85.0, Extreme::weakest, 1.0, steps);
    while (!search.done()) search.give(search.next());
    return search.steps();
  };
  EXPECT_EQ(run(11), 11);
  const std::string error = error_of([&] { run(10); });
  EXPECT_TRUE(contains(error, "after 10 evaluations")) << error;
}

TEST(TemperatureSearch, NotANumberFailsNamingTheTemperature) {
  characterise::GoldenSection search(0.0, 85.0, Extreme::weakest);
  const double at = search.next();
  const std::string error = error_of([&] { search.give(NAN); });
  EXPECT_TRUE(contains(error, "is not a number")) << error;
  EXPECT_NE(at, 0.0);
}

TEST(TemperaturePick, UnequalValuesInBothOrders) {
  const TemperaturePoint a{85.0, 1.0}, b{125.0, 2.0};
  EXPECT_TRUE(characterise::better(Extreme::weakest, a, b));
  EXPECT_FALSE(characterise::better(Extreme::weakest, b, a));
  EXPECT_TRUE(characterise::better(Extreme::strongest, b, a));
  EXPECT_FALSE(characterise::better(Extreme::strongest, a, b));
  EXPECT_EQ(characterise::best_of(Extreme::weakest, {a, b}).temperature, 85.0);
  EXPECT_EQ(characterise::best_of(Extreme::weakest, {b, a}).temperature, 85.0);
  EXPECT_EQ(characterise::best_of(Extreme::strongest, {a, b}).temperature, 125.0);
  EXPECT_EQ(characterise::best_of(Extreme::strongest, {b, a}).temperature, 125.0);
}

TEST(TemperaturePick, TiesGoToTheLowerTemperatureInBothOrders) {
  const TemperaturePoint a{85.0, 1.0}, b{125.0, 1.0};
  for (auto extreme : {Extreme::weakest, Extreme::strongest}) {
    EXPECT_EQ(characterise::best_of(extreme, {a, b}).temperature, 85.0);
    EXPECT_EQ(characterise::best_of(extreme, {b, a}).temperature, 85.0);
  }
}

TEST(TemperaturePick, EmptyOrGarbledPointsFail) {
  EXPECT_TRUE(contains(error_of([] { characterise::best_of(Extreme::weakest, {}); }),
                       "no temperature point"));
  EXPECT_TRUE(contains(
      error_of([] { characterise::best_of(Extreme::weakest, {{25.0, 1.0}, {85.0, NAN}}); }),
      "at 85 C is not a number"));
}

TEST(TemperaturePick, BracketIsTheBestSamplesNeighbours) {
  std::vector<TemperaturePoint> samples = {{-40, 5}, {0, 4}, {25, 3}, {85, 4}, {125, 6}};
  EXPECT_EQ(characterise::bracket_around(samples, Extreme::weakest), std::make_pair(0.0, 85.0));
  EXPECT_EQ(characterise::bracket_around(samples, Extreme::strongest),
            std::make_pair(85.0, 125.0));
  std::reverse(samples.begin(), samples.end());
  EXPECT_EQ(characterise::bracket_around(samples, Extreme::weakest), std::make_pair(0.0, 85.0));
}

TEST(TemperaturePick, TypicalColumnHasNoExtreme) {
  EXPECT_EQ(characterise::extreme_of_column(1), Extreme::weakest);
  EXPECT_EQ(characterise::extreme_of_column(2), Extreme::strongest);
  EXPECT_TRUE(contains(error_of([] { characterise::extreme_of_column(0); }), "typical"));
}

// ---------------------------------------------------------------------------
// Corners over sides
// ---------------------------------------------------------------------------
namespace {

characterise::SideCurrents side_of(const std::string& side, std::map<double, double> current) {
  return {"gpiov2_dm6_fast", side, std::move(current)};
}

}  // namespace

// each side weighs by its own current at 25 C
TEST(TemperatureCorner, ScoreIsTheMeanOfEachSidesShare) {
  std::vector<characterise::SideCurrents> sides = {side_of("pulldown", {{25, 0.02}, {125, 0.015}}),
                                                   side_of("pullup", {{25, 0.01}, {125, 0.009}})};
  EXPECT_NEAR(characterise::corner_score(sides, 125), (0.75 + 0.9) / 2, 1e-12);
  EXPECT_NEAR(characterise::corner_score(sides, 25), 1.0, 1e-12);
}

TEST(TemperatureCorner, SideWithoutItsTypicalCurrentFailsNamingIt) {
  std::vector<characterise::SideCurrents> sides = {side_of("pullup", {{125, 0.009}})};
  const std::string error = error_of([&] { characterise::corner_score(sides, 125); });
  EXPECT_TRUE(contains(error, "gpiov2_dm6_fast pullup: no current at 25 C")) << error;
}

// more than 5 C from the corner's temperature is listed, 5 C is not
TEST(TemperatureCorner, SideJustPastFiveDegreesIsListed) {
  std::vector<characterise::SideCurrents> sides = {
      side_of("pulldown", {{25, 0.02}, {125, 0.015}}), side_of("pullup", {{25, 0.01}, {125, 0.009}})};
  std::vector<TemperaturePoint> own = {{120.0, 0.0151}, {119.99, 0.0089}};
  auto spread = characterise::spread_sides(sides, own, 125.0);
  ASSERT_EQ(spread.size(), 1u);
  EXPECT_EQ(spread[0].side, "pullup");
  EXPECT_DOUBLE_EQ(spread[0].own_current, 0.0089);
  EXPECT_DOUBLE_EQ(spread[0].corner_current, 0.009);
}

// a weaker neighbour (min) or a stronger one (max) past the current bound,
// 5% of 20 mA = 1 mA here, and one just inside it
TEST(TemperatureCorner, NeighbourJustPastTheBoundIsWorse) {
  auto weaker = [](double by) {
    return side_of("pulldown", {{124, 0.02 - by}, {125, 0.02}, {85, 0.025}});
  };
  EXPECT_GT(characterise::worse_ratio(weaker(1.001e-3), 125, Extreme::weakest).ratio, 1.0);
  EXPECT_LT(characterise::worse_ratio(weaker(0.999e-3), 125, Extreme::weakest).ratio, 1.0);
  EXPECT_EQ(characterise::worse_ratio(weaker(1.001e-3), 125, Extreme::weakest).temperature, 124);

  auto stronger = [](double by) {
    return side_of("pullup", {{-40, 0.02}, {-39, 0.02 + by}, {0, 0.015}});
  };
  EXPECT_GT(characterise::worse_ratio(stronger(1.001e-3), -40, Extreme::strongest).ratio, 1.0);
  EXPECT_LT(characterise::worse_ratio(stronger(0.999e-3), -40, Extreme::strongest).ratio, 1.0);
  // no checked temperature is worse: zero, at the configured one
  auto none = characterise::worse_ratio(stronger(-1e-3), -40, Extreme::strongest);
  EXPECT_EQ(none.ratio, 0.0);
  EXPECT_EQ(none.temperature, -40.0);
}

TEST(TemperatureCorner, CheckWithoutItsConfiguredPointFails) {
  auto side = side_of("pulldown", {{124, 0.02}});
  const std::string error =
      error_of([&] { characterise::worse_ratio(side, 125, Extreme::weakest); });
  EXPECT_TRUE(contains(error, "no current at 125 C")) << error;
}

TEST(TemperatureCorner, CheckTemperaturesStayInTheRange) {
  EXPECT_EQ(characterise::check_temperatures(125),
            (std::vector<double>{125, 124, 85, 25, 0, -40}));
  EXPECT_EQ(characterise::check_temperatures(-40),
            (std::vector<double>{-40, -39, 0, 25, 85, 125}));
  EXPECT_EQ(characterise::check_temperatures(30),
            (std::vector<double>{30, 29, 31, 25, 0, 85, -40, 125}));
  EXPECT_TRUE(contains(error_of([] { characterise::check_temperatures(126); }), "outside"));
}
