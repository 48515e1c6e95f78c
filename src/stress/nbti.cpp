// NBTI model
#include "stress/nbti.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::stress {

double Spec::dvth_horizon_v() const { return k_v_per_s_quarter * std::pow(horizon_s, 0.25); }

double Spec::dvth(double alpha, double age_s) const {
  if (!(alpha >= 0 && alpha <= 1)) fail(source, "alpha " + exact(alpha) + " is outside [0, 1]");
  if (!(age_s >= 0 && age_s <= horizon_s * (1 + 1e-12)))
    fail(source, "age " + exact(age_s) + " s is outside [0, H = " + exact(horizon_s) + " s]");
  return k_v_per_s_quarter * alpha * std::pow(age_s, 0.25);
}

double Spec::x(double alpha, double age_s) const {
  // Go through dvth for its range checks, so x and dvth never disagree on what is valid.
  double ratio = dvth(alpha, age_s) / dvth_horizon_v();
  return std::min(ratio, 1.0);
}

std::string Spec::aged_corner(const std::string& corner, double age_fraction) const {
  long tenths = std::lround(age_fraction * horizon_s / seconds_per_year * 10);
  char buffer[64];
  int alpha = static_cast<int>(std::lround(output_alpha * 100));
  // Name whole years as such and other ages in tenths (y0p5 for half a year).
  if (tenths % 10 == 0)
    std::snprintf(buffer, sizeof buffer, "_a%03d_y%02ld", alpha, tenths / 10);
  else
    std::snprintf(buffer, sizeof buffer, "_a%03d_y%ldp%ld", alpha, tenths / 10, tenths % 10);
  return corner + buffer;
}

double GridPoint::x() const { return alpha * std::pow(age_h, 0.25); }

// The knot at x = 0.8 (alpha 0.8 at H) is there because the cubic between 0.6 and 1.0 missed a
// direct run of o21ai_2 A1->Y rise by 2.7% at x = 0.85.
std::vector<GridPoint> ageing_grid() { return {{0.4, 0.1296}, {0.4, 1.0}, {1.0, 0.1296}, {0.8, 1.0}, {1.0, 1.0}}; }

void check_range(const Spec& spec) {
  double dvth_horizon = spec.dvth_horizon_v();
  // Refuse more than 0.5 V, because above it the hvt pMOS barely turns on at 1.8 V and delays
  // grow by tens of times.
  if (!(dvth_horizon > 0 && dvth_horizon <= 0.5))
    fail(spec.source, "K = " + exact(spec.k_v_per_s_quarter) + " V/s^(1/4) gives dVth_H = " + exact(dvth_horizon) +
                          " V at the horizon, outside (0, 0.5] V");
}

}  // namespace husk::stress
