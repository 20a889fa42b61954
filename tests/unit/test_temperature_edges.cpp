// ---------------------------------------------------------------------------
// test_temperature_edges.cpp  edges over temperature against the chosen one
// ---------------------------------------------------------------------------
#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/temperature_edges.h"
#include "support.h"

namespace characterise = gadrive::characterise;

using characterise::CornerEdges;
using characterise::EdgeFigures;
using characterise::TemperatureRun;
using gadrive::test::contains;
using gadrive::test::error_of;

namespace {

// ---------------------------------------------------------------------------
// Synthetic edges
// ---------------------------------------------------------------------------

const std::vector<std::string> edges = {"rise_gnd", "fall_vddio", "rise_vddio", "fall_gnd"};

// every edge's crossings at 1, 2 and 3 ns, [Ramp] on the first two
TemperatureRun run_at(double temperature) {
  TemperatureRun run{temperature, {}};
  for (const auto& edge : edges) {
    EdgeFigures figures{edge, {{edge + "_20", 1e-9}, {edge + "_50", 2e-9}, {edge + "_80", 3e-9}}, {}};
    if (edge == "rise_gnd" || edge == "fall_vddio") figures.ramp = 0.5e9;
    run.edges.push_back(figures);
  }
  return run;
}

CornerEdges corner_of(const std::string& name, int column, double chosen,
                      const std::vector<double>& temperatures) {
  CornerEdges corner{name, column, chosen, {}};
  for (double temperature : temperatures) corner.runs.push_back(run_at(temperature));
  return corner;
}

const std::vector<double> sampled = {-40.0, 0.0, 25.0, 85.0, 125.0};

CornerEdges ss() { return corner_of("ss", 1, 125.0, sampled); }
CornerEdges ff() { return corner_of("ff", 2, -40.0, sampled); }
CornerEdges tt() { return corner_of("tt", 0, 25.0, {25.0}); }

// the time of one crossing at one temperature, for editing
double& time_of(CornerEdges& corner, double temperature, const std::string& crossing) {
  for (auto& run : corner.runs)
    if (run.temperature == temperature)
      for (auto& edge : run.edges)
        for (auto& each : edge.crossings)
          if (each.name == crossing) return each.time;
  throw std::runtime_error("test: no " + crossing);
}

// ---------------------------------------------------------------------------
// The bound, just inside and just past
// ---------------------------------------------------------------------------

TEST(TemperatureEdges, SlowerJustPastFivePercentIsListedAtMin) {
  CornerEdges corner = ss();
  time_of(corner, 85.0, "rise_gnd_80") = 3e-9 * 1.0501;
  const auto findings = characterise::temperature_findings(corner, edges);
  ASSERT_EQ(findings.size(), 1u);
  EXPECT_EQ(findings[0].corner, "ss");
  EXPECT_EQ(findings[0].crossing, "rise_gnd_80");
  EXPECT_EQ(findings[0].temperature, 85.0);
  EXPECT_DOUBLE_EQ(findings[0].time, 3e-9 * 1.0501);
  EXPECT_EQ(findings[0].against_corner, "ss");
  EXPECT_EQ(findings[0].against_temperature, 125.0);
  EXPECT_DOUBLE_EQ(findings[0].against_time, 3e-9);
  EXPECT_NEAR(findings[0].ratio, 1.002, 1e-9);
  EXPECT_TRUE(findings[0].slower);
  EXPECT_TRUE(contains(findings[0].line(), "ss rise_gnd_80 at 85 C: 3.1503 ns, slower than "
                                           "3.0000 ns at 125 C (chosen)"))
      << findings[0].line();
}

TEST(TemperatureEdges, SlowerJustInsideFivePercentIsNotListed) {
  CornerEdges corner = ss();
  time_of(corner, 85.0, "rise_gnd_80") = 3e-9 * 1.0499;
  EXPECT_TRUE(characterise::temperature_findings(corner, edges).empty());
}

TEST(TemperatureEdges, FloorOfTwoPicosecondsHoldsShortCrossings) {
  // at 20 ps, 5% is 1 ps and the 2 ps floor is the bound
  for (double other : {20e-12 + 2.01e-12, 20e-12 + 1.99e-12}) {
    CornerEdges corner = ss();
    for (double temperature : sampled) time_of(corner, temperature, "fall_gnd_20") = 20e-12;
    time_of(corner, 0.0, "fall_gnd_20") = other;
    const auto findings = characterise::temperature_findings(corner, edges);
    if (other > 22e-12) {
      ASSERT_EQ(findings.size(), 1u);
      EXPECT_EQ(findings[0].crossing, "fall_gnd_20");
      EXPECT_NEAR(findings[0].ratio, 1.005, 1e-9);
    } else {
      EXPECT_TRUE(findings.empty()) << findings.size();
    }
  }
}

TEST(TemperatureEdges, FasterJustPastAndJustInsideAtMax) {
  CornerEdges past = ff();
  time_of(past, 125.0, "fall_vddio_50") = 2e-9 * (1 - 0.0501);
  const auto findings = characterise::temperature_findings(past, edges);
  ASSERT_EQ(findings.size(), 1u);
  EXPECT_EQ(findings[0].temperature, 125.0);
  EXPECT_EQ(findings[0].against_temperature, -40.0);
  EXPECT_FALSE(findings[0].slower);
  EXPECT_TRUE(contains(findings[0].line(), "faster than")) << findings[0].line();

  CornerEdges inside = ff();
  time_of(inside, 125.0, "fall_vddio_50") = 2e-9 * (1 - 0.0499);
  EXPECT_TRUE(characterise::temperature_findings(inside, edges).empty());
}

// ---------------------------------------------------------------------------
// Direction, with the same two times in both orders
// ---------------------------------------------------------------------------

TEST(TemperatureEdges, MinListsOnlyTheSlowerOtherTemperature) {
  // other temperature slower than the chosen one: listed
  CornerEdges slower = ss();
  time_of(slower, 25.0, "rise_vddio_50") = 2.4e-9;
  EXPECT_EQ(characterise::temperature_findings(slower, edges).size(), 1u);

  // the same two times the other way round: the other temperature is faster
  CornerEdges faster = ss();
  for (double temperature : sampled) time_of(faster, temperature, "rise_vddio_50") = 2.4e-9;
  time_of(faster, 25.0, "rise_vddio_50") = 2e-9;
  EXPECT_TRUE(characterise::temperature_findings(faster, edges).empty());
}

TEST(TemperatureEdges, MaxListsOnlyTheFasterOtherTemperature) {
  CornerEdges slower = ff();
  time_of(slower, 25.0, "rise_vddio_50") = 2.4e-9;
  EXPECT_TRUE(characterise::temperature_findings(slower, edges).empty());

  CornerEdges faster = ff();
  for (double temperature : sampled) time_of(faster, temperature, "rise_vddio_50") = 2.4e-9;
  time_of(faster, 25.0, "rise_vddio_50") = 2e-9;
  const auto findings = characterise::temperature_findings(faster, edges);
  ASSERT_EQ(findings.size(), 1u);
  EXPECT_EQ(findings[0].temperature, 25.0);
  EXPECT_DOUBLE_EQ(findings[0].against_time, 2.4e-9);
}

TEST(TemperatureEdges, EveryWorseTemperatureIsListedInTheRunsOrder) {
  CornerEdges corner = ss();
  time_of(corner, 85.0, "fall_gnd_80") = 3.9e-9;
  time_of(corner, -40.0, "fall_gnd_80") = 3.6e-9;
  time_of(corner, 0.0, "rise_gnd_20") = 1.2e-9;
  const auto findings = characterise::temperature_findings(corner, edges);
  ASSERT_EQ(findings.size(), 3u);
  EXPECT_EQ(findings[0].temperature, -40.0);
  EXPECT_EQ(findings[1].temperature, 0.0);
  EXPECT_EQ(findings[1].crossing, "rise_gnd_20");
  EXPECT_EQ(findings[2].temperature, 85.0);
}

// ---------------------------------------------------------------------------
// Max against typ
// ---------------------------------------------------------------------------

TEST(TemperatureEdges, MaxSlowerThanTypByAnyMarginIsListed) {
  CornerEdges max = ff();
  time_of(max, -40.0, "rise_gnd_80") = 3e-9 + 1e-15;
  const auto findings = characterise::typ_findings(max, tt(), edges);
  ASSERT_EQ(findings.size(), 1u);
  EXPECT_EQ(findings[0].corner, "ff");
  EXPECT_EQ(findings[0].crossing, "rise_gnd_80");
  EXPECT_EQ(findings[0].temperature, -40.0);
  EXPECT_EQ(findings[0].against_corner, "tt");
  EXPECT_EQ(findings[0].against_temperature, 25.0);
  EXPECT_TRUE(findings[0].slower);
  EXPECT_LT(findings[0].ratio, 1e-5);
  EXPECT_TRUE(contains(findings[0].line(), "slower than tt's 3.0000 ns at 25 C")) << findings[0].line();
}

TEST(TemperatureEdges, MaxEqualToOrFasterThanTypIsNotListed) {
  EXPECT_TRUE(characterise::typ_findings(ff(), tt(), edges).empty());

  // the two times of the test above the other way round
  CornerEdges typ = tt();
  time_of(typ, 25.0, "rise_gnd_80") = 3e-9 + 1e-15;
  EXPECT_TRUE(characterise::typ_findings(ff(), typ, edges).empty());
}

TEST(TemperatureEdges, MaxAgainstTypReadsOnlyTheChosenTemperature) {
  CornerEdges max = ff();
  time_of(max, 125.0, "rise_gnd_80") = 9e-9;
  EXPECT_TRUE(characterise::typ_findings(max, tt(), edges).empty());
}

// ---------------------------------------------------------------------------
// Missing and garbled inputs
// ---------------------------------------------------------------------------

TEST(TemperatureEdges, MissingEdgeFailsWithItsNameAndTemperature) {
  CornerEdges corner = ss();
  corner.runs[3].edges.pop_back();
  const std::string message = error_of([&] { characterise::temperature_findings(corner, edges); });
  EXPECT_TRUE(contains(message, "ss at 85 C has no edge fall_gnd")) << message;
}

TEST(TemperatureEdges, MissingCrossingFailsWithItsName) {
  CornerEdges corner = ff();
  auto& crossings = corner.runs[1].edges[1].crossings;
  crossings.erase(crossings.begin() + 1);
  const std::string message = error_of([&] { characterise::temperature_findings(corner, edges); });
  EXPECT_TRUE(contains(message, "ff at 0 C has no crossing fall_vddio_50")) << message;
}

TEST(TemperatureEdges, MissingSampledTemperatureFailsWithIt) {
  const std::string message = error_of([&] {
    characterise::temperature_findings(corner_of("ss", 1, 125.0, {-40.0, 25.0, 85.0, 125.0}), edges);
  });
  EXPECT_TRUE(contains(message, "ss has no run at 0 C")) << message;
}

TEST(TemperatureEdges, ChosenTemperatureOutsideTheSamplesMustBeRun) {
  EXPECT_TRUE(contains(error_of([&] {
    characterise::temperature_findings(corner_of("ss", 1, 100.0, sampled), edges);
  }), "ss has no run at 100 C"));
  std::vector<double> with_chosen = sampled;
  with_chosen.push_back(100.0);
  EXPECT_TRUE(characterise::temperature_findings(corner_of("ss", 1, 100.0, with_chosen), edges).empty());
}

TEST(TemperatureEdges, TypWithoutItsRunFails) {
  EXPECT_TRUE(contains(error_of([&] {
    characterise::typ_findings(ff(), corner_of("tt", 0, 25.0, {27.0}), edges);
  }), "tt has no run at 25 C"));
}

TEST(TemperatureEdges, TemperatureHeldTwiceFails) {
  std::vector<double> twice = sampled;
  twice.push_back(85.0);
  EXPECT_TRUE(contains(error_of([&] {
    characterise::temperature_findings(corner_of("ss", 1, 125.0, twice), edges);
  }), "ss holds 85 C twice"));
}

TEST(TemperatureEdges, TimeThatIsNotANumberFails) {
  for (double bad : {std::nan(""), std::numeric_limits<double>::infinity()}) {
    CornerEdges other = ss();
    time_of(other, 0.0, "rise_vddio_20") = bad;
    EXPECT_TRUE(contains(error_of([&] { characterise::temperature_findings(other, edges); }),
                         "ss at 0 C rise_vddio_20 is not a number"));

    CornerEdges chosen = ff();
    time_of(chosen, -40.0, "fall_gnd_50") = bad;
    EXPECT_TRUE(contains(error_of([&] { characterise::typ_findings(chosen, tt(), edges); }),
                         "ff at -40 C fall_gnd_50 is not a number"));
  }
}

TEST(TemperatureEdges, RampOrTemperatureThatIsNotANumberFails) {
  CornerEdges ramp = ss();
  ramp.runs[2].edges[0].ramp = std::nan("");
  EXPECT_TRUE(contains(error_of([&] { characterise::temperature_findings(ramp, edges); }),
                       "ss at 25 C rise_gnd's [Ramp] is not a number"));

  CornerEdges temperature = ss();
  temperature.runs[0].temperature = std::nan("");
  EXPECT_TRUE(contains(error_of([&] { characterise::temperature_findings(temperature, edges); }),
                       "ss's run temperature is not a number"));
}

TEST(TemperatureEdges, ColumnsMustMatchTheirCheck) {
  EXPECT_TRUE(contains(error_of([&] { characterise::temperature_findings(tt(), edges); }),
                       "tt is neither a min nor a max column"));
  EXPECT_TRUE(contains(error_of([&] { characterise::typ_findings(ss(), tt(), edges); }),
                       "ss is not the max column"));
  EXPECT_TRUE(contains(error_of([&] { characterise::typ_findings(ff(), ss(), edges); }),
                       "ss is not the typ column"));
  EXPECT_TRUE(contains(error_of([&] { characterise::temperature_findings(ss(), {}); }),
                       "no edge named"));
}

}  // namespace
