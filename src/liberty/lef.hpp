// LEF cell size
#pragma once
#include <string>

namespace husk::liberty {

struct LefSize {
  double width_um = 0, height_um = 0;
  double area_um2() const { return width_um * height_um; }
};

// The SIZE w BY h of a kit LEF macro. A missing or garbled macro or SIZE throws, naming the file.
LefSize lef_size(const std::string& lef_text, const std::string& macro, const std::string& source);

}  // namespace husk::liberty
