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

#include "characterise/characterise.h"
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

namespace {

// B's weighted errors at sample k against its two columns, each run's rows
// weighted by weight(run, k) over the first run's: zero where B's functions
// meet the normal equations of the weighted least-squares fit, which a
// common scale of the weights leaves unchanged
std::pair<double, double> normal_residual(const SegmentSwitching& result,
                                          const std::vector<FixtureRun>& runs, size_t k,
                                          double (*weight)(const FixtureRun&, size_t)) {
  const double ku = result.segments.at("B").ku[k], kd = result.segments.at("B").kd[k];
  double up = 0, down = 0;
  for (const auto& run : runs) {
    const double v        = run.pad[k];
    const double w        = weight(run, k) / weight(runs.front(), k);
    const double pullup   = -(vddio - v) / segment_b.r_up;
    const double pulldown = v / segment_b.r_down;
    const double required = (run.v_term - v) / run.r_load - current(segment_a, ku_a[k], kd_a[k], v);
    const double error    = ku * pullup + kd * pulldown - required;
    up += w * w * error * pullup;
    down += w * w * error * pulldown;
  }
  return {up, down};
}

// a row's weight by its load: its run's load over 50 ohm
double load_weight(const FixtureRun& run, size_t) { return run.r_load / 50.0; }

}  // namespace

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

  const std::vector<FixtureRun> runs = {run_into(0.0), run_into(vddio), joined};
  const auto [up, down] = normal_residual(three, runs, k, load_weight);
  EXPECT_NEAR(up, 0.0, 1e-12);
  EXPECT_NEAR(down, 0.0, 1e-12);
  const auto [two_up, two_down] = normal_residual(two, runs, k, load_weight);
  EXPECT_GT(std::fabs(two_up) + std::fabs(two_down), 1e-7);
  EXPECT_GT(std::fabs(three.segments.at("B").kd[k] - two.segments.at("B").kd[k]), 1e-3);
}

// ---------------------------------------------------------------------------
// rows weighted by their crossing times
// ---------------------------------------------------------------------------
namespace {

SegmentSwitching timed_switching(const std::vector<FixtureRun>& joined) {
  return segment_switching({tables_of(segment_a), tables_of(segment_b)}, no_clamps(), vddio,
                           run_into(0.0), run_into(vddio), "timed", joined,
                           RowWeight::crossing_time);
}

// a row's weight by hand: the run's load over its PAD slope at sample k (the
// difference of its neighbours), the slope no less than 0.02 of the run's
// steepest sample slope
double slope_weight(const FixtureRun& run, size_t k) {
  auto slope = [&](size_t j) {
    const size_t before = j == 0 ? 0 : j - 1, after = j + 1 == run.time.size() ? j : j + 1;
    return std::fabs((run.pad[after] - run.pad[before]) / (run.time[after] - run.time[before]));
  };
  double steepest = 0;
  for (size_t j = 0; j < run.time.size(); ++j) steepest = std::max(steepest, slope(j));
  return run.r_load / std::max(slope(k), 0.02 * steepest);
}

// the same with no floor, which a fit without one would use
double bare_slope_weight(const FixtureRun& run, size_t k) {
  return run.r_load * (run.time[k + 1] - run.time[k - 1]) / std::fabs(run.pad[k + 1] - run.pad[k - 1]);
}


// the joined run into 100 ohm to VDDIO/2 with PAD 0.5 V above its 1 ns level
// at 0 ns and 0.5 V plus a rise above it at 2 ns: nodal slopes of -0.5,
// rise/2 and 0.5 + rise V/ns, and the segments' currents at that PAD
FixtureRun sloped_run(double rise) {
  FixtureRun joined = run_into(vddio / 2, 100.0, 0.2);
  joined.pad[0]     = joined.pad[1] + 0.5;
  joined.pad[2]     = joined.pad[1] + 0.5 + rise;
  for (size_t j = 0; j < joined.time.size(); ++j) {
    joined.segment_current["A"][j] = current(segment_a, ku_a[j], kd_a[j], joined.pad[j]);
    joined.segment_current["B"][j] = current(segment_b, ku_b[j], kd_b[j], joined.pad[j]);
  }
  return joined;
}

}  // namespace

// At 1 ns the joined run's PAD lies 0.2 V off its balance, so B's three rows
// disagree: weighted by their slopes, B's errors are orthogonal to both of
// its columns, and weighted by their loads they are not.
TEST(Switching, CrossingTimeRowsAreMetByTheirSlopeWeights) {
  const FixtureRun joined = sloped_run(0.3);
  const auto timed        = timed_switching({joined});
  const auto by_load      = joined_switching({joined});
  const std::vector<FixtureRun> runs = {run_into(0.0), run_into(vddio), joined};
  const auto [up, down] = normal_residual(timed, runs, 1, slope_weight);
  EXPECT_NEAR(up, 0.0, 1e-12);
  EXPECT_NEAR(down, 0.0, 1e-12);
  const auto [load_up, load_down] = normal_residual(by_load, runs, 1, slope_weight);
  EXPECT_GT(std::fabs(load_up) + std::fabs(load_down), 1e-9);
  EXPECT_GT(std::fabs(timed.segments.at("B").kd[1] - by_load.segments.at("B").kd[1]), 1e-4);
}

// The slope floor, 0.02 of the run's steepest slope: at 1 ns a slope under
// it counts as the floor and one over it as itself, in either order.
TEST(Switching, CrossingTimeWeightTakesTheGreaterOfSlopeAndFloor) {
  // steepest 0.51 and 0.53 V/ns, floors 0.0102 and 0.0106 V/ns; the slope
  // at 1 ns is 0.005 V/ns under its floor and 0.015 V/ns over it
  const FixtureRun under = sloped_run(0.01), over = sloped_run(0.03);
  EXPECT_NEAR(slope_weight(under, 1), 100.0 / 0.0102e9, 1e-6 * slope_weight(under, 1));
  EXPECT_NEAR(slope_weight(over, 1), 100.0 / 0.015e9, 1e-6 * slope_weight(over, 1));
  for (const FixtureRun* joined : {&under, &over}) {
    const auto result = timed_switching({*joined});
    const std::vector<FixtureRun> runs = {run_into(0.0), run_into(vddio), *joined};
    const auto [up, down] = normal_residual(result, runs, 1, slope_weight);
    EXPECT_NEAR(up, 0.0, 1e-12);
    EXPECT_NEAR(down, 0.0, 1e-12);
    const auto [bare_up, bare_down] = normal_residual(result, runs, 1, bare_slope_weight);
    if (joined == &under) EXPECT_GT(std::fabs(bare_up) + std::fabs(bare_down), 1e-9);
    else EXPECT_NEAR(std::fabs(bare_up) + std::fabs(bare_down), 0.0, 1e-12);
  }
}

TEST(Switching, RunWhosePadNeverMovesFails) {
  FixtureRun still = run_into(vddio / 2, 100.0);
  for (auto& v : still.pad) v = 1.0;
  for (auto weight : {RowWeight::pad_error, RowWeight::crossing_time}) {
    const std::string error = test::error_of([&] {
      segment_switching({tables_of(segment_a), tables_of(segment_b)}, no_clamps(), vddio,
                        run_into(0.0), run_into(vddio), "still", {still}, weight);
    });
    EXPECT_TRUE(test::contains(error, "still: PAD does not move in the run into 100")) << error;
  }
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

// ---------------------------------------------------------------------------
// matched load of the rising joined run
// ---------------------------------------------------------------------------
TEST(MatchedLoad, QuarterOfVddioOverTheTableCurrentThere) {
  // VDDIO/4 = 0.825 V lies between the rows at 0.5 and 1.0 V: by hand,
  // 0.02 + (0.825 - 0.5) / 0.5 * (0.07 - 0.02) = 0.0525 A, so 15.714 ohm
  const std::vector<double> v = {-3.3, 0.0, 0.5, 1.0, 6.6}, i = {-0.2, 0.0, 0.02, 0.07, 0.3};
  EXPECT_NEAR(characterise::matched_load(v, i, 3.3, "pulldown"), 0.825 / 0.0525, 1e-9);
  // a pull-up table's currents are negative; the load is the same
  const std::vector<double> up = {0.2, 0.0, -0.02, -0.07, -0.3};
  EXPECT_NEAR(characterise::matched_load(v, up, 3.3, "pullup"), 0.825 / 0.0525, 1e-9);
}

TEST(MatchedLoad, ShortDeadOrGarbledTableFails) {
  const std::vector<double> v = {-3.3, 0.0, 0.5, 1.0, 6.6};
  // a table that ends just below VDDIO/4
  std::string error = test::error_of(
      [&] { characterise::matched_load({-3.3, 0.0, 0.824}, {-0.2, 0.0, 0.02}, 3.3, "short"); });
  EXPECT_TRUE(test::contains(error, "short: the table does not reach")) << error;
  error = test::error_of(
      [&] { characterise::matched_load(v, {0.0, 0.0, 0.0, 0.0, 0.0}, 3.3, "dead"); });
  EXPECT_TRUE(test::contains(error, "dead: the table carries no current")) << error;
  error = test::error_of([&] { characterise::matched_load(v, {0.0, 0.02}, 3.3, "garbled"); });
  EXPECT_TRUE(test::contains(error, "garbled")) << error;
  error = test::error_of([&] {
    characterise::matched_load(v, {-0.2, 0.0, NAN, NAN, 0.3}, 3.3, "not a number");
  });
  EXPECT_TRUE(test::contains(error, "not a number: the table carries no current")) << error;
}

TEST(MatchedLoad, JoinedEdgesRunIntoTheirLoadsToHalfVddio) {
  const auto edges = characterise::joined_edges(42.0);
  ASSERT_EQ(edges.size(), 2u);
  for (const auto& edge : edges) EXPECT_EQ(edge.v_term_share, 0.5) << edge.name;
  EXPECT_EQ(edges[0].name, "fall_half");
  EXPECT_EQ(edges[0].r_load, 100.0);
  EXPECT_EQ(edges[0].data_to, 0.0);
  EXPECT_EQ(edges[1].name, "rise_matched");
  EXPECT_EQ(edges[1].r_load, 42.0);
  EXPECT_EQ(edges[1].data_to, 1.0);
  for (double bad : {0.0, -1.0, static_cast<double>(NAN)}) {
    const std::string error = test::error_of([&] { characterise::joined_edges(bad); });
    EXPECT_TRUE(test::contains(error, "not a positive resistance")) << error;
  }
}
