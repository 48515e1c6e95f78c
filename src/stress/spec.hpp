// Stress specs
#pragma once
#include <string>

#include "stress/nbti.hpp"

namespace husk::stress {

// Read a stress spec in TOML (config/*.toml). Its keys are name, supply_v, temperature_c,
// horizon_years, ages_of_horizon (t/H), output_alpha, and exactly one of dvth_horizon_v (the shift
// of a pMOS under constant stress at the horizon) and k_v_per_s_quarter (K itself, in V/s^(1/4)
// with t in seconds). An unknown or missing key, a wrong type, or a K out of range throws naming
// the file. The old key ages_h names its successor.
Spec read_spec(const std::string& path);
Spec parse_spec(const std::string& text, const std::string& source);

}  // namespace husk::stress
