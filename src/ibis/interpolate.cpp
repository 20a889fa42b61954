// ---------------------------------------------------------------------------
// interpolate.cpp  linear look-up in an IBIS I-V table
// ---------------------------------------------------------------------------
#include "ibis/interpolate.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace gadrive::ibis {

double interpolate(const IvTable& table, int column, double voltage) {
  if (column < typ || column > max)
    throw std::invalid_argument("IBIS column " + std::to_string(column) +
                                " is not typ, min or max");
  if (table.empty()) throw std::runtime_error("interpolation in an empty I-V table");
  if (table.current.size() != table.voltage.size())
    throw std::runtime_error("I-V table has unequal voltage and current rows");
  for (const auto& row : table.current)
    if (std::isnan(row[column]))
      throw std::runtime_error(std::string("I-V table has NA in its ") + column_names[column] +
                               " column");

  const auto& voltages = table.voltage;
  size_t      rows     = voltages.size();
  if (rows == 1) return table.current[0][column];

  // interval: the first or last one beyond the ends
  size_t upper = static_cast<size_t>(std::upper_bound(voltages.begin(), voltages.end(), voltage) -
                                     voltages.begin());
  upper        = std::clamp<size_t>(upper, 1, rows - 1);
  size_t lower = upper - 1;

  double left  = table.current[lower][column];
  double right = table.current[upper][column];
  double span  = voltages[upper] - voltages[lower];
  return left + (right - left) * (voltage - voltages[lower]) / span;
}

}  // namespace gadrive::ibis
