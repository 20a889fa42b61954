// ---------------------------------------------------------------------------
// deck.h  SPICE lines, words and numbers for the reader
// ---------------------------------------------------------------------------
#pragma once

#include "netlist/netlist.h"

#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace gadrive::netlist::detail {

// ---------------------------------------------------------------------------
// Text
// ---------------------------------------------------------------------------

std::string lower(std::string_view text);
bool        same_name(std::string_view a, std::string_view b);   // case-insensitive
bool        starts_with_name(std::string_view text, std::string_view prefix);

// every '\n'-separated piece; joining them with '\n' gives the text back
std::vector<std::string_view> split_lines(std::string_view text);

std::string read_file(const std::string& path);   // throws "<path>: cannot open"

// SPICE number with an optional scale suffix and unit letters
std::optional<double> number(std::string_view text);

// %g text with the given significant digits
std::string format_number(double value, int digits = 9);

// ---------------------------------------------------------------------------
// Words
// ---------------------------------------------------------------------------

// one blank-separated word and where it sits in the text
struct Word {
  std::string_view text;
  int              line;      // index into the split lines
  std::size_t      column;
};

// key=value, however the blanks around '=' fall
struct Field {
  Word key;
  Word value;
};

// words before the first key=value, then the key=value fields
struct Fields {
  std::vector<Word>  positional;
  std::vector<Field> fields;
};

// Empty on success, otherwise what is wrong. check_values also rejects
// values that look numeric but do not parse.
std::string split_fields(const std::vector<Word>& words, std::size_t from, Fields& out,
                         bool check_values);

enum class LineKind { blank, comment, continuation, statement };

LineKind line_kind(std::string_view line);

// Words of one physical line from column on, stopping at an inline comment.
// Returns false on an unbalanced quote or brace.
bool split_words(std::string_view line, std::size_t column, int line_index,
                 std::vector<Word>& words);

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

// one instance and the positions of its parameters
struct Element {
  std::size_t        subckt;
  std::size_t        instance;
  std::vector<Field> fields;
  std::vector<int>   lines;     // physical lines of the statement
};

struct Deck {
  std::vector<std::string_view> lines;
  Library                       library;
  std::vector<Element>          elements;
  std::vector<int>              origin;   // reported line number of each line
};

// Parses text into subckts. origin, when not empty, gives the line number
// reported for each physical line; otherwise lines count from 1.
Deck parse_deck(std::string_view text, const std::string& source,
                std::vector<int> origin = {});

// Subckts' verbatim text, a blank line between. origin, if given, receives
// the file line of every text line, 0 where the text has none.
std::string join_subckts(const Library& library, const std::vector<std::string>& names,
                         std::vector<int>* origin);

[[noreturn]] void fail(const std::string& source, int line, const std::string& message);

}  // namespace gadrive::netlist::detail
