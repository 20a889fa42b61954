// ---------------------------------------------------------------------------
// extract_support.h  synthetic drivers for the extraction tests
// ---------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <cmath>
#include <functional>
#include <string>
#include <vector>

#include "ibis/extract.h"
#include "ibis/model.h"

namespace gadrive::test {

using ibis::IvTable;
using ibis::Model;
using ibis::Switching;
using ibis::Triple;
using ibis::Waveform;

inline constexpr double vdd = 3.3;

// pad voltages of the pull tables; no two rows alike
inline const std::vector<double> pulldown_voltages = {-3.3, -1.1, 0.4, 1.9, 3.3, 5.2, 6.6};
inline const std::vector<double> pullup_voltages   = {-3.3, -0.8, 0.7, 2.1, 3.6, 5.0, 6.6};

// A resistor as an I-V table: typ current voltage/resistance times sign, min
// 0.9 and max 1.1 times it, so that a wrong column shows.
inline IvTable resistor_table(const std::vector<double>& voltage, double resistance,
                              double sign) {
  IvTable table;
  table.voltage = voltage;
  for (double v : voltage) {
    double current = sign * v / resistance;
    table.current.push_back({current, 0.9 * current, 1.1 * current});
  }
  return table;
}

// clamp tables with every value different; typ column used
inline IvTable gnd_clamp_table() {
  IvTable table;
  table.voltage = {-3.3, -0.7, -0.3, 3.3};
  for (double current : {-0.35, -0.012, -0.0004, 0.00002})
    table.current.push_back({current, 0.8 * current, 1.2 * current});
  return table;
}

inline IvTable power_clamp_table() {
  IvTable table;
  table.voltage = {-3.3, -0.65, -0.25, 3.3};
  for (double current : {0.3, 0.009, 0.0003, -0.00001})
    table.current.push_back({current, 0.8 * current, 1.2 * current});
  return table;
}

// Pull-up of r_pullup ohm to Vpu_ref and pull-down of r_pulldown ohm to
// ground; [Voltage Range] 3.3 V typ, 3.0 V min, 3.6 V max
inline Model resistor_driver(const std::string& name, double r_pullup, double r_pulldown) {
  Model model;
  model.name          = name;
  model.model_type    = "Output";
  model.voltage_range = {vdd, 3.0, 3.6};
  model.c_comp        = {0.0, 0.0, 0.0};
  model.pulldown      = resistor_table(pulldown_voltages, r_pulldown, 1.0);
  model.pullup        = resistor_table(pullup_voltages, r_pullup, -1.0);
  return model;
}

// The pad voltage of the resistor driver into r_fixture to v_fixture, solved
// by hand from Ku (Vpu_ref - V)/r_pullup = Kd V/r_pulldown - (V_fixture - V)/R:
// V = (V_fixture/R + Ku Vpu_ref/r_pullup) / (Ku/r_pullup + Kd/r_pulldown + 1/R)
inline double resistor_pad(double ku, double kd, double r_pullup, double r_pulldown,
                           double r_fixture, double v_fixture) {
  return (v_fixture / r_fixture + ku * vdd / r_pullup) /
         (ku / r_pullup + kd / r_pulldown + 1.0 / r_fixture);
}

// a waveform of the typ column alone
inline Waveform typ_waveform(double r_fixture, double v_fixture, double c_fixture,
                             const std::vector<double>& time,
                             const std::vector<double>& voltage) {
  Waveform waveform;
  waveform.r_fixture       = r_fixture;
  waveform.v_fixture       = {v_fixture, NAN, NAN};
  waveform.c_fixture       = c_fixture;
  waveform.time            = time;
  for (double v : voltage) waveform.voltage.push_back({v, NAN, NAN});
  return waveform;
}

// Times from start to stop in whole picoseconds, both ends included. Each
// time is an integer count times 1e-12, so that grids with different steps
// give equal doubles where they meet.
inline std::vector<double> ps_grid(long start, long stop, long step) {
  std::vector<double> time;
  for (long ps = start; ps <= stop; ps += step) time.push_back(static_cast<double>(ps) * 1e-12);
  return time;
}

// switching functions sampled from formulas
inline Switching sampled(const std::vector<double>&            time,
                         const std::function<double(double)>& ku,
                         const std::function<double(double)>& kd) {
  Switching switching;
  switching.time = time;
  for (double t : time) {
    switching.ku.push_back(ku(t));
    switching.kd.push_back(kd(t));
  }
  return switching;
}

// 0 before start, 1 after start + span, linear between
inline double ramp(double t, double start, double span) {
  return std::clamp((t - start) / span, 0.0, 1.0);
}

}  // namespace gadrive::test
