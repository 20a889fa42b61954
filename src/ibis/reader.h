// ---------------------------------------------------------------------------
// reader.h  strict reader for the IBIS files gadrive writes
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "ibis/model.h"

namespace gadrive::ibis {

// Keywords and subparameters are matched without regard to case, and an
// underscore equals a space inside a keyword. Keywords gadrive does not use
// are skipped with their lines. Errors throw std::runtime_error as
// "name:line: message": an unparsable number, a row with the wrong column
// count, a table over 100 rows or under 2, voltages that do not increase,
// a keyword out of place, a pin or selector naming an unknown model, or a
// missing [End].
File parse_ibis(const std::string& text, const std::string& name_for_errors);

// parse_ibis on the file's contents, with the path as the name
File read_ibis(const std::string& path);

}  // namespace gadrive::ibis
