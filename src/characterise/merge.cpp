// ---------------------------------------------------------------------------
// merge.cpp  the merge check of drive groups: figures, bounds and decisions
// ---------------------------------------------------------------------------
#include "characterise/merge.h"

#include "characterise/tables.h"
#include "ibis/extract.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <stdexcept>

namespace gadrive::characterise {

using json = nlohmann::json;

namespace {

void check_finite(double value, const std::string& what) {
  if (!std::isfinite(value)) throw std::runtime_error("merge check: " + what + " is not a number");
}

// the worst of ratios by name, the first of equal ones
template <typename Item, typename Bound>
MergeRatio worst_over(const std::vector<Item>& first, const std::vector<Item>& member,
                      const std::string& kind, Bound bound) {
  if (first.empty()) throw std::runtime_error("merge check: no " + kind + " figures");
  if (first.size() != member.size())
    throw std::runtime_error("merge check: " + std::to_string(member.size()) + " " + kind +
                             " figures against the first member's " +
                             std::to_string(first.size()));
  MergeRatio worst;
  for (size_t k = 0; k < first.size(); ++k) {
    if (first[k].name != member[k].name)
      throw std::runtime_error("merge check: " + kind + " figure " + member[k].name +
                               " where the first member has " + first[k].name);
    const auto [reference, value, limit] = bound(first[k], member[k]);
    check_finite(reference, kind + " " + first[k].name);
    check_finite(value, kind + " " + member[k].name);
    const double ratio = std::fabs(value - reference) / limit;
    if (ratio > worst.ratio) worst = {ratio, first[k].name};
  }
  return worst;
}

struct Bounded {
  double reference, value, limit;
};

}  // namespace

std::vector<MergeCrossing> fixture_crossings(const std::string& fixture,
                                             const std::vector<double>& time,
                                             const std::vector<double>& pad, double time_zero,
                                             double start, double level) {
  check_finite(start, fixture + "'s start level");
  check_finite(level, fixture + "'s DC level");
  check_finite(time_zero, fixture + "'s OUT edge");
  if (start == level) throw std::runtime_error("merge check: " + fixture + " has no swing");
  std::vector<MergeCrossing> crossings;
  for (int percent : {20, 50, 80}) {
    const double at = start + percent / 100.0 * (level - start);
    crossings.push_back({fixture + "_" + std::to_string(percent),
                         crossing_time(time, pad, at, time_zero) - time_zero});
  }
  return crossings;
}

MergeRatio dc_ratio(const std::vector<MergeDcPoint>& first, const std::vector<MergeDcPoint>& member) {
  return worst_over(first, member, "DC", [](const MergeDcPoint& a, const MergeDcPoint& b) {
    if (a.weak != b.weak)
      throw std::runtime_error("merge check: DC point " + a.name + " is weak on one side only");
    const double bound = a.weak ? std::max(ibis::current_fraction * std::fabs(a.current),
                                           merge_weak_floor)
                                : ibis::current_bound(a.current);
    return Bounded{a.current, b.current, bound};
  });
}

MergeRatio ccomp_ratio(double first, double member) {
  check_finite(first, "the first member's C_comp");
  check_finite(member, "the member's C_comp");
  if (!(first > 0)) throw std::runtime_error("merge check: the first member's C_comp is not positive");
  return {std::fabs(member - first) / (merge_ccomp_fraction * first), "C_comp"};
}

MergeRatio crossing_ratio(const std::vector<MergeCrossing>& first,
                          const std::vector<MergeCrossing>& member) {
  return worst_over(first, member, "crossing", [](const MergeCrossing& a, const MergeCrossing& b) {
    return Bounded{a.time, b.time,
                   std::max(merge_crossing_fraction * std::fabs(a.time), merge_crossing_floor)};
  });
}

json MergeDecision::to_json() const {
  json rows = json::array();
  auto figure = [](double ratio) { return ratio < 0 ? json() : json(ratio); };
  for (const auto& corner : corners)
    rows.push_back({{"corner", corner.corner}, {"dc_ratio", figure(corner.dc)},
                    {"c_comp_ratio", figure(corner.c_comp)},
                    {"crossing_ratio", figure(corner.crossings)},
                    {"worst_at", corner.worst_at}, {"agrees", corner.agrees}});
  return json{{"member", member}, {"first", first},     {"agrees", agrees},
              {"split_by", split_by}, {"split_corner", split_corner},
              {"runs", runs},     {"corners", rows}};
}

MergeDecision check_member(const std::string& member, const std::string& first,
                           const std::vector<std::string>& corners, const MergeSource& source) {
  if (member == first) throw std::runtime_error("merge check: " + member + " against itself");
  if (corners.empty()) throw std::runtime_error("merge check: no corner for " + member);
  if (source.fixtures == 0) throw std::runtime_error("merge check: no fixture for " + member);
  MergeDecision decision{member, first, {}, false, "", "", 0};
  for (const auto& corner : corners) {
    MergeCorner row;
    row.corner = corner;
    const MergeFigures reference = source.first(corner);
    if (reference.crossings.size() % source.fixtures != 0 || reference.crossings.empty())
      throw std::runtime_error("merge check: the first member's " +
                               std::to_string(reference.crossings.size()) +
                               " crossings do not fall into " + std::to_string(source.fixtures) +
                               " fixtures");
    auto miss = [&](const std::string& kind, const MergeRatio& ratio) {
      row.worst_at = ratio.at;
      decision.corners.push_back(row);
      decision.split_by     = kind;
      decision.split_corner = corner;
      return decision;
    };
    const MergeFigures figures = source.member_dc(corner);
    ++decision.runs;
    const MergeRatio dc = dc_ratio(reference.dc, figures.dc);
    row.dc = dc.ratio;
    if (dc.ratio > 1) return miss("dc", dc);
    const MergeRatio c_comp = ccomp_ratio(reference.c_comp, figures.c_comp);
    row.c_comp = c_comp.ratio;
    if (c_comp.ratio > 1) return miss("c_comp", c_comp);
    const size_t each = reference.crossings.size() / source.fixtures;
    MergeRatio worst;
    for (size_t f = 0; f < source.fixtures; ++f) {
      const std::vector<MergeCrossing> own(reference.crossings.begin() + f * each,
                                           reference.crossings.begin() + (f + 1) * each);
      const std::vector<MergeCrossing> crossings = source.member_edge(corner, f);
      ++decision.runs;
      const MergeRatio ratio = crossing_ratio(own, crossings);
      if (ratio.ratio > worst.ratio) worst = ratio;
      row.crossings = worst.ratio;
      if (ratio.ratio > 1) return miss("crossings", ratio);
    }
    row.agrees   = true;
    row.worst_at = worst.at;
    decision.corners.push_back(row);
  }
  decision.agrees = true;
  return decision;
}

std::vector<std::vector<std::string>> candidate_sets(const std::vector<MergeGroup>& groups) {
  using Key = std::pair<std::vector<std::string>, std::vector<std::string>>;
  std::vector<std::pair<Key, std::vector<size_t>>> sets;
  std::set<std::string> names;
  for (size_t g = 0; g < groups.size(); ++g) {
    if (!names.insert(groups[g].name).second)
      throw std::runtime_error("merge check: group " + groups[g].name + " is listed twice");
    Key key{groups[g].low_fingers, groups[g].high_fingers};
    std::sort(key.first.begin(), key.first.end());
    std::sort(key.second.begin(), key.second.end());
    auto found = std::find_if(sets.begin(), sets.end(),
                              [&](const auto& set) { return set.first == key; });
    if (found == sets.end()) sets.push_back({key, {g}});
    else found->second.push_back(g);
  }
  std::vector<std::vector<std::string>> result;
  for (const auto& [key, members] : sets) {
    if (members.size() < 2) continue;
    std::vector<std::string> names_of;
    for (size_t g : members) {
      names_of.push_back(groups[g].name);
      if (groups[g].model_type != groups[members.front()].model_type)
        throw std::runtime_error("merge check: " + groups[members.front()].name + " (" +
                                 groups[members.front()].model_type + ") and " + groups[g].name +
                                 " (" + groups[g].model_type +
                                 ") turn on the same fingers but differ in model type");
    }
    result.push_back(names_of);
  }
  return result;
}

std::map<std::string, std::vector<std::string>> merged_members(
    const std::vector<MergeDecision>& decisions, const std::vector<std::string>& written) {
  if (written.empty()) throw std::runtime_error("merge check: no written corner");
  std::map<std::string, std::vector<std::string>> merged;
  for (const auto& decision : decisions) {
    if (!decision.agrees) continue;
    bool covers = true;
    for (const auto& corner : written)
      covers = covers && std::any_of(decision.corners.begin(), decision.corners.end(),
                                     [&](const MergeCorner& row) {
                                       return row.corner == corner && row.agrees;
                                     });
    if (covers) merged[decision.first].push_back(decision.member);
  }
  return merged;
}

json modes_with_merges(json modes, const std::vector<MergeDecision>& decisions,
                       const std::vector<std::string>& written) {
  if (!modes.contains("groups") || !modes.at("groups").is_array())
    throw std::runtime_error("modes.json has no group list");
  json& groups   = modes.at("groups");
  auto  group_of = [&](const std::string& name) -> json& {
    for (auto& group : groups)
      if (group.value("name", "") == name && group.value("kind", "") == "drive") return group;
    throw std::runtime_error(name + " is no drive group of modes.json");
  };
  // clear every decided member's earlier mark, in its group and its first's list
  for (const auto& decision : decisions) {
    json& member = group_of(decision.member);
    group_of(decision.first);
    if (member.contains("merged_into")) {
      json& before = group_of(member.at("merged_into").get<std::string>());
      json  kept   = json::array();
      for (const auto& entry : before.value("members", json::array()))
        if (entry.at("name") != decision.member) kept.push_back(entry);
      if (kept.empty()) before.erase("members");
      else before["members"] = kept;
      member.erase("merged_into");
    }
  }
  for (const auto& [first, members] : merged_members(decisions, written)) {
    json& head = group_of(first);
    if (head.contains("merged_into"))
      throw std::runtime_error(first + " is merged into " +
                               head.at("merged_into").get<std::string>() +
                               ", so no member can merge into it");
    for (const auto& name : members) {
      json& member = group_of(name);
      if (member.contains("members"))
        throw std::runtime_error(name + " has members of its own, so it cannot merge into " + first);
      member["merged_into"] = first;
      json list = head.value("members", json::array());
      list.push_back({{"name", name},
                      {"canonical", member.at("canonical")},
                      {"vectors", member.at("vectors").size()}});
      head["members"] = list;
    }
  }
  return modes;
}

std::string with_merge_section(const std::string& report, const std::vector<MergeDecision>& decisions,
                               const std::vector<std::string>& written) {
  const std::string heading = "## 6. Merge check";
  std::string text = report;
  if (text.rfind(heading, 0) == 0) text.clear();
  else if (const size_t at = text.find("\n" + heading); at != std::string::npos) text.resize(at + 1);
  auto cell = [](double ratio) {
    if (ratio < 0) return std::string("-");
    char value[40];
    std::snprintf(value, sizeof value, "%.3g", ratio);
    return std::string(value);
  };
  std::string section = heading + "\n\nGenerated by `gadrive merge`. Each member against its set's "
                        "first member, each figure over its bound at each corner checked; a member "
                        "joins its first member's group only when it agrees at every written corner (";
  for (size_t k = 0; k < written.size(); ++k) section += (k ? ", " : "") + written[k];
  section += ").\n\n| member | first member | corner | DC | C_comp | crossings | decision | runs |\n"
             "|---|---|---|---|---|---|---|---|\n";
  for (const auto& decision : decisions)
    for (const auto& row : decision.corners)
      section += "| " + decision.member + " | " + decision.first + " | " + row.corner + " | " +
                 cell(row.dc) + " | " + cell(row.c_comp) + " | " + cell(row.crossings) + " | " +
                 (row.agrees ? std::string("agrees") : "split by " + decision.split_by + " at " + row.worst_at) +
                 " | " + std::to_string(decision.runs) + " |\n";
  if (!text.empty() && text.back() != '\n') text += "\n";
  return text + (text.empty() ? "" : "\n") + section;
}

}  // namespace gadrive::characterise
