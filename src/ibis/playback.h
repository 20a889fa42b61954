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

}  // namespace gadrive::ibis
