// ---------------------------------------------------------------------------
// commands_temperatures.cpp  the min and max corners' temperatures
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "characterise/characterise.h"
#include "characterise/corners.h"
#include "characterise/temperature.h"
#include "cli/commands.h"
#include "cli/commands_bench.h"
#include "spice/pool.h"

namespace gadrive::cli {

using json = nlohmann::json;
namespace tc = characterise;

namespace {

std::string number(double value) {
  char text[64];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

// the driven sides of a characterised group at a corner: a side whose
// table the characterisation wrote; a missing or garbled result fails
// naming its path
std::vector<std::string> driven_sides(const Paths& paths, const std::string& group,
                                      const std::string& corner) {
  const std::string path = paths.build + "/char/" + corner + "/" + group + ".json";
  if (!std::filesystem::exists(path))
    throw std::runtime_error(path + ": " + group + " is not characterised at " + corner);
  std::vector<std::string> sides;
  try {
    const json result = json::parse(tc::read_text(path));
    for (const char* side : {"pulldown", "pullup"}) {
      const json& table = result.at("tables").at(side);
      if (!table.is_object() || table.empty())
        throw std::runtime_error(path + ": the " + std::string(side) + " table is not a table");
      sides.push_back(side);
    }
  } catch (const json::exception& error) {
    throw std::runtime_error(path + ": " + error.what());
  }
  return sides;
}

// every group the characterisation wrote at a corner
std::vector<std::string> characterised_groups(const Paths& paths, const std::string& corner) {
  std::vector<std::string> groups;
  const std::string folder = paths.build + "/char/" + corner;
  if (!std::filesystem::is_directory(folder))
    throw std::runtime_error(folder + ": no group is characterised at " + corner);
  for (const auto& entry : std::filesystem::directory_iterator(folder)) {
    const std::string name = entry.path().filename().string();
    const std::string tail = ".json";
    if (name.find('.') != name.size() - tail.size() ||
        name.compare(name.size() - tail.size(), tail.size(), tail) != 0)
      continue;
    groups.push_back(name.substr(0, name.size() - tail.size()));
  }
  std::sort(groups.begin(), groups.end());
  if (groups.empty()) throw std::runtime_error(folder + ": no group is characterised at " + corner);
  return groups;
}

// One corner's driven sides on the reference decks: PAD's current at the
// side's level, by temperature, each read once.
class CornerCurrents {
 public:
  CornerCurrents(const Arguments& arguments, const Paths& paths, const std::string& corner,
                 const std::vector<std::string>& groups, int jobs)
      : pool_(jobs) {
    // every group's result is read before any deck is set up
    std::vector<std::vector<std::string>> sides_of;
    for (const auto& group : groups) sides_of.push_back(driven_sides(paths, group, corner));
    reference_ = corner_reference(arguments, paths, corner, "temperatures");
    for (size_t g = 0; g < groups.size(); ++g) {
      const tc::Mode mode = tc::read_mode(paths.build + "/trace/modes/" + groups[g] + ".json");
      decks_.push_back(add_reference_worker(pool_, reference_, mode, paths, "", groups[g]));
      for (const auto& side : sides_of[g]) {
        sides_.push_back({groups[g], side, {}});
        deck_of_.push_back(decks_.size() - 1);
        enable_on_.push_back(mode.enable_active == "0" ? 0.0 : 1.0);
      }
    }
  }

  const tc::Corner&                    corner() const { return reference_.corner; }
  const std::vector<tc::SideCurrents>& sides() const { return sides_; }
  long                                 runs() const { return runs_; }

  // Reads each side's current at its temperatures, in the order given, one
  // request a side; a temperature already read is not run again.
  void read(const std::vector<std::vector<double>>& temperatures) {
    std::vector<std::pair<size_t, json>> requests;
    std::vector<size_t>                  owner;
    std::vector<std::vector<double>>     asked;
    for (size_t s = 0; s < sides_.size(); ++s) {
      std::vector<double> missing;
      for (double t : temperatures[s])
        if (!sides_[s].current.count(t) &&
            std::find(missing.begin(), missing.end(), t) == missing.end())
          missing.push_back(t);
      if (missing.empty()) continue;
      const bool   pulldown = sides_[s].side == "pulldown";
      const double pad      = pulldown ? tc::side_offset : corner().vddio - tc::side_offset;
      requests.emplace_back(decks_[deck_of_[s]].group(),
                            json{{"op", "temperatures"}, {"data", pulldown ? 0.0 : 1.0},
                                 {"enable", enable_on_[s]}, {"pad", pad},
                                 {"temperatures", missing}});
      owner.push_back(s);
      asked.push_back(missing);
    }
    if (requests.empty()) return;
    // one batch over every deck, each deck's cache answering its own requests
    characterise::Runner runner = runner_of(pool_);
    for (size_t d = decks_.size(); d-- > 0;)
      runner = [decks = &decks_[d], next = runner](
                   const std::vector<std::pair<size_t, json>>& batch) { return decks->run(next, batch); };
    const std::vector<json> replies = runner(requests);
    for (size_t k = 0; k < requests.size(); ++k) {
      auto&      side    = sides_[owner[k]];
      const auto current = replies[k].at("current").get<std::vector<double>>();
      if (current.size() != asked[k].size())
        throw std::runtime_error(side.group + " " + side.side + ": " +
                                 std::to_string(current.size()) + " currents for " +
                                 std::to_string(asked[k].size()) + " temperatures");
      for (size_t j = 0; j < current.size(); ++j) {
        // the pull-down sinks current into PAD, the pull-up sources it
        const double magnitude = side.side == "pulldown" ? current[j] : -current[j];
        if (!(magnitude > 0))
          throw std::runtime_error(side.group + " " + side.side + " at " + number(asked[k][j]) +
                                   " C: PAD current " + number(current[j]) +
                                   " A does not flow the side's way");
        side.current[asked[k][j]] = magnitude;
        ++runs_;
      }
    }
  }

  // every side at one list of temperatures
  void read_all(const std::vector<double>& temperatures) {
    read(std::vector<std::vector<double>>(sides_.size(), temperatures));
  }

  std::string summary() const {
    std::string text;
    for (const auto& decks : decks_) text += (text.empty() ? "" : "; ") + decks.summary();
    return text;
  }

 private:
  spice::Pool                   pool_;
  Reference                     reference_;
  std::vector<ReferenceDecks>   decks_;
  std::vector<tc::SideCurrents> sides_;
  std::vector<size_t>           deck_of_;
  std::vector<double>           enable_on_;
  long                          runs_ = 0;
};

// the samples of the range, nearest the configured temperature first
std::vector<double> samples_from(double configured) {
  std::vector<double> samples = tc::temperature_samples();
  std::sort(samples.begin(), samples.end(), [&](double a, double b) {
    const double da = std::fabs(a - configured), db = std::fabs(b - configured);
    return da != db ? da < db : a < b;
  });
  return samples;
}

std::vector<tc::TemperaturePoint> points_of(const tc::SideCurrents& side) {
  std::vector<tc::TemperaturePoint> points;
  for (const auto& [t, current] : side.current) points.push_back({t, current});
  return points;
}

json side_json(const tc::SideCurrents& side) {
  json current = json::object();
  for (const auto& [t, value] : side.current) current[number(t)] = value;
  return {{"group", side.group}, {"side", side.side}, {"current", current}};
}

// One corner's search: the samples, then golden-section steps on the
// corner's score and on each side's own current, every search a step at
// a time. Returns the corner's chosen point and each side's own.
struct CornerSearch {
  tc::TemperaturePoint              chosen;
  std::vector<tc::TemperaturePoint> own;
  int                               steps = 0;
};

CornerSearch search_corner(CornerCurrents& currents, tc::Extreme extreme) {
  const double configured = currents.corner().temperature;
  currents.read_all(samples_from(configured));
  const size_t count = currents.sides().size();

  std::vector<tc::TemperaturePoint> scores;
  for (double t : tc::temperature_samples())
    scores.push_back({t, tc::corner_score(currents.sides(), t)});
  std::vector<tc::GoldenSection> searches;
  searches.push_back(tc::search_from_samples(scores, extreme));
  for (size_t s = 0; s < count; ++s) {
    std::vector<tc::TemperaturePoint> samples;
    for (double t : tc::temperature_samples()) samples.push_back({t, currents.sides()[s].current.at(t)});
    searches.push_back(tc::search_from_samples(samples, extreme));
  }

  // search 0 reads every side; search 1 + s reads side s
  for (;;) {
    std::vector<std::vector<double>> asked(count);
    bool                             any = false;
    for (size_t k = 0; k < searches.size(); ++k) {
      if (searches[k].done()) continue;
      any = true;
      const double t = searches[k].next();
      if (k == 0)
        for (auto& list : asked) list.push_back(t);
      else
        asked[k - 1].push_back(t);
    }
    if (!any) break;
    currents.read(asked);
    for (size_t k = 0; k < searches.size(); ++k) {
      if (searches[k].done()) continue;
      const double t = searches[k].next();
      searches[k].give(k == 0 ? tc::corner_score(currents.sides(), t)
                              : currents.sides()[k - 1].current.at(t));
    }
  }
  CornerSearch result;
  result.chosen = searches[0].best();
  for (size_t k = 1; k < searches.size(); ++k) result.own.push_back(searches[k].best());
  for (const auto& search : searches) result.steps += search.steps();
  // every side at the chosen temperature, for the comparison of spread sides
  currents.read_all({result.chosen.temperature});
  return result;
}

std::string report_of(const json& corners_json) {
  std::ostringstream out;
  out << "# Corner temperatures\n\n"
      << "Generated by gadrive temperatures --search yes. Each driven side's DC current (pull-down at "
         "0.4 V with OUT low, pull-up at VDDIO - 0.4 V with OUT high) at -40, 0, 25, 85 and "
         "125 C, then golden-section steps to 1 C around the weakest (min) or strongest (max) "
         "sample of the corner's score (the mean of each side's current over its own at 25 C) "
         "and of each side's own current. A side whose own extreme lies more than 5 C from the "
         "corner's is listed.\n\n"
      << "| corner | extreme | configured (C) | found (C) | shift (C) | score | evaluations |\n"
      << "|---|---|---|---|---|---|---|\n";
  for (const auto& row : corners_json)
    out << "| " << row.at("corner").get<std::string>() << " | "
        << row.at("extreme").get<std::string>() << " | " << number(row.at("configured"))
        << " | " << number(row.at("found")) << " | " << number(row.at("shift")) << " | "
        << number(row.at("score")) << " | " << row.at("evaluations") << " |\n";
  out << "\n## Sides\n\n"
      << "| corner | group | side | own extreme (C) | current there (mA) | current at the "
         "corner's (mA) |\n|---|---|---|---|---|---|\n";
  for (const auto& row : corners_json)
    for (const auto& side : row.at("sides"))
      out << "| " << row.at("corner").get<std::string>() << " | "
          << side.at("group").get<std::string>() << " | " << side.at("side").get<std::string>()
          << " | " << number(side.at("own_temperature")) << " | "
          << number(side.at("own_current").get<double>() * 1e3) << " | "
          << number(side.at("corner_current").get<double>() * 1e3) << " |\n";
  out << "\n## Sides more than 5 C from their corner\n\n";
  bool any = false;
  for (const auto& row : corners_json)
    for (const auto& side : row.at("spread")) {
      any = true;
      out << "- " << row.at("corner").get<std::string>() << " "
          << side.at("group").get<std::string>() << " " << side.at("side").get<std::string>()
          << ": own extreme at " << number(side.at("own_temperature")) << " C ("
          << number(side.at("own_current").get<double>() * 1e3) << " mA), "
          << number(side.at("corner_current").get<double>() * 1e3) << " mA at the corner's "
          << number(side.at("corner_temperature")) << " C\n";
    }
  if (!any) out << "None.\n";
  return out.str();
}

}  // namespace

// ---------------------------------------------------------------------------
// temperatures
// ---------------------------------------------------------------------------
int run_temperatures(const Arguments& arguments) {
  arguments.allow({"build", "kit", "spice", "mode", "corner", "groups", "search", "jobs", "header",
                   "netlist"});
  const Paths paths = paths_of(arguments);
  const int   jobs  = jobs_of(arguments);
  const bool  full  = arguments.option("search", "no") == "yes";
  if (arguments.has("search") && !full && arguments.option("search", "") != "no")
    throw std::runtime_error("--search takes yes or no");

  // corners: signoff's one, --corner, or the min and max corners
  std::vector<tc::Corner> corners;
  const std::string corner_word = arguments.option(
      "corner", std::getenv("SIGNOFF_CORNER") ? std::getenv("SIGNOFF_CORNER") : "all");
  for (const auto& corner : tc::characterised_corners())
    if (corner_word == "all" ? corner.column != 0 : corner.name == corner_word)
      corners.push_back(corner);
  if (corners.empty()) {
    tc::corner_named(corner_word);   // an unknown name fails here
    throw std::runtime_error("corner " + corner_word + " is not characterised");
  }

  json corners_json = json::array();
  bool lands_elsewhere = false;
  for (const auto& corner : corners) {
    if (corner.column == 0) {
      // the typical corner stays at 25 C and has no search
      std::cout << "temperature_configured = " << number(corner.temperature) << "\n"
                << "temperature_found = " << number(tc::typical_temperature) << "\n"
                << "temperature_shift = "
                << number(std::fabs(corner.temperature - tc::typical_temperature)) << "\n";
      continue;
    }
    const tc::Extreme extreme = tc::extreme_of_column(corner.column);
    std::vector<std::string> groups;
    const std::string group_word = arguments.option("groups", "");
    if (group_word == "all") {
      groups = characterised_groups(paths, corner.name);
    } else if (!group_word.empty()) {
      std::stringstream list(group_word);
      for (std::string name; std::getline(list, name, ',');)
        if (!name.empty()) groups.push_back(name);
    } else {
      groups = {mode_of(paths).model};
    }

    CornerCurrents currents(arguments, paths, corner.name, groups, jobs);
    const double configured = currents.corner().temperature;
    json row = {{"corner", corner.name},
                {"extreme", extreme == tc::Extreme::weakest ? "weakest" : "strongest"},
                {"configured", configured}, {"groups", groups}};
    double found = 0, score = 0;
    std::vector<tc::SpreadSide> spread;
    if (full) {
      const CornerSearch search = search_corner(currents, extreme);
      found = search.chosen.temperature;
      score = search.chosen.value;
      row["evaluations"] = search.steps;
      json sides = json::array();
      for (size_t s = 0; s < currents.sides().size(); ++s) {
        const auto& side = currents.sides()[s];
        sides.push_back({{"group", side.group}, {"side", side.side},
                         {"own_temperature", search.own[s].temperature},
                         {"own_current", search.own[s].value},
                         {"corner_current", side.current.at(found)}});
      }
      row["sides"] = sides;
      spread = tc::spread_sides(currents.sides(), search.own, found);
    } else {
      // the check: the samples and 1 C either side of the configured point
      currents.read_all(tc::check_temperatures(configured));
      std::vector<tc::TemperaturePoint> scores;
      for (const auto& [t, current] : currents.sides().front().current)
        scores.push_back({t, tc::corner_score(currents.sides(), t)});
      const tc::TemperaturePoint best = tc::best_of(extreme, scores);
      found = best.temperature;
      score = best.value;
      row["evaluations"] = scores.size();
      json sides = json::array();
      for (const auto& side : currents.sides()) {
        const auto own = tc::best_of(extreme, points_of(side));
        sides.push_back({{"group", side.group}, {"side", side.side},
                         {"own_temperature", own.temperature}, {"own_current", own.value},
                         {"corner_current", side.current.at(found)}});
      }
      row["sides"] = sides;
    }

    // the check's figure: how much weaker (min) or stronger (max) a read
    // temperature is than the configured one, over the current bound
    currents.read_all({configured});
    double worst = 0;
    for (const auto& side : currents.sides()) {
      const auto figure = tc::worse_ratio(side, configured, extreme);
      worst = std::max(worst, figure.ratio);
      std::cout << "temperature_" << side.group << "_" << side.side
                << "_worse_ratio = " << number(figure.ratio) << "\n";
      std::cerr << "gadrive temperatures: " << corner.name << " " << side.group << " "
                << side.side << ": worst at " << number(figure.temperature) << " C, "
                << number(figure.ratio) << " of the current bound\n";
    }
    const double shift = std::fabs(found - configured);
    lands_elsewhere    = lands_elsewhere || shift > tc::temperature_resolution;
    std::cout << "temperature_configured = " << number(configured) << "\n"
              << "temperature_found = " << number(found) << "\n"
              << "temperature_shift = " << number(shift) << "\n"
              << "temperature_worse_ratio = " << number(worst) << "\n"
              << "temperature_runs = " << currents.runs() << "\n";
    json spread_json = json::array();
    for (const auto& side : spread)
      spread_json.push_back({{"group", side.group}, {"side", side.side},
                             {"own_temperature", side.own_temperature},
                             {"own_current", side.own_current},
                             {"corner_temperature", side.corner_temperature},
                             {"corner_current", side.corner_current}});
    json side_currents = json::array();
    for (const auto& side : currents.sides()) side_currents.push_back(side_json(side));
    row.update({{"found", found}, {"shift", shift}, {"score", score}, {"worse_ratio", worst},
                {"spread", spread_json}, {"currents", side_currents},
                {"runs", currents.runs()}, {"cache", currents.summary()}});
    std::cerr << "gadrive temperatures: " << corner.name << " configured "
              << number(configured) << " C, found " << number(found) << " C ("
              << currents.runs() << " operating points; " << currents.summary() << ")\n";
    corners_json.push_back(row);
  }

  const std::string folder = paths.build + "/temperatures";
  const std::string name   = full ? "search" : "check";
  if (!corners_json.empty()) {
    std::string tag;
    for (const auto& row : corners_json) tag += "_" + row.at("corner").get<std::string>();
    tc::write_json_atomic(folder + "/" + name + tag + ".json",
                          json{{"generator", "gadrive temperatures"},
                               {"search", full}, {"corners", corners_json}});
    if (full) write_text(folder + "/report.md", report_of(corners_json));
  }
  if (full && lands_elsewhere) {
    std::cerr << "gadrive temperatures: the search lands more than "
              << number(tc::temperature_resolution)
              << " C from a configured temperature; change the corners with the measured reason "
                 "(" << folder << "/report.md)\n";
    return 1;
  }
  return 0;
}

}  // namespace gadrive::cli
