// ---------------------------------------------------------------------------
// writer.h  IBIS 7.1 text writer
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "ibis/model.h"

namespace gadrive::ibis {

// The same File always gives the same bytes. Text fields are written with
// their whitespace runs folded to single spaces; notes, source and model
// descriptions are wrapped at word boundaries. [Driver Schedule] follows
// [Model Spec], and the V-t tables follow [Ramp]. V_fixture_min and
// V_fixture_max are left out when NA, and C_fixture when zero. Throws
// std::runtime_error on an I-V table that is not writable (over 100 rows,
// fewer than 2, row counts that differ, voltages not increasing), a V-t table
// that is not writable (over 1000 rows, fewer than 2, row counts that differ,
// times not increasing as printed, no R_fixture or V_fixture), a schedule row
// naming an unknown model or its own model, a missing required field, a name
// with whitespace, a '|' outside a comment, a pin whose model is unknown, or
// a line that would exceed 80 characters.
std::string write_ibis(const File& file);

// the table checks of write_ibis; label names the table in the message
void check_table(const IvTable& table, const std::string& label);

}  // namespace gadrive::ibis
