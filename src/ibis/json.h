// ---------------------------------------------------------------------------
// json.h  JSON view of an IBIS file for other tools
// ---------------------------------------------------------------------------
#pragma once

#include <nlohmann/json.hpp>

#include "ibis/model.h"

namespace gadrive::ibis {

// Triples are {"typ", "min", "max"} and tables are {"voltage", "typ", "min",
// "max"} arrays; NA is null. An empty table and a model without [Ramp] are
// null.
nlohmann::json to_json(const File& file);

}  // namespace gadrive::ibis
