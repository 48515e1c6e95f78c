// One ngspice session
#include "spice/session.hpp"

#include <sys/prctl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <chrono>
#include <csignal>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/deck.hpp"

namespace husk::spice {

namespace {

const int stop_signals[] = {SIGINT, SIGTERM};
volatile std::sig_atomic_t stop_signal = 0;
volatile std::sig_atomic_t running_child = 0;

void on_stop(int signal) {
  int saved = errno;
  stop_signal = signal;
  pid_t child = running_child;
  if (child > 0) kill(child, signal);
  errno = saved;
}

// Catch SIGINT and SIGTERM for the life of the object. A signal that husk was started with
// ignored stays ignored, as a shell leaves SIGINT to a background job.
class StopHandlers {
 public:
  StopHandlers() {
    stop_signal = 0;
    running_child = 0;
    for (size_t index = 0; index < 2; ++index) {
      sigaction(stop_signals[index], nullptr, &old_[index]);
      ignored_[index] = !(old_[index].sa_flags & SA_SIGINFO) && old_[index].sa_handler == SIG_IGN;
      if (ignored_[index]) continue;
      struct sigaction action;
      std::memset(&action, 0, sizeof action);
      action.sa_handler = on_stop;
      sigemptyset(&action.sa_mask);
      action.sa_flags = SA_RESTART;
      sigaction(stop_signals[index], &action, nullptr);
    }
  }
  ~StopHandlers() {
    running_child = 0;
    for (size_t index = 0; index < 2; ++index)
      if (!ignored_[index]) sigaction(stop_signals[index], &old_[index], nullptr);
  }
  StopHandlers(const StopHandlers&) = delete;
  StopHandlers& operator=(const StopHandlers&) = delete;

  // Reset the caught signals in a forked child, before exec
  void reset_in_child() const {
    for (size_t index = 0; index < 2; ++index)
      if (!ignored_[index]) signal(stop_signals[index], SIG_DFL);
  }

 private:
  struct sigaction old_[2];
  bool ignored_[2] = {false, false};
};

// End and reap a child that an exception would otherwise leave running
struct ChildGuard {
  pid_t pid = 0;
  ~ChildGuard() {
    if (pid <= 0) return;
    kill(pid, SIGTERM);
    while (waitpid(pid, nullptr, 0) < 0 && errno == EINTR) {
    }
  }
};

std::string signal_text(int signal) {
  const char* name = strsignal(signal);
  return std::to_string(signal) + " (" + (name ? name : "unknown") + ")";
}

}  // namespace

HeldStopSignals::HeldStopSignals() {
  sigset_t set;
  sigemptyset(&set);
  for (int number : stop_signals) sigaddset(&set, number);
  sigprocmask(SIG_BLOCK, &set, &old_);
}

HeldStopSignals::~HeldStopSignals() { sigprocmask(SIG_SETMASK, &old_, nullptr); }

std::optional<double> stat_cpu_s(const std::string& stat_text, double ticks_per_s) {
  // Count fields after the command name, which may itself hold spaces and parentheses
  auto close = stat_text.rfind(')');
  if (close == std::string::npos) return std::nullopt;
  auto words = split_ws(stat_text.substr(close + 1));

  // Read utime and stime, fields 14 and 15 of stat
  if (words.size() < 13) return std::nullopt;
  double ticks = 0;
  for (size_t index : {11, 12}) {
    const auto& word = words[index];
    if (word.empty() || word.find_first_not_of("0123456789") != std::string::npos) return std::nullopt;
    ticks += std::stod(word);
  }
  if (!(ticks_per_s > 0)) return std::nullopt;
  return ticks / ticks_per_s;
}

std::optional<double> proc_cpu_s(const std::string& stat_path) {
  std::ifstream in(stat_path);
  if (!in) return std::nullopt;
  std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  if (in.bad()) return std::nullopt;
  return stat_cpu_s(text, static_cast<double>(sysconf(_SC_CLK_TCK)));
}

size_t count_result_lines(const std::string& log, size_t& offset) {
  size_t count = 0;
  for (size_t end = log.find('\n', offset); end != std::string::npos; end = log.find('\n', offset)) {
    count += log.compare(offset, 6, "POINT ") == 0 || log.compare(offset, 4, "CAP ") == 0;
    offset = end + 1;
  }
  return count;
}

SessionRun run_ngspice(const std::string& deck_path, const std::string& folder, const std::string& log_path,
                       const std::function<void(size_t)>& on_lines) {
  StopHandlers handlers;

  // Start ngspice on a pipe. The stop signals are held across the fork, so that one arriving
  // before the child's pid is known is still passed on.
  int out[2];
  if (pipe(out) != 0) fail(deck_path, "cannot make a pipe");
  auto start = std::chrono::steady_clock::now();
  pid_t parent = getpid();
  pid_t pid;
  {
    HeldStopSignals held;
    pid = fork();
    if (pid < 0) fail(deck_path, "cannot fork");
    if (pid == 0) {
      // Have the kernel send SIGTERM if husk dies without passing a signal on (SIGKILL).
      prctl(PR_SET_PDEATHSIG, SIGTERM);
      if (getppid() != parent) _exit(125);
      handlers.reset_in_child();
      sigprocmask(SIG_SETMASK, &held.old_mask(), nullptr);
      if (chdir(folder.c_str()) != 0) _exit(126);
      dup2(out[1], 1);
      dup2(out[1], 2);
      close(out[0]);
      close(out[1]);
      // Buffer by line, so the first POINT line marks the end of the set-up as it happens.
      execlp("stdbuf", "stdbuf", "-oL", "ngspice", "-b", deck_path.c_str(), static_cast<char*>(nullptr));
      _exit(127);
    }
    running_child = pid;
  }
  ChildGuard guard{pid};
  if (stop_signal) kill(pid, stop_signal);

  // Read its output
  close(out[1]);
  SessionRun run;
  char buffer[8192];
  bool first_point = false;
  size_t scanned = 0, lines = 0;
  while (true) {
    ssize_t length = read(out[0], buffer, sizeof buffer);
    if (length < 0 && errno == EINTR) continue;
    if (length <= 0) break;
    run.log.append(buffer, static_cast<size_t>(length));

    // Take the set-up CPU at the first POINT line
    if (!first_point) {
      auto at = run.log.find("\nPOINT ");
      if (at != std::string::npos) {
        first_point = true;
        run.setup_cpu_s = proc_cpu_s("/proc/" + std::to_string(pid) + "/stat");
      }
    }

    // Count results as they come
    size_t more = count_result_lines(run.log, scanned);
    if (more) {
      lines += more;
      if (on_lines) on_lines(lines);
    }
  }

  // Collect its CPU and exit
  close(out[0]);
  int status = 0;
  struct rusage usage;
  std::memset(&usage, 0, sizeof usage);
  pid_t waited;
  do waited = wait4(pid, &status, 0, &usage);
  while (waited < 0 && errno == EINTR);
  running_child = 0;
  guard.pid = 0;
  if (waited < 0) fail(deck_path, "lost the ngspice process");
  run.cpu_s = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec + usage.ru_stime.tv_usec * 1e-6;
  run.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  write_file_atomic(log_path, run.log);

  // Report a stop of husk, a signal or a failed exit
  if (stop_signal) {
    int signal = stop_signal;
    throw Stopped(deck_path + ": husk was stopped by signal " + signal_text(signal) + " after ngspice had printed " +
                      std::to_string(lines) + " results; its output is in " + log_path,
                  signal, lines, run);
  }
  if (WIFSIGNALED(status)) {
    int signal = WTERMSIG(status);
    throw Killed(deck_path + ": ngspice was killed by signal " + signal_text(signal) + " after " + std::to_string(lines) +
                     " results; its output is in " + log_path,
                 signal, lines, run);
  }
  int code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  if (code == 127) fail(deck_path, "ngspice (or stdbuf) is not installed or not on PATH");
  if (code != 0) fail(deck_path, "ngspice exited with " + std::to_string(code) + ":\n" + last_lines(run.log, 10));
  return run;
}

void check_log(const std::string& log, const std::string& deck_path) {
  // Void the session on any error line, because ngspice goes on after most errors in a .control
  // block.
  std::istringstream in(log);
  std::string line;
  while (std::getline(in, line))
    if (starts_with(trim(line), "Error") || line.find("Error:") != std::string::npos)
      fail(deck_path, "ngspice reported an error: " + trim(line));
}

std::pair<std::string, std::string> run_hand_deck(const std::string& text, const std::string& where, const std::string& models,
                                                  const std::string& netlist, const std::string& work, const std::string& name) {
  namespace fs = std::filesystem;
  fs::create_directories(work);
  std::string deck = fill(text, {{"models", models}, {"netlist", fs::absolute(netlist).string()}}, where);
  std::string deck_path = fs::absolute(work + "/" + name + ".sp").string();
  write_file_atomic(deck_path, deck);
  auto run = run_ngspice(deck_path, work, work + "/" + name + ".log");
  check_log(run.log, deck_path);
  return {deck_path, run.log};
}

}  // namespace husk::spice
