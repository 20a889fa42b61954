// ---------------------------------------------------------------------------
// loads.cpp  playback loads: list reader and SPICE lines
// ---------------------------------------------------------------------------
#include "ibis/loads.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <optional>
#include <stdexcept>
#include <string_view>

#include "netlist/deck.h"

namespace gadrive::ibis {

namespace detail = gadrive::netlist::detail;

namespace {

// ---------------------------------------------------------------------------
// Words and names
// ---------------------------------------------------------------------------

bool is_blank(char c) { return c == ' ' || c == '\t' || c == '\r'; }

bool is_letter(char c) { return std::isalpha(static_cast<unsigned char>(c)) != 0; }

bool is_word_char(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) != 0 || c == '_';
}

// blank-separated words before any '#'
std::vector<std::string> words_of(std::string_view line) {
  line = line.substr(0, line.find('#'));
  std::vector<std::string> words;
  std::size_t i = 0;
  while (i < line.size()) {
    while (i < line.size() && is_blank(line[i])) ++i;
    const std::size_t start = i;
    while (i < line.size() && !is_blank(line[i])) ++i;
    if (i > start) words.emplace_back(line.substr(start, i - start));
  }
  return words;
}

bool is_rail(const std::string& node) { return node == "gnd" || node == "vddio" || node == "half"; }

// A local name begins with a letter or underscore, so no local name reads as
// a number such as 5p or 1n.
bool is_local_name(const std::string& node) {
  return !node.empty() && (is_letter(node.front()) || node.front() == '_') &&
         std::all_of(node.begin(), node.end(), is_word_char);
}

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

struct ElementForm {
  std::size_t fields;   // words after the letter
  const char* names[4];
};

const std::map<char, ElementForm> element_forms = {
    {'R', {3, {"n1", "n2", "value"}}},
    {'C', {3, {"n1", "n2", "value"}}},
    {'T', {4, {"n1", "n2", "z0", "delay"}}},
};

std::string form_text(char kind, const ElementForm& form) {
  std::string text(1, kind);
  for (std::size_t k = 0; k < form.fields; ++k) text += std::string(" ") + form.names[k];
  return text;
}

class Reader {
 public:
  explicit Reader(const std::string& source) : source_(source) {}

  std::vector<Load> run(const std::string& text) {
    const auto lines = detail::split_lines(text);
    int last_line = 0;
    for (std::size_t i = 0; i < lines.size(); ++i) {
      const int line = static_cast<int>(i) + 1;
      auto words     = words_of(lines[i]);
      if (!lines[i].empty() || i + 1 < lines.size()) last_line = line;
      if (words.empty()) continue;
      if (detail::lower(words.front()) == "load") start_load(words, line);
      else add_element(words, line);
    }
    finish_load();
    if (loads_.empty()) detail::fail(source_, std::max(last_line, 1), "no load in the file");
    return loads_;
  }

 private:
  // pad, gnd, vddio, half or a local name, in lower case; 0 is gnd
  std::string node(const std::string& word, int line) const {
    std::string name = detail::lower(word);
    if (name == "0") return "gnd";
    if (name == "pad" || is_rail(name) || is_local_name(name)) return name;
    detail::fail(source_, line, "node '" + word + "' is none of pad, gnd, 0, vddio, half or a "
                                "local name (letters, digits and underscores, not beginning "
                                "with a digit)");
  }

  double positive(const std::string& word, char kind, const char* what, int line) const {
    const auto value = detail::number(word);
    if (!value || !std::isfinite(*value))
      detail::fail(source_, line, std::string(1, kind) + " " + what + " '" + word +
                                      "' is not a number");
    if (!(*value > 0))
      detail::fail(source_, line, std::string(1, kind) + " " + what + " must be positive, found " +
                                      word);
    return *value;
  }

  void start_load(const std::vector<std::string>& words, int line) {
    finish_load();
    const bool has_probe = words.size() == 4 && detail::lower(words[2]) == "probe";
    if (words.size() != 2 && !has_probe)
      detail::fail(source_, line, "a load line reads 'load NAME' or 'load NAME probe NODE'");

    // name
    const std::string& name = words[1];
    if (!std::all_of(name.begin(), name.end(), is_word_char))
      detail::fail(source_, line, "load name '" + name +
                                      "' must hold only letters, digits and underscores");
    for (const Load& other : loads_)
      if (detail::same_name(other.name, name))
        detail::fail(source_, line, "load " + name + " is already defined on line " +
                                        std::to_string(other.line));

    // probe
    Load load;
    load.name = name;
    load.line = line;
    if (has_probe) {
      load.probe = node(words[3], line);
      if (is_rail(load.probe))
        detail::fail(source_, line, "probe " + load.probe + " is a fixed rail, not pad or a "
                                    "local node");
    }
    open_ = std::move(load);
  }

  void add_element(const std::vector<std::string>& words, int line) {
    // letter and form
    const std::string& letter = words.front();
    const char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(letter.front())));
    const auto form = element_forms.find(kind);
    if (letter.size() != 1 || form == element_forms.end())
      detail::fail(source_, line, "unknown element '" + letter + "' (the elements are R, C and T)");
    if (!open_) detail::fail(source_, line, "element before the first load line");

    // field count
    const std::size_t fields = words.size() - 1;
    if (fields < form->second.fields) {
      std::string missing = form->second.names[fields];
      for (std::size_t k = fields + 1; k < form->second.fields; ++k)
        missing += std::string(", ") + form->second.names[k];
      detail::fail(source_, line, "missing " + missing + " (the form is " +
                                      form_text(kind, form->second) + ")");
    }
    if (fields > form->second.fields)
      detail::fail(source_, line, std::string(1, kind) + " takes " +
                                      std::to_string(form->second.fields) + " fields, found " +
                                      std::to_string(fields) + " (the form is " +
                                      form_text(kind, form->second) + ")");

    // nodes and values
    LoadElement element;
    element.kind  = kind;
    element.line  = line;
    element.a     = node(words[1], line);
    element.b     = node(words[2], line);
    if (element.a == element.b)
      detail::fail(source_, line, std::string(1, kind) + " has both ends on " + element.a);
    element.value = positive(words[3], kind, kind == 'T' ? "z0" : "value", line);
    if (kind == 'T') element.delay = positive(words[4], kind, "delay", line);
    open_->elements.push_back(element);
  }

  void finish_load() {
    if (!open_) return;
    const Load& load = *open_;
    auto touches = [&](const std::string& name) {
      return std::any_of(load.elements.begin(), load.elements.end(),
                         [&](const LoadElement& element) {
                           return element.a == name || element.b == name;
                         });
    };
    if (load.elements.empty())
      detail::fail(source_, load.line, "load " + load.name + " has no element");
    if (!touches("pad"))
      detail::fail(source_, load.line, "load " + load.name + " has no element at pad");
    if (!touches(load.probe))
      detail::fail(source_, load.line, "probe " + load.probe + " of load " + load.name +
                                           " is touched by no element");
    loads_.push_back(std::move(*open_));
    open_.reset();
  }

  const std::string&  source_;
  std::vector<Load>   loads_;
  std::optional<Load> open_;
};

// ---------------------------------------------------------------------------
// SPICE text
// ---------------------------------------------------------------------------

struct NodeMap {
  const std::string& pad;
  const std::string& vddio;
  const std::string& half;
  const std::string& prefix;

  std::string operator()(const std::string& node) const {
    if (node == "pad")   return pad;
    if (node == "gnd")   return "0";
    if (node == "vddio") return vddio;
    if (node == "half")  return half;
    return prefix + node;
  }
};

}  // namespace

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

std::vector<Load> parse_loads(const std::string& text, const std::string& source) {
  return Reader(source).run(text);
}

std::vector<Load> read_loads(const std::string& path) {
  return parse_loads(detail::read_file(path), path);
}

// ---------------------------------------------------------------------------
// SPICE text
// ---------------------------------------------------------------------------

std::string load_lines(const Load& load, const std::string& pad, const std::string& vddio,
                       const std::string& half, const std::string& prefix) {
  if (prefix.empty()) throw std::runtime_error("load " + load.name + ": empty node prefix");
  const NodeMap map{pad, vddio, half, prefix};

  // fields of each line
  std::map<char, int> count;
  std::vector<std::vector<std::string>> rows;
  for (const LoadElement& element : load.elements) {
    const std::string count_text = std::to_string(++count[element.kind]);
    const std::string name       = std::string(1, element.kind) + prefix + count_text;
    // With the default breakpoint control (rel=1 abs=1) a transient of the
    // pad into the line load stopped with "Timestep too small" at 28.6 ns
    // at tt, once the line's ringing had died away; with rel=10 abs=10 it
    // runs, and its far-end crossings came within 3 ps of an LTRA line's.
    if (element.kind == 'T')
      rows.push_back({name, map(element.a), "0", map(element.b), "0",
                      "z0=" + detail::format_number(element.value) +
                          " td=" + detail::format_number(element.delay) + " rel=10 abs=10"});
    else
      rows.push_back({name, map(element.a), map(element.b), detail::format_number(element.value)});
  }

  // Every field but a line's last is padded to its column's widest, two
  // blanks apart.
  std::vector<std::size_t> widths;
  for (const auto& row : rows)
    for (std::size_t k = 0; k + 1 < row.size(); ++k) {
      if (widths.size() <= k) widths.resize(k + 1, 0);
      widths[k] = std::max(widths[k], row[k].size());
    }
  std::string text;
  for (const auto& row : rows) {
    for (std::size_t k = 0; k + 1 < row.size(); ++k)
      text += row[k] + std::string(widths[k] - row[k].size() + 2, ' ');
    text += row.back() + "\n";
  }
  return text;
}

std::string probe_node(const Load& load, const std::string& pad, const std::string& vddio,
                       const std::string& half, const std::string& prefix) {
  return NodeMap{pad, vddio, half, prefix}(load.probe);
}

bool uses_half(const Load& load) {
  return std::any_of(load.elements.begin(), load.elements.end(),
                     [](const LoadElement& element) {
                       return element.a == "half" || element.b == "half";
                     });
}

bool resistor_to_rail(const Load& load) {
  if (load.elements.size() != 1 || load.probe != "pad") return false;
  const LoadElement& element = load.elements.front();
  if (element.kind != 'R') return false;
  return (element.a == "pad" && is_rail(element.b)) || (element.b == "pad" && is_rail(element.a));
}

}  // namespace gadrive::ibis
