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

void set_state(spice::Session& session, const Corner& corner, const json& request) {
  set_core_pin(session, "vdata", corner, request.at("data").get<double>());
  set_core_pin(session, "venable", corner, request.at("enable").get<double>());
}

// ---------------------------------------------------------------------------
// DC sweep of PAD over any list of voltages
// ---------------------------------------------------------------------------
json sweep(spice::Session& session, const Corner& corner, const json& request) {
  set_state(session, corner, request);
  set_resistor(session, "rforce", 1e-6);
  set_resistor(session, "rload", 1e12);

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

    // the path from 0 V through every point, in steps of sweep_step or less;
    // with 0.1 V instead of 20 mV the three corners' tables moved by at most
    // 0.074 of the interpolation bound and the characterisation took 18
    // minutes on two cores instead of 22 (runs of 2026-12-20)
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
    if (knots.size() > static_cast<size_t>(knot_count))
      throw std::runtime_error("sweep path of " + std::to_string(knots.size()) +
                               " points is longer than the fixture's " +
                               std::to_string(knot_count) + " knots");
    for (size_t k = 0; k < static_cast<size_t>(knot_count); ++k)
      set_source(session, "vk" + std::to_string(k), knots[std::min(k, knots.size() - 1)]);
    if (std::getenv("GADRIVE_TRACE") != nullptr) {
      std::ofstream trace("sweep_path.txt");
      for (double v : knots) trace << number(v) << "\n";
    }
    session.command("dc vidx 0 " + std::to_string(knots.size() - 1) + " 1");
    auto branch = session.real_vector("vsense#branch");
    auto volts  = session.real_vector("pad_n");
    if (branch.size() != knots.size() || volts.size() != knots.size())
      session.fail("sweep returned " + std::to_string(branch.size()) + " points for " +
                   std::to_string(knots.size()));
    for (size_t j = 0; j < knots.size(); ++j) {
      size_t k = owner[j];
      if (k == points.size()) continue;
      // the forced level must reach PAD through the sense path
      if (std::fabs(volts[j] - points[k]) > 1e-5)
        session.fail("PAD at " + number(volts[j]) + " V, forced " + number(points[k]));
      current[k] = branch[j];
      pad[k]     = volts[j];
    }
    session.destroy_plots();
  }
  return json{{"current", current}, {"pad", pad}};
}

// ---------------------------------------------------------------------------
// DC path of PAD in the given order, with a probed node
// ---------------------------------------------------------------------------
json path(spice::Session& session, const Corner& corner, const json& request) {
  set_state(session, corner, request);
  set_resistor(session, "rforce", 1e-6);
  set_resistor(session, "rload", 1e12);
  auto points = request.at("points").get<std::vector<double>>();
  if (points.empty() || points.size() > static_cast<size_t>(knot_count))
    throw std::runtime_error("a path needs 1 to " + std::to_string(knot_count) + " points");
  for (size_t k = 0; k < static_cast<size_t>(knot_count); ++k)
    set_source(session, "vk" + std::to_string(k), points[std::min(k, points.size() - 1)]);
  std::string probe = request.at("probe").get<std::string>();
  session.command("dc vidx 0 " + std::to_string(points.size() - 1) + " 1");
  json reply = {{"pad", session.real_vector("pad_n")}, {"probe", session.real_vector(probe)}};
  session.destroy_plots();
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

  double stop     = request.at("stop").get<double>();
  double step_max = request.at("step_max").get<double>();
  session.command("save v(pad_n) v(data_n)");
  session.command("tran " + number(step_max * 2) + " " + number(stop) + " 0 " + number(step_max));
  json reply = {{"time", session.real_vector("time")},
                {"pad", session.real_vector("pad_n")},
                {"data", session.real_vector("data_n")}};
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
  session.destroy_plots();
  set_resistor(session, "rload", 1e12);
  return json{{"pad", pad}, {"current", current}};
}

json fixture_request(spice::Session& session, const Corner& corner, const json& request) {
  const std::string op = request.at("op").get<std::string>();
  if (op == "sweep") return sweep(session, corner, request);
  if (op == "path") return path(session, corner, request);
  if (op == "ac") return admittance(session, corner, request);
  if (op == "tran") return transient(session, corner, request);
  if (op == "loads") return loads(session, corner, request);
  throw std::runtime_error("unknown fixture request '" + op + "'");
}

}  // namespace gadrive::characterise
