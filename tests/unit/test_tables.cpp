// ---------------------------------------------------------------------------
// test_tables.cpp  grid refinement, interpolation, worst picker, edges
// ---------------------------------------------------------------------------
#include <cmath>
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
// grid refinement
// ---------------------------------------------------------------------------
namespace {

Simulate from(std::function<double(double)> f, size_t corners = 1) {
  return [f, corners](const std::vector<double>& points) {
    CornerValues values(corners);
    for (size_t c = 0; c < corners; ++c)
      for (double v : points) values[c].push_back(f(v) * (1.0 + 0.1 * c));
    return values;
  };
}

}  // namespace

TEST(Tables, RefinedGridMeetsBoundAtEveryMidpoint) {
  auto diode = [](double v) { return 1e-12 * (std::exp(v / 0.04) - 1); };
  Grid grid  = refine_grid("diode", uniform_points(-1.0, 0.9, 0.3), from(diode, 3), 3);
  EXPECT_LE(grid.points.size(), max_rows);
  EXPECT_EQ(grid.midpoints.size(), grid.points.size() - 1);
  for (size_t k = 0; k + 1 < grid.points.size(); ++k) {
    double mid = 0.5 * (grid.points[k] + grid.points[k + 1]);
    for (int c = 0; c < 3; ++c) {
      double exact = diode(mid) * (1.0 + 0.1 * c);
      double line  = interpolate(grid.points, grid.values[c], mid);
      EXPECT_LE(std::fabs(line - exact), interpolation_bound(exact) * (1 + 1e-9));
    }
  }
}

TEST(Tables, CheckJustPastTheBoundFails) {
  // a parabola's mid-point error on one interval is (h/2)^2 a; set it to
  // just under and just over 2 uA with values far below 200 uA
  const double h = 1.0;
  auto under     = [h](double v) { return 0.99 * 2e-6 * v * v / (h * h / 4); };
  auto over      = [h](double v) { return 1.01 * 2e-6 * v * v / (h * h / 4); };
  EXPECT_NO_THROW(check_grid("under", {-0.5, 0.5}, from(under), 1));
  EXPECT_THROW(check_grid("over", {-0.5, 0.5}, from(over), 1), std::runtime_error);
}

TEST(Tables, RowLimitJustPastFails) {
  std::vector<double> hundred = uniform_points(0.0, 99.0, 1.0);
  ASSERT_EQ(hundred.size(), 100u);
  EXPECT_NO_THROW(check_grid("linear", hundred, from([](double v) { return v; }), 1));
  std::vector<double> over = uniform_points(0.0, 100.0, 1.0);
  ASSERT_EQ(over.size(), 101u);
  EXPECT_THROW(check_grid("linear", over, from([](double v) { return v; }), 1), std::runtime_error);
  // a curve that needs more than 100 rows fails refinement
  auto wiggle = [](double v) { return 1e-3 * std::sin(40 * v); };
  EXPECT_THROW(refine_grid("wiggle", uniform_points(0, 10, 1), from(wiggle), 1), std::runtime_error);
}

TEST(Tables, SimulationOfWrongShapeFails) {
  Simulate short_reply = [](const std::vector<double>& points) {
    return CornerValues{std::vector<double>(points.size() - 1, 0.0)};
  };
  EXPECT_THROW(check_grid("short", {0.0, 1.0, 2.0}, short_reply, 1), std::runtime_error);
  Simulate nan_reply = [](const std::vector<double>& points) {
    return CornerValues{std::vector<double>(points.size(), NAN)};
  };
  EXPECT_THROW(check_grid("nan", {0.0, 1.0}, nan_reply, 1), std::runtime_error);
}

// ---------------------------------------------------------------------------
// edges
// ---------------------------------------------------------------------------
TEST(Tables, RampOfALinearEdge) {
  // 0 V until 1 ns, then up to 3 V at 2 ns, flat after
  std::vector<double> time  = {0, 1e-9, 2e-9, 5e-9};
  std::vector<double> value = {0, 0, 3, 3};
  RampMeasure ramp = ramp_of(time, value, 0.5e-9);
  EXPECT_NEAR(ramp.t20, 1.2e-9, 1e-18);
  EXPECT_NEAR(ramp.t80, 1.8e-9, 1e-18);
  EXPECT_NEAR(ramp.dv, 1.8, 1e-12);
  EXPECT_NEAR(ramp.dt, 0.6e-9, 1e-18);
}

TEST(Tables, FallingRampHasPositiveSwing) {
  std::vector<double> time  = {0, 1e-9, 3e-9, 5e-9};
  std::vector<double> value = {3, 3, 1, 1};
  RampMeasure ramp = ramp_of(time, value, 0.0);
  EXPECT_NEAR(ramp.dv, 1.2, 1e-12);
  EXPECT_NEAR(ramp.dt, 1.2e-9, 1e-18);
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
