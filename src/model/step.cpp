// Session steps
#include "model/step.hpp"

#include <filesystem>
#include <iostream>
#include <map>
#include <nlohmann/json.hpp>
#include <set>
#include <sstream>
#include <type_traits>

#include "common/error.hpp"
#include "common/text.hpp"
#include "model/store.hpp"
#include "spice/session.hpp"

namespace fs = std::filesystem;

namespace husk::model {

namespace {

struct StepFiles {
  std::string deck, done, points, caps, log;
  std::string kept_record, kept_points, kept_caps;
  std::string rest_deck, rest_log;

  StepFiles(const std::string& folder, const std::string& name)
      : deck(fs::absolute(folder + "/" + name + ".sp").string()),
        done(folder + "/" + name + ".done"),
        points(folder + "/" + name + ".points.csv"),
        caps(folder + "/" + name + ".caps.csv"),
        log(folder + "/" + name + ".log"),
        kept_record(folder + "/" + name + ".partial.json"),
        kept_points(folder + "/" + name + ".partial.csv"),
        kept_caps(folder + "/" + name + ".partial.caps.csv"),
        rest_deck(fs::absolute(folder + "/" + name + ".rest.sp").string()),
        rest_log(folder + "/" + name + ".rest.log") {}

  void remove_kept() const {
    fs::remove(kept_record);
    fs::remove(kept_points);
    fs::remove(kept_caps);
  }
};

// Results and CPU of the runs a step has had so far
struct Kept {
  spice::Session session;
  double cpu_s = 0, wall_s = 0;
  std::optional<double> setup_cpu_s;
  int runs = 0;

  size_t count() const { return session.points.size() + session.caps.size(); }

  // Add a run's CPU. The set-up is the sum over the runs, and not measured if one run's is not.
  void add(const spice::SessionRun& run, size_t lines) {
    // A run that printed nothing spent all its CPU before the first POINT line
    std::optional<double> setup = run.setup_cpu_s;
    if (!setup && lines == 0) setup = run.cpu_s;
    if (!setup) setup_cpu_s.reset();
    else if (runs == 0) setup_cpu_s = setup;
    else if (setup_cpu_s) *setup_cpu_s += *setup;
    cpu_s += run.cpu_s;
    wall_s += run.wall_s;
    ++runs;
  }
};

nlohmann::json optional_number(const std::optional<double>& value) {
  if (value) return *value;
  return nullptr;
}

template <typename T>
T record_value(const nlohmann::json& record, const std::string& key, const std::string& path) {
  if (!record.contains(key)) fail(path, "no " + key);
  try {
    return record.at(key).get<T>();
  } catch (const nlohmann::json::exception&) {
    fail(path, key + " is not a " + (std::is_same<T, std::string>::value ? "string" : "number"));
  }
}

// Count the POINT and CAP lines of a log as parse_session reads them
std::pair<size_t, size_t> result_counts(const std::string& log) {
  size_t points = 0, caps = 0;
  std::istringstream in(log);
  std::string line;
  while (std::getline(in, line)) {
    auto words = split_ws(line);
    if (words.empty()) continue;
    points += words[0] == "POINT";
    caps += words[0] == "CAP";
  }
  return {points, caps};
}

// Check that each kept row is a point of the deck and is kept once. Rows start on line 2.
template <typename Row>
void check_kept_rows(const std::vector<Row>& rows, const std::set<std::string>& planned, const std::string& path,
                     std::string (*key_of)(const Row&), const std::string& kind) {
  std::set<std::string> seen;
  for (size_t index = 0; index < rows.size(); ++index) {
    std::string key = key_of(rows[index]);
    std::string where = path + ":" + std::to_string(index + 2);
    if (!planned.count(key)) fail(where, "the kept " + kind + " '" + key + "' is not in the step's deck");
    if (!seen.insert(key).second) fail(where, "the " + kind + " '" + key + "' is kept twice");
  }
}

std::string point_key(const spice::Point& point) { return point.key(); }

// Read what a killed run of this deck kept. Files of another deck are discarded with a line,
// and a garbled file throws naming it.
std::optional<Kept> read_kept(const StepFiles& files, const std::string& deck_hash, const spice::DeckPlan& plan,
                              const std::string& kit, const std::string& cell, const std::string& label,
                              const std::string& name) {
  // Drop rows left without their record
  if (!fs::exists(files.kept_record)) {
    if (fs::exists(files.kept_points) || fs::exists(files.kept_caps)) {
      std::cout << label << ": " << name << ", kept rows without " << files.kept_record << " are discarded" << std::endl;
      files.remove_kept();
    }
    return std::nullopt;
  }

  // Read the record
  nlohmann::json record;
  try {
    record = nlohmann::json::parse(read_file(files.kept_record));
  } catch (const nlohmann::json::parse_error& error) {
    fail(files.kept_record, std::string("garbled: ") + error.what());
  }
  if (!record.is_object()) fail(files.kept_record, "garbled: not a JSON object");
  auto hash = record_value<std::string>(record, "deck_fnv1a", files.kept_record);
  auto point_count = record_value<size_t>(record, "points", files.kept_record);
  auto cap_count = record_value<size_t>(record, "caps", files.kept_record);

  // Discard the points of another deck
  if (hash != deck_hash) {
    std::cout << label << ": " << name << ", " << point_count + cap_count << " points kept from a run of another deck ("
              << hash << ") are discarded" << std::endl;
    files.remove_kept();
    return std::nullopt;
  }

  // Read the kept rows and check them against the deck
  Kept kept;
  kept.cpu_s = record_value<double>(record, "cpu_s", files.kept_record);
  kept.wall_s = record_value<double>(record, "wall_s", files.kept_record);
  if (!record.contains("setup_cpu_s")) fail(files.kept_record, "no setup_cpu_s");
  if (!record["setup_cpu_s"].is_null()) kept.setup_cpu_s = record_value<double>(record, "setup_cpu_s", files.kept_record);
  kept.runs = record_value<int>(record, "runs", files.kept_record);
  if (point_count) kept.session.points = read_points_csv(files.kept_points, kit, cell);
  if (cap_count) kept.session.caps = read_caps_csv(files.kept_caps, kit, cell);
  if (kept.session.points.size() != point_count)
    fail(files.kept_points, std::to_string(kept.session.points.size()) + " rows, but " + files.kept_record + " records " +
                                std::to_string(point_count) + "; remove " + files.kept_record + " to run the step from the start");
  if (kept.session.caps.size() != cap_count)
    fail(files.kept_caps, std::to_string(kept.session.caps.size()) + " rows, but " + files.kept_record + " records " +
                              std::to_string(cap_count) + "; remove " + files.kept_record + " to run the step from the start");
  std::set<std::string> planned_points, planned_caps;
  for (auto& point : spice::planned_points(plan)) planned_points.insert(point.key());
  for (auto& cap : spice::planned_caps(plan)) planned_caps.insert(spice::cap_key(cap));
  check_kept_rows(kept.session.points, planned_points, files.kept_points, point_key, "point");
  check_kept_rows(kept.session.caps, planned_caps, files.kept_caps, spice::cap_key, "pin capacitance");
  return kept;
}

// Write what a killed run kept, the record last. Stop signals are held back meanwhile, so that
// a second Ctrl-C cannot leave rows that disagree with their record.
void write_kept(const StepFiles& files, const std::string& deck_hash, const Kept& kept, const std::string& kit,
                const std::string& cell) {
  spice::HeldStopSignals held;
  fs::remove(files.kept_record);
  if (kept.session.points.empty()) fs::remove(files.kept_points);
  else write_file_atomic(files.kept_points, points_csv(kit, cell, kept.session.points));
  if (kept.session.caps.empty()) fs::remove(files.kept_caps);
  else write_file_atomic(files.kept_caps, caps_csv(kit, cell, kept.session.caps));
  nlohmann::json record = {{"deck_fnv1a", deck_hash},
                           {"points", kept.session.points.size()},
                           {"caps", kept.session.caps.size()},
                           {"cpu_s", kept.cpu_s},
                           {"wall_s", kept.wall_s},
                           {"setup_cpu_s", optional_number(kept.setup_cpu_s)},
                           {"runs", kept.runs}};
  write_file_atomic(files.kept_record, record.dump(2) + "\n");
}

}  // namespace

std::string progress_line(const std::string& label, const std::string& step, size_t done, size_t total) {
  return label + ": " + step + ", " + std::to_string(done) + " of " + std::to_string(total) + " points";
}

spice::Session merge_in_deck_order(const spice::DeckPlan& plan, const spice::Session& kept, const spice::Session& rest,
                                   const std::string& where) {
  // Index the results by point
  std::map<std::string, const spice::Point*> points;
  std::map<std::string, const spice::PinCap*> caps;
  for (auto* part : {&kept, &rest}) {
    for (auto& point : part->points)
      if (!points.emplace(point.key(), &point).second) fail(where, "the point '" + point.key() + "' was run twice");
    for (auto& cap : part->caps)
      if (!caps.emplace(spice::cap_key(cap), &cap).second)
        fail(where, "the pin capacitance '" + spice::cap_key(cap) + "' was run twice");
  }

  // Take them in the deck's order
  spice::Session merged;
  for (auto& planned : spice::planned_points(plan)) {
    auto found = points.find(planned.key());
    if (found == points.end()) fail(where, "the point '" + planned.key() + "' is missing");
    if (!found->second) fail(where, "the point '" + planned.key() + "' is twice in the deck");
    merged.points.push_back(*found->second);
    found->second = nullptr;
  }
  for (auto& planned : spice::planned_caps(plan)) {
    auto found = caps.find(spice::cap_key(planned));
    if (found == caps.end()) fail(where, "the pin capacitance '" + spice::cap_key(planned) + "' is missing");
    if (!found->second) fail(where, "the pin capacitance '" + spice::cap_key(planned) + "' is twice in the deck");
    merged.caps.push_back(*found->second);
    found->second = nullptr;
  }

  // Refuse results the deck does not hold
  for (auto& [key, point] : points)
    if (point) fail(where, "the point '" + key + "' is not in the deck");
  for (auto& [key, cap] : caps)
    if (cap) fail(where, "the pin capacitance '" + key + "' is not in the deck");
  return merged;
}

Step run_step(const std::string& folder, const std::string& name, const StepDeck& deck, const std::string& kit,
              const std::string& cell, const std::string& label) {
  StepFiles files(folder, name);
  std::string deck_text = spice::build_arc_deck(deck.plan, deck.template_text, deck.template_name);
  std::string deck_hash = fnv1a_hex(deck_text);
  Step step;

  // Reuse a finished step of the same deck
  if (fs::exists(files.deck) && fs::exists(files.done) && read_file(files.deck) == deck_text) {
    auto done = nlohmann::json::parse(read_file(files.done));
    if (done.value("deck_fnv1a", "") == deck_hash) {
      step.points = read_points_csv(files.points, kit, cell);
      if (fs::exists(files.caps)) step.caps = read_caps_csv(files.caps, kit, cell);
      step.cpu_s = done.at("cpu_s").get<double>();
      step.wall_s = done.at("wall_s").get<double>();
      if (done.contains("setup_cpu_s") && !done["setup_cpu_s"].is_null()) step.setup_cpu_s = done["setup_cpu_s"].get<double>();
      step.reused = true;
      files.remove_kept();
      return step;
    }
  }

  // Write the deck
  fs::remove(files.done);
  write_file_if_changed(files.deck, deck_text);
  size_t total = deck.plan.expected_points() + deck.plan.caps.size();

  // Take the points of a killed run, and write a deck of the rest
  Kept kept;
  auto earlier = read_kept(files, deck_hash, deck.plan, kit, cell, label, name);
  if (earlier) kept = *earlier;
  step.resumed_from = kept.count();
  std::string run_deck = files.deck, run_log = files.log;
  if (earlier && kept.count() < total) {
    std::set<std::string> done_points, done_caps;
    for (auto& point : kept.session.points) done_points.insert(point.key());
    for (auto& cap : kept.session.caps) done_caps.insert(spice::cap_key(cap));
    write_file_atomic(files.rest_deck, spice::build_rest_deck(deck.plan, done_points, done_caps, deck.template_text,
                                                              deck.template_name));
    run_deck = files.rest_deck;
    run_log = files.rest_log;
  }
  if (earlier)
    std::cout << label << ": " << name << ", " << kept.count() << " of " << total << " points kept from a killed run"
              << (kept.count() < total ? ", running the rest from " + run_deck : std::string()) << std::endl;

  // Run ngspice on what is missing, reporting each tenth of a large step
  spice::Session fresh;
  if (kept.count() < total) {
    size_t parts = total >= 200 ? 10 : 1, part = kept.count() * parts / total;
    auto on_lines = [&](size_t lines) {
      size_t done = kept.count() + lines;
      size_t now = done * parts / total;
      if (now <= part) return;
      part = now;
      std::cout << progress_line(label, name, done, total) << std::endl;
    };
    if (parts > 1) std::cout << progress_line(label, name, kept.count(), total) << std::endl;
    spice::SessionRun run;
    try {
      run = spice::run_ngspice(run_deck, folder, run_log, on_lines);
    } catch (const spice::Killed& killed) {
      // Keep every whole result line
      std::string whole = killed.run.log.substr(0, killed.run.log.rfind('\n') + 1);
      auto [points, caps] = result_counts(whole);
      auto done = spice::parse_session(whole, run_deck, points, caps);
      spice::check_log(whole, run_deck);
      kept.session.points.insert(kept.session.points.end(), done.points.begin(), done.points.end());
      kept.session.caps.insert(kept.session.caps.end(), done.caps.begin(), done.caps.end());
      kept.add(killed.run, killed.lines);

      // Say what a re-run does
      std::string where = "no point was done";
      if (kept.count()) {
        write_kept(files, deck_hash, kept, kit, cell);
        where = "the " + std::to_string(kept.count()) + " points done are kept in " +
                (kept.session.points.empty() ? files.kept_caps : files.kept_points) +
                (kept.session.points.empty() || kept.session.caps.empty() ? "" : " and " + files.kept_caps);
      }
      std::string message = "in step " + name + " after " + std::to_string(kept.count()) + " of " + std::to_string(total) +
                            " points; " + where + ", and a re-run resumes " + cell + " at step " + name + " from point " +
                            std::to_string(kept.count() + 1) + " of " + std::to_string(total);
      if (auto* stopped = dynamic_cast<const spice::Stopped*>(&killed))
        throw spice::Stopped(label + ": husk was stopped (signal " + std::to_string(stopped->signal) + ") " + message,
                             stopped->signal, kept.count(), killed.run);
      fail(label, "ngspice was killed (signal " + std::to_string(killed.signal) + ") " + message);
    }

    // Read the results
    size_t points = deck.plan.expected_points() - kept.session.points.size();
    size_t caps = deck.plan.caps.size() - kept.session.caps.size();
    fresh = spice::parse_session(run.log, run_deck, points, caps);
    spice::check_log(run.log, run_deck);
    kept.add(run, points + caps);
  }

  // Keep the points in the deck's order
  auto merged = merge_in_deck_order(deck.plan, kept.session, fresh, files.deck);
  step.points = merged.points;
  step.caps = merged.caps;
  step.cpu_s = kept.cpu_s;
  step.wall_s = kept.wall_s;
  step.setup_cpu_s = kept.setup_cpu_s;
  write_file_atomic(files.points, points_csv(kit, cell, merged.points));
  if (!merged.caps.empty()) write_file_atomic(files.caps, caps_csv(kit, cell, merged.caps));

  // Mark the step done, null for a figure not measured, and drop what a killed run kept
  write_file_atomic(files.done, nlohmann::json{{"deck_fnv1a", deck_hash},
                                               {"cpu_s", kept.cpu_s},
                                               {"wall_s", kept.wall_s},
                                               {"setup_cpu_s", optional_number(kept.setup_cpu_s)},
                                               {"runs", kept.runs}}
                                        .dump() + "\n");
  files.remove_kept();
  return step;
}

}  // namespace husk::model
