// Session steps
#include "model/step.hpp"

#include <filesystem>
#include <iostream>
#include <nlohmann/json.hpp>
#include <regex>

#include "common/error.hpp"
#include "common/text.hpp"
#include "model/store.hpp"
#include "spice/session.hpp"

namespace fs = std::filesystem;

namespace husk::model {

std::string progress_line(const std::string& label, const std::string& step, size_t done, size_t total) {
  return label + ": " + step + ", " + std::to_string(done) + " of " + std::to_string(total) + " points";
}

Step run_step(const std::string& folder, const std::string& name, const std::string& deck_text, const std::string& kit,
              const std::string& cell, const std::string& label) {
  std::string deck_path = fs::absolute(folder + "/" + name + ".sp").string();
  std::string done_path = folder + "/" + name + ".done";
  std::string points_path = folder + "/" + name + ".points.csv";
  std::string caps_path = folder + "/" + name + ".caps.csv";
  Step step;

  // Reuse a finished step of the same deck
  if (fs::exists(deck_path) && fs::exists(done_path) && read_file(deck_path) == deck_text) {
    auto done = nlohmann::json::parse(read_file(done_path));
    if (done.value("deck_fnv1a", "") == fnv1a_hex(deck_text)) {
      step.points = read_points_csv(points_path, kit, cell);
      if (fs::exists(caps_path)) step.caps = read_caps_csv(caps_path, kit, cell);
      step.cpu_s = done.at("cpu_s").get<double>();
      step.wall_s = done.at("wall_s").get<double>();
      if (done.contains("setup_cpu_s") && !done["setup_cpu_s"].is_null()) step.setup_cpu_s = done["setup_cpu_s"].get<double>();
      step.reused = true;
      return step;
    }
  }

  // Write the deck
  fs::remove(done_path);
  write_file_if_changed(deck_path, deck_text);
  std::smatch match;
  if (!std::regex_search(deck_text, match, std::regex(R"(One session: (\d+) POINT lines, (\d+) CAP lines)")))
    fail(deck_path, "the deck does not say how many POINT and CAP lines it prints");
  size_t points = std::stoul(match[1]), caps = std::stoul(match[2]), total = points + caps;

  // Run ngspice, reporting each tenth of a large step
  size_t parts = total >= 200 ? 10 : 1, part = 0;
  auto on_lines = [&](size_t done) {
    size_t now = total ? done * parts / total : 0;
    if (now <= part) return;
    part = now;
    std::cout << progress_line(label, name, done, total) << std::endl;
  };
  if (parts > 1) std::cout << progress_line(label, name, 0, total) << std::endl;
  spice::SessionRun run;
  try {
    run = spice::run_ngspice(deck_path, folder, folder + "/" + name + ".log", on_lines);
  } catch (const spice::Killed& killed) {
    fail(label, "ngspice was killed (signal " + std::to_string(killed.signal) + ") in step " + name + " after " +
                    std::to_string(killed.lines) + " of " + std::to_string(total) +
                    " points; the steps that finished are kept in " + folder + ", and a re-run resumes " + cell +
                    " at this step");
  }

  // Keep the points
  auto session = spice::parse_session(run.log, deck_path, points, caps);
  spice::check_log(run.log, deck_path);
  step.points = session.points;
  step.caps = session.caps;
  step.cpu_s = run.cpu_s;
  step.wall_s = run.wall_s;
  step.setup_cpu_s = run.setup_cpu_s;
  write_file_atomic(points_path, points_csv(kit, cell, session.points));
  if (caps) write_file_atomic(caps_path, caps_csv(kit, cell, session.caps));

  // Mark the step done, null for a figure not measured
  nlohmann::json setup = nullptr;
  if (run.setup_cpu_s) setup = *run.setup_cpu_s;
  write_file_atomic(done_path, nlohmann::json{{"deck_fnv1a", fnv1a_hex(deck_text)}, {"cpu_s", run.cpu_s}, {"wall_s", run.wall_s},
                                              {"setup_cpu_s", setup}}.dump() + "\n");
  return step;
}

}  // namespace husk::model
