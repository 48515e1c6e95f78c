// pMOS stress report command
#include "switch/report_command.hpp"

#include <iostream>

#include "common/text.hpp"
#include "switch/report.hpp"

namespace husk::switch_level {

int stress_report(const StressReportOptions& options) {
  // Read every kit before writing
  std::vector<KitAlphas> kits;
  for (auto& folder : options.in) {
    kits.push_back(read_kit(folder));
    std::cout << folder << ": " << kits.back().run.kit << ", " << kits.back().run.instances << " instances, " << kits.back().rows.size()
              << " stress groups\n";
  }

  // Render and write the report
  write_file_atomic(options.out, render_stress_report(kits, options.run));
  std::cout << "wrote " << options.out << "\n";
  return 0;
}

Command add_stress_report(CLI::App& husk) {
  auto options = std::make_shared<StressReportOptions>();
  auto* app = husk.add_subcommand("stress-report", "the per-pMOS stress report of the FIR from husk pmos-alpha's kit folders");
  app->add_option("--in", options->in, "kit folder with pmos-alpha.csv and pmos-alpha.json; give one per kit")->required();
  app->add_option("--run", options->run, "the run that made the figures, its command and commit")->required();
  app->add_option("--out", options->out)->capture_default_str();
  return bind(app, options, stress_report);
}

}  // namespace husk::switch_level
