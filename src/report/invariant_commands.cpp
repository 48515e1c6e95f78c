// Invariant checks
#include "report/invariant_commands.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <set>

#include "common/text.hpp"
#include "liberty/tables.hpp"
#include "liberty/writer.hpp"
#include "model/aged.hpp"
#include "model/kit.hpp"
#include "model/library.hpp"
#include "model/store.hpp"
#include "report/checks.hpp"
#include "report/group_walk.hpp"
#include "stress/spec.hpp"

namespace fs = std::filesystem;

namespace husk::report {

namespace {

// Count the grid points where x = 0 is not the largest fresh delay and the largest fresh slew
// over the states.
int fresh_mismatches(const std::string& where, const model::ArcEdgeModel& arc) {
  int broken = 0;
  model::Table delay, slew;
  arc.tables(0.0, delay, slew);
  for (long i = 0; i < delay.values.rows(); ++i)
    for (long j = 0; j < delay.values.cols(); ++j) {
      double want = arc.states[0].fresh_delay.values(i, j), want_slew = arc.states[0].fresh_slew.values(i, j);
      for (size_t state = 1; state < arc.states.size(); ++state) {
        want = std::max(want, arc.states[state].fresh_delay.values(i, j));
        want_slew = std::max(want_slew, arc.states[state].fresh_slew.values(i, j));
      }
      if (delay.values(i, j) != want || slew.values(i, j) != want_slew) {
        std::cout << "FAIL " << where << ": x = 0 is not the fresh table at (" << i << ", " << j << ")\n";
        ++broken;
      }
    }
  return broken;
}

}  // namespace

int invariants(const InvariantsOptions& options) {
  // Remove the old listings first, so a run that stops early leaves none behind
  fs::remove(options.listed);
  fs::remove(options.group_listed);

  auto kit = model::open_kit(options.cells, options.kit);
  auto spec = stress::read_spec(options.spec);
  auto rows = parse_pending(read_file(options.pending), options.pending);
  int broken = 0;
  std::string listed =
      "| kit | cell | arc | edge | least D (ps) | of fresh delay | at slew (ps) | load (fF) | x |\n|---|---|---|---|---|---|---|---|---|\n";
  std::set<std::string> listed_keys;
  std::vector<GroupFall> group_listed;
  std::vector<double> xs;
  for (int i = 0; i <= 128; ++i) xs.push_back(i / 128.0);

  for (auto& cell : kit.config.chosen(options.cells_only)) {
    auto plan = model::plan_cell(kit.config, options.kit, cell, kit.library, kit.header);
    auto model = model::read_session_model(plan, options.runs + "/" + cell, spec);

    // Walk each active group's x with the others held. A fall needs its pending row.
    auto falls = group_falls(options.kit, model, rows);
    std::cout << options.kit << " " << cell << ": " << falls.size() << " falls along one group's x\n";
    for (auto& fall : falls) {
      group_listed.push_back(fall);
      if (fall.listed) continue;
      std::cout << "FAIL " << fall.key << ": " << options.kit << " " << cell << " " << fall.arc << " " << fall.out_edge
                << " state " << fall.state << ", delay falls " << g4(fall.fall_s * 1e12) << " ps along group " << fall.group
                << " with the others held at x = " << exact(fall.held) << ", at slew " << ps(fall.slew_s) << " ps, load "
                << g4(fall.load_f * 1e15) << " fF, x = " << exact(fall.x) << " (" << fall.walks << " walks fall); no row in "
                << options.pending << "\n";
      ++broken;
    }
    for (auto& arc : model.arcs) {
      std::string arc_name = arc.related_pin + "-" + arc.pin;
      std::string where = options.kit + " " + cell + " " + arc_name + " " + arc.out_edge;

      // Check that alpha = 0 reproduces the fresh tables bit for bit
      broken += fresh_mismatches(where, arc);

      // Check that delay never falls as x rises on a pMOS-driven edge; find the least D elsewhere
      double least = 0, least_fresh = 1, least_slew = 0, least_load = 0, least_x = 0;
      for (auto& state : arc.states)
        for (double slew : model.grid.slews_s)
          for (double load : model.grid.loads_f) {
            double previous = state.delay(slew, load, 0), fresh = previous;
            for (double x : xs) {
              double delay = state.delay(slew, load, x);
              if (arc.pmos_driven && delay < previous) {
                std::cout << "FAIL " << where << " state " << state.state << ": delay falls from " << previous * 1e12
                          << " to " << delay * 1e12 << " ps at x = " << x << ", slew " << slew * 1e12 << " ps, load "
                          << load * 1e15 << " fF\n";
                ++broken;
                break;
              }
              previous = delay;
              if (!arc.pmos_driven && delay - fresh < least) {
                least = delay - fresh;
                least_fresh = fresh;
                least_slew = slew;
                least_load = load;
                least_x = x;
              }
            }
          }

      // List an nMOS-only fall that ages faster; it needs its pending row
      if (arc.pmos_driven || least >= 0) continue;
      std::string key = nmos_fall_key(options.kit, cell, arc_name);
      listed_keys.insert(key);
      listed += "| " + options.kit + " | " + cell + " | " + arc_name + " | " + arc.out_edge + " | " + ps(least) + " | " +
                of_fresh_text(least, least_fresh) + " | " + ps(least_slew) + " | " + g4(least_load * 1e15) + " | " +
                exact(least_x) + " |\n";
      if (!rows.count(key)) {
        std::cout << "FAIL " << key << ": an output fall through nMOS alone ages faster (least D " << ps(least)
                  << " ps) and has no row in " << options.pending << "\n";
        ++broken;
      }
    }
  }

  write_file_atomic(options.listed, listing_title("Output falls through nMOS alone that age faster, " + options.kit + ", " + spec.name, broken) +
                                        "\n\nWritten by `husk invariants --kit " + options.kit + " --spec " + options.spec +
                                        "`; D is aged minus fresh delay, least over the grid and x in [0, 1]; of fresh delay is \"-\" where the fresh delay is not positive.\n\n" + listed);
  write_file_atomic(options.group_listed,
                    listing_title("Delay falls along one stress group's x, " + options.kit + ", " + spec.name, broken) +
                        "\n\nWritten by `husk invariants --kit " + options.kit + " --spec " + options.spec + "` from the sessions in " +
                        options.runs + ". Each active group's x steps from 0 to 1 in 1/" + std::to_string(walk_steps) +
                        " with every other active group held at 0, 0.5 and 1. The walks run at every grid point of every "
                        "pMOS-driven side state with two or more active groups, and of the timing group's worst delay over "
                        "its states (state worst). A fall is measured below the highest delay earlier in the same walk. Each "
                        "row gives the largest fall of its state and group, and \"of delay\" is that fall over the delay it "
                        "fell from.\n\n" +
                        (group_listed.empty() ? std::string("No walk falls.\n") : group_falls_table(group_listed)));
  std::cout << options.kit << ": invariants " << (broken ? "broken in " + std::to_string(broken) + " places" : "hold")
            << "; " << listed_keys.size() << " output falls listed in " << options.listed << ", " << group_listed.size()
            << " group falls in " << options.group_listed << "\n";
  return broken ? 1 : 0;
}

Command add_invariants(CLI::App& husk) {
  auto options = std::make_shared<InvariantsOptions>();
  auto* app = husk.add_subcommand("invariants", "alpha = 0 is the fresh table; delay never falls on pMOS-driven entries, along uniform x or one group's x");
  add_cells_option(app, options->cells);
  app->add_option("--kit", options->kit)->required();
  app->add_option("--spec", options->spec)->required();
  app->add_option("--runs", options->runs, "folder of the cells' session folders")->required();
  app->add_option("--pending", options->pending)->capture_default_str();
  app->add_option("--listed", options->listed, "where to write the output falls that age faster")->required();
  app->add_option("--group-listed", options->group_listed, "where to write the falls along one stress group's x")->required();
  app->add_option("--cells-only", options->cells_only, "the cells to check (short names); default: every cell of --cells");
  return bind(app, options, invariants);
}

int alpha_zero_check(const AlphaZeroOptions& options) {
  auto kit = model::open_kit(options.cells, options.kit);
  auto spec = stress::read_spec(options.spec);
  const auto& kit_config = kit.config.kit(options.kit);
  std::string lef_text = read_file(kit_config.lef);
  std::vector<model::BuiltCell> built;
  for (auto& cell : kit.config.chosen(options.cells_only))
    built.push_back(model::build_cell(kit, options.kit, options.runs, spec, cell, lef_text));

  // Read back the written fresh library
  auto fresh_library = liberty::read(options.lib);
  auto fresh = liberty::timing_tables(fresh_library, liberty::read_header(fresh_library, options.lib), options.lib);

  // Write, read back and compare an aged library at alpha 0 for every age
  fs::create_directories(options.work);
  int differ = 0;
  for (double age : spec.ages_of_horizon) {
    auto library = model::compose_library(kit, kit_config, spec, built, 0.0, age,
                                          "husk alpha-zero-check --kit " + options.kit + " --spec " + options.spec);
    std::string path = options.work + "/" + library.name + ".lib";
    write_file_atomic(path, liberty::write_liberty(library));
    auto back = liberty::read(path);
    auto aged = liberty::timing_tables(back, liberty::read_header(back, path), path);
    auto differences = liberty::table_differences(fresh, aged);
    for (auto& difference : differences) std::cout << "FAIL " << path << ": " << difference << "\n";
    std::cout << path << ": " << aged.size() << " tables at alpha 0, " << differences.size() << " differ from "
              << options.lib << "\n";
    differ += static_cast<int>(differences.size());
  }
  return differ ? 1 : 0;
}

Command add_alpha_zero_check(CLI::App& husk) {
  auto options = std::make_shared<AlphaZeroOptions>();
  auto* app = husk.add_subcommand("alpha-zero-check",
                                  "aged Liberty written at alpha 0 for every age, read back: equal to the fresh one, table for table");
  add_cells_option(app, options->cells);
  app->add_option("--kit", options->kit)->required();
  app->add_option("--spec", options->spec)->required();
  app->add_option("--runs", options->runs, "folder of the cells' session folders")->required();
  app->add_option("--lib", options->lib, "the written fresh Liberty")->required();
  app->add_option("--cells-only", options->cells_only, "the cells the fresh library holds (short names); default: every cell of --cells");
  app->add_option("--work", options->work, "where the alpha-0 libraries are written")->required();
  return bind(app, options, alpha_zero_check);
}

}  // namespace husk::report
