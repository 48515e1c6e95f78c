// pMOS stress report command
#pragma once
#include <string>
#include <vector>

#include "common/command.hpp"

namespace husk::switch_level {

struct StressReportOptions {
  std::vector<std::string> in;  // kit folders holding pmos-alpha.csv and pmos-alpha.json
  std::string run;
  std::string out = "reports/stress.md";
};

// Read each kit folder and write the Markdown report; bad input writes nothing.
int stress_report(const StressReportOptions& options);
Command add_stress_report(CLI::App& husk);

}  // namespace husk::switch_level
