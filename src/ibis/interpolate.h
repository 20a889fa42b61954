// ---------------------------------------------------------------------------
// interpolate.h  linear look-up in an IBIS I-V table
// ---------------------------------------------------------------------------
#pragma once

#include "ibis/model.h"

namespace gadrive::ibis {

// Linear between rows and along the end intervals beyond the table, as the
// pwl() function of an ngspice B source does. A one-row table is constant.
// Throws std::runtime_error on an empty table or an NA in the column, and
// std::invalid_argument on a column other than typ, min or max.
double interpolate(const IvTable& table, int column, double voltage);

}  // namespace gadrive::ibis
