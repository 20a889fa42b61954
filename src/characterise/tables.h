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
// grid shared by every corner, chosen from simulated samples
// ---------------------------------------------------------------------------
// values[c][k]: corner c at point k
using CornerValues = std::vector<std::vector<double>>;

// a table simulated at every corner on the same voltages (increasing)
struct Samples {
  std::vector<double> voltage;
  CornerValues        values;
};

struct Grid {
  std::vector<double>  points;
  CornerValues         values;
  std::vector<double>  midpoints;          // the mid-point of every interval
  std::vector<double>  midpoint_ratio;     // worst over corners, per interval
  double               sample_worst_ratio = 0;  // every sample inside an interval
  size_t               samples_checked    = 0;
  int                  rounds             = 0;   // simulation passes
};

// an interval that no grid of these samples can pass: it needs samples
// closer together than `spacing`, the closest it has
struct Shortfall {
  double low, high, ratio, spacing;
};

// Longest intervals first: from the low end, each row is the farthest
// sample within `longest` whose interval passes the interpolation bound at
// every corner at every sample inside it, the mid-point among them where it
// is a sample; an interval needs one sample inside or more. Where none
// passes, the shortest interval is taken and listed as a shortfall. More
// than max_rows rows fails.
Grid select_grid(const std::string& table, const Samples& samples, double longest,
                 std::vector<Shortfall>& shortfalls);

// A kept grid checked against samples that hold its points and one level
// or more inside each interval, as select_grid checks; any miss of the
// bound, a missing point, an interval with no sample inside or more than
// max_rows rows fails.
Grid check_grid(const std::string& table, const std::vector<double>& points,
                const Samples& samples);

// a sample set's shape: equal counts, increasing voltages, finite values
void check_samples(const std::string& table, const Samples& samples, size_t corner_count);

std::vector<double> uniform_points(double low, double high, double step);

// The sum of part tables against a whole table at the whole's points, as a
// ratio to the interpolation bound of the whole's current there: the worst
// ratio, the voltage where it falls and the count. Parts are interpolated
// linearly; a part that does not span the whole's range, or an empty or
// mismatched table, fails.
struct PartTable {
  std::vector<double> voltage;
  std::vector<double> current;
};
struct SumCheck {
  double worst_ratio = -1.0;
  double at          = 0.0;
  size_t points      = 0;
};
SumCheck sum_check(const std::vector<double>& voltage, const std::vector<double>& whole,
                   const std::vector<PartTable>& parts);

// ---------------------------------------------------------------------------
// sweep paths
// ---------------------------------------------------------------------------
// a level simulated twice must give the same current to a tenth of the
// interpolation bound of the first
inline constexpr double repeat_share = 0.1;
bool same_current(double first, double second);

// a stretch of levels on one side of 0 V, by distance from 0 V, and the
// step it needs
struct Stretch {
  double near, far, step;
};

// Knots of a walk from 0 V out through the stretches, by distance from 0 V;
// every knot interval is walked in `divisions` equal steps. From each knot
// the next lies as far on as the largest spacing that the knot is a whole
// multiple of, from coarse_step times the divisions down, and no more than a
// stretch's own step times the divisions inside or across that stretch
// (nor less than finest_step times the divisions). Every level of the walk
// is then a whole multiple of its lattice step.
std::vector<double> walk_knots(const std::vector<Stretch>& stretches, int divisions,
                               double coarse_step, double finest_step);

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

// 20% and 80% of the swing from first_level to final_level, crossed after
// start. The caller gives the levels, because a waveform's last sample may
// lie up to the settling bound short of its DC level. Equal or non-finite
// levels, a 20% or 80% level never crossed, or an 80% crossing that is not
// after the 20% one fail.
RampMeasure ramp_of(const std::vector<double>& time, const std::vector<double>& value,
                    double start, double first_level, double final_level);

// Settling of a transient window: the last sample within 1% of the edge's
// own swing (the predicted DC level less the starting level) or 1 mV,
// whichever is larger. A bound on the level itself would be picovolts for
// an edge that ends at 0 V and tens of millivolts near a rail.
inline constexpr double settle_fraction = 0.01;
inline constexpr double settle_floor    = 1e-3;
double settle_bound(double start, double level);
bool   is_settled(double last, double level, double bound);

// root of f on [low, high] by bisection; f must change sign
double solve_level(const std::function<double(double)>& f, double low, double high);

}  // namespace gadrive::characterise
