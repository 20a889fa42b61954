// ---------------------------------------------------------------------------
// tables.h  I-V grids, interpolation bound, worst ratios, edges
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace gadrive::characterise {

// IBIS I-V tables hold at most this many rows
inline constexpr size_t max_rows = 100;

// interpolation bound of a table: 1% of the current or 2 uA
inline constexpr double interpolation_fraction = 0.01;
inline constexpr double interpolation_floor    = 2e-6;

double interpolation_bound(double current);
double on_nanovolts(double volts);

// linear interpolation on increasing x; linear beyond the ends
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);

// the greatest ratio and where; the first of equal ratios wins
struct Worst {
  double ratio = -1.0;
  size_t index = 0;
};
Worst worst_of(const std::vector<double>& ratios);

// ---------------------------------------------------------------------------
// adaptive grid shared by every corner
// ---------------------------------------------------------------------------
// values[c][k]: corner c at point k
using CornerValues = std::vector<std::vector<double>>;
using Simulate     = std::function<CornerValues(const std::vector<double>& points)>;

struct Grid {
  std::vector<double>  points;
  CornerValues         values;
  std::vector<double>  midpoints;          // the final check points
  CornerValues         midpoint_values;
  std::vector<double>  midpoint_ratio;     // worst over corners, per interval
  int                  rounds = 0;
};

// Bisect every interval whose mid-point misses the bound at any corner,
// until all pass. More than max_rows points fails.
Grid refine_grid(const std::string& table, std::vector<double> initial, const Simulate& simulate,
                 size_t corner_count);

// Check a fixed grid at its mid-points; no refinement.
Grid check_grid(const std::string& table, const std::vector<double>& points,
                const Simulate& simulate, size_t corner_count);

std::vector<double> uniform_points(double low, double high, double step);

// ---------------------------------------------------------------------------
// edges
// ---------------------------------------------------------------------------
// first time the waveform crosses level after start (linear between samples);
// a level never crossed fails
double crossing_time(const std::vector<double>& time, const std::vector<double>& value,
                     double level, double start);

// a written threshold's distance from the measured one in path steps; a
// missing value or a step that is not positive fails
double threshold_ratio(double written, double measured, double step);

// how many times the samples cross level, counted as crossing_time counts
size_t crossing_count(const std::vector<double>& value, double level);

struct RampMeasure {
  double dv;       // 80% less 20% level, positive
  double dt;       // their time difference
  double v20, v80, t20, t80;
};

// 20% and 80% of the swing from the first to the final level
RampMeasure ramp_of(const std::vector<double>& time, const std::vector<double>& value,
                    double start);

// root of f on [low, high] by bisection; f must change sign
double solve_level(const std::function<double(double)>& f, double low, double high);

}  // namespace gadrive::characterise
