// ---------------------------------------------------------------------------
// playback.h  ngspice subcircuit built from one IBIS model's tables
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "ibis/model.h"

namespace gadrive::ibis {

// Subcircuit with ports pad pu_ref pd_ref pc_ref gc_ref and parameters ku and
// kd (default 0) that scale the pull-up and pull-down sources. Every table
// becomes a B source of pwl() terms between pad and its reference, with IBIS
// current flowing into pad; the clamps are always on and C_comp runs from
// pad to gc_ref. Empty tables and an all-NA C_comp are left out. Throws
// std::runtime_error on an NA in the chosen column or a malformed table, and
// std::invalid_argument on a bad column or subcircuit name.
std::string playback_subckt(const Model& model, int column, const std::string& subckt_name);

// one B source of playback_subckt: current into pad from the table's pwl()
// of the sensed voltage, times scale when scale is not empty
struct PwlSource {
  std::string    element;     // Bpulldown
  const IvTable* table;
  std::string    reference;   // node the current returns through
  std::string    sensed;      // v(pad,pd_ref)
  std::string    scale;       // kd, v(kd_1) or empty
};

// The source's lines, nothing for an empty table. Throws as playback_subckt.
std::string pwl_source(const PwlSource& source, int column, const std::string& model);

// C_comp from pad to gc_ref, nothing for an all-NA C_comp; throws on an NA
// in the column alone
std::string c_comp_capacitor(const Model& model, int column);

// nine significant digits, as every playback number is written
std::string spice_number(double value);

}  // namespace gadrive::ibis
