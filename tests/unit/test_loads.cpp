// ---------------------------------------------------------------------------
// test_loads.cpp  playback load lists, their errors and SPICE lines
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "ibis/loads.h"
#include "spice/pool.h"
#include "spice/session.h"
#include "support.h"

namespace spice = gadrive::spice;
using json      = nlohmann::json;

using namespace gadrive::ibis;
using gadrive::test::contains;
using gadrive::test::error_of;
using gadrive::test::fresh_folder;

namespace {

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

std::string case_path(const std::string& name) {
  return std::string(GADRIVE_SOURCE_DIR) + "/tests/cases/loads/" + name;
}

std::string built_in_path() {
  return std::string(GADRIVE_SOURCE_DIR) + "/decks/loads_io_strong.txt";
}

void expect_element(const LoadElement& element, char kind, const std::string& a,
                    const std::string& b, double value, double delay = 0) {
  EXPECT_EQ(element.kind, kind);
  EXPECT_EQ(element.a, a);
  EXPECT_EQ(element.b, b);
  EXPECT_NEAR(element.value, value, 1e-9 * value);
  EXPECT_NEAR(element.delay, delay, 1e-9 * delay);
}

// the case's error names its own path and line, and carries part
void expect_case_error(const std::string& name, int line, const std::string& part) {
  const std::string message = error_of([&] { read_loads(case_path(name)); });
  ASSERT_FALSE(message.empty()) << name << " was read without an error";
  EXPECT_TRUE(contains(message, case_path(name) + ":" + std::to_string(line) + ": ")) << message;
  EXPECT_TRUE(contains(message, part)) << message;
}

const Load& load_named(const std::vector<Load>& loads, const std::string& name) {
  auto found = std::find_if(loads.begin(), loads.end(),
                            [&](const Load& load) { return load.name == name; });
  if (found == loads.end()) throw std::runtime_error("no load " + name);
  return *found;
}

// first time value crosses level upwards, linear between samples
double rising_crossing(const std::vector<double>& time, const std::vector<double>& value,
                       double level) {
  for (size_t k = 1; k < time.size(); ++k) {
    if (value[k - 1] >= level || value[k] < level) continue;
    double share = (level - value[k - 1]) / (value[k] - value[k - 1]);
    return time[k - 1] + share * (time[k] - time[k - 1]);
  }
  return NAN;
}

// value at t, linear between samples; NaN outside the run
double value_at(const std::vector<double>& time, const std::vector<double>& value, double t) {
  for (size_t k = 1; k < time.size(); ++k) {
    if (time[k] < t) continue;
    if (time[k - 1] > t) break;
    double share = (t - time[k - 1]) / (time[k] - time[k - 1]);
    return value[k - 1] + share * (value[k] - value[k - 1]);
  }
  return NAN;
}

}  // namespace

// ---------------------------------------------------------------------------
// Reading
// ---------------------------------------------------------------------------

TEST(Loads, BuiltInListHoldsTheTenHeldOutLoads) {
  const auto loads = read_loads(built_in_path());
  ASSERT_EQ(loads.size(), 10u);
  EXPECT_EQ(loads.front().name, "50ohm_to_half_vddio");

  for (const auto& [name, ohms] : std::vector<std::pair<std::string, double>>{
           {"50ohm_to_half_vddio", 50}, {"20ohm_to_half_vddio", 20}, {"25ohm_to_half_vddio", 25},
           {"70ohm_to_half_vddio", 70}, {"85ohm_to_half_vddio", 85}}) {
    const Load& resistor = load_named(loads, name);
    EXPECT_EQ(resistor.probe, "pad") << name;
    ASSERT_EQ(resistor.elements.size(), 1u) << name;
    expect_element(resistor.elements[0], 'R', "pad", "half", ohms);
    EXPECT_TRUE(uses_half(resistor)) << name;
  }

  const Load& to_vddio = load_named(loads, "100ohm_to_vddio");
  EXPECT_EQ(to_vddio.probe, "pad");
  ASSERT_EQ(to_vddio.elements.size(), 1u);
  expect_element(to_vddio.elements[0], 'R', "pad", "vddio", 100);
  EXPECT_FALSE(uses_half(to_vddio));

  const Load& ten_pf = load_named(loads, "10pf_to_gnd");
  EXPECT_EQ(ten_pf.probe, "pad");
  ASSERT_EQ(ten_pf.elements.size(), 1u);
  expect_element(ten_pf.elements[0], 'C', "pad", "gnd", 10e-12);
  EXPECT_FALSE(uses_half(ten_pf));

  const Load& series = load_named(loads, "33ohm_into_5pf");
  EXPECT_EQ(series.probe, "pad");
  ASSERT_EQ(series.elements.size(), 2u);
  expect_element(series.elements[0], 'R', "pad", "series", 33);
  expect_element(series.elements[1], 'C', "series", "gnd", 5e-12);
  EXPECT_FALSE(uses_half(series));

  const Load& terminated = load_named(loads, "75ohm_to_half_vddio_3pf");
  EXPECT_EQ(terminated.probe, "pad");
  ASSERT_EQ(terminated.elements.size(), 2u);
  expect_element(terminated.elements[0], 'R', "pad", "half", 75);
  expect_element(terminated.elements[1], 'C', "pad", "gnd", 3e-12);
  EXPECT_TRUE(uses_half(terminated));

  const Load& line = load_named(loads, "line_50ohm_1ns_into_5pf");
  EXPECT_EQ(line.probe, "far");
  ASSERT_EQ(line.elements.size(), 2u);
  expect_element(line.elements[0], 'T', "pad", "far", 50, 1e-9);
  expect_element(line.elements[1], 'C', "far", "gnd", 5e-12);
  EXPECT_FALSE(uses_half(line));
}

// The class of plain terminations: one resistor between PAD and a rail,
// probed at PAD, in either node order
TEST(Loads, ResistorToRailIsOneResistorFromPadToARail) {
  const auto loads = read_loads(built_in_path());
  for (const auto& load : loads) {
    const bool plain = load.name == "50ohm_to_half_vddio" || load.name == "20ohm_to_half_vddio" ||
                       load.name == "25ohm_to_half_vddio" || load.name == "70ohm_to_half_vddio" ||
                       load.name == "85ohm_to_half_vddio" || load.name == "100ohm_to_vddio";
    EXPECT_EQ(resistor_to_rail(load), plain) << load.name;
  }
  const auto listed = parse_loads("load to_gnd\nR gnd pad 1k\n"
                                  "load to_local\nR pad mid 50\n"
                                  "load capacitor\nC pad gnd 1p\n"
                                  "load two\nR pad half 100\nR pad half 100\n"
                                  "load far probe far\nR pad far 50\nR far gnd 1\n",
                                  "classes");
  ASSERT_EQ(listed.size(), 5u);
  EXPECT_TRUE(resistor_to_rail(listed[0]));
  for (size_t k = 1; k < listed.size(); ++k) EXPECT_FALSE(resistor_to_rail(listed[k])) << k;
}

TEST(Loads, UserFileWithCommentsBlankLinesAndUnits) {
  const auto loads = read_loads(case_path("user.txt"));
  ASSERT_EQ(loads.size(), 2u);

  // the element after a blank line still belongs to the load above it
  EXPECT_EQ(loads[0].name, "pullup_1k");
  EXPECT_EQ(loads[0].probe, "pad");
  EXPECT_EQ(loads[0].line, 6);
  ASSERT_EQ(loads[0].elements.size(), 2u);
  expect_element(loads[0].elements[0], 'R', "pad", "vddio", 1e3);
  expect_element(loads[0].elements[1], 'C', "pad", "gnd", 2.2e-12);
  EXPECT_EQ(loads[0].elements[0].line, 7);
  EXPECT_EQ(loads[0].elements[1].line, 9);

  // element letters and node names in either case
  EXPECT_EQ(loads[1].name, "Divider");
  EXPECT_EQ(loads[1].probe, "mid");
  ASSERT_EQ(loads[1].elements.size(), 3u);
  expect_element(loads[1].elements[0], 'R', "pad", "mid", 100);
  expect_element(loads[1].elements[1], 'R', "mid", "gnd", 100);
  expect_element(loads[1].elements[2], 'C', "mid", "gnd", 0.5e-12);
}

// ---------------------------------------------------------------------------
// Errors
// ---------------------------------------------------------------------------

TEST(Loads, GarbledLineFailsWithItsLine) {
  expect_case_error("garbled.txt", 9, "C takes 3 fields, found 4");
}

TEST(Loads, UnknownElementFailsWithItsLine) {
  expect_case_error("unknown_element.txt", 6, "unknown element 'L'");
}

TEST(Loads, MissingValueFailsWithItsLine) {
  expect_case_error("missing_value.txt", 7, "missing value");
}

TEST(Loads, NonPositiveValueFailsWithItsLine) {
  expect_case_error("non_positive.txt", 6, "T delay must be positive");
}

TEST(Loads, UnparsableValueFailsWithItsLine) {
  expect_case_error("bad_value.txt", 6, "C value '5x.' is not a number");
}

TEST(Loads, UnknownNodeFormFailsWithItsLine) {
  expect_case_error("bad_node.txt", 6, "node 'vddio/2'");
}

TEST(Loads, ElementBeforeAnyLoadFailsWithItsLine) {
  expect_case_error("before_load.txt", 5, "element before the first load line");
}

TEST(Loads, DuplicateNameFailsWithItsLine) {
  expect_case_error("duplicate.txt", 9, "load CAP is already defined on line 5");
}

TEST(Loads, ProbeThatNothingTouchesFailsAtItsLoadLine) {
  expect_case_error("probe_untouched.txt", 5, "probe far of load line is touched by no element");
}

TEST(Loads, LoadWithoutAnElementAtPadFails) {
  expect_case_error("no_pad.txt", 5, "load floating has no element at pad");
}

TEST(Loads, EmptyFileFails) {
  expect_case_error("empty.txt", 1, "no load in the file");
  expect_case_error("comments_only.txt", 6, "no load in the file");
}

TEST(Loads, MissingFileFails) {
  const std::string message = error_of([] { read_loads(case_path("no_such_list.txt")); });
  EXPECT_TRUE(contains(message, case_path("no_such_list.txt") + ": cannot open")) << message;
}

// ---------------------------------------------------------------------------
// SPICE lines
// ---------------------------------------------------------------------------

TEST(Loads, LineLoadLines) {
  const Load line = load_named(read_loads(built_in_path()), "line_50ohm_1ns_into_5pf");
  EXPECT_EQ(load_lines(line, "pad_n", "vddio_n", "half_n", "line_"),
            "Tline_1  pad_n     0  line_far  0  z0=50 td=1e-09 rel=10 abs=10\n"
            "Cline_1  line_far  0  5e-12\n");
  EXPECT_EQ(probe_node(line, "pad_n", "vddio_n", "half_n", "line_"), "line_far");
}

TEST(Loads, SeventyFiveOhmLoadLines) {
  const Load terminated = load_named(read_loads(built_in_path()), "75ohm_to_half_vddio_3pf");
  EXPECT_EQ(load_lines(terminated, "pad_n", "vddio_n", "half_n", "term_"),
            "Rterm_1  pad_n  half_n  75\n"
            "Cterm_1  pad_n  0       3e-12\n");
  EXPECT_EQ(probe_node(terminated, "pad_n", "vddio_n", "half_n", "term_"), "pad_n");
}

TEST(Loads, EmptyPrefixIsRefused) {
  const Load line = load_named(read_loads(built_in_path()), "line_50ohm_1ns_into_5pf");
  EXPECT_TRUE(contains(error_of([&] { load_lines(line, "pad_n", "vddio_n", "half_n", ""); }),
                       "empty node prefix"));
}

// ---------------------------------------------------------------------------
// Line load in ngspice
// ---------------------------------------------------------------------------

TEST(Loads, LineLoadFarEndRisesOneDelayAfterTheSource) {
  const Load line = load_named(read_loads(built_in_path()), "line_50ohm_1ns_into_5pf");
  const std::string far = probe_node(line, "pad", "vddio", "half", "line_");
  const std::string deck =
      "* loads test: 1 V step through 50 ohm into the line load\n"
      "Vstep    src  0    dc 0 pulse(0 1 100p 10p 10p 10n 20n)\n"
      "Rsource  src  pad  50\n" +
      load_lines(line, "pad", "vddio", "half", "line_") + ".end\n";

  // One session can exist in a process, so the run is in a forked worker.
  spice::Worker worker(
      "loads-test", fresh_folder("loads", "line_step"), spice::Settings{},
      [](spice::Session&) {},
      [deck, far](spice::Session& session, const json&) {
        session.load(deck, "line_step");
        session.command("tran 1p 3n 0 1p");
        return json{{"time", session.real_vector("time")},
                    {"src", session.real_vector("src")},
                    {"pad", session.real_vector("pad")},
                    {"far", session.real_vector(far)}};
      });
  json reply   = worker.call(json{{"op", "run"}});
  auto time    = reply.at("time").get<std::vector<double>>();
  auto source  = reply.at("src").get<std::vector<double>>();
  auto pad     = reply.at("pad").get<std::vector<double>>();
  auto far_end = reply.at("far").get<std::vector<double>>();
  ASSERT_GT(time.size(), 1000u);

  // the source's edge at its half level
  const double source_at = rising_crossing(time, source, 0.5);
  ASSERT_FALSE(std::isnan(source_at));

  // a matched 50-ohm source puts half the step on the line
  const double pad_level = value_at(time, pad, source_at + 0.5e-9);
  ASSERT_FALSE(std::isnan(pad_level));
  EXPECT_NEAR(pad_level, 0.5, 0.01);

  // The far end is timed at 5% of the step, which the 5 pF reaches 13 ps
  // after the wave (tau of 250 ps through 50 ohm).
  const double quiet_until = source_at + 0.9e-9;
  double quiet_peak = 0;
  for (size_t k = 0; k < time.size() && time[k] < quiet_until; ++k)
    quiet_peak = std::max(quiet_peak, std::fabs(far_end[k]));
  EXPECT_LT(quiet_peak, 1e-3);
  const double far_at = rising_crossing(time, far_end, 0.05);
  ASSERT_FALSE(std::isnan(far_at)) << "the far end never reached 0.05 V";
  EXPECT_NEAR(far_at - source_at, 1e-9, 50e-12);

  // a lossless line settles at the source's level
  EXPECT_NEAR(far_end.back(), 1.0, 5e-3);
}
