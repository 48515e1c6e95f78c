// One ngspice session
#pragma once
#include <signal.h>

#include <cstddef>
#include <functional>
#include <optional>
#include <string>
#include <utility>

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

// ngspice stopped by a signal, how many POINT and CAP lines it had printed by then, and its
// output and CPU up to there.
class Killed : public Error {
 public:
  Killed(const std::string& what, int signal_number, size_t result_lines, SessionRun output)
      : Error(what), signal(signal_number), lines(result_lines), run(std::move(output)) {}
  int signal;
  size_t lines;
  SessionRun run;
};

// husk itself got SIGINT or SIGTERM while ngspice ran. ngspice got the same signal and was
// waited for. signal is the one husk got, and husk exits with 128 + signal.
class Stopped : public Killed {
 public:
  Stopped(const std::string& what, int signal_number, size_t result_lines, SessionRun output)
      : Killed(what, signal_number, result_lines, std::move(output)) {}
  int exit_code() const { return 128 + signal; }
};

// Hold SIGINT and SIGTERM back for the life of the object, so that a second Ctrl-C cannot cut
// short the files written after a kill. A signal held back arrives when the object goes.
class HeldStopSignals {
 public:
  HeldStopSignals();
  ~HeldStopSignals();
  HeldStopSignals(const HeldStopSignals&) = delete;
  HeldStopSignals& operator=(const HeldStopSignals&) = delete;
  const sigset_t& old_mask() const { return old_; }

 private:
  sigset_t old_;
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
// SIGINT and SIGTERM to husk during the run are passed on to ngspice, and once ngspice has
// ended the run throws Stopped. ngspice also gets SIGTERM if husk dies first.
SessionRun run_ngspice(const std::string& deck_path, const std::string& folder, const std::string& log_path,
                       const std::function<void(size_t)>& on_lines = {});

// Fail on any error line in the log, because ngspice goes on after most of them.
void check_log(const std::string& log, const std::string& deck_path);

// Fill in a hand deck's {models} and {netlist}, write it to WORK/NAME.sp and run it there, failing
// on any error line. Returns the deck's path and ngspice's log.
std::pair<std::string, std::string> run_hand_deck(const std::string& text, const std::string& where, const std::string& models,
                                                  const std::string& netlist, const std::string& work, const std::string& name);

}  // namespace husk::spice
