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
// grid selection
// ---------------------------------------------------------------------------
namespace {

void check_points(const std::string& table, const std::vector<double>& points) {
  if (points.size() < 2) throw std::runtime_error(table + ": a grid needs two points or more");
  if (points.size() > max_rows)
    throw std::runtime_error(table + ": " + std::to_string(points.size()) +
                             " rows, over the limit of " + std::to_string(max_rows));
  for (size_t k = 1; k < points.size(); ++k)
    if (!(points[k] > points[k - 1])) throw std::runtime_error(table + ": grid is not increasing");
}

long long nanovolts(double volts) {
  return std::llround(volts * 1e9);
}

// worst ratio over corners and over every sample strictly inside [a, b],
// and the mid-point's own ratio; mid is the index of the mid-point or npos
struct IntervalCheck {
  double worst = 0, mid = 0;
  size_t count = 0;
};

IntervalCheck check_interval(const Samples& samples, size_t a, size_t b) {
  IntervalCheck check;
  const auto& x    = samples.voltage;
  const long long middle = (nanovolts(x[a]) + nanovolts(x[b])) / 2;
  for (size_t k = a + 1; k < b; ++k) {
    double share = (x[k] - x[a]) / (x[b] - x[a]);
    double ratio = 0;
    for (const auto& column : samples.values) {
      double line = column[a] + share * (column[b] - column[a]);
      ratio       = std::max(ratio, std::fabs(column[k] - line) / interpolation_bound(column[k]));
    }
    check.worst = std::max(check.worst, ratio);
    if (nanovolts(x[k]) == middle) check.mid = ratio;
    ++check.count;
  }
  return check;
}

Grid grid_of(const Samples& samples, const std::vector<size_t>& rows) {
  Grid grid;
  grid.values.assign(samples.values.size(), {});
  for (size_t row : rows) {
    grid.points.push_back(samples.voltage[row]);
    for (size_t c = 0; c < samples.values.size(); ++c)
      grid.values[c].push_back(samples.values[c][row]);
  }
  for (size_t k = 0; k + 1 < rows.size(); ++k) {
    IntervalCheck check = check_interval(samples, rows[k], rows[k + 1]);
    grid.midpoints.push_back(on_nanovolts(0.5 * (grid.points[k] + grid.points[k + 1])));
    grid.midpoint_ratio.push_back(check.mid);
    grid.sample_worst_ratio = std::max(grid.sample_worst_ratio, check.worst);
    grid.samples_checked += check.count;
  }
  return grid;
}

}  // namespace

void check_samples(const std::string& table, const Samples& samples, size_t corners) {
  if (samples.values.size() != corners)
    throw std::runtime_error(table + ": samples of " + std::to_string(samples.values.size()) +
                             " corners, expected " + std::to_string(corners));
  if (samples.voltage.size() < 2) throw std::runtime_error(table + ": fewer than two samples");
  for (size_t k = 1; k < samples.voltage.size(); ++k)
    if (!(samples.voltage[k] > samples.voltage[k - 1]))
      throw std::runtime_error(table + ": sample voltages are not increasing");
  for (const auto& column : samples.values) {
    if (column.size() != samples.voltage.size())
      throw std::runtime_error(table + ": a corner has a wrong sample count");
    for (double value : column)
      if (!std::isfinite(value)) throw std::runtime_error(table + ": a sample is not finite");
  }
}

Grid select_grid(const std::string& table, const Samples& samples, double longest,
                 std::vector<Shortfall>& shortfalls) {
  check_samples(table, samples, samples.values.size());
  const auto& x = samples.voltage;
  std::vector<size_t> rows = {0};
  for (size_t a = 0; a + 1 < x.size();) {
    // the farthest end that passes, trying the longest first
    size_t chosen = std::string::npos;
    size_t far    = a + 1;
    while (far + 1 < x.size() && x[far + 1] - x[a] <= longest + 1e-12) ++far;
    // an end one sample short of the last would leave an interval with none inside
    for (size_t b = far; b > a + 1 && chosen == std::string::npos; --b)
      if (b + 2 != x.size() && check_interval(samples, a, b).worst <= 1.0) chosen = b;
    if (chosen == std::string::npos) {
      // the shortest interval with a sample inside, or the next sample
      size_t shortest = far > a + 1 ? a + 2 : a + 1;
      double ratio    = shortest > a + 1 ? check_interval(samples, a, shortest).worst : INFINITY;
      shortfalls.push_back({x[a], x[shortest], ratio, x[shortest] - x[a]});
      chosen = shortest;
    }
    rows.push_back(chosen);
    a = chosen;
  }
  Grid grid = grid_of(samples, rows);
  check_points(table, grid.points);
  return grid;
}

Grid check_grid(const std::string& table, const std::vector<double>& points,
                const Samples& samples) {
  check_points(table, points);
  check_samples(table, samples, samples.values.size());
  std::vector<size_t> rows;
  for (double point : points) {
    long long key = nanovolts(point);
    auto at = std::lower_bound(samples.voltage.begin(), samples.voltage.end(), 0.0,
                               [key](double v, double) { return nanovolts(v) < key; });
    if (at == samples.voltage.end() || nanovolts(*at) != key) {
      char text[160];
      std::snprintf(text, sizeof text, "%s: no sample at the grid point %.9g V", table.c_str(), point);
      throw std::runtime_error(text);
    }
    rows.push_back(static_cast<size_t>(at - samples.voltage.begin()));
  }
  for (size_t k = 0; k + 1 < rows.size(); ++k)
    if (rows[k + 1] < rows[k] + 2) {
      char text[160];
      std::snprintf(text, sizeof text, "%s: no sample inside the interval %.9g to %.9g V",
                    table.c_str(), points[k], points[k + 1]);
      throw std::runtime_error(text);
    }
  Grid grid = grid_of(samples, rows);
  for (size_t k = 0; k + 1 < rows.size(); ++k) {
    IntervalCheck check = check_interval(samples, rows[k], rows[k + 1]);
    if (check.worst > 1.0) {
      char text[200];
      std::snprintf(text, sizeof text,
                    "%s: interpolation error between %.6g and %.6g V is %.3g of the bound",
                    table.c_str(), points[k], points[k + 1], check.worst);
      throw std::runtime_error(text);
    }
  }
  return grid;
}

// ---------------------------------------------------------------------------
// sweep paths
// ---------------------------------------------------------------------------
bool same_current(double first, double second) {
  if (!std::isfinite(first) || !std::isfinite(second)) return false;
  return std::fabs(first - second) <= repeat_share * interpolation_bound(first);
}

std::vector<double> walk_knots(const std::vector<Stretch>& stretches, int divisions,
                               double coarse_step, double finest_step) {
  if (divisions < 1 || !(finest_step > 0) || !(coarse_step >= finest_step))
    throw std::runtime_error("a walk needs divisions and a coarse step no finer than the finest");
  const long long widest = nanovolts(coarse_step * divisions);
  const long long least  = nanovolts(finest_step * divisions);
  long long end = 0;
  for (const auto& stretch : stretches) {
    if (!(stretch.step >= finest_step * (1 - 1e-9)) || stretch.near < 0 || stretch.far < stretch.near)
      throw std::runtime_error("a walk stretch needs 0 <= near <= far and a step no finer than the finest");
    end = std::max(end, nanovolts(stretch.far));
  }
  std::vector<double> knots = {0.0};
  for (long long at = 0; at < end;) {
    long long spacing = widest;
    for (;;) {
      bool fits = at % spacing == 0;
      for (const auto& stretch : stretches)
        if (at < nanovolts(stretch.far) && at + spacing > nanovolts(stretch.near) &&
            spacing > nanovolts(stretch.step * divisions))
          fits = false;
      if (fits || spacing % 2 != 0 || spacing <= least) break;
      spacing /= 2;
    }
    at += spacing;
    knots.push_back(on_nanovolts(static_cast<double>(at) * 1e-9));
  }
  return knots;
}

// ---------------------------------------------------------------------------
// edges
// ---------------------------------------------------------------------------
SumCheck sum_check(const std::vector<double>& voltage, const std::vector<double>& whole,
                   const std::vector<PartTable>& parts) {
  if (voltage.empty() || voltage.size() != whole.size())
    throw std::runtime_error("sum check: the whole table is empty or its columns differ");
  if (parts.empty()) throw std::runtime_error("sum check: no part tables");
  for (const auto& part : parts)
    if (part.voltage.size() < 2 || part.voltage.size() != part.current.size() ||
        part.voltage.front() > voltage.front() + 1e-12 ||
        part.voltage.back() < voltage.back() - 1e-12)
      throw std::runtime_error("sum check: a part table does not span the whole table's range");

  SumCheck check;
  std::vector<double> ratios;
  for (size_t k = 0; k < voltage.size(); ++k) {
    double sum = 0;
    for (const auto& part : parts) sum += interpolate(part.voltage, part.current, voltage[k]);
    if (!std::isfinite(sum) || !std::isfinite(whole[k]))
      throw std::runtime_error("sum check: a current that is not a number");
    ratios.push_back(std::fabs(sum - whole[k]) / interpolation_bound(whole[k]));
  }
  Worst worst       = worst_of(ratios);
  check.worst_ratio = worst.ratio;
  check.at          = voltage[worst.index];
  check.points      = voltage.size();
  return check;
}

double settle_bound(double start, double level) {
  if (!std::isfinite(start) || !std::isfinite(level))
    throw std::runtime_error("settling bound of a level that is not a number");
  return std::max(settle_fraction * std::fabs(level - start), settle_floor);
}

bool is_settled(double last, double level, double bound) {
  if (!std::isfinite(last) || !std::isfinite(level) || !(bound > 0))
    throw std::runtime_error("settling test on a value that is not a number");
  return std::fabs(last - level) <= bound;
}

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
                    double start, double first_level, double final_level) {
  if (value.size() < 2) throw std::runtime_error("waveform has fewer than two samples");
  char text[200];
  if (!std::isfinite(first_level) || !std::isfinite(final_level) || first_level == final_level) {
    std::snprintf(text, sizeof text, "ramp: no swing from %.6g V to %.6g V", first_level,
                  final_level);
    throw std::runtime_error(text);
  }
  RampMeasure ramp{};
  ramp.v20 = first_level + 0.2 * (final_level - first_level);
  ramp.v80 = first_level + 0.8 * (final_level - first_level);

  // crossings of 20% and 80%
  auto crossing = [&](double level, const char* share) {
    try {
      return crossing_time(time, value, level, start);
    } catch (const std::runtime_error& error) {
      std::snprintf(text, sizeof text, "ramp: %s of the swing from %.6g V to %.6g V: %s", share,
                    first_level, final_level, error.what());
      throw std::runtime_error(text);
    }
  };
  ramp.t20 = crossing(ramp.v20, "20%");
  ramp.t80 = crossing(ramp.v80, "80%");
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
