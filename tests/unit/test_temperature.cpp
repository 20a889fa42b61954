// ---------------------------------------------------------------------------
// test_temperature.cpp  requests at a temperature, and the temperature search
// ---------------------------------------------------------------------------
#include <cmath>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "characterise/bench.h"
#include "characterise/corners.h"
#include "characterise/fixture.h"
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
