// Transition of the slowest side state
#include "report/transition.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"
#include "model/refine.hpp"

namespace husk::report {

namespace {

const char* const measured_keys[] = {"slew", "load", "delay", "transition"};

bool same(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); }

std::string entry_text(double slew_s, double load_f) {
  return "slew " + ps(slew_s) + " ps, load " + g4(load_f * 1e15) + " fF";
}

std::string run_text(const StateRun& run) { return run.state + " at " + entry_text(run.slew_s, run.load_f); }

}  // namespace

std::vector<StateRun> read_state_runs(const std::string& log, double vdd, const std::string& where) {
  std::vector<StateRun> runs;
  std::istringstream in(log);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    auto words = split_ws(line);
    if (words.empty() || words[0] != "RUN") continue;
    std::string at = where + ", log line " + std::to_string(number);

    // Read the measured values and the side pins
    std::map<std::string, double> measured;
    std::map<std::string, bool> side;
    for (size_t w = 1; w < words.size(); ++w) {
      auto equals = words[w].find('=');
      if (equals == std::string::npos || equals == 0) fail(at, "'" + words[w] + "' is not NAME=VALUE");
      std::string name = words[w].substr(0, equals), value = words[w].substr(equals + 1);
      if (value.empty()) fail(at, name + " missing (a meas failed)");
      double parsed = parse_number(value, at + ", " + name);
      bool is_measured = std::find(std::begin(measured_keys), std::end(measured_keys), name) != std::end(measured_keys);
      if (measured.count(name) || side.count(name)) fail(at, name + " given twice");
      if (is_measured) {
        measured[name] = parsed;
      } else if (parsed == 0 || std::fabs(parsed - vdd) <= 1e-9 * vdd) {
        side[name] = parsed != 0;
      } else {
        fail(at, "side pin " + name + " at " + value + " V, neither 0 nor " + exact(vdd));
      }
    }
    for (auto key : measured_keys)
      if (!measured.count(key)) fail(at, std::string("no ") + key + "=");
    if (side.empty()) fail(at, "no side pin");

    // Name the state as the session does
    StateRun run;
    for (auto& [pin, high] : side) run.state += (run.state.empty() ? "" : "&") + pin + (high ? "=1" : "=0");
    run.slew_s = measured["slew"];
    run.load_f = measured["load"];
    run.delay_s = measured["delay"];
    run.transition_s = measured["transition"];
    if (!(run.slew_s > 0) || !(run.load_f > 0) || !(run.transition_s > 0)) fail(at, "slew, load and transition must be positive");
    for (auto& other : runs)
      if (other.state == run.state && same(other.slew_s, run.slew_s) && same(other.load_f, run.load_f))
        fail(at, "run " + run_text(run) + " given twice");
    runs.push_back(run);
  }
  if (runs.empty()) fail(where, "no RUN line");
  return runs;
}

std::vector<TransitionVerdict> judge_transitions(const std::vector<StateRun>& runs, const model::Table& table,
                                                 const std::string& where) {
  if (runs.empty()) fail(where, "no runs to judge");
  table.check(where);

  // Gather the runs of each entry, in order
  std::vector<std::vector<const StateRun*>> entries;
  for (auto& run : runs) {
    auto it = std::find_if(entries.begin(), entries.end(), [&](const std::vector<const StateRun*>& entry) {
      return same(entry.front()->slew_s, run.slew_s) && same(entry.front()->load_f, run.load_f);
    });
    if (it == entries.end()) entries.push_back({&run});
    else it->push_back(&run);
  }

  // Hold every entry to the first entry's side states
  std::set<std::string> states;
  for (auto* run : entries.front()) states.insert(run->state);
  if (states.size() < 2) fail(where, "fewer than two side states at " + entry_text(runs[0].slew_s, runs[0].load_f));
  std::vector<TransitionVerdict> verdicts;
  for (auto& entry : entries) {
    std::set<std::string> these;
    for (auto* run : entry) these.insert(run->state);
    std::string at = entry_text(entry.front()->slew_s, entry.front()->load_f);
    if (these != states) fail(where, "the side states at " + at + " are not those of the first entry");
    if (entry.front()->slew_s < table.index_1.front() || entry.front()->slew_s > table.index_1.back() ||
        entry.front()->load_f < table.index_2.front() || entry.front()->load_f > table.index_2.back())
      fail(where, at + " lies outside the table's indices");

    // Judge against the slowest state, or against each state that ties with it
    double slowest = 0;
    for (auto* run : entry) slowest = std::max(slowest, run->delay_s);
    double table_s = table(entry.front()->slew_s, entry.front()->load_f);
    TransitionVerdict verdict;
    bool first = true;
    for (auto* run : entry) {
      if (run->delay_s != slowest) continue;
      double miss = std::fabs(table_s - run->transition_s) / model::between_bound_s(run->transition_s);
      if (!first && miss <= verdict.of_bound) continue;
      verdict = {run->slew_s, run->load_f, run->state, run->delay_s, run->transition_s, table_s,
                 (table_s - run->transition_s) / run->transition_s, miss, miss <= 1.0};
      first = false;
    }
    verdicts.push_back(verdict);
  }
  return verdicts;
}

std::string state_runs_text(const std::vector<StateRun>& runs, const std::string& deck, const std::string& run_words) {
  std::string text = "# Direct ngspice runs of " + deck + ", written by `" + run_words + "`; do not edit.\n";
  text += "# Seconds and farads; each run is one table entry in one side state.\n";
  text += "deck = \"" + deck + "\"\n";
  for (auto& run : runs) {
    text += "\n[[run]]\nstate = \"" + run.state + "\"\n";
    text += "slew_s = " + exact(run.slew_s) + "\nload_f = " + exact(run.load_f) + "\n";
    text += "delay_s = " + exact(run.delay_s) + "\ntransition_s = " + exact(run.transition_s) + "\n";
  }
  return text;
}

std::vector<StateRun> read_state_runs_record(const std::string& text, const std::string& source) {
  toml::table document;
  try {
    document = toml::parse(text, source);
  } catch (const toml::parse_error& error) {
    fail(source + ":" + std::to_string(error.source().begin.line), std::string(error.description()));
  }
  auto* list = document["run"].as_array();
  if (!list || list->empty()) fail(source, "no [[run]]");
  std::vector<StateRun> runs;
  for (auto& node : *list) {
    auto* row = node.as_table();
    std::string at = source + ":" + std::to_string(node.source().begin.line);
    if (!row) fail(at, "a run is not a table");
    auto value = [&](const char* key) {
      auto found = (*row)[key].value<double>();
      if (!found || !std::isfinite(*found)) fail(at, std::string("no number ") + key);
      return *found;
    };
    auto state = (*row)["state"].value<std::string>();
    if (!state || state->empty()) fail(at, "no state");
    runs.push_back({*state, value("slew_s"), value("load_f"), value("delay_s"), value("transition_s")});
  }
  return runs;
}

std::vector<std::string> state_run_differences(const std::vector<StateRun>& record, const std::vector<StateRun>& run,
                                               double tolerance_s) {
  std::vector<std::string> out;
  auto find = [](const std::vector<StateRun>& runs, const StateRun& wanted) -> const StateRun* {
    for (auto& one : runs)
      if (one.state == wanted.state && same(one.slew_s, wanted.slew_s) && same(one.load_f, wanted.load_f)) return &one;
    return nullptr;
  };
  for (auto& kept : record) {
    auto* fresh = find(run, kept);
    if (!fresh) {
      out.push_back(run_text(kept) + ": in the record, not in this run");
      continue;
    }
    if (std::fabs(fresh->delay_s - kept.delay_s) > tolerance_s)
      out.push_back(run_text(kept) + ": delay " + ps(fresh->delay_s) + " ps, recorded " + ps(kept.delay_s) + " ps");
    if (std::fabs(fresh->transition_s - kept.transition_s) > tolerance_s)
      out.push_back(run_text(kept) + ": transition " + ps(fresh->transition_s) + " ps, recorded " + ps(kept.transition_s) +
                    " ps");
  }
  for (auto& fresh : run)
    if (!find(record, fresh)) out.push_back(run_text(fresh) + ": in this run, not in the record");
  return out;
}

}  // namespace husk::report
