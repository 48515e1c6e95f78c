// NBTI model
#pragma once
#include <string>
#include <vector>

namespace husk::stress {

constexpr double seconds_per_year = 365.25 * 24 * 3600;

// A stress spec for the NBTI model of the seed "Power and Aging Characterization of Digital FIR
// Filters Architectures" (section 2), dVth = K * alpha * t^(1/4), where alpha is the static
// zero-probability of the pMOS gate signal. K is in V/s^(1/4) with t in seconds, not years.
struct Spec {
  std::string name, source;      // spec name and the file it came from
  double supply_v = 0;           // stress supply, recorded, entering through K only
  double temperature_c = 0;      // stress temperature, recorded, entering through K only
  double horizon_s = 0;          // H
  double k_v_per_s_quarter = 0;  // K
  std::vector<double> ages_of_horizon;  // output ages t/H
  double output_alpha = 0;       // uniform alpha of the aged Liberty files

  double dvth_horizon_v() const;                 // K * H^(1/4), alpha = 1 at the horizon
  double dvth(double alpha, double age_s) const;  // K * alpha * t^(1/4), throws out of range
  double x(double alpha, double age_s) const;     // alpha * (t/H)^(1/4), in [0, 1]
  double age_s(double fraction_of_h) const { return fraction_of_h * horizon_s; }
  // The corner name of an aged library, such as tt_025C_1v80_a050_y05 for alpha 0.50 at 5 years.
  std::string aged_corner(const std::string& corner, double age_fraction) const;
};

// The stress coordinate grid of the characterisation: alpha {0.4, 1.0} by t/H {0.1296, 1.0}, and
// alpha 0.8 at H, so x is one of 0.24, 0.4, 0.6, 0.8 and 1.0. The fresh table is x = 0.
struct GridPoint {
  double alpha, age_h;  // age as a fraction of H
  double x() const;
};
std::vector<GridPoint> ageing_grid();

// Refuse a spec whose dVth_H lies outside (0, 0.5] V, naming K.
void check_range(const Spec& spec);

}  // namespace husk::stress
