// One ngspice session
#pragma once
#include <cstddef>
#include <functional>
#include <optional>
#include <string>

#include "common/error.hpp"

namespace husk::spice {

struct SessionRun {
  std::string log;        // stdout and stderr of ngspice
  double cpu_s = 0;       // CPU of the whole session
  // CPU until the first POINT line (loading the models, the first solve), empty when /proc
  // could not be read or no POINT line came
  std::optional<double> setup_cpu_s;
  double wall_s = 0;
};

// ngspice stopped by a signal, and how many POINT and CAP lines it had printed by then.
class Killed : public Error {
 public:
  Killed(const std::string& what, int signal_number, size_t result_lines)
      : Error(what), signal(signal_number), lines(result_lines) {}
  int signal;
  size_t lines;
};

// User plus system CPU (s) of a process from the text of /proc/PID/stat, empty for a garbled text.
std::optional<double> stat_cpu_s(const std::string& stat_text, double ticks_per_s);
// The same from the file itself, empty when it cannot be read.
std::optional<double> proc_cpu_s(const std::string& stat_path);

// Lines of a log that start with POINT or CAP, from offset on. The offset moves past the last
// whole line.
size_t count_result_lines(const std::string& log, size_t& offset);

// Run ngspice -b on the deck in folder, one thread, and keep its output in log_path. on_lines
// hears the count of POINT and CAP lines each time it grows. A missing ngspice or a non-zero
// exit throws, naming the deck and the last lines of the log, and a signal throws Killed.
SessionRun run_ngspice(const std::string& deck_path, const std::string& folder, const std::string& log_path,
                       const std::function<void(size_t)>& on_lines = {});

// Fail on any error line in the log, because ngspice goes on after most of them.
void check_log(const std::string& log, const std::string& deck_path);

}  // namespace husk::spice
