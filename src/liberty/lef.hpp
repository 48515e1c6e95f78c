// Cell area from the kit LEF: MACRO name ... SIZE w BY h.
#pragma once
#include <string>

namespace husk::liberty {

struct LefSize {
  double width_um = 0, height_um = 0;
  double area_um2() const { return width_um * height_um; }
};

// Throws naming the file if the macro or its SIZE is missing or garbled.
LefSize lef_size(const std::string& lef_text, const std::string& macro, const std::string& source);

}  // namespace husk::liberty
