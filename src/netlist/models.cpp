// ---------------------------------------------------------------------------
// models.cpp  device names and bins of the model library
// ---------------------------------------------------------------------------
#include "netlist/deck.h"
#include "netlist/netlist.h"

#include <cctype>
#include <filesystem>
#include <optional>
#include <set>
#include <stdexcept>

namespace gadrive::netlist {

namespace {

using detail::lower;
using detail::same_name;
using detail::Word;

// model name without its ".<digits>" bin suffix
std::string base_name(std::string_view name) {
  const auto dot = name.rfind('.');
  if (dot == std::string_view::npos || dot + 1 == name.size()) return lower(name);
  for (std::size_t i = dot + 1; i < name.size(); ++i)
    if (name[i] < '0' || name[i] > '9') return lower(name);
  return lower(name.substr(0, dot));
}

std::string unquote(std::string_view text) {
  const bool quoted = text.size() >= 2 && (text.front() == '"' || text.front() == '\'') &&
                     text.back() == text.front();
  return std::string(quoted ? text.substr(1, text.size() - 2) : text);
}

// w = {w} or w=w: the element takes the subckt's own size
bool passes_through(const detail::Fields& fields, std::string_view key) {
  for (const auto& field : fields.fields) {
    if (!same_name(field.key.text, key)) continue;
    const std::string value = lower(field.value.text);
    return value == key || value == "{" + std::string(key) + "}";
  }
  return false;
}

void add_bin(std::vector<Bin>& bins, const Bin& bin) {
  for (const auto& known : bins)
    if (known.lmin == bin.lmin && known.lmax == bin.lmax && known.wmin == bin.wmin &&
        known.wmax == bin.wmax)
      return;
  bins.push_back(bin);
}

// ---------------------------------------------------------------------------
// Library reader
// ---------------------------------------------------------------------------

class ModelReader {
 public:
  ModelIndex run(const std::string& lib_path, const std::string& section) {
    read(lib_path, section, 0);
    return finish();
  }

 private:
  enum class Interest { none, model, element, directive };

  struct Statement {
    Interest          interest = Interest::none;
    std::vector<Word> words;
    int               line = 0;
  };

  void read(const std::string& path, const std::string& section, int depth) {
    const std::string key =
        std::filesystem::path(path).lexically_normal().string() + "|" + lower(section);
    if (!visited_.insert(key).second) return;
    if (depth > 32) throw std::runtime_error(path + ": .include nesting deeper than 32");

    const std::string text   = detail::read_file(path);
    const auto        lines  = detail::split_lines(text);
    const std::string folder = std::filesystem::path(path).parent_path().string();

    // section state
    bool      inside   = section.empty();
    bool      found    = section.empty();
    bool      skipping = false;
    Statement statement;

    auto flush = [&]() {
      if (statement.interest != Interest::none && inside && !skipping)
        process(statement, path, folder, depth);
      statement = Statement{};
    };

    for (std::size_t i = 0; i < lines.size(); ++i) {
      const std::string_view line  = lines[i];
      const int              index = static_cast<int>(i);
      const auto             kind  = detail::line_kind(line);
      if (kind == detail::LineKind::blank || kind == detail::LineKind::comment) continue;

      // only cards and elements need their continuation lines
      if (kind == detail::LineKind::continuation) {
        if (statement.interest == Interest::model || statement.interest == Interest::element)
          detail::split_words(line, line.find('+') + 1, index, statement.words);
        continue;
      }

      flush();
      statement.line = index + 1;
      detail::split_words(line, 0, index, statement.words);
      if (statement.words.empty()) continue;
      const std::string_view first = statement.words.front().text;

      // .lib sections
      if (same_name(first, ".lib") && statement.words.size() == 2) {
        if (!found && same_name(statement.words[1].text, section)) {
          inside = true;
          found  = true;
        } else if (inside) {
          skipping = true;
        }
        statement = Statement{};
        continue;
      }
      if (same_name(first, ".endl")) {
        statement = Statement{};
        if (skipping) skipping = false;
        else if (!section.empty() && inside) break;
        continue;
      }

      statement.interest = interest_of(first);
    }
    flush();

    if (!found) throw std::runtime_error(path + ": no .lib section " + section);
  }

  Interest interest_of(std::string_view first) const {
    if (same_name(first, ".model")) return Interest::model;
    for (const auto* directive : {".subckt", ".ends", ".include", ".inc", ".lib"})
      if (same_name(first, directive)) return Interest::directive;
    const char letter = static_cast<char>(std::tolower(static_cast<unsigned char>(first.front())));
    if ((letter == 'm' || letter == 'x') && !subckt_.empty()) return Interest::element;
    return Interest::none;
  }

  void process(const Statement& statement, const std::string& path, const std::string& folder,
               int depth) {
    const auto&            words = statement.words;
    const std::string_view first = words.front().text;

    if (statement.interest == Interest::model) {
      model(words);
      return;
    }
    if (statement.interest == Interest::element) {
      element(words);
      return;
    }

    if (same_name(first, ".subckt")) {
      if (words.size() < 2) return;
      subckt_ = lower(words[1].text);
      index_.devices.insert(subckt_);
    } else if (same_name(first, ".ends")) {
      subckt_.clear();
    } else if (same_name(first, ".include") || same_name(first, ".inc") ||
               same_name(first, ".lib")) {
      if (words.size() < 2) return;
      const std::string name     = unquote(words[1].text);
      const std::string included = (std::filesystem::path(folder) / name).string();
      const std::string section  = words.size() > 2 ? std::string(words[2].text) : std::string();
      try {
        read(included, section, depth + 1);
      } catch (const std::runtime_error& error) {
        detail::fail(path, statement.line,
                     std::string(first) + " " + name + ": " + error.what());
      }
    }
  }

  // .model <name> <type> lmin= lmax= wmin= wmax=
  void model(const std::vector<Word>& words) {
    if (words.size() < 2) return;
    const std::string base = base_name(words[1].text);
    index_.devices.insert(base);

    detail::Fields split;
    detail::split_fields(words, 2, split, false);
    std::optional<double> lmin, lmax, wmin, wmax;
    for (const auto& field : split.fields) {
      const std::string key = lower(field.key.text);
      if (key == "lmin") lmin = detail::number(field.value.text);
      else if (key == "lmax") lmax = detail::number(field.value.text);
      else if (key == "wmin") wmin = detail::number(field.value.text);
      else if (key == "wmax") wmax = detail::number(field.value.text);
    }
    if (lmin && lmax && wmin && wmax) add_bin(model_bins_[base], {*lmin, *lmax, *wmin, *wmax});
  }

  // M or X line inside a device subckt
  void element(const std::vector<Word>& words) {
    detail::Fields split;
    detail::split_fields(words, 1, split, false);
    if (split.positional.empty()) return;
    if (!passes_through(split, "w") || !passes_through(split, "l")) return;
    references_[subckt_].insert(lower(split.positional.back().text));
  }

  // device bins through the subckts' own elements
  void gather(const std::string& name, std::vector<Bin>& bins, int depth) const {
    if (depth > 8) return;
    if (const auto at = model_bins_.find(name); at != model_bins_.end())
      for (const auto& bin : at->second) add_bin(bins, bin);
    if (const auto at = references_.find(name); at != references_.end())
      for (const auto& reference : at->second) gather(reference, bins, depth + 1);
  }

  ModelIndex finish() {
    index_.bins = model_bins_;
    for (const auto& [subckt, references] : references_) {
      std::vector<Bin> bins;
      gather(subckt, bins, 0);
      if (!bins.empty()) index_.bins[subckt] = std::move(bins);
    }
    return std::move(index_);
  }

  ModelIndex                                   index_;
  std::map<std::string, std::vector<Bin>>      model_bins_;
  std::map<std::string, std::set<std::string>> references_;
  std::set<std::string>                        visited_;
  std::string                                  subckt_;
};

}  // namespace

ModelIndex read_model_index(const std::string& lib_path, const std::string& section) {
  return ModelReader().run(lib_path, section);
}

}  // namespace gadrive::netlist
