// ---------------------------------------------------------------------------
// test_merge.cpp  the merge check's bounds, decisions and candidate sets
// ---------------------------------------------------------------------------
#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/merge.h"
#include "support.h"

namespace characterise = gadrive::characterise;

using characterise::MergeCrossing;
using characterise::MergeDcPoint;
using characterise::MergeFigures;
using gadrive::test::contains;
using gadrive::test::error_of;

namespace {

// ---------------------------------------------------------------------------
// Synthetic figures
// ---------------------------------------------------------------------------

// a strong pad: 40 mA into 25 ohm, 1 mA into 1 kohm; C_comp 0.6 pF; three
// crossings of one fixture at 1, 2 and 3 ns
MergeFigures strong() {
  MergeFigures figures;
  figures.dc        = {{"25ohm_gnd_high", 40e-3}, {"1kohm_gnd_high", 1e-3}};
  figures.c_comp    = 0.6e-12;
  figures.crossings = {{"rise_gnd_20", 1e-9}, {"rise_gnd_50", 2e-9}, {"rise_gnd_80", 3e-9}};
  return figures;
}

// a fake simulator: figures by group and corner, one crossing a fixture,
// and the runs it made
struct Fake {
  std::map<std::string, std::map<std::string, MergeFigures>> figures;
  std::vector<std::string> runs;   // member corner kind

  characterise::MergeSource source(const std::string& member, const std::string& first) {
    characterise::MergeSource source;
    source.fixtures  = 3;
    source.member_dc = [this, member](const std::string& corner) {
      runs.push_back(member + " " + corner + " dc");
      MergeFigures result = figures.at(member).at(corner);
      result.crossings.clear();
      return result;
    };
    source.member_edge = [this, member](const std::string& corner, size_t fixture) {
      runs.push_back(member + " " + corner + " edge " + std::to_string(fixture));
      return std::vector<MergeCrossing>{figures.at(member).at(corner).crossings.at(fixture)};
    };
    source.first = [this, first](const std::string& corner) { return figures.at(first).at(corner); };
    return source;
  }
};

// the same strong pad at three corners for each named group
Fake three_corners(const std::vector<std::string>& groups) {
  Fake fake;
  for (const auto& group : groups)
    for (const char* corner : {"tt", "ss", "ff"}) fake.figures[group][corner] = strong();
  return fake;
}

const std::vector<std::string> corners = {"tt", "ss", "ff"};

// ---------------------------------------------------------------------------
// Bounds, each just inside and just past
// ---------------------------------------------------------------------------

TEST(MergeBounds, DcPointJustInsideAndJustPastFivePercent) {
  auto first  = strong().dc;
  auto member = first;
  member[0].current = 40e-3 * 1.0499;
  EXPECT_LE(characterise::dc_ratio(first, member).ratio, 1.0);
  member[0].current = 40e-3 * 1.0501;
  const auto past = characterise::dc_ratio(first, member);
  EXPECT_GT(past.ratio, 1.0);
  EXPECT_EQ(past.at, "25ohm_gnd_high");
}

TEST(MergeBounds, DcPointAtTheStrongFloor) {
  // 1 mA: 5% is 50 uA, under the 0.2 mA floor
  auto first  = strong().dc;
  auto member = first;
  member[1].current = 1e-3 + 0.199e-3;
  EXPECT_LE(characterise::dc_ratio(first, member).ratio, 1.0);
  member[1].current = 1e-3 + 0.201e-3;
  EXPECT_GT(characterise::dc_ratio(first, member).ratio, 1.0);
}

TEST(MergeBounds, WeakSideThirtyFivePercentWeakerIsSplitAtOneKohm) {
  // a weak pull-up into 1 kohm to GND: 0.57 mA, and a member 35% weaker; the
  // strong floor of 0.2 mA would pass it, the weak side's 2 uA floor does not
  std::vector<MergeDcPoint> first  = {{"1kohm_gnd_high", 0.57e-3, true}};
  std::vector<MergeDcPoint> member = {{"1kohm_gnd_high", 0.57e-3 * 0.65, true}};
  const auto ratio = characterise::dc_ratio(first, member);
  EXPECT_GT(ratio.ratio, 1.0);
  EXPECT_NEAR(ratio.ratio, 0.35 / 0.05, 1e-9);
  first[0].weak  = false;
  member[0].weak = false;
  EXPECT_LE(characterise::dc_ratio(first, member).ratio, 1.0);
}

TEST(MergeBounds, WeakFloorJustInsideAndJustPast) {
  std::vector<MergeDcPoint> first  = {{"10kohm_gnd_high", 10e-6, true}};
  std::vector<MergeDcPoint> member = {{"10kohm_gnd_high", 10e-6 + 1.99e-6, true}};
  EXPECT_LE(characterise::dc_ratio(first, member).ratio, 1.0);
  member[0].current = 10e-6 + 2.01e-6;
  EXPECT_GT(characterise::dc_ratio(first, member).ratio, 1.0);
}

TEST(MergeBounds, CcompJustInsideAndJustPast) {
  EXPECT_LE(characterise::ccomp_ratio(0.6e-12, 0.6e-12 * 1.0499).ratio, 1.0);
  EXPECT_GT(characterise::ccomp_ratio(0.6e-12, 0.6e-12 * 1.0501).ratio, 1.0);
  EXPECT_GT(characterise::ccomp_ratio(0.6e-12, 0.6e-12 * 0.9499).ratio, 1.0);
}

TEST(MergeBounds, CrossingJustInsideAndJustPast) {
  auto first  = strong().crossings;
  auto member = first;
  member[2].time = 3e-9 * 1.0499;
  EXPECT_LE(characterise::crossing_ratio(first, member).ratio, 1.0);
  member[2].time = 3e-9 * 1.0501;
  const auto past = characterise::crossing_ratio(first, member);
  EXPECT_GT(past.ratio, 1.0);
  EXPECT_EQ(past.at, "rise_gnd_80");
}

TEST(MergeBounds, CrossingAtTheTwoPicosecondFloor) {
  std::vector<MergeCrossing> first  = {{"fall_vddio_20", 20e-12}};
  std::vector<MergeCrossing> member = {{"fall_vddio_20", 21.99e-12}};
  EXPECT_LE(characterise::crossing_ratio(first, member).ratio, 1.0);
  member[0].time = 22.01e-12;
  EXPECT_GT(characterise::crossing_ratio(first, member).ratio, 1.0);
}

TEST(MergeBounds, WorstOfTwoInBothOrders) {
  auto first = strong().crossings;
  auto member = first;
  member[0].time = 1e-9 * 1.02;   // 0.4 of the bound
  member[1].time = 2e-9 * 1.04;   // 0.8 of the bound
  auto ratio = characterise::crossing_ratio(first, member);
  EXPECT_EQ(ratio.at, "rise_gnd_50");
  EXPECT_NEAR(ratio.ratio, 0.8, 1e-9);
  member[0].time = 1e-9 * 1.04;
  member[1].time = 2e-9 * 1.02;
  ratio = characterise::crossing_ratio(first, member);
  EXPECT_EQ(ratio.at, "rise_gnd_20");
  EXPECT_NEAR(ratio.ratio, 0.8, 1e-9);
}

TEST(MergeBounds, GarbledFiguresFail) {
  auto first  = strong().dc;
  auto member = first;
  member.pop_back();
  EXPECT_TRUE(contains(error_of([&] { characterise::dc_ratio(first, member); }), "figures against"));
  member = first;
  member[1].name = "100ohm_gnd_high";
  EXPECT_TRUE(contains(error_of([&] { characterise::dc_ratio(first, member); }), "where the first"));
  member = first;
  member[0].current = NAN;
  EXPECT_TRUE(contains(error_of([&] { characterise::dc_ratio(first, member); }), "not a number"));
  EXPECT_TRUE(contains(error_of([&] { characterise::dc_ratio({}, {}); }), "no DC figures"));
  EXPECT_TRUE(contains(error_of([&] { characterise::ccomp_ratio(0, 1e-12); }), "not positive"));
  auto weak = first;
  weak[0].weak = true;
  EXPECT_TRUE(contains(error_of([&] { characterise::dc_ratio(first, weak); }), "weak on one side"));
}

// ---------------------------------------------------------------------------
// Decisions
// ---------------------------------------------------------------------------

TEST(MergeDecision, EqualFiguresAgreeAtEveryCorner) {
  Fake fake = three_corners({"a", "b"});
  const auto decision = characterise::check_member("b", "a", corners, fake.source("b", "a"));
  EXPECT_TRUE(decision.agrees);
  EXPECT_EQ(decision.corners.size(), 3u);
  EXPECT_EQ(decision.runs, 12);
  EXPECT_EQ(fake.runs.front(), "b tt dc");
  EXPECT_EQ(fake.runs[3], "b tt edge 2");
}

TEST(MergeDecision, CrossingMissStopsBeforeTheNextFixture) {
  Fake fake = three_corners({"a", "b"});
  fake.figures["b"]["tt"].crossings[1].time *= 1.2;
  const auto decision = characterise::check_member("b", "a", corners, fake.source("b", "a"));
  EXPECT_EQ(decision.split_by, "crossings");
  EXPECT_EQ(decision.corners[0].worst_at, "rise_gnd_50");
  EXPECT_EQ(decision.runs, 3);
  EXPECT_EQ(fake.runs.back(), "b tt edge 1");
}

TEST(MergeDecision, DcMissRunsNoTransient) {
  Fake fake = three_corners({"a", "b"});
  fake.figures["b"]["tt"].dc[0].current *= 1.2;
  const auto decision = characterise::check_member("b", "a", corners, fake.source("b", "a"));
  EXPECT_FALSE(decision.agrees);
  EXPECT_EQ(decision.split_by, "dc");
  EXPECT_EQ(decision.split_corner, "tt");
  EXPECT_EQ(decision.runs, 1);
  EXPECT_EQ(fake.runs, std::vector<std::string>{"b tt dc"});
  EXPECT_LT(decision.corners[0].crossings, 0);
}

TEST(MergeDecision, CcompMissRunsNoTransient) {
  Fake fake = three_corners({"a", "b"});
  fake.figures["b"]["tt"].c_comp *= 1.2;
  const auto decision = characterise::check_member("b", "a", corners, fake.source("b", "a"));
  EXPECT_EQ(decision.split_by, "c_comp");
  EXPECT_EQ(decision.runs, 1);
}

TEST(MergeDecision, MissAtOneCornerOnlyStaysSplit) {
  Fake fake = three_corners({"a", "b"});
  fake.figures["b"]["ff"].crossings[1].time *= 1.2;
  const auto decision = characterise::check_member("b", "a", corners, fake.source("b", "a"));
  EXPECT_FALSE(decision.agrees);
  EXPECT_EQ(decision.split_by, "crossings");
  EXPECT_EQ(decision.split_corner, "ff");
  EXPECT_EQ(decision.runs, 4 + 4 + 3);
  EXPECT_EQ(decision.corners.size(), 3u);
  EXPECT_TRUE(decision.corners[0].agrees);
  EXPECT_FALSE(decision.corners[2].agrees);
  EXPECT_TRUE(characterise::merged_members({decision}, corners).empty());
}

TEST(MergeDecision, FirstMemberRuleInBothOrders) {
  // b and c agree with each other; c misses a by 8% on a crossing
  for (const auto& order : {std::vector<std::string>{"b", "c"}, std::vector<std::string>{"c", "b"}}) {
    Fake fake = three_corners({"a", "b", "c"});
    for (const char* corner : {"tt", "ss", "ff"}) {
      fake.figures["b"][corner].crossings[2].time = 3e-9 * 1.04;
      fake.figures["c"][corner].crossings[2].time = 3e-9 * 1.08;
    }
    std::vector<characterise::MergeDecision> decisions;
    for (const auto& member : order)
      decisions.push_back(characterise::check_member(member, "a", corners, fake.source(member, "a")));
    const auto merged = characterise::merged_members(decisions, corners);
    ASSERT_EQ(merged.size(), 1u);
    EXPECT_EQ(merged.at("a"), std::vector<std::string>{"b"});
  }
}

TEST(MergeDecision, DecisionAtFewerCornersIsNotAMerge) {
  // a decision made at tt only, for a group written at tt and ff
  Fake fake = three_corners({"a", "b"});
  const auto decision = characterise::check_member("b", "a", {"tt"}, fake.source("b", "a"));
  EXPECT_TRUE(decision.agrees);
  EXPECT_TRUE(characterise::merged_members({decision}, {"tt", "ff"}).empty());
  EXPECT_EQ(characterise::merged_members({decision}, {"tt"}).at("a"), std::vector<std::string>{"b"});
}

TEST(MergeDecision, AMemberAgainstItselfOrNoCornerFails) {
  Fake fake = three_corners({"a"});
  EXPECT_TRUE(contains(error_of([&] { characterise::check_member("a", "a", corners, fake.source("a", "a")); }),
                       "against itself"));
  EXPECT_TRUE(contains(error_of([&] { characterise::check_member("b", "a", {}, fake.source("b", "a")); }),
                       "no corner"));
  EXPECT_TRUE(contains(error_of([&] { characterise::merged_members({}, {}); }), "no written corner"));
  Fake odd = three_corners({"a", "b"});
  odd.figures["a"]["tt"].crossings.pop_back();
  EXPECT_TRUE(contains(error_of([&] { characterise::check_member("b", "a", corners, odd.source("b", "a")); }),
                       "do not fall into"));
  auto none = fake.source("b", "a");
  none.fixtures = 0;
  EXPECT_TRUE(contains(error_of([&] { characterise::check_member("b", "a", corners, none); }), "no fixture"));
}

// ---------------------------------------------------------------------------
// Candidate sets
// ---------------------------------------------------------------------------

TEST(MergeCandidates, SetsBySameFingersInCanonicalOrder) {
  const std::vector<characterise::MergeGroup> groups = {
      {"dm6_fast", "I/O", {"pd3", "pd2"}, {"pu3"}},
      {"dm2_fast", "I/O", {"pd3"}, {"pu0"}},
      {"dm6_slow", "I/O", {"pd2", "pd3"}, {"pu3"}},
      {"dm6_mux", "I/O", {"pd3", "pd2"}, {"pu3"}},
      {"input", "Input", {}, {}},
  };
  const auto sets = characterise::candidate_sets(groups);
  ASSERT_EQ(sets.size(), 1u);
  EXPECT_EQ(sets[0], (std::vector<std::string>{"dm6_fast", "dm6_slow", "dm6_mux"}));
}

TEST(MergeCandidates, DifferentModelTypesAreRefusedWithTheirNames) {
  const std::vector<characterise::MergeGroup> groups = {
      {"dm4_fast", "I/O", {"pd3"}, {}},
      {"dm4_mux", "Open_sink", {"pd3"}, {}},
  };
  const std::string error = error_of([&] { characterise::candidate_sets(groups); });
  EXPECT_TRUE(contains(error, "dm4_fast (I/O)"));
  EXPECT_TRUE(contains(error, "dm4_mux (Open_sink)"));
}

TEST(MergeCandidates, AGroupListedTwiceFails) {
  const std::vector<characterise::MergeGroup> groups = {{"a", "I/O", {"pd"}, {}}, {"a", "I/O", {"pd"}, {}}};
  EXPECT_TRUE(contains(error_of([&] { characterise::candidate_sets(groups); }), "listed twice"));
}

}  // namespace

namespace {

// ---------------------------------------------------------------------------
// Crossings of a fixture waveform
// ---------------------------------------------------------------------------

TEST(MergeCrossings, LinearRampByHand) {
  // the OUT edge at 1 ns; PAD from 0.2 V, still there until 2 ns, then
  // rising by 1 V/ns to its DC level of 3.2 V at 5 ns
  const std::vector<double> time = {0, 1e-9, 2e-9, 5e-9, 10e-9};
  const std::vector<double> pad  = {0.2, 0.2, 0.2, 3.2, 3.2};
  const auto crossings = characterise::fixture_crossings("rise_gnd", time, pad, 1e-9, 0.2, 3.2);
  ASSERT_EQ(crossings.size(), 3u);
  EXPECT_EQ(crossings[0].name, "rise_gnd_20");
  EXPECT_NEAR(crossings[0].time, 1.6e-9, 1e-15);   // 0.8 V at 2.6 ns
  EXPECT_NEAR(crossings[1].time, 2.5e-9, 1e-15);   // 1.7 V at 3.5 ns
  EXPECT_NEAR(crossings[2].time, 3.4e-9, 1e-15);   // 2.6 V at 4.4 ns
}

TEST(MergeCrossings, FallingEdgeAndNoCrossingFail) {
  const std::vector<double> time = {0, 1e-9, 3e-9};
  const std::vector<double> pad  = {3.0, 3.0, 1.0};
  const auto falling = characterise::fixture_crossings("fall_vddio", time, pad, 1e-9, 3.0, 1.0);
  EXPECT_NEAR(falling[1].time, 1e-9, 1e-15);        // 2.0 V at 2 ns
  // the waveform never reaches 80% of a swing to 0.3 V (0.84 V)
  EXPECT_TRUE(contains(error_of([&] {
                         characterise::fixture_crossings("fall_vddio", time, pad, 1e-9, 3.0, 0.3);
                       }),
                       "never crosses"));
  EXPECT_TRUE(contains(error_of([&] {
                         characterise::fixture_crossings("fall_vddio", time, pad, 1e-9, 3.0, 3.0);
                       }),
                       "no swing"));
}

}  // namespace

#include "characterise/characterise.h"

namespace {

// ---------------------------------------------------------------------------
// DC points on simulated PAD currents
// ---------------------------------------------------------------------------

TEST(MergeLoadPoint, ResistivePadByHand) {
  // a pad that is 50 ohm to GND, simulated at -1 to 4 V in 0.5 V steps; a
  // 50 ohm load to 3.3 V meets it at 1.65 V with 33 mA into PAD
  std::vector<double> pad, current;
  for (int k = -2; k <= 8; ++k) {
    pad.push_back(0.5 * k);
    current.push_back(0.5 * k / 50.0);
  }
  const auto point = characterise::load_point(pad, current, 50.0, 3.3);
  EXPECT_NEAR(point.pad, 1.65, 1e-12);
  EXPECT_NEAR(point.current, 0.033, 1e-12);
  // on a simulated level: 25 ohm to 1.5 V meets it at 1.5 * 50 / 75 = 1 V, 20 mA
  const auto on_level = characterise::load_point(pad, current, 25.0, 1.5);
  EXPECT_NEAR(on_level.pad, 1.0, 1e-12);
  EXPECT_NEAR(on_level.current, 0.02, 1e-12);
}

TEST(MergeLoadPoint, NoneTwoOrGarbledFail) {
  const std::vector<double> pad = {0.0, 1.0, 2.0};
  // a pad drawing nothing never meets a load to 5 V on 0 to 2 V
  EXPECT_TRUE(contains(error_of([&] { characterise::load_point(pad, {0, 0, 0}, 50.0, 5.0); }),
                       "0 load points"));
  // a current that turns back meets the load twice
  EXPECT_TRUE(contains(error_of([&] { characterise::load_point(pad, {-1, 1, -1}, 1e9, 0.0); }),
                       "2 load points"));
  EXPECT_TRUE(contains(error_of([&] { characterise::load_point(pad, {0, NAN, 0}, 50.0, 1.0); }),
                       "not a number"));
  EXPECT_TRUE(contains(error_of([&] { characterise::load_point({0.0, 2.0, 1.0}, {0, 1, 2}, 50.0, 1.0); }),
                       "not increasing"));
  EXPECT_TRUE(contains(error_of([&] { characterise::load_point(pad, {0, 1, 2}, 0.0, 1.0); }),
                       "positive load"));
}

TEST(MergeLoadPoint, DcPointNames) {
  EXPECT_EQ(characterise::dc_point_name(25.0, 1, 0.0), "25ohm_half_low");
  EXPECT_EQ(characterise::dc_point_name(1000.0, 2, 1.0), "1000ohm_vddio_high");
  EXPECT_TRUE(contains(error_of([&] { characterise::dc_point_name(25.0, 3, 0.0); }), "gnd, half or vddio"));
}

}  // namespace

namespace {

// ---------------------------------------------------------------------------
// The trace report's section
// ---------------------------------------------------------------------------

TEST(MergeReport, SectionReplacesAnEarlierOneAndDashesWhatWasNotReached) {
  Fake fake = three_corners({"a", "b"});
  fake.figures["b"]["tt"].dc[0].current *= 1.2;
  const auto split = characterise::check_member("b", "a", {"tt"}, fake.source("b", "a"));
  const std::string report = "# Trace report\n\n## 5. Receiver\n\ntext\n";
  const std::string once   = characterise::with_merge_section(report, {split}, {"tt", "ss", "ff"});
  EXPECT_EQ(once.find(report), 0u);
  EXPECT_TRUE(contains(once, "| b | a | tt | 4 | - | - | split by dc at 25ohm_gnd_high | 1 |"));
  EXPECT_TRUE(contains(once, "every written corner (tt, ss, ff)"));
  // a second run replaces the section, and keeps what came before it
  const auto agree = characterise::check_member("b", "a", {"tt"}, three_corners({"a", "b"}).source("b", "a"));
  const std::string twice = characterise::with_merge_section(once, {agree}, {"tt"});
  EXPECT_EQ(twice.find(report), 0u);
  EXPECT_EQ(twice.find("## 6. Merge check"), twice.rfind("## 6. Merge check"));
  EXPECT_FALSE(contains(twice, "split by dc"));
  EXPECT_TRUE(contains(twice, "| b | a | tt | 0 | 0 | 0 | agrees | 4 |"));
}

}  // namespace

// ---------------------------------------------------------------------------
// Merges written into modes.json
// ---------------------------------------------------------------------------
namespace {

characterise::MergeDecision decided(const std::string& member, const std::string& first,
                                    const std::vector<std::string>& at, bool agrees) {
  characterise::MergeDecision decision;
  decision.member = member;
  decision.first  = first;
  decision.agrees = agrees;
  for (const auto& corner : at) {
    characterise::MergeCorner row;
    row.corner = corner;
    row.agrees = agrees;
    decision.corners.push_back(row);
  }
  return decision;
}

nlohmann::json traced_modes() {
  nlohmann::json groups = nlohmann::json::array();
  for (const char* name : {"a", "b", "c"})
    groups.push_back({{"name", name}, {"kind", "drive"},
                      {"canonical", {{"DM", std::string(name)}}},
                      {"vectors", {std::string(name) + "1", std::string(name) + "2"}}});
  groups.push_back({{"name", "in"}, {"kind", "input"}, {"canonical", {}}, {"vectors", {"x"}}});
  return {{"cell", "pad"}, {"groups", groups}};
}

const nlohmann::json& group_named(const nlohmann::json& modes, const std::string& name) {
  for (const auto& group : modes.at("groups"))
    if (group.at("name") == name) return group;
  throw std::runtime_error(name + " missing");
}

}  // namespace

TEST(MergeModes, MergeAtEveryWrittenCornerMarksBothGroups) {
  const auto modes = characterise::modes_with_merges(
      traced_modes(), {decided("b", "a", {"tt", "ss", "ff"}, true)}, {"tt", "ss", "ff"});
  EXPECT_EQ(group_named(modes, "b").at("merged_into"), "a");
  const auto& members = group_named(modes, "a").at("members");
  ASSERT_EQ(members.size(), 1u);
  EXPECT_EQ(members[0].at("name"), "b");
  EXPECT_EQ(members[0].at("canonical").at("DM"), "b");
  EXPECT_EQ(members[0].at("vectors"), 2);
  EXPECT_FALSE(group_named(modes, "c").contains("merged_into"));
}

// a decision made at tt only, for a group written at tt and ff, leaves the
// modes as the tracer wrote them, and so does a member that split
TEST(MergeModes, DecisionAtFewerCornersOrASplitLeavesTheModes) {
  EXPECT_EQ(characterise::modes_with_merges(traced_modes(), {decided("b", "a", {"tt"}, true)},
                                            {"tt", "ff"}),
            traced_modes());
  EXPECT_EQ(characterise::modes_with_merges(
                traced_modes(), {decided("b", "a", {"tt", "ff"}, false)}, {"tt", "ff"}),
            traced_modes());
}

// a rerun that splits b takes its mark out; c, not decided again, keeps its own
TEST(MergeModes, RerunThatSplitsAMemberTakesItOut) {
  const std::vector<std::string> written = {"tt", "ff"};
  const auto both = characterise::modes_with_merges(
      traced_modes(), {decided("b", "a", written, true), decided("c", "a", written, true)}, written);
  ASSERT_EQ(group_named(both, "a").at("members").size(), 2u);
  const auto again = characterise::modes_with_merges(both, {decided("b", "a", {"tt"}, false)}, written);
  EXPECT_FALSE(group_named(again, "b").contains("merged_into"));
  EXPECT_EQ(group_named(again, "c").at("merged_into"), "a");
  ASSERT_EQ(group_named(again, "a").at("members").size(), 1u);
  EXPECT_EQ(group_named(again, "a").at("members")[0].at("name"), "c");
  const auto none = characterise::modes_with_merges(again, {decided("c", "a", {"tt"}, false)}, written);
  EXPECT_EQ(none, traced_modes());
}

TEST(MergeModes, UnknownGroupOrChainedMergeFails) {
  const std::vector<std::string> written = {"tt"};
  EXPECT_TRUE(contains(error_of([&] {
    characterise::modes_with_merges(traced_modes(), {decided("z", "a", written, true)}, written);
  }), "z is no drive group"));
  EXPECT_TRUE(contains(error_of([&] {
    characterise::modes_with_merges(traced_modes(), {decided("in", "a", written, true)}, written);
  }), "in is no drive group"));
  const auto merged =
      characterise::modes_with_merges(traced_modes(), {decided("b", "a", written, true)}, written);
  EXPECT_TRUE(contains(error_of([&] {
    characterise::modes_with_merges(merged, {decided("c", "b", written, true)}, written);
  }), "b is merged into a"));
  EXPECT_TRUE(contains(error_of([&] {
    characterise::modes_with_merges(merged, {decided("a", "c", written, true)}, written);
  }), "a has members of its own"));
  EXPECT_TRUE(contains(error_of([&] {
    characterise::modes_with_merges(nlohmann::json::object(), {}, written);
  }), "no group list"));
}
