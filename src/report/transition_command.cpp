// Transition check
#include "report/transition_command.hpp"

#include <iostream>
#include <regex>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/header.hpp"
#include "liberty/parser.hpp"
#include "liberty/tables.hpp"
#include "model/characterise.hpp"
#include "report/transition.hpp"
#include "spice/session.hpp"

namespace husk::report {

namespace {

// Runs of one machine's ngspice agree far closer than this; a changed deck, netlist or model
// moves them by more.
constexpr double record_tolerance_s = 0.05e-12;

}  // namespace

int transition_check(const TransitionOptions& options) {
  auto config = model::read_cells_config(options.cells);
  auto library = liberty::read(options.lib);
  auto header = liberty::read_header(library, options.lib);

  // Read the table that the hand deck names
  std::string text = read_file(options.deck);
  std::smatch match;
  if (!std::regex_search(text, match, std::regex(R"(\* judged: cell (\S+) pin (\S+) related (\S+) table (\S+))")))
    fail(options.deck, "no '* judged:' line naming the table");
  std::string cell = match[1], pin = match[2], related = match[3], kind = match[4];
  auto table = liberty::find_table(library, header, cell, pin, related, kind, options.lib);

  // Run the hand deck
  std::cout << "transition-check: running " << options.deck << " on " << options.netlist << "\n" << std::flush;
  auto [deck_path, log] = spice::run_hand_deck(text, options.deck, config.models, options.netlist, options.work, "transition");
  auto runs = read_state_runs(log, header.nom_voltage, deck_path);

  // Keep the runs, or hold them to their record
  int failures = 0;
  if (!options.write_values.empty()) {
    write_file_atomic(options.values, state_runs_text(runs, options.deck, options.write_values));
    std::cout << "transition-check: wrote " << runs.size() << " runs to " << options.values << "\n";
  } else {
    auto record = read_state_runs_record(read_file(options.values), options.values);
    auto differences = state_run_differences(record, runs, record_tolerance_s);
    for (auto& line : differences) std::cout << "FAIL record " << options.values << ": " << line << "\n";
    if (!differences.empty())
      std::cout << "the record differs from this run; write it again with make transition-values\n";
    failures += static_cast<int>(differences.size());
  }

  // List every run
  std::cout << "\n| state | slew (ps) | load (fF) | delay (ps) | transition (ps) |\n|---|---|---|---|---|\n";
  for (auto& one : runs)
    std::cout << "| " << one.state << " | " << ps(one.slew_s) << " | " << g4(one.load_f * 1e15) << " | " << ps(one.delay_s)
              << " | " << ps(one.transition_s) << " |\n";

  // Judge each entry against its slowest state
  auto verdicts = judge_transitions(runs, table, options.deck);
  std::cout << "\n" << cell << " " << related << "->" << pin << " " << kind << " of " << options.lib
            << " against the run of the slowest side state:\n\n"
            << "| slew (ps) | load (fF) | slowest state | its delay (ps) | its transition (ps) | table (ps) | error (%) | of bound |\n"
            << "|---|---|---|---|---|---|---|---|\n";
  const TransitionVerdict* worst = nullptr;
  for (auto& verdict : verdicts) {
    std::cout << "| " << ps(verdict.slew_s) << " | " << g4(verdict.load_f * 1e15) << " | " << verdict.slowest << " | "
              << ps(verdict.delay_s) << " | " << ps(verdict.run_s) << " | " << ps(verdict.table_s) << " | "
              << g4(100 * verdict.error) << " | " << g4(verdict.of_bound) << (verdict.pass ? "" : " FAIL") << " |\n";
    if (!verdict.pass) ++failures;
    if (!worst || verdict.of_bound > worst->of_bound) worst = &verdict;
  }
  std::cout << "\ntransition-check: " << verdicts.size() << " entries, worst " << g4(worst->of_bound) << " of the bound ("
            << g4(100 * worst->error) << "%) at slew " << ps(worst->slew_s) << " ps, load " << g4(worst->load_f * 1e15)
            << " fF; " << (failures ? "FAIL" : "pass") << "\n";
  return failures ? 1 : 0;
}

Command add_transition_check(CLI::App& husk) {
  auto options = std::make_shared<TransitionOptions>();
  auto* app = husk.add_subcommand("transition-check", "a transition table against the direct run of the slowest side state");
  add_cells_option(app, options->cells);
  app->add_option("--deck", options->deck, "the hand deck, with a '* judged:' line")->required();
  app->add_option("--values", options->values, "the committed record of its runs")->required();
  app->add_option("--lib", options->lib)->required();
  app->add_option("--netlist", options->netlist, "the cell's netlist with its NBTI sources at 0 V")->required();
  app->add_option("--work", options->work, "run folder")->required();
  app->add_option("--write-values", options->write_values, "write the record afresh, naming the run that made it");
  return bind(app, options, transition_check);
}

}  // namespace husk::report
