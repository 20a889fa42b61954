// ---------------------------------------------------------------------------
// playback.cpp  ngspice subcircuit built from one IBIS model's tables
// ---------------------------------------------------------------------------
#include "ibis/playback.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <stdexcept>

#include "ibis/writer.h"

namespace gadrive::ibis {

namespace {

constexpr int    spice_digits   = 9;
constexpr size_t pairs_per_line = 4;

}  // namespace

std::string spice_number(double value) {
  char buffer[64];
  auto result = std::to_chars(buffer, buffer + sizeof buffer, value, std::chars_format::general,
                              spice_digits);
  return std::string(buffer, result.ptr);
}

std::string pwl_source(const PwlSource& source, int column, const std::string& model) {
  const IvTable& table = *source.table;
  if (table.voltage.empty() && table.current.empty()) return {};
  std::string label = source.element + " of " + model;
  check_table(table, label);
  for (const auto& row : table.current)
    if (std::isnan(row[column]))
      throw std::runtime_error(label + " has NA in its " + column_names[column] + " column");

  std::string text = source.element + " pad " + source.reference + " I = ";
  if (!source.scale.empty()) text += source.scale + " * ";
  text += "pwl(" + source.sensed + ",";

  size_t rows = table.voltage.size();
  for (size_t row = 0; row < rows; ++row) {
    text += row % pairs_per_line == 0 ? "\n+ " : " ";
    text += spice_number(table.voltage[row]) + ", " + spice_number(table.current[row][column]);
    text += row + 1 < rows ? "," : ")";
  }
  return text + "\n";
}

std::string c_comp_capacitor(const Model& model, int column) {
  const Triple& c_comp = model.c_comp;
  auto          na     = [](double value) { return std::isnan(value); };
  if (std::all_of(c_comp.begin(), c_comp.end(), na)) return {};
  if (std::isnan(c_comp[column]))
    throw std::runtime_error("C_comp of " + model.name + " is NA in its " + column_names[column] +
                             " column");
  return "Ccomp pad gc_ref " + spice_number(c_comp[column]) + "\n";
}

std::string playback_subckt(const Model& model, int column, const std::string& subckt_name) {
  if (column < typ || column > max)
    throw std::invalid_argument("IBIS column " + std::to_string(column) +
                                " is not typ, min or max");
  auto space = [](char character) { return std::isspace(static_cast<unsigned char>(character)); };
  if (subckt_name.empty() || std::any_of(subckt_name.begin(), subckt_name.end(), space))
    throw std::invalid_argument("subcircuit name '" + subckt_name +
                                "' is empty or holds whitespace");

  std::string text = "* " + subckt_name + ": [Model] " + model.name + ", " + column_names[column] +
                     " column\n";
  text += ".subckt " + subckt_name + " pad pu_ref pd_ref pc_ref gc_ref params: ku=0 kd=0\n";

  // IBIS current flows into pad, so every source runs from pad to its reference
  const PwlSource sources[] = {
      {"Bpulldown",    &model.pulldown,    "pd_ref", "v(pad,pd_ref)", "kd"},
      {"Bpullup",      &model.pullup,      "pu_ref", "v(pu_ref,pad)", "ku"},
      {"Bgnd_clamp",   &model.gnd_clamp,   "gc_ref", "v(pad,gc_ref)", ""},
      {"Bpower_clamp", &model.power_clamp, "pc_ref", "v(pc_ref,pad)", ""},
  };
  for (const auto& source : sources) text += pwl_source(source, column, model.name);

  text += c_comp_capacitor(model, column);
  text += ".ends " + subckt_name + "\n";
  return text;
}

}  // namespace gadrive::ibis
