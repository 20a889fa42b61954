// ---------------------------------------------------------------------------
// test_thresholds.cpp  Vinh and Vinl from a threshold walk's reply
// ---------------------------------------------------------------------------
#include <cmath>
#include <stdexcept>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "characterise/characterise.h"
#include "characterise/corners.h"

namespace characterise = gadrive::characterise;
using json             = nlohmann::json;

namespace {

// a walk reply at tt: PAD 0 V to 3.3 V and back in 10 mV steps, IN switching
// up at `up` and down at `down` (a buffer with hysteresis)
json walk_reply(double up, double down, int extra_rising_crossings = 0) {
  const auto& corner = characterise::corner_named("tt");
  const int divisions = 330;
  std::vector<double> pad, in;
  bool high = false;
  for (int k = 0; k <= 2 * divisions; ++k) {
    double level = k <= divisions ? corner.vddio * k / divisions
                                  : corner.vddio * (2 * divisions - k) / divisions;
    if (k <= divisions && level >= up) high = true;
    if (k > divisions && level <= down) high = false;
    pad.push_back(level);
    in.push_back(high ? corner.vccd : 0.0);
  }
  // a glitch back down and up again on the rising half
  if (extra_rising_crossings > 0) in[divisions - 5] = 0.0;
  return json{{"pad", pad}, {"current", std::vector<double>(pad.size(), 0.0)}, {"probe", in}};
}

}  // namespace

TEST(Thresholds, RisingAndFallingHalvesGiveVinhAndVinl) {
  const auto& tt = characterise::corner_named("tt");
  json found     = characterise::thresholds_of(tt, "IN", walk_reply(1.915, 1.315));
  // IN is a step, so the crossing lies half way between the last low and first high sample
  EXPECT_NEAR(found.at("vinh").get<double>(), 1.915, 0.01);
  EXPECT_NEAR(found.at("vinl").get<double>(), 1.315, 0.01);
  EXPECT_GT(found.at("vinh").get<double>(), found.at("vinl").get<double>());
  EXPECT_NEAR(found.at("step").get<double>(), 0.01, 1e-12);
}

TEST(Thresholds, ThresholdsSwappedInTheBufferComeOutSwapped) {
  const auto& tt = characterise::corner_named("tt");
  json found     = characterise::thresholds_of(tt, "IN", walk_reply(1.315, 1.915));
  EXPECT_NEAR(found.at("vinh").get<double>(), 1.315, 0.01);
  EXPECT_NEAR(found.at("vinl").get<double>(), 1.915, 0.01);
}

TEST(Thresholds, ExtraCrossingWrongLengthOrMissingProbeFails) {
  const auto& tt = characterise::corner_named("tt");
  EXPECT_THROW(characterise::thresholds_of(tt, "IN", walk_reply(1.915, 1.315, 2)),
               std::runtime_error);
  json short_reply = walk_reply(1.915, 1.315);
  short_reply["pad"].erase(short_reply["pad"].size() - 1);
  short_reply["probe"].erase(short_reply["probe"].size() - 1);
  EXPECT_THROW(characterise::thresholds_of(tt, "IN", short_reply), std::runtime_error);
  json no_probe = walk_reply(1.915, 1.315);
  no_probe.erase("probe");
  EXPECT_THROW(characterise::thresholds_of(tt, "IN", no_probe), std::exception);
  // a half that never switches
  EXPECT_THROW(characterise::thresholds_of(tt, "IN", walk_reply(9.0, -1.0)), std::runtime_error);
}

TEST(Thresholds, RequestWalksUpToVddioAndBackInTenMillivoltSteps) {
  const auto& ss = characterise::corner_named("ss");
  json request   = characterise::threshold_request(ss, 1.0, "IN");
  EXPECT_EQ(request.at("op"), "path");
  EXPECT_EQ(request.at("knots").get<std::vector<double>>(), (std::vector<double>{0.0, 3.0, 0.0}));
  EXPECT_EQ(request.at("divisions").get<int>(), 300);
  EXPECT_EQ(request.at("probe"), "nc_in");
  EXPECT_EQ(request.at("enable").get<double>(), 1.0);
}
