// ---------------------------------------------------------------------------
// test_validity.cpp  width fix rewrite and its JSON form
// ---------------------------------------------------------------------------
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "characterise/validity.h"

namespace characterise = gadrive::characterise;
using json             = nlohmann::json;

namespace {

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

const std::string nfet = "sky130_fd_pr__nfet_g5v0d10v5";
const std::string pfet = "sky130_fd_pr__pfet_g5v0d10v5";

// Xa on one line, Xb over continuations, Xc without m, Xd and Xe with
// another l or device, Xf in upper case
const std::string netlist_text =
    "* width fix case\n"
    ".SUBCKT demo A G B\n"
    "Xa A G B B " + nfet + " w=5.5 l=0.6 m=2\n"
    "Xb A G B B " + nfet + "\n"
    "+ w=5.5 l=0.6\n"
    "+ m=4 topography=normal\n"
    "Xc A G B B " + nfet + " w=5.5 l=0.6\n"
    "Xd A G B B " + nfet + " w=5.5 l=1 m=2\n"
    "Xe A G B B " + pfet + " w=5.5 l=0.6 m=2\n"
    "XF A G B B " + nfet + " W=5.5 L=0.6 M=3\n"
    "R1 A B 1k\n"
    "+ m=2\n"
    ".ENDS demo\n";

characterise::WidthFix nfet_fix() {
  return {nfet, 5.5, 0.6, 5.0, {"ss", "ff"}, "Fatal: w out of range"};
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream       stream(text);
  for (std::string line; std::getline(stream, line);) lines.push_back(line);
  return lines;
}

// value of key= among the words of the lines, NaN if absent
double value_of(const std::vector<std::string>& lines, const std::string& key) {
  for (const auto& line : lines) {
    std::istringstream words(line);
    for (std::string word; words >> word;)
      if (word.compare(0, key.size() + 1, key + "=") == 0)
        return std::stod(word.substr(key.size() + 1));
  }
  return NAN;
}

}  // namespace

// ---------------------------------------------------------------------------
// Rewrite
// ---------------------------------------------------------------------------

TEST(Validity, RewritesOnlyMatchingInstances) {
  std::vector<std::string> changed;
  const std::string out = characterise::apply_width_fixes(netlist_text, {nfet_fix()}, &changed);
  const auto before     = lines_of(netlist_text);
  const auto after      = lines_of(out);
  ASSERT_EQ(after.size(), before.size());

  // rewritten lines; every other one byte-identical
  const std::vector<std::pair<size_t, std::string>> rewritten = {
      {2, "Xa A G B B " + nfet + " w=5 l=0.6 m=2.2"},
      {4, "+ w=5 l=0.6"},
      {5, "+ m=4.4 topography=normal"},
      {6, "Xc A G B B " + nfet + " w=5 l=0.6 m=1.1"},
      {9, "XF A G B B " + nfet + " W=5 L=0.6 M=3.3"},
  };
  for (size_t k = 0; k < before.size(); ++k) {
    std::string expected = before[k];
    for (const auto& [line, text] : rewritten)
      if (line == k) expected = text;
    EXPECT_EQ(after[k], expected) << "line " << k + 1;
  }
  EXPECT_EQ(out.back(), '\n');
  EXPECT_EQ(changed, (std::vector<std::string>{"Xa", "Xb", "Xc", "XF"}));
}

TEST(Validity, KeepsWidthTimesMultiplier) {
  const std::string out = characterise::apply_width_fixes(netlist_text, {nfet_fix()}, nullptr);
  const auto before     = lines_of(netlist_text);
  const auto after      = lines_of(out);

  // statements as line ranges: Xa, Xb, Xc
  const std::vector<std::pair<size_t, size_t>> statements = {{2, 2}, {3, 5}, {6, 6}};
  for (const auto& [first, last] : statements) {
    std::vector<std::string> old_lines(before.begin() + first, before.begin() + last + 1);
    std::vector<std::string> new_lines(after.begin() + first, after.begin() + last + 1);
    double old_m = value_of(old_lines, "m");
    if (std::isnan(old_m)) old_m = 1.0;
    EXPECT_NEAR(value_of(new_lines, "w") * value_of(new_lines, "m"),
                value_of(old_lines, "w") * old_m, 1e-9)
        << before[first];
  }
}

TEST(Validity, NoFixesLeavesTextUnchanged) {
  std::vector<std::string> changed;
  EXPECT_EQ(characterise::apply_width_fixes(netlist_text, {}, &changed), netlist_text);
  EXPECT_TRUE(changed.empty());
}

// sky130_fd_io__inv_p sizes its devices by subckt parameter
TEST(Validity, ParameterisedSizesAreLeftAlone) {
  const std::string text = ".SUBCKT inv in0 out vgnd vnb\n"
                           "X8 out in0 vgnd vnb " + nfet + " m=nm w=nw l=nl mult=1\n"
                           ".ENDS inv\n";
  std::vector<std::string> changed;
  std::string              out;
  EXPECT_NO_THROW(out = characterise::apply_width_fixes(text, {nfet_fix()}, &changed));
  EXPECT_EQ(out, text);
  EXPECT_TRUE(changed.empty());
}

// ---------------------------------------------------------------------------
// JSON
// ---------------------------------------------------------------------------

TEST(Validity, JsonRoundTrip) {
  const std::vector<characterise::WidthFix> fixes = {
      nfet_fix(), {pfet, 0.42, 0.5, 0.43, {"tt"}, "Fatal: l out of range"}};
  const json data = characterise::to_json(fixes);
  ASSERT_TRUE(data.is_array());
  ASSERT_EQ(data.size(), 2u);

  // through text, as widths.json is kept
  const auto back = characterise::width_fixes_from_json(json::parse(data.dump(1)));
  ASSERT_EQ(back.size(), fixes.size());
  for (size_t k = 0; k < fixes.size(); ++k) {
    EXPECT_EQ(back[k].device, fixes[k].device);
    EXPECT_EQ(back[k].w_old, fixes[k].w_old);
    EXPECT_EQ(back[k].l, fixes[k].l);
    EXPECT_EQ(back[k].w_new, fixes[k].w_new);
    EXPECT_EQ(back[k].corners, fixes[k].corners);
    EXPECT_EQ(back[k].reason, fixes[k].reason);
  }
  EXPECT_TRUE(characterise::width_fixes_from_json(json::array()).empty());
}

TEST(Validity, GarbledJsonFails) {
  EXPECT_ANY_THROW(json::parse("[{\"device\": \"" + nfet + "\", \"w_old\": 5.5,"));
  EXPECT_ANY_THROW(characterise::width_fixes_from_json(
      json::parse("[{\"device\": \"" + nfet + "\", \"w_old\": 5.5, \"l\": 0.6}]")));
  EXPECT_ANY_THROW(characterise::width_fixes_from_json(json::parse(
      "[{\"device\": \"" + nfet +
      "\", \"w_old\": \"wide\", \"l\": 0.6, \"w_new\": 5, \"corners\": [], \"reason\": \"\"}]")));
  EXPECT_ANY_THROW(characterise::width_fixes_from_json(json::parse("{\"fixes\": 3}")));
}
