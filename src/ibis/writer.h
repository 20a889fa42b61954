// ---------------------------------------------------------------------------
// writer.h  IBIS 7.1 text writer
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "ibis/model.h"

namespace gadrive::ibis {

// The same File always gives the same bytes. Text fields are written with
// their whitespace runs folded to single spaces; notes, source and model
// descriptions are wrapped at word boundaries. Throws std::runtime_error on a
// table that is not writable (over 100 rows, fewer than 2, row counts that
// differ, voltages not increasing), a missing required field, a name with
// whitespace, a '|' outside a comment, a pin whose model is unknown, or a
// line that would exceed 80 characters.
std::string write_ibis(const File& file);

// the table checks of write_ibis; label names the table in the message
void check_table(const IvTable& table, const std::string& label);

}  // namespace gadrive::ibis
