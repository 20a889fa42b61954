// ---------------------------------------------------------------------------
// main.cpp  gadrive command dispatch
// ---------------------------------------------------------------------------
#include <cstring>
#include <exception>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "cli/commands.h"

int main(int argc, char** argv) {
  if (argc < 2 || std::strcmp(argv[1], "--help") == 0 || std::strcmp(argv[1], "help") == 0) {
    std::cout << gadrive::cli::usage;
    return argc < 2 ? 2 : 0;
  }
  const std::map<std::string, int (*)(const gadrive::cli::Arguments&)> commands = {
      {"netlist", gadrive::cli::run_netlist},
      {"trace", gadrive::cli::run_trace},
      {"confirm", gadrive::cli::run_confirm},
      {"merge", gadrive::cli::run_merge},
      {"temperatures", gadrive::cli::run_temperatures},
      {"temperature-edges", gadrive::cli::run_temperature_edges},
      {"characterise", gadrive::cli::run_characterise},
      {"write", gadrive::cli::run_write},
      {"playback", gadrive::cli::run_playback},
      {"agreement", gadrive::cli::run_agreement},
      {"thresholds", gadrive::cli::run_thresholds},
      {"edges", gadrive::cli::run_edges},
      {"release", gadrive::cli::run_release},
      {"ibis-json", gadrive::cli::run_ibis_json},
      {"benchmark", gadrive::cli::run_benchmark},
  };
  auto command = commands.find(argv[1]);
  if (command == commands.end()) {
    std::cerr << "gadrive: unknown command '" << argv[1] << "'\n" << gadrive::cli::usage;
    return 2;
  }
  try {
    gadrive::cli::Arguments arguments(std::vector<std::string>(argv + 2, argv + argc));
    if (gadrive::cli::answer_help(arguments, std::cout)) return 0;
    return command->second(arguments);
  } catch (const std::exception& error) {
    std::cerr << "gadrive " << argv[1] << ": " << error.what() << "\n";
    return 1;
  }
}
