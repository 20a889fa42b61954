// ---------------------------------------------------------------------------
// merge.h  the merge check of drive groups: figures, bounds and decisions
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace gadrive::characterise {

// Bounds of the model type's figures (plan section 9): a DC point within
// ibis::current_bound of the first member's current (5% or 0.2 mA), with the
// 5% and a 2 uA floor on a weak side, C_comp within 5%, a crossing within 5%
// of its time from the OUT edge or 2 ps.
inline constexpr double merge_weak_floor        = 2e-6;
inline constexpr double merge_ccomp_fraction    = 0.05;
inline constexpr double merge_crossing_fraction = 0.05;
inline constexpr double merge_crossing_floor    = 2e-12;

// one DC playback point: the load's name and the current into the load
struct MergeDcPoint {
  std::string name;
  double      current = 0;
  bool        weak    = false;   // a weak side's point, bounded by the 2 uA floor
};

// one crossing of a fixture waveform: fixture, edge and share of the swing,
// and its time from the OUT edge
struct MergeCrossing {
  std::string name;
  double      time = 0;
};

// a group's figures at one corner; crossings are empty where no edge ran
struct MergeFigures {
  std::vector<MergeDcPoint>  dc;
  double                     c_comp = 0;
  std::vector<MergeCrossing> crossings;
};

// The 20, 50 and 80% crossings of a fixture waveform on its way from its
// start level to its DC level, as times from the OUT edge (time_zero),
// named fixture_20, fixture_50 and fixture_80. A level never crossed after
// the OUT edge, or a start equal to the level, fails.
std::vector<MergeCrossing> fixture_crossings(const std::string& fixture,
                                             const std::vector<double>& time,
                                             const std::vector<double>& pad, double time_zero,
                                             double start, double level);

// the worst figure over its bound and where it falls
struct MergeRatio {
  double      ratio = -1;
  std::string at;
};

// A member's figures against the first member's, each over its bound; the
// worst of equal ratios is the first. Lists of other names or counts, an
// empty list and a value that is not finite fail.
MergeRatio dc_ratio(const std::vector<MergeDcPoint>& first, const std::vector<MergeDcPoint>& member);
MergeRatio ccomp_ratio(double first, double member);
MergeRatio crossing_ratio(const std::vector<MergeCrossing>& first,
                          const std::vector<MergeCrossing>& member);

// A member's figures at one corner: its DC points and C_comp in one run,
// and the crossings of one fixture a run; the first member's figures, read
// from its characterisation, hold the crossings of every fixture in order.
struct MergeSource {
  size_t                                                                       fixtures = 0;
  std::function<MergeFigures(const std::string& corner)>                       member_dc;
  std::function<std::vector<MergeCrossing>(const std::string& corner, size_t)> member_edge;
  std::function<MergeFigures(const std::string& corner)>                       first;
};

// one corner of a decision; a ratio not reached is negative
struct MergeCorner {
  std::string corner;
  double      dc        = -1;
  double      c_comp    = -1;
  double      crossings = -1;
  std::string worst_at;   // where the figure that decided falls
  bool        agrees    = false;
};

struct MergeDecision {
  std::string              member;
  std::string              first;
  std::vector<MergeCorner> corners;        // in the order checked
  bool                     agrees = false; // at every corner checked
  std::string              split_by;       // dc, c_comp or crossings where it missed
  std::string              split_corner;
  int                      runs = 0;       // the member's runs: DC and C_comp, then one a fixture

  nlohmann::json to_json() const;
};

// The member against the first member, corner by corner in the given order
// (tt first): DC points, then C_comp, then each fixture's crossings, which
// run only when the DC points and C_comp agree. The member stops at its
// first miss, so a fixture after a missed one never runs.
MergeDecision check_member(const std::string& member, const std::string& first,
                           const std::vector<std::string>& corners, const MergeSource& source);

// a drive group as the merge check sees it
struct MergeGroup {
  std::string              name;
  std::string              model_type;
  std::vector<std::string> low_fingers;    // on with the data pin low
  std::vector<std::string> high_fingers;   // on with the data pin high
};

// Sets of two groups or more with the same fingers on at each data level,
// each in the given (canonical) order, its first member first. A set whose
// members differ in model type fails with their names.
std::vector<std::vector<std::string>> candidate_sets(const std::vector<MergeGroup>& groups);

// Members that join their first member's group: those whose decision agrees
// and covers every written corner. A decision at fewer corners is a figure,
// not a merge. By first member, in the order of the decisions.
std::map<std::string, std::vector<std::string>> merged_members(
    const std::vector<MergeDecision>& decisions, const std::vector<std::string>& written);

// The tracer's modes.json with the decisions written in: a member that
// merges (merged_members) names its first under "merged_into", and the
// first lists it under "members" with its canonical vector and vector
// count; every decided member's earlier mark is cleared first, so that a
// rerun that splits it takes it out again and members not decided keep
// theirs. A first or member that is no drive group of modes, or a first
// that is itself merged into another, fails with its name.
nlohmann::json modes_with_merges(nlohmann::json modes, const std::vector<MergeDecision>& decisions,
                                 const std::vector<std::string>& written);

// The trace report with its section of merge decisions, replacing an
// earlier one: each decision's ratios by corner (a dash where a figure was
// not reached), where it split and its runs.
std::string with_merge_section(const std::string& report, const std::vector<MergeDecision>& decisions,
                               const std::vector<std::string>& written);

}  // namespace gadrive::characterise
