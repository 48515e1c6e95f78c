// A monotone piecewise-cubic Hermite interpolant (Fritsch and Carlson, 1980). The aged model
// runs it through D(0) = 0 and the measured deltas at the grid's stress coordinates.
#pragma once
#include <string>
#include <vector>

namespace husk::model {

class Pchip {
 public:
  // xs strictly rising, at least two points; ys any sign. Throws naming where otherwise.
  Pchip(std::vector<double> xs, std::vector<double> ys, const std::string& where);
  // Exact at the knots; monotone between knots where the data are. x outside [xs.front(),
  // xs.back()] throws: the model holds nothing beyond its last stress coordinate.
  double operator()(double x) const;

 private:
  std::vector<double> xs_, ys_, slopes_;
  std::string where_;
};

}  // namespace husk::model
