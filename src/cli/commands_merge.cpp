// ---------------------------------------------------------------------------
// commands_merge.cpp  merge step: candidate members against their first member
// ---------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <iterator>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "characterise/characterise.h"
#include "characterise/corners.h"
#include "characterise/merge.h"
#include "characterise/tables.h"
#include "cli/commands.h"
#include "cli/commands_bench.h"
#include "spice/pool.h"
#include "trace/tracer.h"

namespace gadrive::cli {

using json = nlohmann::json;

namespace {

// C_comp as the characterisation takes it: driver off, PAD at VDDIO/2
constexpr double merge_ccomp_frequency = 10e6;
constexpr double first_window          = 32e-9;

const std::vector<characterise::FixtureEdge>& fixtures = characterise::fixture_edges();

std::vector<std::pair<std::string, std::string>> pairs_of(const std::string& list) {
  std::vector<std::pair<std::string, std::string>> pairs;
  std::istringstream stream(list);
  for (std::string word; std::getline(stream, word, ',');) {
    if (word.empty()) continue;
    const size_t colon = word.find(':');
    if (colon == std::string::npos || colon == 0 || colon + 1 == word.size())
      throw std::runtime_error("--pairs takes MEMBER:FIRST, got '" + word + "'");
    pairs.emplace_back(word.substr(0, colon), word.substr(colon + 1));
  }
  if (pairs.empty()) throw std::runtime_error("--pairs names no pair");
  return pairs;
}

// The first member's figures at a corner, read from its characterisation:
// its DC playback points, C_comp and the four fixture waveforms with their
// own start and DC levels.
characterise::MergeFigures first_figures(const Paths& paths, const std::string& group,
                                         const std::string& corner) {
  const std::string path = paths.build + "/char/" + corner + "/" + group + ".json";
  if (!std::filesystem::exists(path))
    throw std::runtime_error(path + ": the first member " + group + " is not characterised at " +
                             corner);
  const json result = json::parse(characterise::read_text(path));
  characterise::MergeFigures figures;
  try {
    for (const auto& point : result.at("dc_points"))
      figures.dc.push_back({point.at("name").get<std::string>(), point.at("current").get<double>()});
    figures.c_comp = result.at("c_comp").at("value").get<double>();
    for (const auto& fixture : fixtures) {
      const json& edge = result.at("edges").at(fixture.name);
      const std::string wave_path =
          paths.build + "/char/" + corner + "/" + group + "." + fixture.name + ".wave.json";
      const json wave = json::parse(characterise::read_text(wave_path));
      auto crossings = characterise::fixture_crossings(
          fixture.name, wave.at("time").get<std::vector<double>>(),
          wave.at("pad").get<std::vector<double>>(), wave.at("time_zero").get<double>(),
          edge.at("start_level").get<double>(), edge.at("dc_level").get<double>());
      figures.crossings.insert(figures.crossings.end(), crossings.begin(), crossings.end());
    }
  } catch (const json::exception& error) {
    throw std::runtime_error(path + ": " + error.what());
  }
  return figures;
}

json figures_json(const characterise::MergeFigures& figures) {
  json dc = json::object(), crossings = json::object();
  for (const auto& point : figures.dc) dc[point.name] = point.current;
  for (const auto& crossing : figures.crossings) crossings[crossing.name] = crossing.time;
  return json{{"dc", dc}, {"c_comp", figures.c_comp}, {"crossings", crossings}};
}

// A member on the reference decks of one corner: its DC points, C_comp and
// its DC levels in the 50-ohm fixtures in one run, then its four edges.
class MemberRuns {
 public:
  // any mode of the cell names its ports for the reference copy
  MemberRuns(const Arguments& arguments, const Paths& paths, int jobs, const std::string& any_group)
      : arguments_(arguments), paths_(paths), jobs_(jobs), any_group_(any_group) {}

  // the member's DC points, C_comp and its DC levels in the 50-ohm fixtures
  characterise::MergeFigures dc(const std::string& member, const std::string& corner) {
    Decks& decks = decks_of(member, corner);
    const auto& c = reference_->corner;
    std::vector<std::pair<size_t, json>> requests;
    for (double data : {0.0, 1.0})
      for (double r_load : characterise::io_strong_loads)
        requests.emplace_back(decks.cache->group(),
                              json{{"op", "loads"}, {"data", data}, {"enable", decks.enable_on},
                                   {"r_load", r_load}, {"v_term", {0.0, c.vddio / 2, c.vddio}}});
    for (double data : {0.0, 1.0})
      requests.emplace_back(decks.cache->group(),
                            json{{"op", "loads"}, {"data", data}, {"enable", decks.enable_on},
                                 {"r_load", 50.0}, {"v_term", {0.0, c.vddio}}});
    requests.emplace_back(decks.cache->group(),
                          json{{"op", "ac"}, {"enable", 1.0 - decks.enable_on},
                               {"level", c.vddio / 2}, {"frequency", merge_ccomp_frequency}});
    auto replies = decks.cache->run(runner_of(*pool_), requests);
    characterise::MergeFigures figures;
    for (size_t k = 0; k < 2 * characterise::io_strong_loads.size(); ++k) {
      const auto current = replies[k].at("current").get<std::vector<double>>();
      for (size_t j = 0; j < current.size(); ++j)
        figures.dc.push_back({characterise::dc_point_name(requests[k].second.at("r_load").get<double>(),
                                                          j, requests[k].second.at("data").get<double>()),
                              current[j]});
    }
    const size_t fifty = 2 * characterise::io_strong_loads.size();
    for (int data = 0; data < 2; ++data)
      decks.fixture_levels[data] = replies[fifty + data].at("pad").get<std::vector<double>>();
    figures.c_comp = std::fabs(replies.back().at("admittance_imag").get<double>()) /
                     (2 * M_PI * merge_ccomp_frequency);
    decks.figures = figures;
    return figures;
  }

  // one fixture's edge between the member's own DC levels, and its crossings
  std::vector<characterise::MergeCrossing> edge(const std::string& member, const std::string& corner,
                                                size_t index) {
    Decks& decks = decks_of(member, corner);
    const auto& c = reference_->corner;
    if (decks.fixture_levels[0].size() != 2 || decks.fixture_levels[1].size() != 2)
      throw std::runtime_error(member + " at " + corner + ": an edge asked before its DC run");
    const characterise::FixtureEdge& fixture = fixtures[index];
    const size_t termination = fixture.v_term_share > 0.5 ? 1 : 0;
    const double start = decks.fixture_levels[fixture.data_from > 0.5 ? 1 : 0][termination];
    const double level = decks.fixture_levels[fixture.data_to > 0.5 ? 1 : 0][termination];
    std::vector<std::pair<size_t, json>> requests = {
        {decks.cache->group(),
         characterise::edge_request(decks.enable_on, fixture.data_from, fixture.data_to, 50.0,
                                    fixture.v_term_share * c.vddio, start, level, first_window)}};
    const json reply = decks.cache->run(runner_of(*pool_), requests).front();
    if (!reply.at("settled").get<bool>())
      throw std::runtime_error(member + " " + fixture.name + " at " + corner +
                               ": the pad did not settle within its windows");
    const auto time = reply.at("time").get<std::vector<double>>();
    const auto data = reply.at("data").get<std::vector<double>>();
    const double time_zero = characterise::crossing_time(time, data, 0.5 * c.vccd, 0.0);
    auto crossings = characterise::fixture_crossings(
        fixture.name, time, reply.at("pad").get<std::vector<double>>(), time_zero, start, level);
    decks.figures.crossings.insert(decks.figures.crossings.end(), crossings.begin(), crossings.end());
    return crossings;
  }

  // what the member's runs recorded: figures and deck folder, by corner
  json record(const std::string& member) const {
    json out = json::object();
    for (const auto& [key, decks] : decks_)
      if (key.first == member)
        out[key.second] = {{"figures", figures_json(decks.figures)},
                           {"deck_folder", decks.folder},
                           {"fixture_levels", decks.fixture_levels}};
    return out;
  }

  std::string reference_netlist() const { return reference_ ? reference_->netlist : ""; }

 private:
  struct Decks {
    std::shared_ptr<ReferenceDecks>    cache;
    double                             enable_on = 0;
    std::string                        folder;
    std::vector<double>                fixture_levels[2];
    characterise::MergeFigures         figures;
  };

  // one pool a corner, the previous corner's stopped when another is asked
  Decks& decks_of(const std::string& member, const std::string& corner) {
    auto key   = std::make_pair(member, corner);
    auto found = decks_.find(key);
    if (found != decks_.end()) return found->second;
    if (!reference_ || reference_->corner.name != corner) open_corner(corner);
    const characterise::Mode mode =
        characterise::read_mode(paths_.build + "/trace/modes/" + member + ".json");
    if (mode.enable_pin.empty())
      throw std::runtime_error(member + " has no output enable, so its C_comp cannot be taken");
    Decks decks;
    decks.enable_on = mode.enable_active == "0" ? 0.0 : 1.0;
    decks.cache     = std::make_shared<ReferenceDecks>(
        add_reference_worker(*pool_, *reference_, mode, paths_, *copy_, "", "merge-" + member));
    decks.folder = reference_->folder + "/run-merge-" + member;
    return decks_.emplace(key, std::move(decks)).first->second;
  }

  void open_corner(const std::string& corner) {
    pool_.reset();
    const Reference reference = corner_reference(arguments_, paths_, corner, "merge");
    const characterise::Mode any =
        characterise::read_mode(paths_.build + "/trace/modes/" + any_group_ + ".json");
    reference_ = std::make_unique<Reference>(reference);
    copy_      = std::make_unique<ReferenceCopy>(reference_copy(*reference_, any, paths_));
    pool_      = std::make_unique<spice::Pool>(jobs_);
  }

  const Arguments&                         arguments_;
  Paths                                    paths_;
  int                                      jobs_;
  std::string                              any_group_;
  std::unique_ptr<Reference>               reference_;
  std::unique_ptr<ReferenceCopy>           copy_;
  std::unique_ptr<spice::Pool>             pool_;
  std::map<std::pair<std::string, std::string>, Decks> decks_;
};

std::string figure_word(double ratio) {
  char text[40];
  std::snprintf(text, sizeof text, "%.6g", ratio);
  return text;
}

}  // namespace

// ---------------------------------------------------------------------------
// merge
// ---------------------------------------------------------------------------
int run_merge(const Arguments& arguments) {
  arguments.allow({"build", "kit", "spice", "corner", "pairs", "jobs", "header", "netlist"});
  const Paths       paths      = paths_of(arguments);
  const std::string modes_path = paths.build + "/trace/modes.json";
  if (!std::filesystem::exists(modes_path))
    throw std::runtime_error(modes_path + ": missing; run gadrive trace first");
  const trace::TraceResult result = trace::read_modes(modes_path);

  // candidate sets: groups with the same fingers at each data level
  std::vector<characterise::MergeGroup> groups;
  for (const auto& group : result.groups) {
    if (group.kind != "drive") continue;
    const characterise::Mode mode =
        characterise::read_mode(paths.build + "/trace/modes/" + group.name + ".json");
    groups.push_back({group.name, mode.model_type, group.low.fingers, group.high.fingers});
  }
  const auto sets = characterise::candidate_sets(groups);
  auto first_of = [&](const std::string& member) {
    for (const auto& set : sets)
      for (size_t k = 1; k < set.size(); ++k)
        if (set[k] == member) return set.front();
    throw std::runtime_error(member + " is no candidate member: no other group turns on its fingers "
                             "at both data levels, or it is a set's first member");
  };

  std::vector<std::pair<std::string, std::string>> pairs;
  if (arguments.has("pairs")) {
    pairs = pairs_of(arguments.option("pairs", ""));
    for (const auto& [member, first] : pairs)
      if (first_of(member) != first)
        throw std::runtime_error(member + "'s first member is " + first_of(member) + ", not " + first);
  } else {
    for (const auto& set : sets)
      for (size_t k = 1; k < set.size(); ++k) pairs.emplace_back(set[k], set.front());
  }

  // corners: signoff's one, --corner, or every characterised corner, tt first
  std::vector<std::string> corners;
  const std::string corner_word =
      arguments.option("corner", std::getenv("SIGNOFF_CORNER") ? std::getenv("SIGNOFF_CORNER") : "");
  if (!corner_word.empty() && corner_word != "all") {
    characterise::corner_named(corner_word);
    corners = {corner_word};
  } else {
    for (const auto& corner : characterise::characterised_corners()) corners.push_back(corner.name);
  }

  if (pairs.empty()) throw std::runtime_error("no candidate member: no two groups turn on the same fingers");
  MemberRuns runs(arguments, paths, jobs_of(arguments), pairs.front().second);
  std::vector<characterise::MergeDecision> decisions;
  json records = json::array();
  // a first member's figures, read once a corner for every member of its set
  std::map<std::pair<std::string, std::string>, characterise::MergeFigures> first_read;
  auto first_at = [&](const std::string& first, const std::string& corner) {
    auto found = first_read.find({first, corner});
    if (found == first_read.end())
      found = first_read.emplace(std::make_pair(first, corner), first_figures(paths, first, corner))
                  .first;
    return found->second;
  };
  for (const auto& [member, first] : pairs) {
    characterise::MergeSource source;
    source.fixtures  = std::size(fixtures);
    source.member_dc = [&, member = member](const std::string& corner) {
      return runs.dc(member, corner);
    };
    source.member_edge = [&, member = member](const std::string& corner, size_t index) {
      return runs.edge(member, corner, index);
    };
    source.first = [&, first = first](const std::string& corner) {
      return first_at(first, corner);
    };
    decisions.push_back(characterise::check_member(member, first, corners, source));
    const auto& decision = decisions.back();
    json record = decision.to_json();
    record["member_runs"] = runs.record(member);
    json firsts = json::object();
    for (const auto& row : decision.corners) firsts[row.corner] = figures_json(source.first(row.corner));
    record["first_figures"] = firsts;
    records.push_back(record);

    // figures, by member
    const auto& last = decision.corners.back();
    std::cout << "merge_" << member << "_dc_ratio = " << figure_word(last.dc) << "\n";
    if (last.c_comp >= 0)
      std::cout << "merge_" << member << "_c_comp_ratio = " << figure_word(last.c_comp) << "\n";
    if (last.crossings >= 0)
      std::cout << "merge_" << member << "_crossing_ratio = " << figure_word(last.crossings) << "\n";
    std::cout << "merge_" << member << "_agrees = " << (decision.agrees ? 1 : 0) << "\n"
              << "merge_" << member << "_runs = " << decision.runs << "\n";
    std::cerr << "gadrive merge: " << member << " against " << first << ": "
              << (decision.agrees ? "agrees" : "split by " + decision.split_by + " at " +
                                                   decision.split_corner)
              << " (" << decision.runs << " runs)\n";
  }

  // a decision covering fewer corners than the group is written at is a
  // figure, not a merge; the mode files change only with a merge
  std::vector<std::string> written;
  for (const auto& corner : characterise::characterised_corners()) written.push_back(corner.name);
  const auto merged = characterise::merged_members(decisions, written);

  // the merges in modes.json and in each first member's mode file, which
  // lists its members' names and canonical vectors
  const json traced  = json::parse(characterise::read_text(modes_path));
  const json updated = characterise::modes_with_merges(traced, decisions, written);
  if (updated != traced) {
    for (const auto& group : updated.at("groups")) {
      const std::string name = group.at("name").get<std::string>();
      bool had = false;
      for (const auto& before : traced.at("groups"))
        if (before.at("name") == name) had = before.contains("members");
      if (!had && !group.contains("members")) continue;
      const std::string path = paths.build + "/trace/modes/" + name + ".json";
      json file = json::parse(characterise::read_text(path));
      json members = json::array();
      for (const auto& member : group.value("members", json::array())) {
        const std::string member_name = member.at("name").get<std::string>();
        const json member_file = json::parse(
            characterise::read_text(paths.build + "/trace/modes/" + member_name + ".json"));
        members.push_back({{"name", member_name}, {"vector", member_file.at("vector")}});
      }
      if (members.empty()) file.erase("members");
      else file["members"] = members;
      characterise::write_json_atomic(path, file);
    }
    characterise::write_json_atomic(modes_path, updated);
  }
  json merged_json = json::object();
  for (const auto& [first, members] : merged) merged_json[first] = members;
  const std::string output = paths.build + "/trace/merges.json";
  characterise::write_json_atomic(
      output, json{{"generator", "gadrive merge"}, {"corners", corners}, {"written", written},
                   {"reference_netlist", runs.reference_netlist()},
                   {"decisions", records}, {"merged", merged_json}});
  const std::string report = paths.build + "/trace/report.md";
  if (!std::filesystem::exists(report))
    throw std::runtime_error(report + ": missing; run gadrive trace first");
  write_text(report, characterise::with_merge_section(characterise::read_text(report), decisions,
                                                      written));
  std::cerr << "gadrive merge: " << decisions.size() << " members, " << merged.size()
            << " merges covering every written corner, " << output << "\n";
  return 0;
}

}  // namespace gadrive::cli
