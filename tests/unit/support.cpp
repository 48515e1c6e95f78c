// Unit test support
#include "support.hpp"

#include <map>

#include "common/text.hpp"

namespace husk_test {

// The one file built with the project's path, so that every other test file compiles alike in any
// copy of the project and ccache serves signoff's fault copies
std::string source_dir() { return HUSK_SOURCE_DIR; }

void add_pins(husk::liberty::Cell& cell, const std::vector<std::string>& inputs, const std::string& output) {
  for (auto& name : inputs) {
    husk::liberty::Pin pin;
    pin.name = name;
    pin.direction = "input";
    cell.pins.push_back(pin);
  }
  husk::liberty::Pin pin;
  pin.name = output;
  pin.direction = "output";
  cell.pins.push_back(pin);
}

std::string kit_path(const std::string& relative) { return husk::expand_env("$PDK_ROOT/" + relative); }

const husk::liberty::Group& kit_library(const std::string& relative) {
  static std::map<std::string, husk::liberty::Group> cache;
  auto it = cache.find(relative);
  if (it == cache.end()) it = cache.emplace(relative, husk::liberty::read(kit_path(relative))).first;
  return it->second;
}

}  // namespace husk_test
