// husk
#include <CLI/CLI.hpp>
#include <iostream>
#include <vector>

#include "activity/commands.hpp"
#include "common/command.hpp"
#include "common/error.hpp"
#include "model/commands.hpp"
#include "model/form_commands.hpp"
#include "model/library.hpp"
#include "report/invariant_commands.hpp"
#include "report/map_command.hpp"
#include "report/pending_command.hpp"
#include "report/pin_cap_command.hpp"
#include "report/ramp_command.hpp"
#include "report/stress_commands.hpp"
#include "report/transition_command.hpp"
#include "spice/commands.hpp"
#include "spice/session.hpp"
#include "switch/commands.hpp"
#include "switch/report_command.hpp"

int main(int argc, char** argv) {
  CLI::App husk{"husk: aged static timing against aged transistor-level runs, on sky130"};
  husk.require_subcommand(1);

  // Add the stages in the order of the flow, then the checks
  std::vector<husk::Command> commands = {
      husk::spice::add_extract(husk),           husk::spice::add_netlist(husk),
      husk::model::add_deck(husk),              husk::model::add_session(husk),
      husk::model::add_library(husk),           husk::report::add_vth_check(husk),
      husk::report::add_stress_sample(husk),    husk::report::add_stress_check(husk),
      husk::report::add_map_check(husk),        husk::report::add_invariants(husk),
      husk::report::add_ramp_check(husk),       husk::report::add_transition_check(husk),
      husk::report::add_pin_cap_check(husk),    husk::report::add_alpha_zero_check(husk),
      husk::report::add_pending_check(husk),    husk::activity::add_mapped_check(husk),
      husk::activity::add_activity(husk),       husk::activity::add_saif_check(husk),
      husk::switch_level::add_pmos_alpha(husk), husk::switch_level::add_switch_case(husk),
      husk::switch_level::add_stress_report(husk), husk::model::add_model_form(husk),
      husk::model::add_model_form_report(husk), husk::model::add_group_grid_compare(husk),
  };

  try {
    husk.parse(argc, argv);
  } catch (const CLI::ParseError& e) {
    return husk.exit(e);
  }

  // Run the one subcommand given
  try {
    for (auto& command : commands)
      if (command.app->parsed()) return command.run();
  } catch (const husk::spice::Stopped& e) {
    std::cerr << "husk: " << e.what() << "\n";
    return e.exit_code();
  } catch (const husk::Error& e) {
    std::cerr << "husk: " << e.what() << "\n";
    return 1;
  } catch (const std::exception& e) {
    std::cerr << "husk: unexpected: " << e.what() << "\n";
    return 2;
  }
  return 1;
}
