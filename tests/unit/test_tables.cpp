// ---------------------------------------------------------------------------
// test_tables.cpp  grid selection, interpolation, worst picker, edges
// ---------------------------------------------------------------------------
#include <cmath>
#include <functional>
#include <stdexcept>

#include <gtest/gtest.h>

#include "characterise/tables.h"

using namespace gadrive::characterise;

// ---------------------------------------------------------------------------
// interpolation
// ---------------------------------------------------------------------------
TEST(Tables, InterpolatesOffGridAndInLastInterval) {
  const std::vector<double> x = {-1.0, 0.5, 2.0, 4.0};
  const std::vector<double> y = {3.0, -2.0, 7.0, 11.0};
  EXPECT_DOUBLE_EQ(interpolate(x, y, -0.25), 0.5);     // first interval
  EXPECT_DOUBLE_EQ(interpolate(x, y, 1.0), 1.0);       // middle
  EXPECT_DOUBLE_EQ(interpolate(x, y, 3.5), 10.0);      // last interval
  EXPECT_DOUBLE_EQ(interpolate(x, y, 5.0), 13.0);      // beyond the end, linear
  EXPECT_DOUBLE_EQ(interpolate(x, y, -2.5), 8.0);      // before the start, linear
}

TEST(Tables, InterpolationRejectsBadGrids) {
  EXPECT_THROW(interpolate({0.0}, {1.0}, 0.0), std::runtime_error);
  EXPECT_THROW(interpolate({0.0, 0.0}, {1.0, 2.0}, 0.0), std::runtime_error);
  EXPECT_THROW(interpolate({0.0, 1.0}, {1.0}, 0.0), std::runtime_error);
}

// ---------------------------------------------------------------------------
// bound and worst picker
// ---------------------------------------------------------------------------
TEST(Tables, BoundIsOnePercentOrTwoMicroamps) {
  EXPECT_DOUBLE_EQ(interpolation_bound(1e-3), 1e-5);
  EXPECT_DOUBLE_EQ(interpolation_bound(-1e-3), 1e-5);
  EXPECT_DOUBLE_EQ(interpolation_bound(1e-5), 2e-6);
}

TEST(Tables, WorstPicksGreatestInEitherOrder) {
  EXPECT_EQ(worst_of({0.2, 0.9, 0.4}).index, 1u);
  EXPECT_EQ(worst_of({0.9, 0.2, 0.4}).index, 0u);
  EXPECT_EQ(worst_of({0.4, 0.2, 0.9}).index, 2u);
  EXPECT_DOUBLE_EQ(worst_of({0.4, 0.2, 0.9}).ratio, 0.9);
  EXPECT_THROW(worst_of({}), std::runtime_error);
  EXPECT_THROW(worst_of({0.1, NAN}), std::runtime_error);
}

// ---------------------------------------------------------------------------
// grid selection from samples
// ---------------------------------------------------------------------------
namespace {

// a function sampled on an even lattice, corner c scaled by 1 + 0.1 c
Samples sampled(const std::function<double(double)>& f, double low, double high, double step,
                size_t corners = 1) {
  Samples samples;
  samples.voltage = uniform_points(low, high, step);
  samples.values.assign(corners, {});
  for (size_t c = 0; c < corners; ++c)
    for (double v : samples.voltage) samples.values[c].push_back(f(v) * (1.0 + 0.1 * c));
  return samples;
}

}  // namespace

TEST(Tables, SelectedGridMeetsBoundAtEverySample) {
  auto diode = [](double v) { return 1e-12 * (std::exp(v / 0.04) - 1); };
  Samples samples = sampled(diode, -1.0, 0.92, 0.00375, 3);
  std::vector<Shortfall> shortfalls;
  Grid grid = select_grid("diode", samples, 0.6, shortfalls);
  EXPECT_TRUE(shortfalls.empty());
  EXPECT_LE(grid.points.size(), max_rows);
  EXPECT_EQ(grid.midpoints.size(), grid.points.size() - 1);
  EXPECT_LE(grid.sample_worst_ratio, 1.0);
  for (size_t k = 0; k < samples.voltage.size(); ++k)
    for (size_t c = 0; c < 3; ++c) {
      double line = interpolate(grid.points, grid.values[c], samples.voltage[k]);
      EXPECT_LE(std::fabs(line - samples.values[c][k]),
                interpolation_bound(samples.values[c][k]) * (1 + 1e-9));
    }
}

TEST(Tables, StraightLineTakesLongestIntervals) {
  Samples samples = sampled([](double v) { return 1e-3 * v; }, -1.2, 1.2, 0.0375);
  std::vector<Shortfall> shortfalls;
  Grid grid = select_grid("line", samples, 0.6, shortfalls);
  EXPECT_EQ(grid.points, (std::vector<double>{-1.2, -0.6, 0.0, 0.6, 1.2}));
}

TEST(Tables, SampleOffTheLineBesideTheMidpointFailsTheInterval) {
  // the mid-point 0.5 lies on the chord, the sample at 0.25 is 3 uA off it
  Samples samples;
  samples.voltage = {0.0, 0.25, 0.5, 0.75, 1.0};
  samples.values  = {{0.0, 3e-6, 0.0, 0.0, 0.0}};
  std::vector<Shortfall> shortfalls;
  Grid grid = select_grid("bump", samples, 1.0, shortfalls);
  EXPECT_EQ(grid.points, (std::vector<double>{0.0, 0.5, 1.0}));
  ASSERT_EQ(shortfalls.size(), 1u);
  EXPECT_DOUBLE_EQ(shortfalls[0].low, 0.0);
  EXPECT_DOUBLE_EQ(shortfalls[0].high, 0.5);
  EXPECT_NEAR(shortfalls[0].ratio, 1.5, 1e-12);
  EXPECT_THROW(check_grid("bump", {0.0, 1.0}, samples), std::runtime_error);
}

TEST(Tables, CheckJustPastTheBoundFails) {
  // a parabola's mid-point error on one interval is (h/2)^2 a; set it to
  // just under and just over 2 uA with values far below 200 uA
  const double h = 1.0;
  auto under     = [h](double v) { return 0.99 * 2e-6 * v * v / (h * h / 4); };
  auto over      = [h](double v) { return 1.01 * 2e-6 * v * v / (h * h / 4); };
  EXPECT_NO_THROW(check_grid("under", {-0.5, 0.5}, sampled(under, -0.5, 0.5, 0.5)));
  EXPECT_THROW(check_grid("over", {-0.5, 0.5}, sampled(over, -0.5, 0.5, 0.5)), std::runtime_error);
}

TEST(Tables, WorstSampleRatioIsKeptInEitherOrder) {
  // two intervals with unequal errors, the larger first and then second
  for (bool larger_first : {true, false}) {
    Samples samples;
    samples.voltage = {0.0, 0.5, 1.0, 1.5, 2.0};
    double first    = larger_first ? 1.6e-6 : 0.8e-6;
    double second   = larger_first ? 0.8e-6 : 1.6e-6;
    samples.values  = {{0.0, first, 0.0, second, 0.0}};
    Grid grid = check_grid("two", {0.0, 1.0, 2.0}, samples);
    EXPECT_NEAR(grid.sample_worst_ratio, 0.8, 1e-12);
    EXPECT_EQ(worst_of(grid.midpoint_ratio).index, larger_first ? 0u : 1u);
  }
}

TEST(Tables, RowLimitJustPastFails) {
  auto line = [](double v) { return v; };
  std::vector<double> hundred = uniform_points(0.0, 99.0, 1.0);
  ASSERT_EQ(hundred.size(), 100u);
  EXPECT_NO_THROW(check_grid("linear", hundred, sampled(line, 0.0, 99.0, 0.5)));
  std::vector<double> over = uniform_points(0.0, 100.0, 1.0);
  ASSERT_EQ(over.size(), 101u);
  EXPECT_THROW(check_grid("linear", over, sampled(line, 0.0, 100.0, 0.5)), std::runtime_error);
  // a curve that needs more than 100 rows fails selection
  auto wiggle = [](double v) { return 1e-3 * std::sin(40 * v); };
  std::vector<Shortfall> shortfalls;
  EXPECT_THROW(select_grid("wiggle", sampled(wiggle, 0, 10, 0.0025), 0.6, shortfalls),
               std::runtime_error);
}

TEST(Tables, GarbledSamplesFail) {
  std::vector<Shortfall> shortfalls;
  Samples nan_value = sampled([](double v) { return v; }, 0.0, 1.0, 0.5);
  nan_value.values[0][1] = NAN;
  EXPECT_THROW(select_grid("nan", nan_value, 0.6, shortfalls), std::runtime_error);
  Samples short_column = sampled([](double v) { return v; }, 0.0, 1.0, 0.5);
  short_column.values[0].pop_back();
  EXPECT_THROW(select_grid("short", short_column, 0.6, shortfalls), std::runtime_error);
  Samples unordered = sampled([](double v) { return v; }, 0.0, 1.0, 0.5);
  std::swap(unordered.voltage[0], unordered.voltage[1]);
  EXPECT_THROW(select_grid("unordered", unordered, 0.6, shortfalls), std::runtime_error);
}

TEST(Tables, KeptGridWithoutItsSamplesFails) {
  Samples samples = sampled([](double v) { return v; }, 0.0, 1.0, 0.5);
  // a grid point with no sample, and an interval with no sample inside
  EXPECT_THROW(check_grid("point", {0.0, 0.75}, samples), std::runtime_error);
  EXPECT_THROW(check_grid("inside", {0.0, 0.5}, sampled([](double v) { return v; }, 0.0, 0.5, 0.5)),
               std::runtime_error);
  // a sample inside that is not the mid-point is checked in its place
  Samples off_middle;
  off_middle.voltage = {0.0, 0.25, 1.0};
  off_middle.values  = {{0.0, 1e-6, 0.0}};
  EXPECT_NO_THROW(check_grid("off middle", {0.0, 1.0}, off_middle));
  off_middle.values = {{0.0, 2.1e-6, 0.0}};
  EXPECT_THROW(check_grid("off middle", {0.0, 1.0}, off_middle), std::runtime_error);
}

// ---------------------------------------------------------------------------
// edges
// ---------------------------------------------------------------------------
TEST(Tables, RampOfALinearEdge) {
  // 0 V until 1 ns, then up to 3 V at 2 ns, flat after
  std::vector<double> time  = {0, 1e-9, 2e-9, 5e-9};
  std::vector<double> value = {0, 0, 3, 3};
  RampMeasure ramp = ramp_of(time, value, 0.5e-9, 0.0, 3.0);
  EXPECT_NEAR(ramp.t20, 1.2e-9, 1e-18);
  EXPECT_NEAR(ramp.t80, 1.8e-9, 1e-18);
  EXPECT_NEAR(ramp.dv, 1.8, 1e-12);
  EXPECT_NEAR(ramp.dt, 0.6e-9, 1e-18);
}

TEST(Tables, FallingRampHasPositiveSwing) {
  std::vector<double> time  = {0, 1e-9, 3e-9, 5e-9};
  std::vector<double> value = {3, 3, 1, 1};
  RampMeasure ramp = ramp_of(time, value, 0.0, 3.0, 1.0);
  EXPECT_NEAR(ramp.dv, 1.2, 1e-12);
  EXPECT_NEAR(ramp.dt, 1.2e-9, 1e-18);
}

// 0 V until 1 ns, 0.7 V at 2 ns, then a tail of 10 mV/ns that ends at
// 0.99 V at 31 ns, 1% short of the 1 V level given
const std::vector<double> tail_time  = {0, 1e-9, 2e-9, 31e-9};
const std::vector<double> tail_value = {0, 0, 0.7, 0.99};

TEST(Tables, RampSwingIsTheGivenLevels) {
  // from 0 to 1 V: 0.2 V at 1 + 0.2/0.7 ns, 0.8 V at 2 + 0.1/0.01 = 12 ns
  RampMeasure levels = ramp_of(tail_time, tail_value, 0.5e-9, 0.0, 1.0);
  EXPECT_NEAR(levels.t20, (1 + 0.2 / 0.7) * 1e-9, 1e-18);
  EXPECT_NEAR(levels.t80, 12e-9, 1e-18);
  EXPECT_NEAR(levels.dv, 0.6, 1e-12);
  EXPECT_NEAR(levels.dv / levels.dt, 0.6 / ((11 - 0.2 / 0.7) * 1e-9), 1e-3);

  // from the last sample, 0.99 V: 0.198 V at 1 + 0.198/0.7 ns, 0.792 V at
  // 2 + 0.092/0.01 = 11.2 ns, so the dV/dt is 6.96% higher
  RampMeasure last = ramp_of(tail_time, tail_value, 0.5e-9, 0.0, 0.99);
  EXPECT_NEAR(last.t20, (1 + 0.198 / 0.7) * 1e-9, 1e-18);
  EXPECT_NEAR(last.t80, 11.2e-9, 1e-18);
  EXPECT_NEAR(last.dv, 0.594, 1e-12);
  const double by_hand = (0.594 / (10.2 - 0.198 / 0.7)) / (0.6 / (11 - 0.2 / 0.7));
  EXPECT_NEAR((last.dv / last.dt) / (levels.dv / levels.dt), by_hand, 1e-12);
  EXPECT_NEAR(by_hand, 1.06957, 1e-5);
}

TEST(Tables, RampWithoutASwingFails) {
  EXPECT_THROW(ramp_of(tail_time, tail_value, 0.5e-9, 0.5, 0.5), std::runtime_error);
  EXPECT_THROW(ramp_of(tail_time, tail_value, 0.5e-9, 0.0, NAN), std::runtime_error);
  EXPECT_THROW(ramp_of(tail_time, tail_value, 0.5e-9, -INFINITY, 1.0), std::runtime_error);
  // a swing of 1 uV is still a swing
  EXPECT_NO_THROW(ramp_of(tail_time, tail_value, 0.5e-9, 0.0, 1e-6));
  EXPECT_THROW(ramp_of({0.0}, {0.0}, 0.0, 0.0, 1.0), std::runtime_error);
}

TEST(Tables, RampLevelNeverCrossedFails) {
  // the 80% level reaches the last sample, 0.99 V, at a final level of 1.2375 V
  EXPECT_NO_THROW(ramp_of(tail_time, tail_value, 0.5e-9, 0.0, 1.237));
  EXPECT_THROW(ramp_of(tail_time, tail_value, 0.5e-9, 0.0, 1.238), std::runtime_error);
  // the 20% level falls below 0 V, the lowest sample, at a first level under -0.25 V
  EXPECT_NO_THROW(ramp_of(tail_time, tail_value, 0.5e-9, -0.249, 1.0));
  EXPECT_THROW(ramp_of(tail_time, tail_value, 0.5e-9, -0.251, 1.0), std::runtime_error);
  // the levels of the opposite edge
  EXPECT_THROW(ramp_of(tail_time, tail_value, 0.5e-9, 1.0, 0.0), std::runtime_error);
}

TEST(Tables, CrossingNeverReachedFails) {
  std::vector<double> time  = {0, 1e-9, 2e-9};
  std::vector<double> value = {0, 0.5, 0.9};
  EXPECT_THROW(crossing_time(time, value, 1.0, 0.0), std::runtime_error);
  EXPECT_THROW(crossing_time({0.0}, {0.0}, 1.0, 0.0), std::runtime_error);
  // a crossing before the start time does not count
  EXPECT_THROW(crossing_time(time, value, 0.25, 1.5e-9), std::runtime_error);
}

TEST(Tables, CrossingCountSeesEveryCrossingAndTouch) {
  // none, one rising, one falling, and a fall, rise and fall (a branch jump)
  EXPECT_EQ(crossing_count({0, 0.5, 0.8}, 0.9), 0u);
  EXPECT_EQ(crossing_count({0, 0.5, 1.8}, 0.9), 1u);
  EXPECT_EQ(crossing_count({1.8, 1.2, 0.0}, 0.9), 1u);
  EXPECT_EQ(crossing_count({1.8, 0.0, 1.8, 0.0}, 0.9), 3u);
  // a sample on the level counts once, as crossing_time finds it
  EXPECT_EQ(crossing_count({0, 0.9, 1.8}, 0.9), 1u);
  EXPECT_EQ(crossing_count({}, 0.9), 0u);
}

TEST(Tables, ThresholdRatioIsStepsAwayAndFailsOnMissingValues) {
  // just inside and just past one 10 mV step, above and below
  EXPECT_NEAR(threshold_ratio(1.9199, 1.91, 0.01), 0.99, 1e-9);
  EXPECT_NEAR(threshold_ratio(1.9001, 1.91, 0.01), 0.99, 1e-9);
  EXPECT_GT(threshold_ratio(1.9201, 1.91, 0.01), 1.0);
  EXPECT_GT(threshold_ratio(1.8999, 1.91, 0.01), 1.0);
  // swapped Vinl and Vinh are tens of steps away
  EXPECT_GT(threshold_ratio(1.31, 1.92, 0.01), 60.0);
  EXPECT_THROW(threshold_ratio(NAN, 1.91, 0.01), std::runtime_error);
  EXPECT_THROW(threshold_ratio(1.91, NAN, 0.01), std::runtime_error);
  EXPECT_THROW(threshold_ratio(1.91, 1.91, 0.0), std::runtime_error);
}

TEST(Tables, SolveLevelFindsRootAndRejectsNoSignChange) {
  EXPECT_NEAR(solve_level([](double v) { return v - 1.25; }, 0, 3), 1.25, 1e-9);
  EXPECT_THROW(solve_level([](double v) { return v * v + 1; }, -1, 1), std::runtime_error);
}

// ---------------------------------------------------------------------------
// sweep paths
// ---------------------------------------------------------------------------
TEST(Tables, RepeatedLevelJustPastATenthOfTheBoundFails) {
  // 1 mA: the bound is 10 uA, a tenth of it 1 uA; 3 uA: the floor, 0.2 uA
  EXPECT_TRUE(same_current(1e-3, 1e-3 + 0.99e-6));
  EXPECT_FALSE(same_current(1e-3, 1e-3 + 1.01e-6));
  EXPECT_FALSE(same_current(1e-3, 1e-3 - 1.01e-6));
  EXPECT_TRUE(same_current(3e-7, 3e-7 + 0.19e-6));
  EXPECT_FALSE(same_current(3e-7, 3e-7 + 0.21e-6));
  EXPECT_FALSE(same_current(1e-3, NAN));
}

namespace {

// every level a walk visits, by distance from 0 V
std::vector<double> walk_levels(const std::vector<double>& knots, int divisions) {
  std::vector<double> levels = {knots.front()};
  for (size_t k = 0; k + 1 < knots.size(); ++k)
    for (int j = 1; j <= divisions; ++j)
      levels.push_back(knots[k] + (knots[k + 1] - knots[k]) * j / divisions);
  return levels;
}

}  // namespace

TEST(Tables, WalkKeepsEachStretchsStepAndCoarseStepsBetween) {
  const double coarse = 0.0375, finest = 0.6 / 512;
  // a fine stretch inside the reach of a coarser one, as in the CI sample
  std::vector<Stretch> stretches = {{0.0, 0.0375, 0.009375}, {0.2625, 1.0875, finest}};
  auto knots = walk_knots(stretches, 16, coarse, finest);
  ASSERT_GE(knots.size(), 2u);
  EXPECT_DOUBLE_EQ(knots.front(), 0.0);
  EXPECT_GE(knots.back(), 1.0875 - 1e-12);
  auto levels = walk_levels(knots, 16);
  for (size_t k = 1; k < levels.size(); ++k) {
    double middle = 0.5 * (levels[k] + levels[k - 1]);
    double step   = levels[k] - levels[k - 1];
    if (middle > 0.2625 && middle < 1.0875) {
      EXPECT_LE(step, finest * (1 + 1e-9)) << levels[k];
    }
    if (middle < 0.0375) {
      EXPECT_LE(step, 0.009375 * (1 + 1e-9)) << levels[k];
    }
    EXPECT_LE(step, coarse * (1 + 1e-9));
    // a whole number of nanovolts on the lattice of its own step
    double in_steps = levels[k] / finest;
    EXPECT_NEAR(in_steps, std::round(in_steps), 1e-6) << levels[k];
  }
  // between the stretches the walk is coarser than the fine stretch
  double longest_between = 0;
  for (size_t k = 1; k < levels.size(); ++k)
    if (levels[k] <= 0.2625 && levels[k - 1] >= 0.0375)
      longest_between = std::max(longest_between, levels[k] - levels[k - 1]);
  EXPECT_GT(longest_between, finest * 2);
}

TEST(Tables, WalkWithBadStretchOrStepsFails) {
  EXPECT_THROW(walk_knots({{0.5, 0.2, 0.01}}, 16, 0.0375, 0.001), std::runtime_error);
  EXPECT_THROW(walk_knots({{0.0, 0.2, 0.0001}}, 16, 0.0375, 0.001), std::runtime_error);
  EXPECT_THROW(walk_knots({{0.0, 0.2, 0.01}}, 0, 0.0375, 0.001), std::runtime_error);
}

// ---------------------------------------------------------------------------
// settling of a transient window
// ---------------------------------------------------------------------------
TEST(Tables, SettlingJustPastTheBoundOnAnEdgeThatEndsAtZero) {
  // falling edge from 1.5 V to 0 V: 1% of the 1.5 V swing is 15 mV
  const double bound = settle_bound(1.5, 0.0);
  EXPECT_DOUBLE_EQ(bound, 15e-3);
  EXPECT_TRUE(is_settled(14.9e-3, 0.0, bound));
  EXPECT_FALSE(is_settled(15.1e-3, 0.0, bound));
  EXPECT_TRUE(is_settled(-14.9e-3, 0.0, bound));
  EXPECT_FALSE(is_settled(-15.1e-3, 0.0, bound));
}

TEST(Tables, SettlingJustPastTheBoundOnAnEdgeThatEndsNearARail) {
  // a weak segment into 50 ohm to VDDIO: 3.3 V to 2.97 V, 3.3 mV bound,
  // where 1% of the level would have been 29.7 mV
  const double bound = settle_bound(3.3, 2.97);
  EXPECT_NEAR(bound, 3.3e-3, 1e-12);
  EXPECT_TRUE(is_settled(2.97 + 3.2e-3, 2.97, bound));
  EXPECT_FALSE(is_settled(2.97 + 3.4e-3, 2.97, bound));
  EXPECT_TRUE(is_settled(2.97 - 3.2e-3, 2.97, bound));
  EXPECT_FALSE(is_settled(2.97 - 3.4e-3, 2.97, bound));
}

TEST(Tables, SettlingFloorIsOneMillivoltForASmallSwing) {
  // a 50 mV swing: 1% is 0.5 mV, so the 1 mV floor holds
  const double bound = settle_bound(0.0, 0.05);
  EXPECT_DOUBLE_EQ(bound, 1e-3);
  EXPECT_TRUE(is_settled(0.05 - 0.99e-3, 0.05, bound));
  EXPECT_FALSE(is_settled(0.05 - 1.01e-3, 0.05, bound));
}

TEST(Tables, SettlingOnANumberThatIsNotOneFails) {
  EXPECT_THROW(settle_bound(NAN, 0.0), std::runtime_error);
  EXPECT_THROW(is_settled(NAN, 0.0, 1e-3), std::runtime_error);
  EXPECT_THROW(is_settled(0.0, 0.0, 0.0), std::runtime_error);
}

// ---------------------------------------------------------------------------
// segment tables against the whole pad
// ---------------------------------------------------------------------------
TEST(Tables, SegmentSumJustPastTheBoundFailsItsPoint) {
  // whole 10 mA at 1 V, bound 0.1 mA: parts 4 mA and 5.899 mA miss by
  // 0.101 mA, 1.01 of the bound; at 2 V 8 mA + 6.9495 mA equal the whole
  const std::vector<double> voltage = {0.0, 1.0, 2.0};
  const std::vector<double> whole   = {0.0, 10e-3, 14.9495e-3};
  PartTable a{{-1.0, 3.0}, {-4e-3, 12e-3}};
  PartTable b{{0.0, 1.0, 3.0}, {0.0, 5.899e-3, 8e-3}};
  SumCheck check = sum_check(voltage, whole, {a, b});
  EXPECT_EQ(check.points, 3u);
  EXPECT_NEAR(check.worst_ratio, 1.01, 1e-9);
  EXPECT_GT(check.worst_ratio, 1.0);
  EXPECT_DOUBLE_EQ(check.at, 1.0);
}

TEST(Tables, SegmentSumWithinTheBoundPasses) {
  const std::vector<double> voltage = {0.0, 1.0, 2.0};
  const std::vector<double> whole   = {1e-6, 10e-3, 16e-3};
  PartTable a{{0.0, 2.0}, {0.0, 8e-3}};                     // 4 mA at 1 V
  PartTable b{{0.0, 1.0, 2.0}, {0.5e-6, 5.95e-3, 8.05e-3}};
  SumCheck check = sum_check(voltage, whole, {a, b});
  // at 1 V: 9.95 mA against 10 mA, 0.5 of the 0.1 mA bound; at 2 V 16.05
  // against 16 mA, 0.3125 of 0.16 mA; at 0 V 0.5 uA off, 0.25 of 2 uA
  EXPECT_NEAR(check.worst_ratio, 0.5, 1e-9);
  EXPECT_DOUBLE_EQ(check.at, 1.0);
  // the same misses in the other order pick the same worst
  SumCheck swapped = sum_check(voltage, whole, {b, a});
  EXPECT_DOUBLE_EQ(swapped.worst_ratio, check.worst_ratio);
}

TEST(Tables, SegmentSumWithAShortOrMissingPartFails) {
  const std::vector<double> voltage = {0.0, 1.0, 2.0};
  const std::vector<double> whole   = {0.0, 1e-3, 2e-3};
  EXPECT_THROW(sum_check(voltage, whole, {}), std::runtime_error);
  EXPECT_THROW(sum_check(voltage, whole, {PartTable{{0.0, 1.5}, {0.0, 1e-3}}}), std::runtime_error);
  EXPECT_THROW(sum_check(voltage, {0.0}, {PartTable{{0.0, 2.0}, {0.0, 2e-3}}}), std::runtime_error);
  EXPECT_THROW(sum_check(voltage, whole, {PartTable{{0.0, 2.0}, {0.0, NAN}}}), std::runtime_error);
}
