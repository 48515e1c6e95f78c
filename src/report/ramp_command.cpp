// Ramp check
#include "report/ramp_command.hpp"

#include <cmath>
#include <iostream>
#include <regex>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/header.hpp"
#include "liberty/parser.hpp"
#include "liberty/tables.hpp"
#include "model/characterise.hpp"
#include "report/checks.hpp"
#include "spice/measure.hpp"
#include "spice/session.hpp"

namespace husk::report {

int ramp_check(const RampOptions& options) {
  auto config = model::read_cells_config(options.cells);
  auto library = liberty::read(options.lib);
  auto header = liberty::read_header(library, options.lib);

  // Read the entry that the hand deck names
  std::string text = read_file(options.deck);
  std::smatch match;
  if (!std::regex_search(text, match, std::regex(R"(\* entry: cell (\S+) pin (\S+) related (\S+) table (\S+) slew_ns (\S+) load_pf (\S+) tolerance_pct (\S+))")))
    fail(options.deck, "no '* entry:' line naming the table entry");
  std::string cell = match[1], pin = match[2], related = match[3], kind = match[4];
  double slew = std::stod(match[5]) * 1e-9, load = std::stod(match[6]) * 1e-12, tolerance = std::stod(match[7]) / 100;
  auto table = liberty::find_table(library, header, cell, pin, related, kind, options.lib);

  // Take the table's own number: the entry must be a grid point
  bool on_grid = false;
  for (double grid_slew : table.index_1)
    for (double grid_load : table.index_2)
      on_grid |= std::fabs(grid_slew - slew) <= 1e-6 * slew && std::fabs(grid_load - load) <= 1e-6 * load;
  if (!on_grid) fail(options.deck, "the entry is not a grid point of " + options.lib);
  double listed = table(slew, load);

  // Run the hand deck
  auto [deck_path, log] = spice::run_hand_deck(text, options.deck, config.models, options.netlist, options.work, "ramp");
  double right = spice::named_value(log, "derate_075", deck_path);
  double none = spice::named_value(log, "derate_100", deck_path);
  double twice = spice::named_value(log, "derate_05625", deck_path);

  // Judge the entry
  auto verdict = ramp_verdict(listed, right, none, twice, tolerance);
  std::cout << cell << " " << related << "->" << pin << " " << kind << " at slew " << slew * 1e12 << " ps, load "
            << load * 1e15 << " fF: Liberty " << listed * 1e12 << " ps; hand deck, 0.75 ramp " << right * 1e12
            << " ps (error " << verdict.error * 100 << "%, allowed " << tolerance * 100 << "%); derate left out "
            << none * 1e12 << " ps, applied twice " << twice * 1e12 << " ps\n";
  if (!verdict.pass) {
    std::cout << verdict.why << "\n";
    return 1;
  }
  return 0;
}

Command add_ramp_check(CLI::App& husk) {
  auto options = std::make_shared<RampOptions>();
  auto* app = husk.add_subcommand("ramp-check", "second computation: one Liberty entry against a hand deck with its ramp");
  add_cells_option(app, options->cells);
  app->add_option("--lib", options->lib)->required();
  app->add_option("--deck", options->deck, "the hand deck, with a '* entry:' line")->required();
  app->add_option("--netlist", options->netlist)->required();
  app->add_option("--work", options->work, "run folder")->required();
  return bind(app, options, ramp_check);
}

}  // namespace husk::report
