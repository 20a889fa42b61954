// ---------------------------------------------------------------------------
// temperature.h  the search for the min and max corners' temperatures
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace gadrive::characterise {

// Plan section 7: the driven sides' DC currents at five temperatures, then
// golden-section steps around the weakest (min) or strongest (max) sample
// down to 1 C, each search bounded by a count of evaluations. A group or
// side whose own extreme lies more than 5 C from the corner's is listed.
inline constexpr double temperature_low        = -40.0;
inline constexpr double temperature_high       = 125.0;
inline constexpr double temperature_resolution = 1.0;
inline constexpr int    temperature_steps      = 12;
inline constexpr double temperature_spread     = 5.0;
inline constexpr double typical_temperature    = 25.0;
const std::vector<double>& temperature_samples();   // -40, 0, 25, 85, 125

// the levels a side's current is read at: pull-down 0.4 V with OUT low,
// pull-up VDDIO - 0.4 V with OUT high
inline constexpr double side_offset = 0.4;

// min looks for the weakest current, max for the strongest
enum class Extreme { weakest, strongest };

// the extreme a corner's column asks for: min weakest, max strongest; typ
// has none and fails
Extreme extreme_of_column(int column);

struct TemperaturePoint {
  double temperature = 0;
  double value       = 0;   // a current's magnitude, or a score
};

// whether a is a better point than b for the extreme; a tie goes to the
// lower temperature, so that the pick does not depend on the order
bool better(Extreme extreme, const TemperaturePoint& a, const TemperaturePoint& b);

// the best of points; an empty list or a value that is not finite fails
TemperaturePoint best_of(Extreme extreme, const std::vector<TemperaturePoint>& points);

// the samples either side of the best sample, or the range's end where it
// is one: the bracket a golden-section search refines
std::pair<double, double> bracket_around(const std::vector<TemperaturePoint>& samples,
                                         Extreme extreme);

// A golden-section search on [low, high]: next() names the temperature to
// evaluate and give() takes its value, until done(), when the bracket is at
// most resolution wide. The two ends are known points whose values come in
// by know(); best() is the best of every known and evaluated point. A
// search that needs more than steps evaluations fails in give().
class GoldenSection {
 public:
  GoldenSection(double low, double high, Extreme extreme, double resolution = temperature_resolution,
                int steps = temperature_steps);

  void   know(double temperature, double value);
  bool   done() const;
  double next() const;
  void   give(double value);
  int    steps() const { return static_cast<int>(evaluated_.size()); }
  double width() const { return high_ - low_; }
  TemperaturePoint                     best() const;
  const std::vector<TemperaturePoint>& evaluated() const { return evaluated_; }

 private:
  double objective(double value) const { return extreme_ == Extreme::weakest ? value : -value; }

  double  low_, high_;
  Extreme extreme_;
  double  resolution_;
  int     steps_;
  double  inner_low_, inner_high_;           // the two interior points
  double  value_low_ = 0, value_high_ = 0;   // their values, once known
  bool    has_low_ = false, has_high_ = false;
  std::vector<TemperaturePoint> known_, evaluated_;
};

// the search that refines the best of samples: the bracket around it, with
// every sample known; a sample list without two temperatures fails
GoldenSection search_from_samples(const std::vector<TemperaturePoint>& samples, Extreme extreme,
                                  int steps = temperature_steps);

// one driven side of a characterised group and its currents' magnitudes by
// temperature
struct SideCurrents {
  std::string                group;
  std::string                side;   // pulldown or pullup
  std::map<double, double>   current;
};

// The corner's score at a temperature: the mean over the sides of each
// side's current over its own at 25 C, so that every side weighs alike.
// A side without that temperature or without 25 C fails, naming it.
double corner_score(const std::vector<SideCurrents>& sides, double temperature);

// a side whose own extreme lies more than temperature_spread from the
// corner's chosen temperature, with both currents
struct SpreadSide {
  std::string group, side;
  double      own_temperature = 0, own_current = 0;
  double      corner_temperature = 0, corner_current = 0;
};
std::vector<SpreadSide> spread_sides(const std::vector<SideCurrents>& sides,
                                     const std::vector<TemperaturePoint>& own_extremes,
                                     double corner_temperature);

// The check at the configured temperature: the largest amount by which a
// checked temperature's current is weaker (min) or stronger (max) than the
// configured one's, over the current bound of the configured current, and
// the temperature where it is. A side without the configured temperature or
// a value that is not finite fails.
struct WorseFigure {
  double ratio       = 0;   // 0 when no checked temperature is worse
  double temperature = 0;   // the worst temperature, the configured one when none is worse
};
WorseFigure worse_ratio(const SideCurrents& side, double configured, Extreme extreme);

// the temperatures a CI check reads: the samples and 1 C either side of the
// configured temperature that lie in the range, the configured one first,
// then the others by their distance from it, the lower first on a tie
std::vector<double> check_temperatures(double configured);

}  // namespace gadrive::characterise
