// ---------------------------------------------------------------------------
// fixture.cpp  mode file reader and fixture deck writer
// ---------------------------------------------------------------------------
#include "characterise/fixture.h"

#include <cctype>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "characterise/source_directory.h"

namespace gadrive::characterise {

using json = nlohmann::json;

std::string deck_template(const std::string& name) {
  return read_text(source_directory() + "/decks/" + name);
}

std::string render(std::string text, const std::map<std::string, std::string>& values) {
  // every key of the template must have a value; values are not scanned
  for (size_t at = text.find('{'); at != std::string::npos; at = text.find('{', at + 1)) {
    size_t close = text.find('}', at);
    if (close == std::string::npos) break;
    std::string key = text.substr(at + 1, close - at - 1);
    bool plain = !key.empty();
    for (char c : key) plain = plain && (std::isalnum(static_cast<unsigned char>(c)) || c == '_');
    if (plain && !values.count(key))
      throw std::runtime_error("deck template key {" + key + "} has no value");
  }

  std::string out;
  for (size_t at = 0; at < text.size();) {
    size_t open = text.find('{', at);
    if (open == std::string::npos) {
      out += text.substr(at);
      break;
    }
    size_t close = text.find('}', open);
    auto value   = close == std::string::npos ? values.end()
                                              : values.find(text.substr(open + 1, close - open - 1));
    if (value == values.end()) {
      out += text.substr(at, open - at + 1);
      at = open + 1;
      continue;
    }
    out += text.substr(at, open - at) + value->second;
    at = close + 1;
  }
  return out;
}

Mode read_mode(const std::string& path) {
  json data;
  try {
    data = json::parse(read_text(path));
  } catch (const json::exception& error) {
    throw std::runtime_error(path + ": " + error.what());
  }
  Mode mode;
  try {
    mode.model         = data.at("model").get<std::string>();
    mode.cell          = data.at("cell").get<std::string>();
    mode.model_type    = data.at("model_type").get<std::string>();
    mode.pad           = data.at("pad").get<std::string>();
    mode.data_pin      = data.at("data_pin").get<std::string>();
    mode.input_pin     = data.value("input_pin", "");
    mode.enable_pin    = data.value("enable_pin", "");
    mode.enable_active = data.value("enable_active", "");
    mode.vector        = data.at("vector").get<std::map<std::string, std::string>>();
    mode.rails         = data.at("rails").get<std::map<std::string, std::string>>();
    if (data.contains("pulled_down"))
      mode.pulled_down = data.at("pulled_down").get<std::map<std::string, double>>();
    if (data.contains("nodeset")) {
      using Levels      = std::map<std::string, std::string>;
      mode.nodeset_low  = data.at("nodeset").at("low").get<Levels>();
      mode.nodeset_high = data.at("nodeset").at("high").get<Levels>();
    }
  } catch (const json::exception& error) {
    throw std::runtime_error(path + ": " + error.what());
  }
  auto check = [&](const std::map<std::string, std::string>& levels, const std::string& what) {
    for (const auto& [name, level] : levels)
      if (level != "0" && level != "vccd" && level != "vddio")
        throw std::runtime_error(path + ": " + what + " " + name + " has level '" + level +
                                 "' (expected 0, vccd or vddio)");
  };
  check(mode.vector, "pin");
  check(mode.nodeset_low, "nodeset");
  check(mode.nodeset_high, "nodeset");
  if (mode.enable_pin.empty() != mode.enable_active.empty())
    throw std::runtime_error(path + ": enable_pin and enable_active come together or not at all");
  if (!mode.enable_pin.empty() && !mode.vector.count(mode.enable_pin))
    throw std::runtime_error(path + ": the enable pin " + mode.enable_pin + " has no level");
  return mode;
}

std::string node_name(const std::string& port) {
  std::string node;
  for (char c : port) {
    if (c == '[' || c == '<') node += '_';
    else if (c == ']' || c == '>') continue;
    else node += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  }
  return node;
}

std::string level_node(const std::string& level) {
  if (level == "0") return "0";
  if (level == "vccd" || level == "vddio") return level + "_n";
  throw std::runtime_error("unknown level '" + level + "'");
}

double level_value(const std::string& level, const Corner& corner) {
  if (level == "0") return 0.0;
  if (level == "vccd") return corner.vccd;
  if (level == "vddio") return corner.vddio;
  throw std::runtime_error("unknown level '" + level + "'");
}

std::string models_header(const std::string& library_path, const std::string& section) {
  std::istringstream stream(read_text(library_path));
  std::string folder = library_path.substr(0, library_path.find_last_of('/') + 1);
  std::string header = "* " + section + " models from " + library_path + "\n";
  bool inside = false;
  bool found  = false;
  for (std::string line; std::getline(stream, line);) {
    std::istringstream words(line);
    std::string keyword, name;
    words >> keyword >> name;
    for (auto& c : keyword) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (!inside) {
      if (keyword == ".lib" && name == section) inside = found = true;
      continue;
    }
    if (keyword == ".endl") {
      inside = false;
      continue;
    }
    if (keyword == ".include" || keyword == ".inc") {
      std::string path = name;
      if (path.size() > 1 && (path.front() == '"' || path.front() == '\''))
        path = path.substr(1, path.size() - 2);
      if (path.empty()) throw std::runtime_error(library_path + ": .include without a path");
      header += ".include " + (path[0] == '/' ? path : folder + path) + "\n";
    } else if (keyword == ".lib") {
      throw std::runtime_error(library_path + ": nested .lib in section " + section);
    } else {
      header += line + "\n";
    }
  }
  if (!found) throw std::runtime_error(library_path + ": no .lib section " + section);
  if (inside) throw std::runtime_error(library_path + ": section " + section + " has no .endl");
  return header;
}

namespace {

// the cell's instance in fixture.sp, as ngspice names it
const std::string dut_instance = "xdut";

std::string number(double value) {
  char text[64];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

}  // namespace

std::string fixture_node(const Mode& mode, const std::string& port) {
  if (auto rail = mode.rails.find(port); rail != mode.rails.end()) return level_node(rail->second);
  if (port == mode.pad) return "pad_n";
  if (port == mode.data_pin) return "data_n";
  if (mode.vector.count(port)) return "p_" + node_name(port);
  if (mode.pulled_down.count(port)) return "bus_" + node_name(port);
  return "nc_" + node_name(port);
}

std::string deck_node(const Mode& mode, const std::vector<std::string>& ports,
                      const std::string& node) {
  for (const auto& port : ports)
    if (port == node) return fixture_node(mode, port);
  return dut_instance + "." + node;
}

bool has_nodesets(const Mode& mode) {
  return !mode.nodeset_low.empty() || !mode.nodeset_high.empty();
}

std::vector<DeckStart> deck_starts(const Mode& mode) {
  if (!has_nodesets(mode))
    return {
        //  suffix   data_high  nodesets
        {"",       false,     false},
        {"-off",   false,     false},
    };
  return {
      //  suffix   data_high  nodesets
      {"",       false,     true},
      {"-high",  true,      true},
      {"-off",   false,     false},
  };
}

size_t start_of(const Mode& mode, double data, bool enabled) {
  if (!has_nodesets(mode)) return enabled ? 0 : 1;
  return !enabled ? 2 : data > 0.5 ? 1 : 0;
}

std::string fixture_deck(const Mode& mode, const Corner& corner, const FixtureInputs& inputs) {
  std::string pins;
  std::string ports;
  for (const auto& port : inputs.ports) {
    const std::string node = fixture_node(mode, port);
    ports += node + " ";
    if (mode.rails.count(port) || port == mode.pad || port == mode.data_pin) continue;
    if (auto pin = mode.vector.find(port); pin != mode.vector.end()) {
      // A pin at a rail's level is driven from that rail's node: OE_N held
      // high by a source of its own at exactly VCCD left the ff driver-off
      // sweep unfinished after minutes, and from the VCCD node it took 15 s.
      // The enable pin toggles, so it sits on the VCCD node at level - VCCD.
      if (port == mode.enable_pin)
        pins += "Venable " + node + " vccd_n dc " +
                number(level_value(pin->second, corner) - corner.vccd) + "\n";
      else
        pins += "V" + node + " " + node + " " + level_node(pin->second) + " dc 0\n";
    } else if (auto pull = mode.pulled_down.find(port); pull != mode.pulled_down.end()) {
      // A floating analog bus has no DC path but leakage; left so, it gives
      // the sweep a second solution and hundreds of iterations a point.
      pins += "R" + node + " " + node + " 0 " + number(pull->second) + "\n";
    }
  }
  for (const auto& [pin, ohms] : mode.pulled_down) {
    bool found = false;
    for (const auto& port : inputs.ports) found = found || port == pin;
    if (!found) throw std::runtime_error("pulled-down pin " + pin + " is not a port of " + mode.cell);
    if (!(ohms > 0)) throw std::runtime_error("pulled-down pin " + pin + " needs a positive resistance");
  }
  for (const auto& [pin, level] : mode.vector) {
    bool found = false;
    for (const auto& port : inputs.ports) found = found || port == pin;
    if (!found) throw std::runtime_error("mode pin " + pin + " is not a port of " + mode.cell);
  }

  // latch levels at the starting data level
  const auto& latches = inputs.data_high ? mode.nodeset_high : mode.nodeset_low;
  std::string nodesets;
  if (inputs.nodesets)
    for (const auto& [node, level] : latches)
      nodesets += ".nodeset v(" + deck_node(mode, inputs.ports, node) +
                  ")=" + number(level_value(level, corner)) + "\n";

  std::string knots;
  std::string sum;
  for (int k = 0; k < knot_count; ++k) {
    knots += "Vk" + std::to_string(k) + " k" + std::to_string(k) + " 0 dc 0\n";
    sum += (k == 0 ? "" : (k % 4 == 0 ? "\n+ + " : " + ")) + std::string("v(k") +
           std::to_string(k) + ")*max(0,1-abs(v(idx)-" + std::to_string(k) + "))";
  }

  return render(deck_template("fixture.sp"),
                {{"model", mode.model},
                 {"corner", corner.name},
                 {"temperature", number(corner.temperature)},
                 {"models", inputs.models},
                 {"netlist", inputs.netlist},
                 {"temp_line", inputs.set_temperature ? ".temp " + number(corner.temperature) : ""},
                 {"vddio", number(corner.vddio)},
                 {"vccd", number(corner.vccd)},
                 {"data_start", number(inputs.data_high ? 0.0 : -corner.vccd)},
                 {"pins", pins},
                 {"knots", knots},
                 {"knot_sum", sum},
                 {"r_short", "1e-6"},
                 {"r_open", "1e12"},
                 {"ports", ports},
                 {"load", inputs.load},
                 {"nodesets", nodesets},
                 {"cell", mode.cell}});
}

}  // namespace gadrive::characterise
