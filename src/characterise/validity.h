// ---------------------------------------------------------------------------
// validity.h  MOS sizes the kit's models reject at some corner
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace gadrive::characterise {

// one size that ngspice's parameter check rejects, and the nearest size
// (same device and l) that every corner accepts
struct WidthFix {
  std::string              device;
  double                   w_old;     // netlist units (um)
  double                   l;
  double                   w_new;
  std::vector<std::string> corners;   // where w_old is rejected
  std::string              reason;    // the check's own message
};

// Loads every distinct MOS size of the text at every corner, one size a
// device, in probe decks, each in a fresh worker process.
std::vector<WidthFix> probe_widths(const std::string& simulation_text,
                                   const std::string& models_library,
                                   const std::string& run_folder);

// rewrite w= and m= of every instance a fix names, keeping w*m
std::string apply_width_fixes(const std::string& text, const std::vector<WidthFix>& fixes,
                              std::vector<std::string>* changed);

nlohmann::json to_json(const std::vector<WidthFix>& fixes);
std::vector<WidthFix> width_fixes_from_json(const nlohmann::json& data);

}  // namespace gadrive::characterise
