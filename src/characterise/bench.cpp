// ---------------------------------------------------------------------------
// bench.cpp  fixture worker: sweeps, AC, transients and DC loads
// ---------------------------------------------------------------------------
#include "characterise/bench.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <cstdio>
#include <stdexcept>

#include "characterise/fixture.h"
#include "characterise/tables.h"

namespace gadrive::characterise {

namespace {

std::string number(double value) {
  char text[64];
  std::snprintf(text, sizeof text, "%.12g", value);
  return text;
}

void set_source(spice::Session& session, const std::string& source, double value) {
  session.command("alter " + source + " dc = " + number(value));
}

void set_resistor(spice::Session& session, const std::string& resistor, double value) {
  session.command("alter " + resistor + " = " + number(value));
}

// OUT and the enable pin sit on the VCCD node (fixture.sp): a level given
// as a share of VCCD is set as its difference from VCCD
void set_core_pin(spice::Session& session, const std::string& source, const Corner& corner,
                  double share) {
  set_source(session, source, share * corner.vccd - corner.vccd);
}

// the data and enable levels of a request's drive state
void set_state(spice::Session& session, const Corner& corner, const json& request) {
  set_core_pin(session, "vdata", corner, request.at("data").get<double>());
  set_core_pin(session, "venable", corner, request.at("enable").get<double>());
}

// the branch currents a request names under "save", each of count points
// after dropping the first `skip`
json saved_vectors(spice::Session& session, const json& request, size_t count, size_t skip) {
  json vectors = json::object();
  if (!request.contains("save")) return vectors;
  for (const auto& name : request.at("save").get<std::vector<std::string>>()) {
    auto values = session.real_vector(name);
    if (values.size() != count + skip)
      session.fail("saved vector " + name + " has " + std::to_string(values.size()) +
                   " points for " + std::to_string(count + skip));
    values.erase(values.begin(), values.begin() + static_cast<long>(skip));
    vectors[name] = values;
  }
  return vectors;
}

// ---------------------------------------------------------------------------
// DC sweep of PAD over any list of voltages
// ---------------------------------------------------------------------------
void force_pad(spice::Session& session) {
  set_resistor(session, "rforce", 1e-6);
  set_resistor(session, "rload", 1e12);
}

// one dc run of the knot table along a path; currents and PAD levels
void run_knots(spice::Session& session, const std::vector<double>& knots,
               std::vector<double>& current, std::vector<double>& pad) {
  for (size_t k = 0; k < static_cast<size_t>(knot_count); ++k)
    set_source(session, "vk" + std::to_string(k), knots[std::min(k, knots.size() - 1)]);
  session.command("dc vidx 0 " + std::to_string(knots.size() - 1) + " 1");
  current = session.real_vector("vsense#branch");
  pad     = session.real_vector("pad_n");
  if (current.size() != knots.size() || pad.size() != knots.size())
    session.fail("sweep returned " + std::to_string(current.size()) + " points for " +
                 std::to_string(knots.size()));
  session.count_points(static_cast<long>(knots.size()));
  session.destroy_plots();
}

json sweep(spice::Session& session, const Corner& corner, const json& request) {
  set_state(session, corner, request);
  force_pad(session);

  auto points = request.at("points").get<std::vector<double>>();
  if (points.empty()) throw std::runtime_error("sweep with no points");

  // Two sweeps leave 0 V, where the operating point is the pad's own, one
  // rising and one falling, so that no point is reached across the clamps.
  std::vector<size_t> rising, falling;
  for (size_t k = 0; k < points.size(); ++k) (points[k] >= 0 ? rising : falling).push_back(k);
  auto by_value = [&points](size_t a, size_t b) { return points[a] < points[b]; };
  std::sort(rising.begin(), rising.end(), by_value);
  std::sort(falling.begin(), falling.end(), [&](size_t a, size_t b) { return by_value(b, a); });

  std::vector<double> current(points.size(), NAN);
  std::vector<double> pad(points.size(), NAN);
  for (const auto* order : {&rising, &falling}) {
    if (order->empty()) continue;

    // the path from 0 V through every point, in steps of sweep_step or less
    std::vector<double> knots = {0.0};
    std::vector<size_t> owner = {points.size()};
    for (size_t k : *order) {
      double from  = knots.back();
      double gap   = points[k] - from;
      int    steps = static_cast<int>(std::ceil(std::fabs(gap) / sweep_step - 1e-9));
      for (int j = 1; j < steps; ++j) {
        knots.push_back(from + gap * j / steps);
        owner.push_back(points.size());
      }
      knots.push_back(points[k]);
      owner.push_back(k);
    }
    if (std::getenv("GADRIVE_TRACE") != nullptr) {
      std::ofstream trace("sweep_path.txt");
      for (double v : knots) trace << number(v) << "\n";
    }

    // A path longer than the knot table fails rather than start a second run
    // from an operating point away from 0 V, which can land in another state.
    if (knots.size() > static_cast<size_t>(knot_count))
      throw std::runtime_error("sweep path of " + std::to_string(knots.size()) +
                               " points is longer than the fixture's " +
                               std::to_string(knot_count) + " knots");
    std::vector<double> path_current, path_pad;
    run_knots(session, knots, path_current, path_pad);
    for (size_t j = 0; j < knots.size(); ++j) {
      size_t k = owner[j];
      if (k == points.size()) continue;
      // the forced level must reach PAD through the sense path
      if (std::fabs(path_pad[j] - points[k]) > 1e-5)
        session.fail("PAD at " + number(path_pad[j]) + " V, forced " + number(points[k]));
      current[k] = path_current[j];
      pad[k]     = path_pad[j];
    }
  }
  return json{{"current", current}, {"pad", pad}};
}

// ---------------------------------------------------------------------------
// DC path of PAD through knots, each interval in equal divisions
// ---------------------------------------------------------------------------
// One operating point at the first knot, then every level along the path:
// an interval's step is its length over the divisions, so long intervals
// make coarse steps and short ones fine steps in the same run.
json knot_path(spice::Session& session, const Corner& corner, const json& request) {
  set_state(session, corner, request);
  force_pad(session);
  auto knots    = request.at("knots").get<std::vector<double>>();
  int divisions = request.at("divisions").get<int>();
  if (knots.size() < 2 || knots.size() > static_cast<size_t>(knot_count))
    throw std::runtime_error("a path needs 2 to " + std::to_string(knot_count) + " knots");
  if (divisions < 1) throw std::runtime_error("a path needs one division or more");
  for (size_t k = 0; k < static_cast<size_t>(knot_count); ++k)
    set_source(session, "vk" + std::to_string(k), knots[std::min(k, knots.size() - 1)]);
  const size_t count = (knots.size() - 1) * static_cast<size_t>(divisions) + 1;
  session.command("dc vidx 0 " + number(knots.size() - 1 + 0.5 / divisions) + " " +
                  number(1.0 / divisions));
  auto current = session.real_vector("vsense#branch");
  auto pad     = session.real_vector("pad_n");
  if (current.size() != count || pad.size() != count)
    session.fail("path returned " + std::to_string(current.size()) + " points for " +
                 std::to_string(count));
  for (size_t j = 0; j < count; ++j) {
    size_t k      = std::min(j / divisions, knots.size() - 2);
    double share  = static_cast<double>(j - k * divisions) / divisions;
    double forced = knots[k] + share * (knots[k + 1] - knots[k]);
    if (std::fabs(pad[j] - forced) > 1e-5)
      session.fail("PAD at " + number(pad[j]) + " V, forced " + number(forced));
  }
  json reply = {{"pad", pad}, {"current", current}, {"vectors", saved_vectors(session, request, count, 0)}};
  if (request.contains("probe"))
    reply["probe"] = session.real_vector(request.at("probe").get<std::string>());
  session.count_points(static_cast<long>(count));
  session.destroy_plots();
  return reply;
}

// ---------------------------------------------------------------------------
// DC sweep of PAD over evenly spaced levels, with an optional probed node
// ---------------------------------------------------------------------------
json lattice(spice::Session& session, const Corner& corner, const json& request) {
  set_state(session, corner, request);
  force_pad(session);
  const double from  = request.at("from").get<double>();
  const double to    = request.at("to").get<double>();
  const double step  = std::fabs(request.at("step").get<double>());
  if (!(step > 0)) throw std::runtime_error("lattice sweep needs a positive step");
  const long   count = std::lround(std::fabs(to - from) / step);
  if (count < 1 || std::fabs(count * step - std::fabs(to - from)) > 1e-9 * count)
    throw std::runtime_error("lattice sweep from " + number(from) + " to " + number(to) +
                             " is not a whole number of " + number(step) + " V steps");

  // The sweep starts one step before its first level and that point is
  // dropped: the first point is the operating point, and at ss an operating
  // point that falls back to a transient one can end off the solution that
  // Newton's method then finds at the same level (0.57 uA against 0.42 nA at
  // 0 V with OUT low, runs of 2026-12-20).
  set_source(session, "vidx", 0.0);
  set_source(session, "vk0", 0.0);
  const double signed_step = to > from ? step : -step;
  session.command("dc vpad " + number(from - signed_step) + " " + number(to + signed_step / 2) +
                  " " + number(signed_step));
  auto current = session.real_vector("vsense#branch");
  auto pad     = session.real_vector("pad_n");
  if (current.size() != static_cast<size_t>(count + 2) || pad.size() != current.size())
    session.fail("lattice sweep returned " + std::to_string(current.size()) + " points for " +
                 std::to_string(count + 2));
  current.erase(current.begin());
  pad.erase(pad.begin());
  for (long k = 0; k <= count; ++k) {
    double forced = from + signed_step * k;
    if (std::fabs(pad[k] - forced) > 1e-5)
      session.fail("PAD at " + number(pad[k]) + " V, forced " + number(forced));
  }
  json reply = {{"pad", pad}, {"current", current},
               {"vectors", saved_vectors(session, request, static_cast<size_t>(count + 1), 1)}};
  if (request.contains("probe")) {
    auto probe = session.real_vector(request.at("probe").get<std::string>());
    probe.erase(probe.begin());
    reply["probe"] = probe;
  }
  session.count_points(count + 1);
  session.destroy_plots();
  set_source(session, "vpad", 0.0);
  return reply;
}

// ---------------------------------------------------------------------------
// small-signal admittance of PAD
// ---------------------------------------------------------------------------
json admittance(spice::Session& session, const Corner& corner, const json& request) {
  set_core_pin(session, "vdata", corner, 0.0);
  set_core_pin(session, "venable", corner, request.at("enable").get<double>());
  set_resistor(session, "rforce", 1e-6);
  set_resistor(session, "rload", 1e12);
  double level = request.at("level").get<double>();
  for (int k = 0; k < knot_count; ++k) set_source(session, "vk" + std::to_string(k), level);
  set_source(session, "vidx", 0.0);
  session.command("alter @vsense[acmag] = 1");
  double frequency = request.at("frequency").get<double>();
  session.command("ac lin 1 " + number(frequency) + " " + number(frequency));
  auto branch = session.complex_vector("vsense#branch");
  session.count_points(static_cast<long>(branch.size()));
  session.destroy_plots();
  session.command("alter @vsense[acmag] = 0");
  if (branch.size() != 1) session.fail("AC run returned no point");

  // The AC source drives PAD through Vsense's positive side, so the
  // admittance seen from PAD is the branch current over that drive.
  return json{{"admittance_real", branch[0].real()}, {"admittance_imag", branch[0].imag()}};
}

// ---------------------------------------------------------------------------
// transient of a data edge into a load
// ---------------------------------------------------------------------------
// The run is paused at the end of each window and resumed into the next one
// while PAD has not settled, so a longer window never simulates the edge again.
json transient(spice::Session& session, const Corner& corner, const json& request) {
  set_core_pin(session, "venable", corner, request.at("enable").get<double>());
  set_resistor(session, "rforce", 1e12);
  set_resistor(session, "rload", request.at("r_load").get<double>());
  set_source(session, "vterm", request.at("v_term").get<double>());

  double from  = request.at("data_from").get<double>();
  double to    = request.at("data_to").get<double>();
  double delay = request.at("delay").get<double>();
  double edge  = request.at("edge").get<double>();
  set_core_pin(session, "vdata", corner, from);
  session.command("alter @vedge[pulse] = [ 0 " + number((to - from) * corner.vccd) + " " +
                  number(delay) + " " + number(edge) + " " + number(edge) + " 1 2 ]");

  auto   windows   = request.at("windows").get<std::vector<double>>();
  double step_max  = request.at("step_max").get<double>();
  double step_tail = request.at("step_tail").get<double>();
  double level     = request.at("settle_level").get<double>();
  double bound     = request.at("settle_bound").get<double>();
  if (windows.empty()) throw std::runtime_error("transient with no window");
  for (size_t k = 1; k < windows.size(); ++k)
    if (!(windows[k] > windows[k - 1])) throw std::runtime_error("windows must grow");

  // the step limit lifts once PAD, or the node the request names, has
  // passed its release level
  if (request.contains("release_level")) {
    double release = request.at("release_level").get<double>();
    session.set_step_limit(step_max, delay, request.value("release_vector", std::string("pad_n")),
                           release, request.at("release_rising").get<bool>());
  } else {
    session.set_step_limit(step_max, 1e99, "pad_n", 0, true);
  }

  // branch currents of the segments' drain sources, if asked
  std::vector<std::string> saved;
  if (request.contains("save")) saved = request.at("save").get<std::vector<std::string>>();
  std::string save_line = "save v(pad_n) v(data_n)";
  for (const auto& vector : saved) save_line += " " + vector;

  json reply;
  try {
    session.command(save_line);
    size_t used = 0;
    for (; used < windows.size(); ++used) {
      // The first window runs from the operating point at 0 s, which is
      // counted with it. No window plans a step below step_max, the step limit.
      double begin = used == 0 ? 0 : delay + windows[used - 1];
      double end   = delay + windows[used];
      session.set_point_limit(end - begin, step_max,
                              corner.name + " edge, window " + std::to_string(used + 1) + " of " +
                                  std::to_string(windows.size()));
      session.command("stop when time > " + number(end));
      // the run's end lies past the last window, so each window ends by its stop
      if (used == 0)
        session.command("tran " + number(step_max * 2) + " " +
                        number(delay + 1.05 * windows.back()) + " 0 " + number(step_tail));
      else
        session.command("resume");
      session.command("delete all");
      auto pad = session.real_vector("pad_n");
      if (pad.empty()) session.fail("transient gave no PAD sample");
      if (is_settled(pad.back(), level, bound)) break;
    }
    bool settled = used < windows.size();
    if (!settled) used = windows.size() - 1;
    auto time = session.real_vector("time");
    reply = {{"time", time},
             {"pad", session.real_vector("pad_n")},
             {"data", session.real_vector("data_n")},
             {"window", windows[used]},
             {"settled", settled},
             {"step_limit_lifted", session.step_limit_lifted_at()}};
    reply["vectors"] = saved_vectors(session, request, time.size(), 0);
    session.count_points(static_cast<long>(time.size()));
  } catch (...) {
    session.clear_step_limit();
    session.clear_point_limit();
    throw;
  }
  session.clear_step_limit();
  session.clear_point_limit();
  session.destroy_plots();
  session.command("save all");
  session.command("alter @vedge[pulse] = [ 0 0 1n 100p 100p 1 2 ]");
  set_resistor(session, "rload", 1e12);
  set_source(session, "vterm", 0.0);
  return reply;
}

// ---------------------------------------------------------------------------
// DC loads on the driven pad
// ---------------------------------------------------------------------------
json loads(spice::Session& session, const Corner& corner, const json& request) {
  set_state(session, corner, request);
  set_resistor(session, "rforce", 1e12);
  return load_sweep(session, request.at("r_load").get<double>(),
                    request.at("v_term").get<std::vector<double>>());
}

// ---------------------------------------------------------------------------
// operating point levels of named nodes
// ---------------------------------------------------------------------------
// With "pad" the pad is forced to that level; without, it is left to its
// load, and the levels are the pad's own.
json node_levels(spice::Session& session, const Corner& corner, const json& request) {
  set_state(session, corner, request);
  const bool forced = request.contains("pad");
  if (forced) {
    force_pad(session);
    set_source(session, "vidx", 0.0);
    for (int k = 0; k < knot_count; ++k) set_source(session, "vk" + std::to_string(k), 0.0);
    set_source(session, "vpad", request.at("pad").get<double>());
  } else {
    set_resistor(session, "rforce", 1e12);
  }
  session.command("op");
  json levels = json::object();
  for (const auto& node : request.at("nodes").get<std::vector<std::string>>()) {
    auto value = session.real_vector(node);
    if (value.size() != 1) session.fail("operating point gave no level for " + node);
    levels[node] = value[0];
  }
  session.count_points(1);
  session.destroy_plots();
  if (forced) set_source(session, "vpad", 0.0);
  return json{{"levels", levels}};
}

// ---------------------------------------------------------------------------
// PAD's current at one forced level over a list of temperatures
// ---------------------------------------------------------------------------
// Each temperature is set by option temp on the loaded deck, and each
// operating point starts from the one before it, in the order given.
json temperature_points(spice::Session& session, const Corner& corner, const json& request) {
  set_state(session, corner, request);
  force_pad(session);
  set_source(session, "vidx", 0.0);
  for (int k = 0; k < knot_count; ++k) set_source(session, "vk" + std::to_string(k), 0.0);
  set_source(session, "vpad", request.at("pad").get<double>());
  const auto temperatures = request.at("temperatures").get<std::vector<double>>();
  if (temperatures.empty()) throw std::runtime_error("temperatures request with no temperature");
  std::vector<double> current, pad;
  for (double temperature : temperatures) {
    if (!std::isfinite(temperature))
      throw std::runtime_error("temperatures request with a temperature that is not a number");
    session.command("option temp = " + number(temperature));
    session.command("op");
    auto value = session.real_vector("vsense#branch");
    auto level = session.real_vector("pad_n");
    if (value.size() != 1 || level.size() != 1)
      session.fail("operating point at " + number(temperature) + " C gave no PAD current");
    current.push_back(value[0]);
    pad.push_back(level[0]);
    session.count_points(1);
    session.destroy_plots();
  }
  set_source(session, "vpad", 0.0);
  return json{{"current", current}, {"pad", pad}};
}

json dispatch(spice::Session& session, const Corner& corner, const json& request) {
  const std::string op = request.at("op").get<std::string>();
  if (op == "sweep") return sweep(session, corner, request);
  if (op == "lattice") return lattice(session, corner, request);
  if (op == "path") return knot_path(session, corner, request);
  if (op == "ac") return admittance(session, corner, request);
  if (op == "tran") return transient(session, corner, request);
  if (op == "loads") return loads(session, corner, request);
  if (op == "levels") return node_levels(session, corner, request);
  if (op == "temperatures") return temperature_points(session, corner, request);
  throw std::runtime_error("unknown fixture request '" + op + "'");
}

}  // namespace

json load_sweep(spice::Session& session, double r_load, const std::vector<double>& levels) {
  if (levels.size() < 2) throw std::runtime_error("loads needs two termination levels or more");
  double step = levels[1] - levels[0];
  for (size_t k = 1; k < levels.size(); ++k)
    if (step <= 0 || std::fabs(levels[k] - levels[k - 1] - step) > 1e-9)
      throw std::runtime_error("termination levels must rise in equal steps");
  set_resistor(session, "rload", r_load);
  session.command("dc vterm " + number(levels.front()) + " " + number(levels.back() + step / 2) +
                  " " + number(step));
  auto pad = session.real_vector("pad_n");
  if (pad.size() != levels.size()) session.fail("load sweep returned a wrong point count");
  std::vector<double> current;
  for (size_t k = 0; k < levels.size(); ++k) current.push_back((levels[k] - pad[k]) / r_load);
  session.count_points(static_cast<long>(pad.size()));
  session.destroy_plots();
  set_resistor(session, "rload", 1e12);
  return json{{"pad", pad}, {"current", current}};
}

// A request with "temperature" runs at that temperature, set by option temp
// on the loaded deck; the corner's own comes back after it, also when the
// request fails, and after a temperatures request.
json fixture_request(spice::Session& session, const Corner& corner, const json& request) {
  const bool moves = request.contains("temperature") || request.value("op", "") == "temperatures";
  if (request.contains("temperature")) {
    const double temperature = request.at("temperature").get<double>();
    if (!std::isfinite(temperature))
      throw std::runtime_error("request temperature is not a number");
    session.command("option temp = " + number(temperature));
  }
  json reply;
  try {
    reply = dispatch(session, corner, request);
  } catch (...) {
    if (moves) session.command("option temp = " + number(corner.temperature));
    throw;
  }
  if (moves) session.command("option temp = " + number(corner.temperature));
  return reply;
}

spice::Handler fixture_handler(const Corner& corner) {
  return [corner](spice::Session& session, const json& request) {
    return fixture_request(session, corner, request);
  };
}

spice::Setup fixture_setup(const std::string& deck, const std::string& name) {
  return [deck, name](spice::Session& session) { session.load(deck, name); };
}

}  // namespace gadrive::characterise
