// ---------------------------------------------------------------------------
// temperature_edges.h  50-ohm edges over temperature against the chosen one
// ---------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/merge.h"

namespace gadrive::characterise {

// One edge at one temperature: its crossings named edge_20, edge_50 and
// edge_80 as times from the OUT edge, and its [Ramp] (V/s) where it carries
// one.
struct EdgeFigures {
  std::string                edge;
  std::vector<MergeCrossing> crossings;
  std::optional<double>      ramp;
};

struct TemperatureRun {
  double                   temperature = 0;   // C
  std::vector<EdgeFigures> edges;
};

// A corner's edges by temperature. The column is the corner's IBIS column
// (0 typ, 1 min, 2 max); typ holds its chosen temperature alone, min and
// max every one of temperature_samples() and the chosen one.
struct CornerEdges {
  std::string                 corner;
  int                         column  = 0;
  double                      chosen  = 0;   // C
  std::vector<TemperatureRun> runs;
};

// one crossing worse than the run it is held against
struct EdgeFinding {
  std::string corner;
  std::string crossing;              // rise_gnd_80
  double      temperature  = 0;      // of the worse run
  double      time         = 0;      // s from the OUT edge
  std::string against_corner;        // the corner itself at its chosen temperature, or typ's
  double      against_temperature = 0;
  double      against_time        = 0;
  double      ratio               = 0;   // |time - against_time| over the crossing bound of against_time
  bool        slower              = false;

  std::string    line() const;
  nlohmann::json to_json() const;
};

// Every crossing of a min (max) corner that is slower (faster) at another
// temperature than at the chosen one by more than the crossing bound, in
// the order of the runs, edges and crossings. A corner whose runs miss one
// of the named edges, one of its crossings or a temperature it must hold,
// or carry a time or [Ramp] that is not finite, fails naming it.
std::vector<EdgeFinding> temperature_findings(const CornerEdges& corner,
                                              const std::vector<std::string>& edges);

// Every crossing of the max corner at its chosen temperature that is later
// than typ's at its own, by any margin, with its ratio to the crossing bound.
std::vector<EdgeFinding> typ_findings(const CornerEdges& max, const CornerEdges& typ,
                                      const std::vector<std::string>& edges);

}  // namespace gadrive::characterise
