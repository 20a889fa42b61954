// ---------------------------------------------------------------------------
// syntax.h  IBIS numbers, SI suffixes, limits and text wrapping
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace gadrive::ibis {

// file limits
inline constexpr std::size_t max_table_rows     = 100;
inline constexpr std::size_t max_waveform_rows  = 1000;
inline constexpr std::size_t min_table_rows     = 2;
inline constexpr std::size_t max_line_length    = 80;
inline constexpr int         significant_digits = 6;

// Engineering form with an IBIS scaling letter (T G M k m u n p f), for
// example 1.5p or -41.2345m; NaN gives NA. Beyond the letters' range the
// plain exponent form is used (1e-18). Infinity throws.
std::string format_number(double value, int digits = significant_digits);

// A number with an optional scaling letter and unit letters after it (2.5V,
// 1.5pF, 50ohms). NA in any case gives NaN; anything else gives nullopt.
std::optional<double> parse_number(std::string_view token);

// lower case, underscores as spaces, single spaces
std::string keyword_key(std::string_view keyword);

// Whitespace runs become single spaces and the ends are trimmed, so wrapped
// text reads back exactly.
std::string normalise_text(std::string_view text);

// Greedy word wrap at single spaces. A word longer than width stays whole.
std::vector<std::string> wrap_words(const std::string& text, std::size_t width);

}  // namespace gadrive::ibis
