// One ngspice session
#include "spice/session.hpp"

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <csignal>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::spice {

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
  // Start ngspice on a pipe
  int out[2];
  if (pipe(out) != 0) fail(deck_path, "cannot make a pipe");
  auto start = std::chrono::steady_clock::now();
  pid_t pid = fork();
  if (pid < 0) fail(deck_path, "cannot fork");
  if (pid == 0) {
    if (chdir(folder.c_str()) != 0) _exit(126);
    dup2(out[1], 1);
    dup2(out[1], 2);
    close(out[0]);
    close(out[1]);
    // Buffer by line, so the first POINT line marks the end of the set-up as it happens.
    execlp("stdbuf", "stdbuf", "-oL", "ngspice", "-b", deck_path.c_str(), static_cast<char*>(nullptr));
    _exit(127);
  }

  // Read its output
  close(out[1]);
  SessionRun run;
  char buffer[8192];
  bool first_point = false;
  size_t scanned = 0, lines = 0;
  ssize_t length;
  while ((length = read(out[0], buffer, sizeof buffer)) > 0) {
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
  if (wait4(pid, &status, 0, &usage) < 0) fail(deck_path, "lost the ngspice process");
  run.cpu_s = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec + usage.ru_stime.tv_usec * 1e-6;
  run.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  write_file_atomic(log_path, run.log);

  // Report a signal or a failed exit
  if (WIFSIGNALED(status)) {
    int signal = WTERMSIG(status);
    const char* name = strsignal(signal);
    throw Killed(deck_path + ": ngspice was killed by signal " + std::to_string(signal) + " (" + (name ? name : "unknown") +
                     ") after " + std::to_string(lines) + " results; its output is in " + log_path,
                 signal, lines);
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

}  // namespace husk::spice
