// ---------------------------------------------------------------------------
// deck.cpp  SPICE lines and subcircuit statements
// ---------------------------------------------------------------------------
#include "netlist/deck.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cstdio>
#include <fstream>
#include <optional>
#include <stdexcept>

namespace gadrive::netlist::detail {

namespace {

bool is_blank(char c) { return c == ' ' || c == '\t' || c == '\r'; }

char lower_char(char c) { return static_cast<char>(std::tolower(static_cast<unsigned char>(c))); }

bool is_digit(char c) { return c >= '0' && c <= '9'; }

bool is_alpha(char c) { return std::isalpha(static_cast<unsigned char>(c)) != 0; }

}  // namespace

// ---------------------------------------------------------------------------
// Text
// ---------------------------------------------------------------------------

std::string lower(std::string_view text) {
  std::string result(text);
  for (auto& c : result) c = lower_char(c);
  return result;
}

bool same_name(std::string_view a, std::string_view b) {
  if (a.size() != b.size()) return false;
  for (std::size_t i = 0; i < a.size(); ++i)
    if (lower_char(a[i]) != lower_char(b[i])) return false;
  return true;
}

bool starts_with_name(std::string_view text, std::string_view prefix) {
  return text.size() >= prefix.size() && same_name(text.substr(0, prefix.size()), prefix);
}

std::vector<std::string_view> split_lines(std::string_view text) {
  std::vector<std::string_view> lines;
  std::size_t start = 0;
  while (true) {
    const auto end = text.find('\n', start);
    if (end == std::string_view::npos) {
      lines.push_back(text.substr(start));
      return lines;
    }
    lines.push_back(text.substr(start, end - start));
    start = end + 1;
  }
}

std::string read_file(const std::string& path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw std::runtime_error(path + ": cannot open");
  file.seekg(0, std::ios::end);
  const auto size = file.tellg();
  if (size < 0) throw std::runtime_error(path + ": cannot read");
  std::string text(static_cast<std::size_t>(size), '\0');
  file.seekg(0, std::ios::beg);
  file.read(text.data(), size);
  if (!file) throw std::runtime_error(path + ": cannot read");
  return text;
}

std::optional<double> number(std::string_view text) {
  // mantissa and exponent
  std::size_t i = 0;
  if (i < text.size() && (text[i] == '+' || text[i] == '-')) ++i;
  std::size_t digits = 0;
  while (i < text.size() && is_digit(text[i])) ++i, ++digits;
  if (i < text.size() && text[i] == '.') {
    ++i;
    while (i < text.size() && is_digit(text[i])) ++i, ++digits;
  }
  if (digits == 0) return std::nullopt;
  if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
    std::size_t j = i + 1;
    if (j < text.size() && (text[j] == '+' || text[j] == '-')) ++j;
    const std::size_t exponent_start = j;
    while (j < text.size() && is_digit(text[j])) ++j;
    if (j == exponent_start) return std::nullopt;
    i = j;
  }

  // from_chars takes no leading '+'
  std::string_view mantissa = text.substr(0, i);
  if (!mantissa.empty() && mantissa.front() == '+') mantissa.remove_prefix(1);
  double      value  = 0;
  const char* stop   = mantissa.data() + mantissa.size();
  const auto  result = std::from_chars(mantissa.data(), stop, value);
  if (result.ec != std::errc() || result.ptr != stop) return std::nullopt;

  // scale suffix, then unit letters
  const std::string_view suffix = text.substr(i);
  if (!std::all_of(suffix.begin(), suffix.end(), is_alpha)) return std::nullopt;
  if (suffix.empty()) return value;
  if (starts_with_name(suffix, "meg")) return value * 1e6;
  if (starts_with_name(suffix, "mil")) return value * 25.4e-6;
  switch (lower_char(suffix.front())) {
    case 't': return value * 1e12;
    case 'g': return value * 1e9;
    case 'k': return value * 1e3;
    case 'm': return value * 1e-3;
    case 'u': return value * 1e-6;
    case 'n': return value * 1e-9;
    case 'p': return value * 1e-12;
    case 'f': return value * 1e-15;
    case 'a': return value * 1e-18;
    default:  return value;
  }
}

std::string format_number(double value, int digits) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
  return buffer;
}

// ---------------------------------------------------------------------------
// Words
// ---------------------------------------------------------------------------

LineKind line_kind(std::string_view line) {
  std::size_t i = 0;
  while (i < line.size() && is_blank(line[i])) ++i;
  if (i == line.size()) return LineKind::blank;
  if (line[i] == '*') return LineKind::comment;
  if (line[i] == '+') return LineKind::continuation;
  return LineKind::statement;
}

bool split_words(std::string_view line, std::size_t column, int line_index,
                 std::vector<Word>& words) {
  std::size_t i = column;
  while (true) {
    while (i < line.size() && is_blank(line[i])) ++i;
    if (i == line.size() || line[i] == ';' || line[i] == '$') return true;

    // a brace or quote group may hold blanks
    const std::size_t start = i;
    int  depth = 0;
    char quote = 0;
    for (; i < line.size(); ++i) {
      const char c = line[i];
      if (quote) {
        if (c == quote) quote = 0;
        continue;
      }
      if (c == '\'' || c == '"') quote = c;
      else if (c == '{') ++depth;
      else if (c == '}') --depth;
      else if (depth == 0 && (is_blank(c) || c == ';')) break;
      if (depth < 0) return false;
    }
    if (quote || depth != 0) return false;
    words.push_back({line.substr(start, i - start), line_index, start});
  }
}

namespace {

bool has_equals(std::string_view word) {
  const auto at = word.find('=');
  return at != std::string_view::npos && word.find_first_of("{'\"") > at;
}

bool valid_key(std::string_view key) {
  if (key.empty() || !(is_alpha(key.front()) || key.front() == '_')) return false;
  return std::all_of(key.begin(), key.end(),
                     [](char c) { return is_alpha(c) || is_digit(c) || c == '_' || c == '.'; });
}

bool valid_value(std::string_view value) {
  if (value.empty()) return false;
  const char first = value.front();
  if (first == '{') return value.back() == '}';
  if (first == '\'' || first == '"') return value.size() > 1 && value.back() == first;
  if (value.find('=') != std::string_view::npos) return false;
  const bool numeric = is_digit(first) || first == '.' ||
                       ((first == '+' || first == '-') && value.size() > 1 &&
                        (is_digit(value[1]) || value[1] == '.'));
  return !numeric || number(value).has_value();
}

Word tail(const Word& word, std::size_t from) {
  return {word.text.substr(from), word.line, word.column + from};
}

}  // namespace

std::string split_fields(const std::vector<Word>& words, std::size_t from, Fields& out,
                         bool check_values) {
  // positional words
  std::size_t i = from;
  for (; i < words.size(); ++i) {
    const bool key_here = has_equals(words[i].text);
    const bool key_next = i + 1 < words.size() && words[i + 1].text.front() == '=';
    if (key_here || key_next) break;
    out.positional.push_back(words[i]);
  }

  // key=value fields
  while (i < words.size()) {
    const Word& word = words[i];
    Field field;
    const auto at = word.text.find('=');
    if (at == std::string_view::npos || !has_equals(word.text)) {
      if (i + 1 >= words.size() || words[i + 1].text.front() != '=')
        return "'" + std::string(word.text) + "' follows the parameters";
      field.key = word;
      const Word& next = words[i + 1];
      if (next.text.size() > 1) {
        field.value = tail(next, 1);
        i += 2;
      } else if (i + 2 < words.size()) {
        field.value = words[i + 2];
        i += 3;
      } else {
        return "parameter '" + std::string(word.text) + "' has no value";
      }
    } else {
      field.key = {word.text.substr(0, at), word.line, word.column};
      if (at + 1 < word.text.size()) {
        field.value = tail(word, at + 1);
        i += 1;
      } else if (i + 1 < words.size() && !has_equals(words[i + 1].text)) {
        field.value = words[i + 1];
        i += 2;
      } else {
        return "parameter '" + std::string(word.text) + "' has no value";
      }
    }

    if (!valid_key(field.key.text))
      return "unparsable parameter '" + std::string(word.text) + "'";
    if (check_values && !valid_value(field.value.text))
      return "unparsable parameter '" + std::string(field.key.text) + "=" +
             std::string(field.value.text) + "'";
    out.fields.push_back(field);
  }
  return {};
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

void fail(const std::string& source, int line, const std::string& message) {
  if (line > 0) throw std::runtime_error(source + ":" + std::to_string(line) + ": " + message);
  throw std::runtime_error(source + ": " + message);
}

namespace {

enum class StatementKind { none, header, ends, element, other };

struct Statement {
  StatementKind     kind = StatementKind::none;
  std::vector<Word> words;
  std::vector<int>  lines;
};

class Parser {
 public:
  Parser(Deck& deck, const std::string& source) : deck_(deck), source_(source) {}

  void run() {
    for (std::size_t i = 0; i < deck_.lines.size(); ++i) line(static_cast<int>(i));
    finish();
    if (open_) fail(source_, deck_.origin[current_.first_line_index],
                    ".SUBCKT " + current_.subckt.name + " has no .ENDS");
  }

 private:
  struct Open {
    Subckt subckt;
    int    first_line_index = 0;
  };

  int reported(int index) const { return deck_.origin[static_cast<std::size_t>(index)]; }

  [[noreturn]] void fail_at(int index, const std::string& message) const {
    fail(source_, reported(index), message);
  }

  void words_of(std::string_view text, std::size_t column, int index) {
    if (!split_words(text, column, index, statement_.words))
      fail_at(index, "unbalanced brace or quote");
  }

  void line(int index) {
    const std::string_view text = deck_.lines[static_cast<std::size_t>(index)];
    switch (line_kind(text)) {
      case LineKind::blank:
        return;

      case LineKind::comment:
        if (open_) pininfo(text, index);
        return;

      case LineKind::continuation: {
        if (statement_.kind == StatementKind::none)
          fail_at(index, "continuation line before any statement");
        if (statement_.kind == StatementKind::ends)
          fail_at(index, "continuation line after .ENDS");
        statement_.lines.push_back(index);
        words_of(text, text.find('+') + 1, index);
        return;
      }

      case LineKind::statement:
        break;
    }

    // new statement
    finish();
    statement_ = Statement{};
    statement_.lines.push_back(index);
    words_of(text, 0, index);
    if (statement_.words.empty()) {
      statement_.kind = StatementKind::other;
      return;
    }

    const std::string_view first = statement_.words.front().text;
    if (same_name(first, ".subckt")) {
      if (open_) fail_at(index, "nested .SUBCKT inside " + current_.subckt.name);
      open_    = true;
      current_ = Open{};
      current_.first_line_index = index;
      current_.subckt.first_line = reported(index);
      statement_.kind = StatementKind::header;
    } else if (same_name(first, ".ends")) {
      close(index);
      statement_.kind = StatementKind::ends;
    } else if (first.front() == '.') {
      statement_.kind = StatementKind::other;
    } else {
      statement_.kind = open_ ? StatementKind::element : StatementKind::other;
    }
  }

  // ports with directions
  void pininfo(std::string_view text, int index) {
    constexpr std::string_view keyword = "*.pininfo";
    const auto start = text.find('*');
    if (!starts_with_name(text.substr(start), keyword)) return;
    std::vector<Word> records;
    split_words(text, start + keyword.size(), index, records);
    for (const auto& record : records) {
      const auto colon     = record.text.rfind(':');
      const char direction = record.text.back();
      const bool valid     = colon != std::string_view::npos && colon > 0 &&
                             colon + 2 == record.text.size() &&
                             std::string_view("IOBiob").find(direction) != std::string_view::npos;
      if (!valid) fail_at(index, "malformed *.PININFO record '" + std::string(record.text) + "'");
      current_.subckt.directions[std::string(record.text.substr(0, colon))] =
          static_cast<char>(std::toupper(static_cast<unsigned char>(direction)));
    }
  }

  void close(int index) {
    if (!open_) fail_at(index, ".ENDS without .SUBCKT");
    const auto& words = statement_.words;
    if (words.size() > 1 && !same_name(words[1].text, current_.subckt.name))
      fail_at(index, ".ENDS " + std::string(words[1].text) + " closes .SUBCKT " +
                         current_.subckt.name);

    auto& subckt = current_.subckt;
    const auto first = deck_.lines.begin() + current_.first_line_index;
    subckt.lines.assign(first, deck_.lines.begin() + index + 1);

    const std::string key = lower(subckt.name);
    const auto [at, inserted] = deck_.library.positions.emplace(key, deck_.library.subckts.size());
    if (!inserted)
      fail(source_, subckt.first_line,
           "subckt " + subckt.name + " is defined twice (first at line " +
               std::to_string(deck_.library.subckts[at->second].first_line) + ")");
    deck_.library.subckts.push_back(std::move(subckt));
    open_ = false;
  }

  void finish() {
    if (statement_.kind == StatementKind::header) header();
    if (statement_.kind == StatementKind::element) element();
  }

  void header() {
    const auto& words = statement_.words;
    const int   index = statement_.lines.front();
    if (words.size() < 2 || has_equals(words[1].text)) fail_at(index, ".SUBCKT without a name");
    auto& subckt = current_.subckt;
    subckt.name = std::string(words[1].text);

    Fields split;
    const std::string error = split_fields(words, 2, split, true);
    if (!error.empty()) fail_at(index, error + " on .SUBCKT " + subckt.name);
    for (const auto& port : split.positional)
      if (!same_name(port.text, "params:")) subckt.ports.emplace_back(port.text);
    for (const auto& field : split.fields)
      subckt.defaults.push_back({std::string(field.key.text), std::string(field.value.text)});
  }

  void element() {
    const auto& words = statement_.words;
    const int   index = statement_.lines.front();
    Instance instance;
    instance.name = std::string(words.front().text);
    instance.line = reported(index);
    const char kind = instance.kind();

    // unknown element letters are kept but never checked
    const bool known = std::string_view("xrcldm").find(kind) != std::string_view::npos;
    Fields split;
    const std::string error = split_fields(words, 1, split, known);
    if (!error.empty()) {
      if (known) fail_at(index, error + " in " + instance.name);
      split = Fields{};
      for (std::size_t i = 1; i < words.size(); ++i) split.positional.push_back(words[i]);
    }
    auto& positional = split.positional;

    // nodes, model and value
    auto nodes = [&](std::size_t count) {
      for (std::size_t i = 0; i < count; ++i) instance.nodes.emplace_back(positional[i].text);
    };
    switch (kind) {
      case 'x':
        if (positional.empty())
          fail_at(index, "instance " + instance.name + " has no subcircuit name");
        nodes(positional.size() - 1);
        instance.model = std::string(positional.back().text);
        break;

      case 'r':
      case 'c':
      case 'l':
        if (positional.size() < 2) fail_at(index, "element " + instance.name + " needs two nodes");
        if (positional.size() > 3)
          fail_at(index, "element " + instance.name + " has more than two nodes and a model");
        nodes(2);
        if (positional.size() == 3) {
          const std::string_view third = positional[2].text;
          const bool is_value = number(third) || third.front() == '{' || third.front() == '\'';
          (is_value ? instance.value : instance.model) = std::string(third);
        }
        break;

      case 'd':
        if (positional.size() != 3)
          fail_at(index, "diode " + instance.name + " needs two nodes and a model");
        nodes(2);
        instance.model = std::string(positional[2].text);
        break;

      case 'm':
        if (positional.size() < 5)
          fail_at(index, "transistor " + instance.name + " needs four nodes and a model");
        nodes(positional.size() - 1);
        instance.model = std::string(positional.back().text);
        break;

      default:
        nodes(positional.size());
        break;
    }
    for (const auto& field : split.fields)
      instance.params.push_back({std::string(field.key.text), std::string(field.value.text)});

    auto& subckt = current_.subckt;
    deck_.elements.push_back({deck_.library.subckts.size(), subckt.instances.size(),
                              std::move(split.fields), statement_.lines});
    subckt.instances.push_back(std::move(instance));
  }

  Deck&              deck_;
  const std::string& source_;
  Statement          statement_;
  Open               current_;
  bool               open_ = false;
};

}  // namespace

Deck parse_deck(std::string_view text, const std::string& source, std::vector<int> origin) {
  Deck deck;
  deck.lines = split_lines(text);
  if (origin.empty()) {
    origin.resize(deck.lines.size());
    for (std::size_t i = 0; i < origin.size(); ++i) origin[i] = static_cast<int>(i) + 1;
  }
  if (origin.size() != deck.lines.size())
    throw std::logic_error("parse_deck: origin does not match the lines of " + source);
  deck.origin       = std::move(origin);
  deck.library.path = source;

  Parser parser(deck, source);
  parser.run();
  return deck;
}

}  // namespace gadrive::netlist::detail
