// Runs one ngspice session (one thread, one process) in its run folder and keeps its log.
#pragma once
#include <optional>
#include <string>

namespace husk::spice {

struct SessionRun {
  std::string log;        // stdout and stderr of ngspice
  double cpu_s = 0;       // CPU of the whole session
  // CPU until the first POINT line (loading the models, the first solve); empty when /proc
  // could not be read or no POINT line came
  std::optional<double> setup_cpu_s;
  double wall_s = 0;
};

// User plus system CPU (s) of a process from the text of /proc/PID/stat; empty for a garbled text.
std::optional<double> stat_cpu_s(const std::string& stat_text, double ticks_per_s);
// The same from the file itself; empty when it cannot be read.
std::optional<double> proc_cpu_s(const std::string& stat_path);

// ngspice -b deck, in folder, its output also written to log_path. A missing ngspice, a crash,
// or a non-zero exit throws, naming the deck and the last lines of the log.
SessionRun run_ngspice(const std::string& deck_path, const std::string& folder, const std::string& log_path);

// Any error line in the log voids the session (ngspice goes on after most of them).
void check_log(const std::string& log, const std::string& deck_path);

}  // namespace husk::spice
