// ---------------------------------------------------------------------------
// bench.h  requests a fixture worker answers
// ---------------------------------------------------------------------------
#pragma once

#include <nlohmann/json.hpp>

#include "characterise/corners.h"
#include "spice/pool.h"
#include "spice/session.h"

namespace gadrive::characterise {

using json = nlohmann::json;

// Requests (each reply is a JSON object):
//   sweep    {data, enable, points}            -> {current, pad}  current into PAD
//   lattice  {data, enable, from, to, step[, probe]}
//                                              -> {pad, current[, probe]} from, from+step, ..., to
//   path     {data, enable, knots, divisions[, probe]}
//                                              -> {pad, current[, probe]} every division of every interval
//   ac       {enable, level, frequency}        -> {admittance_real, admittance_imag}
//   tran     {data_from, data_to, delay, edge, r_load, v_term, enable, windows,
//             step_max, step_tail, settle_level, settle_bound[, release_level, release_rising]}
//                                              -> {time, pad, data, window, settled,
//                                                  step_limit_lifted}
//   loads  {data, enable, r_load, v_term} -> {pad, current}  DC, current into PAD
//   levels {data, enable, nodes[, pad]}   -> {levels}  operating point of the named nodes,
//                                              PAD forced to pad or left on its open load
//   temperatures {data, enable, pad, temperatures}
//                                         -> {current, pad}  operating points with PAD forced
//                                              to pad, one a temperature in the order given,
//                                              current into PAD
// Any request may carry "temperature" (C): it runs at that temperature, set
// by option temp on the loaded deck, and the corner's comes back after it.
json fixture_request(spice::Session& session, const Corner& corner, const json& request);

// a pool worker that loads deck as <name>.sp and answers fixture requests
spice::Setup   fixture_setup(const std::string& deck, const std::string& name);
spice::Handler fixture_handler(const Corner& corner);

// DC sweep of Vterm over evenly spaced levels with Rload set; current into
// PAD from the load at each level. Rload is opened again afterwards.
json load_sweep(spice::Session& session, double r_load, const std::vector<double>& levels);

}  // namespace gadrive::characterise
