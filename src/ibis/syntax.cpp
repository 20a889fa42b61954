// ---------------------------------------------------------------------------
// syntax.cpp  IBIS numbers, SI suffixes, limits and text wrapping
// ---------------------------------------------------------------------------
#include "ibis/syntax.h"

#include <array>
#include <cctype>
#include <charconv>
#include <cmath>
#include <stdexcept>
#include <system_error>

namespace gadrive::ibis {

namespace {

struct Scale {
  int  exponent;
  char letter;
};

// IBIS scaling letters; M is mega and m is milli
constexpr std::array<Scale, 9> scales = {{
    {12, 'T'},  {9, 'G'},  {6, 'M'},   {3, 'k'},   {-3, 'm'},
    {-6, 'u'},  {-9, 'n'}, {-12, 'p'}, {-15, 'f'},
}};

constexpr int smallest_exponent = -15;
constexpr int largest_exponent  = 14;

const Scale* scale_of(char letter) {
  for (const auto& scale : scales)
    if (scale.letter == letter) return &scale;
  return nullptr;
}

char letter_of(int exponent) {
  for (const auto& scale : scales)
    if (scale.exponent == exponent) return scale.letter;
  return '\0';
}

int floor_to_group(int exponent) {
  int group = exponent / 3;
  if (exponent % 3 != 0 && exponent < 0) --group;
  return group * 3;
}

bool is_space(char character) {
  return std::isspace(static_cast<unsigned char>(character)) != 0;
}

std::string general_form(double value, int digits) {
  char buffer[64];
  auto result = std::to_chars(buffer, buffer + sizeof buffer, value,
                              std::chars_format::general, digits);
  return std::string(buffer, result.ptr);
}

}  // namespace

// ---------------------------------------------------------------------------
// numbers
// ---------------------------------------------------------------------------
std::string format_number(double value, int digits) {
  if (std::isnan(value)) return "NA";
  if (std::isinf(value)) throw std::runtime_error("cannot write an infinite number");
  if (digits < 1) digits = 1;
  if (value == 0.0) return "0";

  // round once in scientific form, then move the point
  char buffer[64];
  auto result = std::to_chars(buffer, buffer + sizeof buffer, value,
                              std::chars_format::scientific, digits - 1);
  std::string scientific(buffer, result.ptr);
  auto        marker   = scientific.find('e');
  int         exponent = std::stoi(scientific.substr(marker + 1));
  if (exponent < smallest_exponent || exponent > largest_exponent)
    return general_form(value, digits);

  std::string figures;
  for (size_t index = 0; index < marker; ++index)
    if (std::isdigit(static_cast<unsigned char>(scientific[index]))) figures += scientific[index];

  int    group         = floor_to_group(exponent);
  size_t integer_count = static_cast<size_t>(exponent - group) + 1;
  while (figures.size() < integer_count) figures += '0';

  std::string integer  = figures.substr(0, integer_count);
  std::string fraction = figures.substr(integer_count);
  while (!fraction.empty() && fraction.back() == '0') fraction.pop_back();

  std::string text = value < 0 ? "-" : "";
  text += integer;
  if (!fraction.empty()) text += "." + fraction;
  if (char letter = letter_of(group)) text += letter;
  return text;
}

std::optional<double> parse_number(std::string_view token) {
  if (token.size() == 2 && std::toupper(static_cast<unsigned char>(token[0])) == 'N' &&
      std::toupper(static_cast<unsigned char>(token[1])) == 'A')
    return std::nan("");

  // sign
  size_t position = 0;
  bool   negative = false;
  if (!token.empty() && (token[0] == '+' || token[0] == '-')) {
    negative = token[0] == '-';
    position = 1;
  }
  if (position >= token.size()) return std::nullopt;
  char first = token[position];
  if (!std::isdigit(static_cast<unsigned char>(first)) && first != '.') return std::nullopt;

  // digits and exponent
  const char* begin     = token.data() + position;
  const char* end       = token.data() + token.size();
  double      magnitude = 0.0;
  auto        result    = std::from_chars(begin, end, magnitude, std::chars_format::general);
  if (result.ec != std::errc()) return std::nullopt;
  std::string_view numeric(begin, static_cast<size_t>(result.ptr - begin));
  position = static_cast<size_t>(result.ptr - token.data());

  // scaling letter
  const Scale* scale = position < token.size() ? scale_of(token[position]) : nullptr;
  if (scale != nullptr) ++position;

  // unit letters
  for (; position < token.size(); ++position)
    if (!std::isalpha(static_cast<unsigned char>(token[position]))) return std::nullopt;

  if (scale != nullptr) {
    bool has_exponent = numeric.find_first_of("eE") != std::string_view::npos;
    if (has_exponent) {
      magnitude *= std::pow(10.0, scale->exponent);
    } else {
      // reparse with the exponent so the value is correctly rounded
      std::string scaled = std::string(numeric) + "e" + std::to_string(scale->exponent);
      auto rescaled = std::from_chars(scaled.data(), scaled.data() + scaled.size(), magnitude,
                                      std::chars_format::general);
      if (rescaled.ec != std::errc()) return std::nullopt;
    }
  }
  if (!std::isfinite(magnitude)) return std::nullopt;
  return negative ? -magnitude : magnitude;
}

// ---------------------------------------------------------------------------
// text
// ---------------------------------------------------------------------------
std::string keyword_key(std::string_view keyword) {
  std::string key;
  for (char character : keyword) {
    if (character == '_' || is_space(character)) {
      if (!key.empty() && key.back() != ' ') key += ' ';
    } else {
      key += static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    }
  }
  if (!key.empty() && key.back() == ' ') key.pop_back();
  return key;
}

std::string normalise_text(std::string_view text) {
  std::string result;
  for (char character : text) {
    if (is_space(character)) {
      if (!result.empty() && result.back() != ' ') result += ' ';
    } else {
      result += character;
    }
  }
  if (!result.empty() && result.back() == ' ') result.pop_back();
  return result;
}

std::vector<std::string> wrap_words(const std::string& text, std::size_t width) {
  std::vector<std::string> lines;
  std::string              line;
  size_t                   start = 0;
  while (start <= text.size()) {
    size_t stop = text.find(' ', start);
    if (stop == std::string::npos) stop = text.size();
    std::string word = text.substr(start, stop - start);
    if (line.empty()) {
      line = word;
    } else if (line.size() + 1 + word.size() <= width) {
      line += ' ' + word;
    } else {
      lines.push_back(line);
      line = word;
    }
    start = stop + 1;
  }
  lines.push_back(line);
  return lines;
}

}  // namespace gadrive::ibis
