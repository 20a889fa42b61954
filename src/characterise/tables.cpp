// ---------------------------------------------------------------------------
// tables.cpp  grid refinement, interpolation and edge measures
// ---------------------------------------------------------------------------
#include "characterise/tables.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>

namespace gadrive::characterise {

// Grid voltages sit on whole nanovolts, so tables that share a point share
// its simulation exactly.
double on_nanovolts(double volts) {
  return std::round(volts * 1e9) / 1e9;
}

double interpolation_bound(double current) {
  return std::max(interpolation_fraction * std::fabs(current), interpolation_floor);
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
  if (x.size() < 2 || x.size() != y.size())
    throw std::runtime_error("interpolation needs two points or more of equal count");
  for (size_t k = 1; k < x.size(); ++k)
    if (!(x[k] > x[k - 1])) throw std::runtime_error("interpolation grid is not increasing");
  size_t upper = std::upper_bound(x.begin(), x.end(), at) - x.begin();
  upper        = std::clamp<size_t>(upper, 1, x.size() - 1);
  size_t lower = upper - 1;
  double share = (at - x[lower]) / (x[upper] - x[lower]);
  return y[lower] + share * (y[upper] - y[lower]);
}

Worst worst_of(const std::vector<double>& ratios) {
  if (ratios.empty()) throw std::runtime_error("no values to pick a worst from");
  Worst worst;
  for (size_t k = 0; k < ratios.size(); ++k) {
    if (std::isnan(ratios[k])) throw std::runtime_error("a ratio is not a number");
    if (ratios[k] > worst.ratio) worst = {ratios[k], k};
  }
  return worst;
}

std::vector<double> uniform_points(double low, double high, double step) {
  if (!(high > low) || !(step > 0)) throw std::runtime_error("bad uniform range");
  int count = static_cast<int>(std::ceil((high - low) / step - 1e-9));
  std::vector<double> points;
  for (int k = 0; k <= count; ++k) points.push_back(on_nanovolts(low + (high - low) * k / count));
  return points;
}

// ---------------------------------------------------------------------------
// grid refinement
// ---------------------------------------------------------------------------
namespace {

void check_shape(const std::string& table, const CornerValues& values, size_t corners,
                 size_t count) {
  if (values.size() != corners)
    throw std::runtime_error(table + ": simulation returned " + std::to_string(values.size()) +
                             " corners, expected " + std::to_string(corners));
  for (const auto& column : values) {
    if (column.size() != count)
      throw std::runtime_error(table + ": simulation returned a wrong point count");
    for (double value : column)
      if (!std::isfinite(value)) throw std::runtime_error(table + ": a simulated value is not finite");
  }
}

// worst ratio over corners at the mid-point of an interval
double midpoint_ratio(const CornerValues& ends, size_t lower, const CornerValues& mids, size_t mid) {
  double worst = 0;
  for (size_t c = 0; c < mids.size(); ++c) {
    double line  = 0.5 * (ends[c][lower] + ends[c][lower + 1]);
    double error = std::fabs(mids[c][mid] - line);
    worst        = std::max(worst, error / interpolation_bound(mids[c][mid]));
  }
  return worst;
}

// The interpolation error of a smooth curve falls with the square of the
// step, so a failing interval is cut into enough pieces to pass at once.
size_t pieces_for(double ratio) {
  return std::clamp<size_t>(static_cast<size_t>(std::ceil(1.1 * std::sqrt(ratio))), 2, 4);
}

// where the grid is dense, for a message
std::string dense_regions(const std::vector<double>& points) {
  std::string text;
  for (size_t k = 0; k + 1 < points.size(); ++k) {
    if (points[k + 1] - points[k] > 0.02) continue;
    size_t end = k;
    while (end + 1 < points.size() && points[end + 1] - points[end] <= 0.02) ++end;
    char range[64];
    std::snprintf(range, sizeof range, " %.3g to %.3g V (%zu rows)", points[k], points[end],
                  end - k + 1);
    text += range;
    k = end;
  }
  return text.empty() ? " none" : text;
}

void check_points(const std::string& table, const std::vector<double>& points) {
  if (points.size() < 2) throw std::runtime_error(table + ": a grid needs two points or more");
  if (points.size() > max_rows)
    throw std::runtime_error(table + ": " + std::to_string(points.size()) +
                             " rows, over the limit of " + std::to_string(max_rows));
  for (size_t k = 1; k < points.size(); ++k)
    if (!(points[k] > points[k - 1])) throw std::runtime_error(table + ": grid is not increasing");
}

// simulate points and mid-points in one call and split the answer
void simulate_both(const std::string& table, const Simulate& simulate, size_t corners,
                   const std::vector<double>& points, const std::vector<double>& mids,
                   CornerValues& point_values, CornerValues& mid_values) {
  std::vector<double> all = points;
  all.insert(all.end(), mids.begin(), mids.end());
  CornerValues values = simulate(all);
  check_shape(table, values, corners, all.size());
  point_values.assign(corners, {});
  mid_values.assign(corners, {});
  for (size_t c = 0; c < corners; ++c) {
    point_values[c].assign(values[c].begin(), values[c].begin() + points.size());
    mid_values[c].assign(values[c].begin() + points.size(), values[c].end());
  }
}

std::vector<double> midpoints_of(const std::vector<double>& points) {
  std::vector<double> mids;
  for (size_t k = 0; k + 1 < points.size(); ++k)
    mids.push_back(on_nanovolts(0.5 * (points[k] + points[k + 1])));
  return mids;
}

Grid run_grid(const std::string& table, std::vector<double> initial, const Simulate& simulate,
              size_t corners, bool may_refine) {
  check_points(table, initial);
  Grid grid;
  grid.points = std::move(initial);
  grid.rounds = 1;

  CornerValues mid_values;
  std::vector<double> mids = midpoints_of(grid.points);
  simulate_both(table, simulate, corners, grid.points, mids, grid.values, mid_values);

  // every interval is open until its mid-point passes
  std::vector<double> ratios(mids.size());
  for (size_t k = 0; k < mids.size(); ++k) ratios[k] = midpoint_ratio(grid.values, k, mid_values, k);

  const bool trace = std::getenv("GADRIVE_TRACE") != nullptr;
  while (may_refine) {
    bool failing = false;
    for (double ratio : ratios) failing = failing || ratio > 1.0;
    if (trace) {
      Worst worst = worst_of(ratios);
      std::fprintf(stderr, "gadrive: %s round %d: %zu rows, worst %.3g at %.4g V, dense:%s\n",
                   table.c_str(), grid.rounds, grid.points.size(), worst.ratio, mids[worst.index],
                   dense_regions(grid.points).c_str());
    }
    if (!failing) break;

    // the new grid: failing intervals cut into pieces
    std::vector<double> points = {grid.points.front()};
    for (size_t k = 0; k < ratios.size(); ++k) {
      size_t pieces = ratios[k] > 1.0 ? pieces_for(ratios[k]) : 1;
      for (size_t j = 1; j < pieces; ++j)
        points.push_back(on_nanovolts(grid.points[k] + (grid.points[k + 1] - grid.points[k]) * j /
                                                           static_cast<double>(pieces)));
      points.push_back(grid.points[k + 1]);
    }
    if (points.size() > max_rows)
      throw std::runtime_error(table + ": needs more than " + std::to_string(max_rows) +
                               " rows to meet the interpolation bound; steps of 20 mV or less:" +
                               dense_regions(points));
    check_points(table, points);

    // simulation answers points already known from its record
    ++grid.rounds;
    grid.points = points;
    mids        = midpoints_of(grid.points);
    simulate_both(table, simulate, corners, grid.points, mids, grid.values, mid_values);
    ratios.assign(mids.size(), 0.0);
    for (size_t k = 0; k < mids.size(); ++k) ratios[k] = midpoint_ratio(grid.values, k, mid_values, k);
  }

  grid.midpoints       = mids;
  grid.midpoint_values = mid_values;
  grid.midpoint_ratio  = ratios;
  Worst worst          = worst_of(ratios);
  if (worst.ratio > 1.0) {
    char text[200];
    std::snprintf(text, sizeof text, "%s: interpolation error at %.6g V is %.3g of the bound",
                  table.c_str(), mids[worst.index], worst.ratio);
    throw std::runtime_error(text);
  }
  return grid;
}

}  // namespace

Grid refine_grid(const std::string& table, std::vector<double> initial, const Simulate& simulate,
                 size_t corner_count) {
  return run_grid(table, std::move(initial), simulate, corner_count, true);
}

Grid check_grid(const std::string& table, const std::vector<double>& points,
                const Simulate& simulate, size_t corner_count) {
  return run_grid(table, points, simulate, corner_count, false);
}

// ---------------------------------------------------------------------------
// edges
// ---------------------------------------------------------------------------
double crossing_time(const std::vector<double>& time, const std::vector<double>& value,
                     double level, double start) {
  if (time.size() != value.size() || time.size() < 2)
    throw std::runtime_error("waveform has fewer than two samples");
  for (size_t k = 1; k < time.size(); ++k) {
    if (time[k] < start) continue;
    double a = value[k - 1] - level;
    double b = value[k] - level;
    if ((a < 0 && b >= 0) || (a > 0 && b <= 0)) {
      double share = a / (a - b);
      return time[k - 1] + share * (time[k] - time[k - 1]);
    }
  }
  char text[120];
  std::snprintf(text, sizeof text, "waveform never crosses %.6g after %.6g s", level, start);
  throw std::runtime_error(text);
}

double threshold_ratio(double written, double measured, double step) {
  if (std::isnan(written) || std::isnan(measured))
    throw std::runtime_error("threshold missing (NA) where a value is needed");
  if (!(step > 0)) throw std::runtime_error("threshold path step must be positive");
  return std::fabs(written - measured) / step;
}

size_t crossing_count(const std::vector<double>& value, double level) {
  size_t count = 0;
  for (size_t k = 1; k < value.size(); ++k) {
    double a = value[k - 1] - level;
    double b = value[k] - level;
    if ((a < 0 && b >= 0) || (a > 0 && b <= 0)) ++count;
  }
  return count;
}

RampMeasure ramp_of(const std::vector<double>& time, const std::vector<double>& value,
                    double start) {
  if (value.size() < 2) throw std::runtime_error("waveform has fewer than two samples");
  double first = value.front();
  double final = value.back();
  RampMeasure ramp{};
  ramp.v20 = first + 0.2 * (final - first);
  ramp.v80 = first + 0.8 * (final - first);
  ramp.t20 = crossing_time(time, value, ramp.v20, start);
  ramp.t80 = crossing_time(time, value, ramp.v80, start);
  ramp.dv  = std::fabs(ramp.v80 - ramp.v20);
  ramp.dt  = ramp.t80 - ramp.t20;
  if (!(ramp.dt > 0)) throw std::runtime_error("ramp: the 80% crossing is not after the 20% one");
  return ramp;
}

double solve_level(const std::function<double(double)>& f, double low, double high) {
  double f_low  = f(low);
  double f_high = f(high);
  if (!(f_low * f_high <= 0))
    throw std::runtime_error("DC level: no sign change on the search range");
  for (int k = 0; k < 200 && high - low > 1e-12; ++k) {
    double mid   = 0.5 * (low + high);
    double f_mid = f(mid);
    if ((f_mid <= 0) == (f_low <= 0)) {
      low   = mid;
      f_low = f_mid;
    } else {
      high = mid;
    }
  }
  return 0.5 * (low + high);
}

}  // namespace gadrive::characterise
