// ---------------------------------------------------------------------------
// json.h  JSON view of an IBIS file for other tools
// ---------------------------------------------------------------------------
#pragma once

#include <nlohmann/json.hpp>

#include "ibis/model.h"

namespace gadrive::ibis {

// Triples are {"typ", "min", "max"} and tables are {"voltage", "typ", "min",
// "max"} arrays; NA is null. An empty table and a model without [Ramp] are
// null. "rising" and "falling" list the V-t tables as {"r_fixture",
// "v_fixture", "c_fixture", "time", "typ", "min", "max"}, and
// "driver_schedule" lists {"model", "rise_on_dly", "rise_off_dly",
// "fall_on_dly", "fall_off_dly"}; both are empty arrays when absent.
nlohmann::json to_json(const File& file);

}  // namespace gadrive::ibis
