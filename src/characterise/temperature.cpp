// ---------------------------------------------------------------------------
// temperature.cpp  the search for the min and max corners' temperatures
// ---------------------------------------------------------------------------
#include "characterise/temperature.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "ibis/extract.h"

namespace gadrive::characterise {

namespace {

// the golden ratio's conjugate: each step keeps this share of the bracket
const double golden = (std::sqrt(5.0) - 1.0) / 2.0;

std::string number(double value) {
  char text[64];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

void require_finite(double value, const std::string& what) {
  if (!std::isfinite(value)) throw std::runtime_error(what + " is not a number");
}

// a side's current at a temperature, failing by name where it is missing
double current_at(const SideCurrents& side, double temperature) {
  auto found = side.current.find(temperature);
  if (found == side.current.end())
    throw std::runtime_error(side.group + " " + side.side + ": no current at " +
                             number(temperature) + " C");
  require_finite(found->second, side.group + " " + side.side + "'s current at " +
                                    number(temperature) + " C");
  return found->second;
}

}  // namespace

const std::vector<double>& temperature_samples() {
  static const std::vector<double> samples = {-40.0, 0.0, 25.0, 85.0, 125.0};
  return samples;
}

Extreme extreme_of_column(int column) {
  if (column == 1) return Extreme::weakest;
  if (column == 2) return Extreme::strongest;
  throw std::runtime_error("the typical column has no temperature search");
}

bool better(Extreme extreme, const TemperaturePoint& a, const TemperaturePoint& b) {
  if (a.value != b.value)
    return extreme == Extreme::weakest ? a.value < b.value : a.value > b.value;
  return a.temperature < b.temperature;
}

TemperaturePoint best_of(Extreme extreme, const std::vector<TemperaturePoint>& points) {
  if (points.empty()) throw std::runtime_error("no temperature point to choose from");
  TemperaturePoint best = points.front();
  for (const auto& point : points) {
    require_finite(point.value, "the value at " + number(point.temperature) + " C");
    if (better(extreme, point, best)) best = point;
  }
  return best;
}

std::pair<double, double> bracket_around(const std::vector<TemperaturePoint>& samples,
                                         Extreme extreme) {
  std::vector<TemperaturePoint> sorted = samples;
  std::sort(sorted.begin(), sorted.end(), [](const auto& a, const auto& b) {
    return a.temperature < b.temperature;
  });
  const TemperaturePoint best = best_of(extreme, sorted);
  size_t k = 0;
  while (sorted[k].temperature != best.temperature) ++k;
  const double low  = k == 0 ? sorted[k].temperature : sorted[k - 1].temperature;
  const double high = k + 1 == sorted.size() ? sorted[k].temperature : sorted[k + 1].temperature;
  return {low, high};
}

// ---------------------------------------------------------------------------
// golden-section search
// ---------------------------------------------------------------------------
GoldenSection::GoldenSection(double low, double high, Extreme extreme, double resolution, int steps)
    : low_(low), high_(high), extreme_(extreme), resolution_(resolution), steps_(steps) {
  require_finite(low, "the search's low end");
  require_finite(high, "the search's high end");
  if (!(high >= low)) throw std::runtime_error("the search's bracket runs backwards");
  if (!(resolution > 0)) throw std::runtime_error("the search's resolution must be above zero");
  inner_low_  = high_ - golden * (high_ - low_);
  inner_high_ = low_ + golden * (high_ - low_);
}

void GoldenSection::know(double temperature, double value) {
  require_finite(value, "the value at " + number(temperature) + " C");
  known_.push_back({temperature, value});
}

bool GoldenSection::done() const { return high_ - low_ <= resolution_; }

double GoldenSection::next() const {
  if (done()) throw std::runtime_error("the search is done; nothing to evaluate");
  return has_low_ ? inner_high_ : inner_low_;
}

void GoldenSection::give(double value) {
  const double temperature = next();
  require_finite(value, "the value at " + number(temperature) + " C");
  evaluated_.push_back({temperature, value});
  if (!has_low_) {
    value_low_ = value;
    has_low_   = true;
  } else {
    value_high_ = value;
    has_high_   = true;
  }
  // only the first evaluation leaves the other interior point unknown
  if (!has_high_) return;
  // keep the side of the better interior point; a tie keeps the lower side
  if (objective(value_low_) <= objective(value_high_)) {
    high_       = inner_high_;
    inner_high_ = inner_low_;
    value_high_ = value_low_;
    inner_low_  = high_ - golden * (high_ - low_);
    has_low_    = false;
  } else {
    low_        = inner_low_;
    inner_low_  = inner_high_;
    value_low_  = value_high_;
    inner_high_ = low_ + golden * (high_ - low_);
    has_high_   = false;
  }
  if (!done() && steps() >= steps_)
    throw std::runtime_error("temperature search: after " + std::to_string(steps()) +
                             " evaluations the bracket is " + number(high_ - low_) +
                             " C wide, above the " + number(resolution_) + " C resolution");
}

TemperaturePoint GoldenSection::best() const {
  std::vector<TemperaturePoint> points = known_;
  points.insert(points.end(), evaluated_.begin(), evaluated_.end());
  return best_of(extreme_, points);
}

GoldenSection search_from_samples(const std::vector<TemperaturePoint>& samples, Extreme extreme,
                                  int steps) {
  if (samples.size() < 2) throw std::runtime_error("a search needs two samples or more");
  const auto [low, high] = bracket_around(samples, extreme);
  GoldenSection search(low, high, extreme, temperature_resolution, steps);
  for (const auto& sample : samples) search.know(sample.temperature, sample.value);
  return search;
}

// ---------------------------------------------------------------------------
// corners
// ---------------------------------------------------------------------------
double corner_score(const std::vector<SideCurrents>& sides, double temperature) {
  if (sides.empty()) throw std::runtime_error("no driven side to score");
  double sum = 0;
  for (const auto& side : sides) {
    const double typical = current_at(side, typical_temperature);
    if (!(typical > 0))
      throw std::runtime_error(side.group + " " + side.side + ": no current at 25 C to scale by");
    sum += current_at(side, temperature) / typical;
  }
  return sum / static_cast<double>(sides.size());
}

std::vector<SpreadSide> spread_sides(const std::vector<SideCurrents>& sides,
                                     const std::vector<TemperaturePoint>& own_extremes,
                                     double corner_temperature) {
  if (own_extremes.size() != sides.size())
    throw std::runtime_error("each side needs its own extreme");
  std::vector<SpreadSide> spread;
  for (size_t k = 0; k < sides.size(); ++k) {
    const auto& own = own_extremes[k];
    require_finite(own.temperature, sides[k].group + " " + sides[k].side + "'s own extreme");
    if (std::fabs(own.temperature - corner_temperature) <= temperature_spread) continue;
    spread.push_back({sides[k].group, sides[k].side, own.temperature, own.value,
                      corner_temperature, current_at(sides[k], corner_temperature)});
  }
  return spread;
}

WorseFigure worse_ratio(const SideCurrents& side, double configured, Extreme extreme) {
  const double at_configured = current_at(side, configured);
  const double bound         = ibis::current_bound(at_configured);
  WorseFigure  worst{0.0, configured};
  for (const auto& [temperature, current] : side.current) {
    require_finite(current, side.group + " " + side.side + "'s current at " +
                                number(temperature) + " C");
    const double worse = extreme == Extreme::weakest ? at_configured - current
                                                     : current - at_configured;
    if (worse / bound > worst.ratio) worst = {worse / bound, temperature};
  }
  return worst;
}

std::vector<double> check_temperatures(double configured) {
  require_finite(configured, "the configured temperature");
  if (configured < temperature_low || configured > temperature_high)
    throw std::runtime_error("the configured temperature " + number(configured) +
                             " C lies outside -40 to 125 C");
  std::vector<double> list = temperature_samples();
  for (double neighbour : {configured - 1.0, configured, configured + 1.0})
    if (neighbour >= temperature_low && neighbour <= temperature_high) list.push_back(neighbour);
  std::sort(list.begin(), list.end(), [&](double a, double b) {
    const double da = std::fabs(a - configured), db = std::fabs(b - configured);
    return da != db ? da < db : a < b;
  });
  list.erase(std::unique(list.begin(), list.end()), list.end());
  return list;
}

}  // namespace gadrive::characterise
