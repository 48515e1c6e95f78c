// PCHIP interpolant
#include "model/pchip.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::model {

namespace {

int sign(double value) { return (value > 0) - (value < 0); }

// The end slope is scipy's one-sided three-point estimate, set to zero where its sign disagrees
// with the first secant, and held to 3 times that secant where the data turn, to keep the end
// monotone.
double end_slope(double h0, double h1, double d0, double d1) {
  const double slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
  if (sign(slope) != sign(d0)) return 0.0;
  if (sign(d0) != sign(d1) && std::fabs(slope) > 3 * std::fabs(d0)) return 3 * d0;
  return slope;
}

}  // namespace

Pchip::Pchip(std::vector<double> xs, std::vector<double> ys, const std::string& where)
    : xs_(std::move(xs)), ys_(std::move(ys)), where_(where) {
  // Check the points
  if (xs_.size() != ys_.size())
    fail(where_, "pchip has " + std::to_string(xs_.size()) + " x but " + std::to_string(ys_.size()) + " y");
  if (xs_.size() < 2) fail(where_, "pchip needs at least two points, got " + std::to_string(xs_.size()));
  for (std::size_t k = 0; k < xs_.size(); ++k) {
    if (!std::isfinite(xs_[k]) || !std::isfinite(ys_[k]))
      fail(where_,
           "pchip point " + std::to_string(k) + " (" + exact(xs_[k]) + ", " + exact(ys_[k]) + ") is not finite");
    if (k > 0 && !(xs_[k] > xs_[k - 1]))
      fail(where_, "pchip x does not rise at point " + std::to_string(k) + " (" + exact(xs_[k - 1]) + " then " +
                       exact(xs_[k]) + ")");
  }

  // Take the widths and secants
  const std::size_t n = xs_.size();
  std::vector<double> h(n - 1), d(n - 1);  // interval widths and secant slopes
  for (std::size_t k = 0; k + 1 < n; ++k) {
    h[k] = xs_[k + 1] - xs_[k];
    d[k] = (ys_[k + 1] - ys_[k]) / h[k];
    if (!std::isfinite(d[k]))
      fail(where_, "pchip points " + std::to_string(k) + " and " + std::to_string(k + 1) +
                       " are too close: the slope overflows");
  }

  // Take the secant for two points
  slopes_.assign(n, 0.0);
  if (n == 2) {
    slopes_[0] = slopes_[1] = d[0];
    return;
  }

  // Give a local extremum or a flat side a flat tangent, and any other inner knot the weighted
  // harmonic mean (Fritsch-Butland, as scipy's PchipInterpolator), which keeps each interval
  // monotone.
  for (std::size_t k = 1; k + 1 < n; ++k) {
    if (d[k - 1] == 0 || d[k] == 0 || sign(d[k - 1]) != sign(d[k])) continue;
    const double w1 = 2 * h[k] + h[k - 1], w2 = h[k] + 2 * h[k - 1];
    slopes_[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k]);
  }

  // Set the end slopes
  slopes_[0] = end_slope(h[0], h[1], d[0], d[1]);
  slopes_[n - 1] = end_slope(h[n - 2], h[n - 3], d[n - 2], d[n - 3]);
}

double Pchip::operator()(double x) const {
  // Refuse x outside the range
  const double front = xs_.front(), back = xs_.back();
  const double slack = 1e-12 * std::max(std::fabs(front), std::fabs(back));
  if (!(x >= front - slack && x <= back + slack))  // also catches NaN
    fail(where_, "x = " + exact(x) + " is outside the model's range [" + exact(front) + ", " + exact(back) + "]");
  if (x <= front) return ys_.front();
  if (x >= back) return ys_.back();

  // Find the interval [xs_[k], xs_[k+1]) that holds x, and return a knot's own value bit for bit.
  const std::size_t k = static_cast<std::size_t>(std::upper_bound(xs_.begin(), xs_.end(), x) - xs_.begin()) - 1;
  if (x == xs_[k]) return ys_[k];

  // Evaluate the cubic Hermite basis on [0, 1]
  const double h = xs_[k + 1] - xs_[k];
  const double t = (x - xs_[k]) / h;
  const double t2 = t * t, t3 = t2 * t;
  const double h00 = 2 * t3 - 3 * t2 + 1, h10 = t3 - 2 * t2 + t, h01 = -2 * t3 + 3 * t2, h11 = t3 - t2;
  return h00 * ys_[k] + h10 * h * slopes_[k] + h01 * ys_[k + 1] + h11 * h * slopes_[k + 1];
}

}  // namespace husk::model
