// Pin capacitance check
#pragma once
#include <string>

#include "common/command.hpp"

namespace husk::report {

struct PinCapOptions {
  std::string cells = "cells/cells.toml";
  std::string deck_template = "decks/pin_cap.sp";
  std::string kit, lib, netlists, work, report;
};

// Second simulation: the kit's inv_1 drives each input pin of each cell of a written Liberty
// and capacitors around the written value; the delay into the pin gives the equivalent
// capacitance, which must lie within the bound of the written one.
int pin_cap_check(const PinCapOptions& options);
Command add_pin_cap_check(CLI::App& husk);

}  // namespace husk::report
