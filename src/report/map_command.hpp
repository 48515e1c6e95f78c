// Yosys mapping check
#pragma once
#include <string>

#include "common/command.hpp"

namespace husk::report {

struct MapOptions {
  std::string lib, design, work;
};

// Yosys maps a small design onto a written Liberty: library cells only, no unmapped logic.
int map_check(const MapOptions& options);
Command add_map_check(CLI::App& husk);

}  // namespace husk::report
