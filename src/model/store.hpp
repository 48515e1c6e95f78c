// Model store
#pragma once
#include <string>
#include <vector>

#include "spice/measure.hpp"

namespace husk::model {

// The measured points of a cell's session as CSV, the model store (build/SPEC/model/KIT/CELL.csv)
// that neither OpenSTA nor Yosys reads.
std::string points_csv(const std::string& kit, const std::string& cell, const std::vector<spice::Point>& points);
std::string caps_csv(const std::string& kit, const std::string& cell, const std::vector<spice::PinCap>& caps);
// Read back. A missing column, a garbled number or another cell's row throws, naming file and line.
std::vector<spice::Point> read_points_csv(const std::string& path, const std::string& kit, const std::string& cell);
std::vector<spice::PinCap> read_caps_csv(const std::string& path, const std::string& kit, const std::string& cell);

}  // namespace husk::model
