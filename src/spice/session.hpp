// Runs one ngspice session (one thread, one process) in its run folder and keeps its log.
#pragma once
#include <string>

namespace husk::spice {

struct SessionRun {
  std::string log;        // stdout and stderr of ngspice
  double cpu_s = 0;       // CPU of the whole session
  double setup_cpu_s = 0; // CPU until the first POINT line: loading the models, the first solve
  double wall_s = 0;
};

// ngspice -b deck, in folder, its output also written to log_path. A missing ngspice, a crash,
// or a non-zero exit throws, naming the deck and the last lines of the log.
SessionRun run_ngspice(const std::string& deck_path, const std::string& folder, const std::string& log_path);

// Any error line in the log voids the session (ngspice goes on after most of them).
void check_log(const std::string& log, const std::string& deck_path);

}  // namespace husk::spice
