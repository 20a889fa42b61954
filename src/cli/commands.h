// ---------------------------------------------------------------------------
// commands.h  gadrive subcommands and their shared options
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "characterise/fixture.h"
#include "characterise/validity.h"
#include "ibis/model.h"
#include "netlist/netlist.h"

namespace gadrive::cli {

// the command list and common options, printed for --help
extern const char* const usage;

// --key value options and positional words; an unknown option fails. A
// --help anywhere asks for the usage, and then no other word is read, so
// that a malformed option does not hide it.
class Arguments {
 public:
  explicit Arguments(const std::vector<std::string>& words);

  std::string option(const std::string& key, const std::string& fallback) const;
  bool        has(const std::string& key) const { return options_.count(key) != 0; }
  bool        help() const { return help_; }
  const std::vector<std::string>& positional() const { return positional_; }

  // every option given must be one of these
  void allow(const std::vector<std::string>& keys) const;

 private:
  std::map<std::string, std::string> options_;
  std::vector<std::string>           positional_;
  bool                               help_ = false;
};

// the usage on out when the arguments ask for help; true if they did
bool answer_help(const Arguments& arguments, std::ostream& out);

// paths and defaults every step shares
struct Paths {
  std::string build;
  std::string mode_file;
  std::string kit_spice;
  std::string models_library;
};

Paths paths_of(const Arguments& arguments);
characterise::Mode mode_of(const Paths& paths);
int jobs_of(const Arguments& arguments);

// kit locations below $PDK_ROOT; an unset PDK_ROOT fails
std::string kit_path(const std::string& below_pdk_root);

std::string netlist_copy_path(const Paths& paths, const std::string& cell);
std::string widths_path(const Paths& paths);

// the hierarchy as simulated: bin rule, then the width fixes of the netlist
// step; as_written keeps the rejected sizes and drops the binned devices
struct SimulationCopy {
  std::string                                text;
  std::string                                as_written;
  std::vector<netlist::Substitution>         substitutions;
  std::vector<characterise::WidthFix>        width_fixes;
  std::vector<std::string>                   width_changed;
  std::vector<std::string>                   ports;
};
SimulationCopy simulation_copy(const Paths& paths, const std::string& source_path,
                               const std::string& cell);

// the simulation copy written for a run and the options that name it;
// a missing netlist copy fails
struct CharacteriseSetup {
  SimulationCopy                    copy;
  characterise::CharacteriseOptions options;
};
CharacteriseSetup characterise_setup(const Paths& paths, const characterise::Mode& mode, int jobs);

using characterise::write_text;
std::string ibis_path(const Paths& paths);

int run_netlist(const Arguments& arguments);
int run_characterise(const Arguments& arguments);
int run_write(const Arguments& arguments);

// The scheduled segment models of the mode, from the characterisation's
// results. The top model gains its fixture waveforms and [Driver Schedule];
// what was chosen goes into report.
// The smallest sine between the two fixture rows of a segment's own
// extraction at the pad levels it reaches into its low and high fixtures at
// the same times; a zero row counts as 0.
double least_row_sine(const ibis::Model& segment, int column, double vddio,
                      const std::vector<double>& low, const std::vector<double>& high);

// The first resistance of the list at which least_sine exceeds limit;
// none fails naming label.
double first_conditioned_fixture(const std::vector<double>& resistances,
                                 const std::function<double(double)>& least_sine, double limit,
                                 const std::string& label);

std::vector<ibis::Model> staged_models(const Paths& paths, const characterise::Mode& mode,
                                       ibis::Model& top, nlohmann::json& report);
int run_playback(const Arguments& arguments);
int run_edges(const Arguments& arguments);
int run_agreement(const Arguments& arguments);
int run_thresholds(const Arguments& arguments);
int run_release(const Arguments& arguments);
int run_ibis_json(const Arguments& arguments);
int run_benchmark(const Arguments& arguments);
int run_trace(const Arguments& arguments);
int run_confirm(const Arguments& arguments);
int run_merge(const Arguments& arguments);
int run_temperatures(const Arguments& arguments);
int run_temperature_edges(const Arguments& arguments);

}  // namespace gadrive::cli
