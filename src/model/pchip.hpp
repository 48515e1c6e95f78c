// PCHIP interpolant
#pragma once
#include <string>
#include <vector>

namespace husk::model {

// A monotone piecewise-cubic Hermite interpolant (Fritsch and Carlson, 1980). The aged model
// runs it through D(0) = 0 and the measured deltas at the grid's stress coordinates.
class Pchip {
 public:
  // The xs must rise strictly, with two points at least, and the ys may have any sign. Anything
  // else throws, naming where.
  Pchip(std::vector<double> xs, std::vector<double> ys, const std::string& where);
  // Exact at the knots, and monotone between knots where the data are. An x outside
  // [xs.front(), xs.back()] throws, because the model holds nothing beyond its last stress
  // coordinate.
  double operator()(double x) const;

 private:
  std::vector<double> xs_, ys_, slopes_;
  std::string where_;
};

}  // namespace husk::model
