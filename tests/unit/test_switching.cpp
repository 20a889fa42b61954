// ---------------------------------------------------------------------------
// test_switching.cpp  segment switching functions from whole-pad edges
// ---------------------------------------------------------------------------
#include <cmath>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "characterise/switching.h"
#include "support.h"

using namespace gadrive;
using namespace gadrive::characterise;

namespace {

// Two linear segments on a 3 V pad: A pulls down through 100 ohm and up
// through 200 ohm, B through 50 and 80 ohm. Tables are current into the pad:
// pulldown V/R against V, pullup -(3 - V)/R against 3 - V.
constexpr double vddio = 3.0;
struct Linear {
  std::string name;
  double      r_down, r_up;
};
const Linear segment_a{"A", 100.0, 200.0};
const Linear segment_b{"B", 50.0, 80.0};

SegmentTables tables_of(const Linear& segment) {
  return {segment.name,
          typ_table({-3.0, 0.0, 6.0}, {-3.0 / segment.r_down, 0.0, 6.0 / segment.r_down}),
          typ_table({-3.0, 0.0, 6.0}, {3.0 / segment.r_up, 0.0, -6.0 / segment.r_up})};
}

PadTables no_clamps() {
  return {typ_table({-3.0, 3.0}, {0.0, 0.0}), typ_table({-3.0, 3.0}, {0.0, 0.0}), 0.0};
}

// known functions at 0, 1 and 2 ns: A turns over evenly, B late
const std::vector<double> times = {0.0, 1e-9, 2e-9};
const std::vector<double> ku_a = {0.0, 0.5, 1.0}, kd_a = {1.0, 0.5, 0.0};
const std::vector<double> ku_b = {0.0, 0.2, 1.0}, kd_b = {1.0, 0.9, 0.0};

double current(const Linear& segment, double ku, double kd, double v) {
  return -ku * (vddio - v) / segment.r_up + kd * v / segment.r_down;
}

// the fixture run by hand: the pad balances a linear network, so
// V = (Vt/R + sum ku*3/Ru) / (1/R + sum ku/Ru + sum kd/Rd); offset moves
// PAD off that balance, and the segments' currents follow the moved PAD
FixtureRun run_into(double v_term, double r_load = 50.0, double offset = 0.0) {
  FixtureRun run;
  run.time   = times;
  run.r_load = r_load;
  run.v_term = v_term;
  for (size_t k = 0; k < times.size(); ++k) {
    double numerator   = v_term / r_load + ku_a[k] * vddio / segment_a.r_up + ku_b[k] * vddio / segment_b.r_up;
    double denominator = 1 / r_load + ku_a[k] / segment_a.r_up + ku_b[k] / segment_b.r_up +
                         kd_a[k] / segment_a.r_down + kd_b[k] / segment_b.r_down;
    double v = numerator / denominator + (k == 0 ? 0.0 : offset);
    run.pad.push_back(v);
    run.segment_current["A"].push_back(current(segment_a, ku_a[k], kd_a[k], v));
    run.segment_current["B"].push_back(current(segment_b, ku_b[k], kd_b[k], v));
  }
  return run;
}

}  // namespace

// ---------------------------------------------------------------------------
// residual segment
// ---------------------------------------------------------------------------
TEST(Switching, LastToHalfPicksTheLateSegmentInEitherOrder) {
  FixtureRun gnd = run_into(0.0), vdd = run_into(vddio);
  EXPECT_EQ(last_to_half({"A", "B"}, gnd, vdd), "B");
  EXPECT_EQ(last_to_half({"B", "A"}, gnd, vdd), "B");
  EXPECT_EQ(last_to_half({"A", "B"}, vdd, gnd), "B");
}

TEST(Switching, LastToHalfOfEqualTimesIsTheFirstListed) {
  FixtureRun gnd = run_into(0.0), vdd = run_into(vddio);
  gnd.segment_current["B"] = gnd.segment_current["A"];
  vdd.segment_current["B"] = vdd.segment_current["A"];
  EXPECT_EQ(last_to_half({"A", "B"}, gnd, vdd), "A");
  EXPECT_EQ(last_to_half({"B", "A"}, gnd, vdd), "B");
}

TEST(Switching, LastToHalfWithAFlatOrMissingCurrentFails) {
  FixtureRun gnd = run_into(0.0), vdd = run_into(vddio);
  gnd.segment_current["A"].assign(3, 1e-3);
  vdd.segment_current["A"].assign(3, 1e-3);
  EXPECT_THROW(last_to_half({"A", "B"}, gnd, vdd), std::runtime_error);
  EXPECT_THROW(last_to_half({"C"}, run_into(0.0), run_into(vddio)), std::runtime_error);
  EXPECT_THROW(last_to_half({}, gnd, vdd), std::runtime_error);
}

// ---------------------------------------------------------------------------
// switching functions
// ---------------------------------------------------------------------------
TEST(Switching, MeasuredAndResidualSegmentsGiveTheirFunctionsBack) {
  auto result = segment_switching({tables_of(segment_a), tables_of(segment_b)}, no_clamps(), vddio,
                                  run_into(0.0), run_into(vddio), "linear");
  EXPECT_EQ(result.residual, "B");
  const auto& a = result.segments.at("A");
  const auto& b = result.segments.at("B");
  ASSERT_EQ(a.time, times);
  for (size_t k = 0; k < times.size(); ++k) {
    EXPECT_NEAR(a.ku[k], ku_a[k], 1e-9) << k;
    EXPECT_NEAR(a.kd[k], kd_a[k], 1e-9) << k;
    EXPECT_NEAR(b.ku[k], ku_b[k], 1e-9) << k;
    EXPECT_NEAR(b.kd[k], kd_b[k], 1e-9) << k;
  }
}

TEST(Switching, ResidualTakesWhatTheClampsLeave) {
  // a GND clamp of 1 mS changes nothing for the measured segment A and is
  // taken out of the residual segment B's current, so B's functions move
  PadTables pad = no_clamps();
  pad.gnd_clamp = typ_table({-3.0, 0.0, 3.0}, {-3e-3, 0.0, 3e-3});
  auto plain   = segment_switching({tables_of(segment_a), tables_of(segment_b)}, no_clamps(), vddio,
                                   run_into(0.0), run_into(vddio), "plain");
  auto clamped = segment_switching({tables_of(segment_a), tables_of(segment_b)}, pad, vddio,
                                   run_into(0.0), run_into(vddio), "clamped");
  EXPECT_EQ(plain.segments.at("A").ku, clamped.segments.at("A").ku);
  EXPECT_NE(plain.segments.at("B").kd, clamped.segments.at("B").kd);
}

TEST(Switching, TwoRunsIntoTheSameFixtureAreSingular) {
  std::string error = test::error_of([] {
    segment_switching({tables_of(segment_a), tables_of(segment_b)}, no_clamps(), vddio,
                      run_into(0.0), run_into(0.0), "same fixture");
  });
  EXPECT_TRUE(test::contains(error, "same fixture")) << error;
  EXPECT_TRUE(test::contains(error, "segment A")) << error;
}

// ---------------------------------------------------------------------------
// runs as characterise saves them
// ---------------------------------------------------------------------------
TEST(Switching, RunStartsAtTimeZeroInterpolated) {
  nlohmann::json wave = {{"time", {0.0, 1e-9, 2e-9, 3e-9}},
                         {"pad", {0.0, 0.0, 1.0, 1.5}},
                         {"time_zero", 1.5e-9},
                         {"r_load", 50.0},
                         {"v_term", 0.0},
                         {"segments", {{"s1", {{"pulldown", {1e-3, 1e-3, 0.5e-3, 0.0}},
                                               {"pullup", {0.0, 0.0, -2e-3, -4e-3}}}}}}};
  FixtureRun run = fixture_run_of(wave, "wave");
  ASSERT_EQ(run.time.size(), 3u);
  EXPECT_DOUBLE_EQ(run.time[0], 0.0);
  EXPECT_NEAR(run.time[1], 0.5e-9, 1e-21);
  EXPECT_NEAR(run.time[2], 1.5e-9, 1e-21);
  EXPECT_DOUBLE_EQ(run.pad[0], 0.5);
  // pulldown plus pullup: 0.75 mA - 1 mA at time zero
  EXPECT_NEAR(run.segment_current.at("s1")[0], -0.25e-3, 1e-15);
  EXPECT_NEAR(run.segment_current.at("s1")[2], -4e-3, 1e-15);
}

TEST(Switching, RunWithTimeZeroOutsideOrShortCurrentsFails) {
  nlohmann::json wave = {{"time", {0.0, 1e-9}}, {"pad", {0.0, 1.0}}, {"time_zero", 2e-9},
                         {"r_load", 50.0},      {"v_term", 0.0},     {"segments", nlohmann::json::object()}};
  EXPECT_THROW(fixture_run_of(wave, "late"), std::runtime_error);
  wave["time_zero"] = 0.5e-9;
  wave["segments"]  = {{"s1", {{"pulldown", {0.0}}, {"pullup", {0.0, 0.0}}}}};
  EXPECT_THROW(fixture_run_of(wave, "short"), std::runtime_error);
  wave.erase("pad");
  EXPECT_ANY_THROW(fixture_run_of(wave, "garbled"));
}

// ---------------------------------------------------------------------------
// joined runs
// ---------------------------------------------------------------------------
namespace {

SegmentSwitching joined_switching(const std::vector<FixtureRun>& joined) {
  return segment_switching({tables_of(segment_a), tables_of(segment_b)}, no_clamps(), vddio,
                           run_into(0.0), run_into(vddio), "joined", joined);
}

}  // namespace

TEST(Switching, JoinedRunOfTheSameFunctionsChangesNothing) {
  const auto result = joined_switching({run_into(vddio / 2, 100.0)});
  for (size_t k = 0; k < times.size(); ++k) {
    EXPECT_NEAR(result.segments.at("B").ku[k], ku_b[k], 1e-9) << k;
    EXPECT_NEAR(result.segments.at("B").kd[k], kd_b[k], 1e-9) << k;
    EXPECT_NEAR(result.segments.at("A").kd[k], kd_a[k], 1e-9) << k;
  }
}

// At 1 ns the joined run's PAD lies 0.2 V off its balance, so the residual
// segment B's three rows disagree. The fit must leave B's weighted errors,
// the 50-ohm rows at weight 1 and the 100-ohm row at 2, orthogonal to both
// of B's columns, which the two-run answer does not.
TEST(Switching, JoinedRunIsMetByWeightedLeastSquares) {
  const FixtureRun joined = run_into(vddio / 2, 100.0, 0.2);
  const auto two          = joined_switching({});
  const auto three        = joined_switching({joined});
  const size_t k          = 1;

  // measured segment A follows its own currents at the moved PAD
  EXPECT_NEAR(three.segments.at("A").ku[k], ku_a[k], 1e-9);
  EXPECT_NEAR(three.segments.at("A").kd[k], kd_a[k], 1e-9);

  const FixtureRun runs[3] = {run_into(0.0), run_into(vddio), joined};
  auto gradient = [&](const SegmentSwitching& result) {
    double ku = result.segments.at("B").ku[k], kd = result.segments.at("B").kd[k];
    double up = 0, down = 0;
    for (const auto& run : runs) {
      const double v        = run.pad[k];
      const double weight   = run.r_load / 50.0;
      const double pullup   = -(vddio - v) / segment_b.r_up;
      const double pulldown = v / segment_b.r_down;
      const double required = (run.v_term - v) / run.r_load - current(segment_a, ku_a[k], kd_a[k], v);
      const double error    = ku * pullup + kd * pulldown - required;
      up += weight * weight * error * pullup;
      down += weight * weight * error * pulldown;
    }
    return std::pair<double, double>{up, down};
  };
  const auto [up, down] = gradient(three);
  EXPECT_NEAR(up, 0.0, 1e-12);
  EXPECT_NEAR(down, 0.0, 1e-12);
  const auto [two_up, two_down] = gradient(two);
  EXPECT_GT(std::fabs(two_up) + std::fabs(two_down), 1e-7);
  EXPECT_GT(std::fabs(three.segments.at("B").kd[k] - two.segments.at("B").kd[k]), 1e-3);
}

TEST(Switching, JoinedRunPastItsLastPointIsLeftOut) {
  FixtureRun joined = run_into(vddio / 2, 100.0, 0.2);
  for (auto* values : {&joined.time, &joined.pad, &joined.segment_current["A"],
                       &joined.segment_current["B"]})
    values->pop_back();
  const auto two   = joined_switching({});
  const auto three = joined_switching({joined});
  EXPECT_NE(three.segments.at("B").kd[1], two.segments.at("B").kd[1]);
  EXPECT_EQ(three.segments.at("B").kd[2], two.segments.at("B").kd[2]);
  EXPECT_EQ(three.segments.at("B").ku[2], two.segments.at("B").ku[2]);
}

TEST(Switching, JoinedRunWithoutALoadOrASegmentCurrentFails) {
  FixtureRun open = run_into(vddio / 2, 100.0);
  open.r_load     = 0.0;
  std::string error = test::error_of([&] { joined_switching({open}); });
  EXPECT_TRUE(test::contains(error, "not a positive resistance")) << error;

  FixtureRun short_of_b = run_into(vddio / 2, 100.0);
  short_of_b.segment_current.erase("B");
  error = test::error_of([&] { joined_switching({short_of_b}); });
  EXPECT_TRUE(test::contains(error, "segment B")) << error;
}
