// ---------------------------------------------------------------------------
// test_crossings.cpp  threshold crossings, ratios and the worst of them
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "ibis/crossings.h"
#include "support.h"

using namespace gadrive::ibis;
using gadrive::test::contains;
using gadrive::test::error_of;

namespace {

// every voltage different, intervals of 10, 15, 20 and 25 ps
Trace uneven_rise() {
  return {{0.0, 10e-12, 25e-12, 45e-12, 70e-12}, {0.0, 0.4, 1.3, 2.1, 2.9}};
}

// a straight ramp from start to end over span after delay, sampled at 1 ps
Trace ramp_trace(double delay, double span, double start, double end, double stop) {
  Trace trace;
  for (long ps = 0; ps <= std::lround(stop * 1e12); ++ps) {
    double t     = ps * 1e-12;
    double share = std::clamp((t - delay) / span, 0.0, 1.0);
    trace.time.push_back(t);
    trace.voltage.push_back(start + share * (end - start));
  }
  return trace;
}

Crossing with_ratio(double fraction, double ratio) {
  Crossing crossing;
  crossing.fraction = fraction;
  crossing.ratio    = ratio;
  return crossing;
}

}  // namespace

// ---------------------------------------------------------------------------
// First crossing
// ---------------------------------------------------------------------------
TEST(CrossingFirst, OffTheGridInTheLastIntervalAndOnASample) {
  Trace trace = uneven_rise();
  // 0.85 V half way from 0.4 V at 10 ps to 1.3 V at 25 ps: 17.5 ps
  EXPECT_NEAR(first_crossing(trace, 0.85, true, "rise"), 17.5e-12, 1e-18);
  // 2.5 V half way along the last interval, 45 to 70 ps: 57.5 ps
  EXPECT_NEAR(first_crossing(trace, 2.5, true, "rise"), 57.5e-12, 1e-18);
  EXPECT_NEAR(first_crossing(trace, 1.3, true, "rise"), 25e-12, 1e-18);
}

TEST(CrossingFirst, FallingMirror) {
  Trace trace = uneven_rise();
  for (double& v : trace.voltage) v = 3.0 - v;
  // 3.0 - 0.85 = 2.15 V at 17.5 ps, 3.0 - 2.5 = 0.5 V at 57.5 ps
  EXPECT_NEAR(first_crossing(trace, 2.15, false, "fall"), 17.5e-12, 1e-18);
  EXPECT_NEAR(first_crossing(trace, 0.5, false, "fall"), 57.5e-12, 1e-18);
  EXPECT_THROW(first_crossing(trace, 0.5, true, "fall"), std::runtime_error);
}

TEST(CrossingFirst, ThresholdAtTheLastSamplePassesAndJustPastItFails) {
  Trace trace = uneven_rise();
  EXPECT_NEAR(first_crossing(trace, 2.9, true, "rise"), 70e-12, 1e-18);
  std::string message = error_of([&] { first_crossing(trace, 2.9001, true, "short rise"); });
  EXPECT_TRUE(contains(message, "short rise")) << message;
  EXPECT_TRUE(contains(message, "2.9001")) << message;
}

TEST(CrossingFirst, StartingPastTheLevelIsNoCrossing) {
  // 0.2 V lies inside the first interval only; started at 0.3 V instead, the
  // trace never comes from below it
  Trace trace = uneven_rise();
  trace.voltage[0] = 0.3;
  EXPECT_THROW(first_crossing(trace, 0.2, true, "high start"), std::runtime_error);
}

// ---------------------------------------------------------------------------
// Ratios and comparison
// ---------------------------------------------------------------------------
TEST(CrossingRatio, FiveTimesTheFractionOrTheFloor) {
  // 100 ps: bound 5 ps, 3 ps off is 0.6
  EXPECT_NEAR(crossing_ratio(103e-12, 100e-12), 0.6, 1e-12);
  EXPECT_NEAR(crossing_ratio(97e-12, 100e-12), 0.6, 1e-12);
  // 20 ps: 5% is 1 ps, below the 2 ps floor, so 1 ps off is 0.5
  EXPECT_NEAR(crossing_ratio(21e-12, 20e-12), 0.5, 1e-12);
  // a reference before the edge takes its size
  EXPECT_NEAR(crossing_ratio(-105e-12, -100e-12), 1.0, 1e-12);
}

TEST(CrossingCompare, HandCalculatedRamp) {
  // Reference 0.2 V to 2.2 V over 100 ps: thresholds 0.6, 1.2 and 1.8 V at
  // 20, 50 and 80 ps. The model is the same ramp 3 ps later: ratios
  // 3/max(1, 2) = 1.5, 3/2.5 = 1.2 and 3/4 = 0.75.
  Trace reference = ramp_trace(0.0, 100e-12, 0.2, 2.2, 200e-12);
  Trace model     = ramp_trace(3e-12, 100e-12, 0.2, 2.2, 200e-12);
  auto crossings  = compare_crossings(reference, model, "ramp");
  ASSERT_EQ(crossings.size(), 3u);
  const double level[]     = {0.6, 1.2, 1.8};
  const double reference_t[] = {20e-12, 50e-12, 80e-12};
  const double ratio[]     = {1.5, 1.2, 0.75};
  for (size_t k = 0; k < 3; ++k) {
    EXPECT_NEAR(crossings[k].level, level[k], 1e-12);
    EXPECT_NEAR(crossings[k].reference, reference_t[k], 1e-18);
    EXPECT_NEAR(crossings[k].model, reference_t[k] + 3e-12, 1e-18);
    EXPECT_NEAR(crossings[k].ratio, ratio[k], 1e-9);
  }
  EXPECT_EQ(worst_crossing(crossings).index, 0u);
}

TEST(CrossingCompare, FallingReference) {
  Trace reference = ramp_trace(0.0, 100e-12, 3.3, 0.0, 200e-12);
  Trace model     = ramp_trace(10e-12, 100e-12, 3.3, 0.0, 200e-12);
  auto crossings  = compare_crossings(reference, model, "fall");
  // 80% threshold of the swing from 3.3 V is 0.66 V, at 80 ps and 90 ps
  EXPECT_NEAR(crossings[2].level, 0.66, 1e-12);
  EXPECT_NEAR(crossings[2].model - crossings[2].reference, 10e-12, 1e-18);
}

TEST(CrossingCompare, ModelThatNeverReachesAThresholdIsMissingAndFails) {
  Trace reference = ramp_trace(0.0, 100e-12, 0.0, 3.3, 200e-12);
  // stalls at 70% of the swing, short of the 80% threshold
  Trace model = ramp_trace(0.0, 100e-12, 0.0, 0.7 * 3.3, 200e-12);
  auto crossings = compare_crossings(reference, model, "stalled");
  EXPECT_FALSE(crossings[1].missing);
  ASSERT_TRUE(crossings[2].missing);
  // the run's end at 200 ps against 80 ps: at least 120 ps late, 30 bounds
  EXPECT_DOUBLE_EQ(crossings[2].model, 200e-12);
  EXPECT_NEAR(crossings[2].ratio, 120e-12 / 4e-12, 1e-9);
  EXPECT_GT(worst_crossing(crossings).crossing.ratio, 1.0);
  EXPECT_EQ(worst_crossing(crossings).index, 2u);
}

TEST(CrossingCompare, ReferenceThatNeverReachesAThresholdFails) {
  Trace reference = ramp_trace(0.0, 100e-12, 0.0, 3.3, 200e-12);
  // the reference's own last sample is its end level, so a reference that
  // ends where it started is the only way it has no thresholds
  reference.voltage.back() = 0.0;
  EXPECT_THROW(compare_crossings(reference, uneven_rise(), "returned"), std::runtime_error);
}

TEST(CrossingCompare, FlatReferenceFails) {
  Trace flat = ramp_trace(0.0, 100e-12, 1.0, 1.0, 200e-12);
  flat.voltage[50] = 1.5;
  EXPECT_THROW(compare_crossings(flat, uneven_rise(), "flat"), std::runtime_error);
}

// ---------------------------------------------------------------------------
// Worst
// ---------------------------------------------------------------------------
TEST(CrossingWorst, UnequalRatiosInBothOrdersPickTheSame) {
  Crossing greater = with_ratio(0.5, 1.5);
  Crossing lesser  = with_ratio(0.8, 0.75);

  WorstCrossing forward = worst_crossing({greater, lesser});
  WorstCrossing reverse = worst_crossing({lesser, greater});
  EXPECT_EQ(forward.index, 0u);
  EXPECT_EQ(reverse.index, 1u);
  EXPECT_EQ(forward.crossing.fraction, 0.5);
  EXPECT_EQ(reverse.crossing.fraction, 0.5);
  EXPECT_EQ(reverse.crossing.ratio, 1.5);
}

TEST(CrossingWorst, TiesGoToTheFirstInTheList) {
  Crossing early = with_ratio(0.2, 1.2);
  Crossing late  = with_ratio(0.8, 1.2);
  EXPECT_EQ(worst_crossing({early, late}).crossing.fraction, 0.2);
  EXPECT_EQ(worst_crossing({late, early}).crossing.fraction, 0.8);
  EXPECT_EQ(worst_crossing({with_ratio(0.5, 0.0)}).index, 0u);
}

TEST(CrossingWorst, EmptyOrNotANumberFails) {
  EXPECT_THROW(worst_crossing({}), std::runtime_error);
  EXPECT_THROW(worst_crossing({with_ratio(0.2, 0.5), with_ratio(0.5, NAN)}), std::runtime_error);
}

// ---------------------------------------------------------------------------
// Step check of a transistor reference
// ---------------------------------------------------------------------------
// The reference ramps 0 to 1 V over 1 ns: crossings at 200, 500 and 800 ps,
// bounds of 10, 25 and 40 ps; the run at half its step is moved against it.
TEST(StepMove, ACrossingMovedJustPastTheLimitIsNotKept) {
  Trace reference = ramp_trace(0.0, 1e-9, 0.0, 1.0, 2e-9);
  EXPECT_NEAR(step_move(reference, reference, "same"), 0.0, 1e-12);
  // every crossing 0.19 ps late: 0.019 of the first bound, kept
  double inside = step_move(reference, ramp_trace(0.19e-12, 1e-9, 0.0, 1.0, 2e-9), "inside");
  EXPECT_NEAR(inside, 0.019, 1e-6);
  EXPECT_TRUE(step_kept(inside));
  // 0.21 ps late: 0.021, just past the limit
  double past = step_move(reference, ramp_trace(0.21e-12, 1e-9, 0.0, 1.0, 2e-9), "past");
  EXPECT_NEAR(past, 0.021, 1e-6);
  EXPECT_FALSE(step_kept(past));
  EXPECT_TRUE(step_kept(step_move_limit));
  EXPECT_THROW(step_kept(NAN), std::runtime_error);
}

TEST(StepMove, TheWorstCrossingIsFoundFirstOrLast) {
  Trace reference = ramp_trace(0.0, 1e-9, 0.0, 1.0, 2e-9);
  // 0.3 ps late everywhere: 0.03, 0.012 and 0.0075 of the bounds, worst first
  EXPECT_NEAR(step_move(reference, ramp_trace(0.3e-12, 1e-9, 0.0, 1.0, 2e-9), "first"), 0.03, 1e-6);
  // starting 20 ps early over 1.1 ns: 0, 30 and 60 ps late, worst last (60 / 40)
  EXPECT_NEAR(step_move(reference, ramp_trace(-20e-12, 1.1e-9, 0.0, 1.0, 2e-9), "last"), 1.5, 1e-6);
}

TEST(StepMove, AFinerRunThatStopsPastTheLastThresholdIsRead) {
  // the run at half the step ends at 0.86 ns, just past 80% of the reference's
  // swing, 0.1 ps late: read at the reference's levels
  Trace reference = ramp_trace(0.0, 1e-9, 0.0, 1.0, 2e-9);
  EXPECT_NEAR(step_move(reference, ramp_trace(0.1e-12, 1e-9, 0.0, 1.0, 0.86e-9), "stopped"), 0.01,
              1e-6);
}

TEST(StepMove, AMissingCrossingOrAGarbledRunFails) {
  Trace reference = ramp_trace(0.0, 1e-9, 0.0, 1.0, 2e-9);
  // the run at half the step stops at 0.7 V and never crosses 80%
  std::string message =
      error_of([&] { step_move(reference, ramp_trace(0.0, 1e-9, 0.0, 0.7, 2e-9), "short run"); });
  EXPECT_TRUE(contains(message, "short run")) << message;
  EXPECT_TRUE(contains(message, "never crosses")) << message;
  EXPECT_THROW(step_move(reference, Trace{}, "empty"), std::runtime_error);
  EXPECT_THROW(step_move(ramp_trace(0.0, 1e-9, 0.5, 0.5, 2e-9), reference, "flat"),
               std::runtime_error);
  Trace backwards = reference;
  std::swap(backwards.time[3], backwards.time[4]);
  EXPECT_THROW(step_move(backwards, reference, "out of order"), std::runtime_error);
}
