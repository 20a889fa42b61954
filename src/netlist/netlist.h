// ---------------------------------------------------------------------------
// netlist.h  SPICE subcircuit reader and device bin rule
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <map>
#include <set>
#include <string>
#include <string_view>
#include <unordered_map>
#include <vector>

namespace gadrive::netlist {

// ---------------------------------------------------------------------------
// Netlist
// ---------------------------------------------------------------------------

// one key=value pair, both as written
struct Parameter {
  std::string key;
  std::string value;
};

// one element line of a subcircuit body
struct Instance {
  std::string              name;      // as written, e.g. XI1, RS0<2>
  std::vector<std::string> nodes;
  std::string              model;     // subckt or device model name, empty if none
  std::string              value;     // R, C or L value given without a model
  std::vector<Parameter>   params;
  int                      line = 0;  // first physical line in the file

  // lower-case element letter: 'x', 'r', 'c', 'd', 'm', ...
  char kind() const;

  // value of a parameter, key compared case-insensitively; null if absent
  const std::string* param(std::string_view key) const;
};

struct Subckt {
  std::string                 name;
  std::vector<std::string>    ports;
  std::vector<Parameter>      defaults;      // key=value on the .SUBCKT line
  std::map<std::string, char> directions;    // *.PININFO: port -> 'I', 'O' or 'B'
  std::vector<std::string>    lines;         // verbatim, .SUBCKT to .ENDS inclusive
  int                         first_line = 0;
  std::vector<Instance>       instances;
};

struct Library {
  std::string         path;
  std::vector<Subckt> subckts;

  // lower-case name -> position in subckts, filled by read_spice
  std::unordered_map<std::string, std::size_t> positions;

  // case-insensitive; null if the library has no such subckt
  const Subckt* find(const std::string& name) const;
};

// Errors read "<path>:<line>: <message>", or "<path>: <message>" when no
// line applies.
Library read_spice(const std::string& path);

// same reader on text already in memory; source names it in errors
Library read_spice_text(const std::string& text, const std::string& source);

// sky130_fd_pr__* names: devices the model library, not the netlist, defines
bool is_kit_device(std::string_view model);

// subckt names the cell needs, leaves first, cell last
std::vector<std::string> hierarchy(const Library& library, const std::string& cell);

// those subckts' verbatim text, leaves first, a blank line between
std::string hierarchy_text(const Library& library, const std::string& cell);

// ---------------------------------------------------------------------------
// Model library
// ---------------------------------------------------------------------------

// one .model bin, metres as in the cards
struct Bin {
  double lmin;
  double lmax;
  double wmin;
  double wmax;
};

struct ModelIndex {
  std::set<std::string>                   devices;   // .subckt and .model base names, lower case
  std::map<std::string, std::vector<Bin>> bins;      // device or model base name, lower case
};

// follows the .lib section and every .include or .lib call below it
ModelIndex read_model_index(const std::string& lib_path, const std::string& section);

// ---------------------------------------------------------------------------
// Simulation text
// ---------------------------------------------------------------------------

// netlist units of w and l in the kit's X lines (microns)
inline constexpr double kit_scale = 1e-6;

// one X instance moved onto a binned width; w and l in netlist units
struct Substitution {
  std::string subckt;
  std::string instance;
  std::string device;
  double      w_old;
  double      w_new;
  double      m_old;
  double      m_new;
  double      l;
};

// Moves every binned device whose w and l fit no bin onto the nearest binned
// width, keeping w*m. Only the w= and m= values of those instances change.
std::string simulation_text(const std::string& hierarchy_text, const ModelIndex& index,
                            std::vector<Substitution>* substitutions);

// as above, with source naming the text in errors
std::string simulation_text(const std::string& hierarchy_text, const ModelIndex& index,
                            std::vector<Substitution>* substitutions,
                            const std::string& source);

// hierarchy_text of the cell, bin rule applied; errors give the file and line
std::string simulation_text(const Library& library, const std::string& cell,
                            const ModelIndex& index,
                            std::vector<Substitution>* substitutions);

// drops the instance's line and its continuation lines; throws if absent
std::string remove_instance(const std::string& text, const std::string& subckt,
                            const std::string& instance);

}  // namespace gadrive::netlist
