// ---------------------------------------------------------------------------
// reader.h  strict reader for the IBIS files gadrive writes
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "ibis/model.h"

namespace gadrive::ibis {

// Keywords and subparameters are matched without regard to case, and an
// underscore equals a space inside a keyword. Keywords gadrive does not use
// are skipped with their lines. A [Driver Schedule] may list its own model.
// Errors throw std::runtime_error as "name:line: message": an unparsable
// number, a row with the wrong column count, an I-V table over 100 rows or a
// V-t table over 1000, either under 2, voltages or times that do not
// increase, a V-t table without R_fixture or V_fixture or with another
// fixture parameter, a keyword out of place, a pin, selector or schedule row
// naming an unknown model, or a missing [End].
File parse_ibis(const std::string& text, const std::string& name_for_errors);

// parse_ibis on the file's contents, with the path as the name
File read_ibis(const std::string& path);

}  // namespace gadrive::ibis
