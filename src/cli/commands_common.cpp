// ---------------------------------------------------------------------------
// commands_common.cpp  option parsing and shared paths
// ---------------------------------------------------------------------------
#include <cstdlib>
#include <filesystem>
#include <fstream>

#include <nlohmann/json.hpp>
#include <stdexcept>
#include <thread>

#include "characterise/source_directory.h"
#include "cli/commands.h"
#include "spice/pool.h"

namespace gadrive::cli {

const char* const usage =
    "usage: gadrive COMMAND [options]\n"
    "\n"
    "commands:\n"
    "  netlist       copy the cell's hierarchy from the kit SPICE file\n"
    "  trace         steering pins, drive modes and their groups from the netlist\n"
    "  confirm       DC operating points of every group against the tracer's levels\n"
    "  merge         candidate members against their first member's figures (--pairs M:F,...)\n"
    "  temperatures  the min and max corners' temperatures: a check (--search yes: the search)\n"
    "  characterise  DC tables, C_comp and ramp at one corner or all\n"
    "  temperature-edges\n"
    "                push-pull fast's 50-ohm edges at ss and ff over -40 to 125 C (--corner ss|ff|all)\n"
    "  write         the IBIS file from the characterised tables\n"
    "  playback      the IBIS models against the transistor pad (DC loads)\n"
    "  agreement     written typical pull tables against a direct DC run\n"
    "  thresholds    written Vinh and Vinl against the transistor pad's input pin\n"
    "  edges         staged and single-stage edges against their own and a held-out fixture\n"
    "  release       the IBIS file with only what playback passed\n"
    "  ibis-json     gadrive's reading of an IBIS file, as JSON\n"
    "  benchmark     DC tables against fixed-grid batch decks (tt, 1 job by default)\n"
    "\n"
    "common options:\n"
    "  --build DIR   build folder (default build)\n"
    "  --mode FILE   drive mode vector (default BUILD/trace/modes/gpiov2_dm6_fast.json)\n"
    "  --jobs N      worker processes (default: the core count)\n"
    "  --help        this usage\n";

Arguments::Arguments(const std::vector<std::string>& words) {
  for (const auto& word : words) help_ = help_ || word == "--help";
  if (help_) return;
  for (size_t k = 0; k < words.size(); ++k) {
    const std::string& word = words[k];
    if (word.rfind("--", 0) == 0) {
      std::string key = word.substr(2);
      if (k + 1 >= words.size() || words[k + 1].rfind("--", 0) == 0)
        throw std::runtime_error("option --" + key + " needs a value");
      options_[key] = words[++k];
    } else {
      positional_.push_back(word);
    }
  }
}

std::string Arguments::option(const std::string& key, const std::string& fallback) const {
  auto found = options_.find(key);
  return found == options_.end() ? fallback : found->second;
}

void Arguments::allow(const std::vector<std::string>& keys) const {
  for (const auto& [key, value] : options_) {
    bool known = false;
    for (const auto& allowed : keys) known = known || allowed == key;
    if (!known) throw std::runtime_error("unknown option --" + key);
  }
}

bool answer_help(const Arguments& arguments, std::ostream& out) {
  if (arguments.help()) out << usage;
  return arguments.help();
}

std::string kit_path(const std::string& below_pdk_root) {
  const char* root = std::getenv("PDK_ROOT");
  if (root == nullptr || *root == '\0') throw std::runtime_error("PDK_ROOT is not set");
  return std::string(root) + "/" + below_pdk_root;
}

Paths paths_of(const Arguments& arguments) {
  Paths paths;
  paths.build     = arguments.option("build", "build");
  paths.mode_file = arguments.option("mode", paths.build + "/trace/modes/gpiov2_dm6_fast.json");
  paths.kit_spice = arguments.option("spice", "");
  if (paths.kit_spice.empty())
    paths.kit_spice = kit_path(arguments.option("kit", "sky130A") +
                               "/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice");
  paths.models_library =
      kit_path(arguments.option("kit", "sky130A") + "/libs.tech/combined/sky130.lib.spice");
  return paths;
}

characterise::Mode mode_of(const Paths& paths) {
  if (!std::filesystem::exists(paths.mode_file))
    throw std::runtime_error(paths.mode_file + ": missing; run gadrive trace first");
  return characterise::read_mode(paths.mode_file);
}

int jobs_of(const Arguments& arguments) {
  if (!arguments.has("jobs")) return spice::default_jobs();
  int jobs = std::atoi(arguments.option("jobs", "1").c_str());
  if (jobs < 1) throw std::runtime_error("--jobs must be 1 or more");
  return jobs;
}

std::string netlist_copy_path(const Paths& paths, const std::string& cell) {
  return paths.build + "/netlist/" + cell + ".spice";
}

std::string widths_path(const Paths& paths) {
  return paths.build + "/netlist/widths.json";
}


SimulationCopy simulation_copy(const Paths& paths, const std::string& source_path,
                               const std::string& cell) {
  SimulationCopy copy;
  netlist::Library library  = netlist::read_spice(source_path);
  netlist::ModelIndex index = netlist::read_model_index(paths.models_library, "tt");
  std::string binned = netlist::simulation_text(library, cell, index, &copy.substitutions);
  const netlist::Subckt* top = library.find(cell);
  if (top == nullptr) throw std::runtime_error(source_path + ": no subckt " + cell);
  copy.ports = top->ports;

  std::string widths = widths_path(paths);
  if (!std::filesystem::exists(widths))
    throw std::runtime_error(widths + ": missing; run gadrive netlist first");
  try {
    copy.width_fixes =
        characterise::width_fixes_from_json(nlohmann::json::parse(characterise::read_text(widths)));
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(widths + ": " + error.what());
  }
  copy.text = characterise::apply_width_fixes(binned, copy.width_fixes, &copy.width_changed);

  copy.as_written = binned;
  for (const auto& s : copy.substitutions)
    copy.as_written = netlist::remove_instance(copy.as_written, s.subckt, s.instance);
  return copy;
}

std::string ibis_path(const Paths& paths) {
  return paths.build + "/ibis/gpiov2.ibs";
}

}  // namespace gadrive::cli
