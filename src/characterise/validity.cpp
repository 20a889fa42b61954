// ---------------------------------------------------------------------------
// validity.cpp  probe decks for rejected MOS sizes and their fixes
// ---------------------------------------------------------------------------
#include "characterise/validity.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "characterise/corners.h"
#include "characterise/fixture.h"
#include "netlist/netlist.h"
#include "spice/pool.h"

namespace gadrive::characterise {

namespace {

// candidate widths step outwards from the rejected one
constexpr double width_step  = 0.01;
constexpr int    width_tries = 200;

struct Size {
  std::string device;
  double      w;
  double      l;
  bool operator<(const Size& other) const {
    return std::tie(device, w, l) < std::tie(other.device, other.w, other.l);
  }
};

std::string number(double value) {
  char text[64];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

bool is_mos(const std::string& model) {
  return model.rfind("sky130_fd_pr__", 0) == 0 && model.find("fet") != std::string::npos;
}

// a plain number, or NaN for an expression or parameter name
double plain_number(const std::string& text) {
  char* end    = nullptr;
  double value = std::strtod(text.c_str(), &end);
  return (end == text.c_str() || *end != '\0') ? NAN : value;
}

double parameter(const netlist::Instance& instance, const char* key, double fallback) {
  const std::string* text = instance.param(key);
  if (text == nullptr) return fallback;
  return plain_number(*text);
}

std::set<Size> sizes_of(const std::string& text) {
  netlist::Library library = netlist::read_spice_text(text, "simulation copy");
  std::set<Size> sizes;
  for (const auto& subckt : library.subckts)
    for (const auto& instance : subckt.instances)
      if (instance.kind() == 'x' && is_mos(instance.model)) {
        if (instance.param("w") == nullptr || instance.param("l") == nullptr)
          throw std::runtime_error(subckt.name + " " + instance.name + ": MOS without w and l");
        // a size given by a parameter cannot be probed on its own
        double w = parameter(instance, "w", 0), l = parameter(instance, "l", 0);
        if (!std::isnan(w) && !std::isnan(l)) sizes.insert({instance.model, w, l});
      }
  return sizes;
}

std::string probe_deck(const std::vector<Size>& sizes, const Corner& corner,
                       const std::string& models_library) {
  std::ostringstream deck;
  deck << "* gadrive size probe at " << corner.name << "\n"
       << models_header(models_library, corner.name)
       << ".temp " << number(corner.temperature) << "\n"
       << "Vd d 0 dc 0.1\n";
  for (size_t k = 0; k < sizes.size(); ++k)
    deck << "Xp" << k << " d 0 0 0 " << sizes[k].device << " w=" << number(sizes[k].w)
         << " l=" << number(sizes[k].l) << " m=1\n";
  deck << ".end\n";
  return deck.str();
}

// One probe deck in a fresh worker process: ngspice runs a model's
// parameter check only for the first circuit of a process.
std::string probe_log(const std::string& deck, const std::string& run_folder, bool& loaded) {
  spice::Worker worker(
      "size-probe", run_folder, spice::Settings{}, [](spice::Session&) {},
      [deck](spice::Session& session, const nlohmann::json&) {
        size_t mark = session.log().size();
        try {
          session.load(deck, "probe");
          session.command("op");
          return nlohmann::json{{"loaded", true}, {"log", session.log().substr(mark)}};
        } catch (const spice::SpiceError&) {
          return nlohmann::json{{"loaded", false}, {"log", session.log().substr(mark)}};
        }
      });
  nlohmann::json reply = worker.call(nlohmann::json{{"op", "probe"}});
  loaded               = reply.at("loaded").get<bool>();
  return reply.at("log").get<std::string>();
}

// index of the probe instance the parameter check rejects, -1 when all
// load, and the check's message
int rejected(const std::vector<Size>& sizes, const Corner& corner,
             const std::string& models_library, const std::string& run_folder,
             std::string& reason) {
  bool loaded     = false;
  std::string log = probe_log(probe_deck(sizes, corner, models_library), run_folder, loaded);
  if (loaded) return -1;

  static const std::regex checking("model xp([0-9]+):");
  int index = -2;
  for (auto it = std::sregex_iterator(log.begin(), log.end(), checking);
       it != std::sregex_iterator(); ++it)
    index = std::stoi((*it)[1]);
  static const std::regex fatal("Fatal: [^\\n]*");
  std::smatch match;
  if (std::regex_search(log, match, fatal)) reason = match.str();

  // a single size is rejected whatever the message (a width outside
  // every bin fails before the parameter check)
  if (sizes.size() == 1) return 0;
  if (index < 0 || index >= static_cast<int>(sizes.size()))
    throw std::runtime_error("size probe at " + corner.name + " failed without naming a device: " +
                             log.substr(log.size() > 600 ? log.size() - 600 : 0));
  return index;
}

bool accepted_everywhere(const Size& size, const std::string& models_library,
                         const std::string& run_folder) {
  for (const auto& corner : corners()) {
    std::string reason;
    if (rejected({size}, corner, models_library, run_folder, reason) >= 0) return false;
  }
  return true;
}

}  // namespace

std::vector<WidthFix> probe_widths(const std::string& simulation_text,
                                   const std::string& models_library,
                                   const std::string& run_folder) {
  std::set<Size> distinct = sizes_of(simulation_text);

  std::map<Size, WidthFix> fixes;
  for (const auto& corner : corners()) {
    std::vector<Size> remaining(distinct.begin(), distinct.end());
    for (size_t round = 0; round <= distinct.size(); ++round) {
      std::string reason;
      int index = rejected(remaining, corner, models_library, run_folder, reason);
      if (index < 0) break;
      Size size = remaining[static_cast<size_t>(index)];
      auto& fix = fixes[size];
      fix.device = size.device;
      fix.w_old  = size.w;
      fix.l      = size.l;
      fix.reason = reason;
      fix.corners.push_back(corner.name);
      remaining.erase(remaining.begin() + index);
      if (round == distinct.size()) throw std::runtime_error("size probe did not finish");
    }
  }

  std::vector<WidthFix> result;
  for (auto& [size, fix] : fixes) {
    bool found = false;
    for (int k = 1; k <= width_tries && !found; ++k)
      for (int sign : {+1, -1}) {
        Size trial{size.device, std::round((size.w + sign * k * width_step) * 1e6) / 1e6, size.l};
        if (trial.w <= 0) continue;
        if (accepted_everywhere(trial, models_library, run_folder)) {
          fix.w_new = trial.w;
          found     = true;
          break;
        }
      }
    if (!found)
      throw std::runtime_error(size.device + " w=" + number(size.w) + " l=" + number(size.l) +
                               ": no nearby width passes the model check at every corner");
    result.push_back(fix);
  }
  return result;
}

// ---------------------------------------------------------------------------
// text rewrite
// ---------------------------------------------------------------------------
std::string apply_width_fixes(const std::string& text, const std::vector<WidthFix>& fixes,
                              std::vector<std::string>* changed) {
  std::vector<std::string> lines;
  {
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) lines.push_back(line);
  }

  // statements: a first line and its + continuations
  for (size_t first = 0; first < lines.size(); ++first) {
    if (lines[first].empty() || (lines[first][0] != 'X' && lines[first][0] != 'x')) continue;
    size_t last = first;
    while (last + 1 < lines.size() && !lines[last + 1].empty() && lines[last + 1][0] == '+') ++last;

    // words with their line and column
    struct Word { size_t line, column; std::string text; };
    std::vector<Word> words;
    for (size_t k = first; k <= last; ++k) {
      const std::string& line = lines[k];
      size_t at = k == first ? 0 : 1;
      while (at < line.size()) {
        while (at < line.size() && std::isspace(static_cast<unsigned char>(line[at]))) ++at;
        size_t end = at;
        while (end < line.size() && !std::isspace(static_cast<unsigned char>(line[end]))) ++end;
        if (end > at) words.push_back({k, at, line.substr(at, end - at)});
        at = end;
      }
    }
    std::string device;
    const Word* w_word = nullptr;
    const Word* l_word = nullptr;
    const Word* m_word = nullptr;
    for (const auto& word : words) {
      auto equals = word.text.find('=');
      if (equals == std::string::npos) {
        if (!w_word && !l_word && !m_word) device = word.text;
        continue;
      }
      std::string key = word.text.substr(0, equals);
      for (auto& c : key) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
      if (key == "w") w_word = &word;
      if (key == "l") l_word = &word;
      if (key == "m") m_word = &word;
    }
    if (!w_word || !l_word) continue;
    double w = plain_number(w_word->text.substr(2));
    double l = plain_number(l_word->text.substr(2));
    if (std::isnan(w) || std::isnan(l)) continue;
    for (const auto& fix : fixes) {
      if (fix.device != device || std::fabs(fix.w_old - w) > 1e-9 || std::fabs(fix.l - l) > 1e-9)
        continue;
      double m = m_word ? plain_number(m_word->text.substr(2)) : 1.0;
      if (std::isnan(m))
        throw std::runtime_error(words.front().text + ": m is not a number, so w*m cannot be kept");
      double m_new = m * fix.w_old / fix.w_new;

      // replace from the right so earlier columns stay valid
      std::vector<std::pair<const Word*, std::string>> edits = {
          {w_word, w_word->text.substr(0, 2) + number(fix.w_new)}};
      if (m_word) edits.push_back({m_word, m_word->text.substr(0, 2) + number(m_new)});
      std::sort(edits.begin(), edits.end(), [](const auto& a, const auto& b) {
        return std::tie(a.first->line, a.first->column) > std::tie(b.first->line, b.first->column);
      });
      for (const auto& [word, replacement] : edits)
        lines[word->line].replace(word->column, word->text.size(), replacement);
      if (!m_word) lines[last] += " m=" + number(m_new);
      if (changed) changed->push_back(words.front().text);
      break;
    }
    first = last;
  }

  std::string out;
  for (const auto& line : lines) out += line + "\n";
  return out;
}

nlohmann::json to_json(const std::vector<WidthFix>& fixes) {
  nlohmann::json list = nlohmann::json::array();
  for (const auto& fix : fixes)
    list.push_back({{"device", fix.device}, {"w_old", fix.w_old}, {"l", fix.l},
                    {"w_new", fix.w_new}, {"corners", fix.corners}, {"reason", fix.reason}});
  return list;
}

std::vector<WidthFix> width_fixes_from_json(const nlohmann::json& data) {
  std::vector<WidthFix> fixes;
  for (const auto& item : data)
    fixes.push_back({item.at("device"), item.at("w_old"), item.at("l"), item.at("w_new"),
                     item.at("corners").get<std::vector<std::string>>(), item.at("reason")});
  return fixes;
}

}  // namespace gadrive::characterise
