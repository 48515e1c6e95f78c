// Session commands
#include "model/commands.hpp"

#include <filesystem>
#include <iostream>
#include <limits>
#include <nlohmann/json.hpp>

#include "common/error.hpp"
#include "common/text.hpp"
#include "model/characterise.hpp"
#include "model/groups.hpp"
#include "model/kit.hpp"
#include "model/refine.hpp"
#include "model/step.hpp"
#include "model/store.hpp"
#include "spice/deck.hpp"
#include "spice/stress.hpp"
#include "stress/spec.hpp"

namespace fs = std::filesystem;

namespace husk::model {

namespace {

// The plan and base deck of a cell as `husk deck` and `husk session` both see them.
struct CellDeck {
  Kit kit;
  stress::Spec spec;
  CellPlan plan;
  spice::DeckPlan deck;
};

CellDeck cell_deck(const std::string& cells, const std::string& kit, const std::string& cell, const std::string& spec,
                   const std::string& netlist_path, int grid_slews, int grid_loads, const std::string& group_grid_name) {
  CellDeck c;
  c.kit = open_kit(cells, kit);
  c.spec = stress::read_spec(spec);
  c.plan = plan_cell(c.kit.config, kit, cell, c.kit.library, c.kit.header);
  c.plan.grid = fresh_grid(c.plan.max_capacitance_f, grid_slews, grid_loads);
  auto netlist = read_netlist(netlist_path, c.plan.full_name);
  assign_groups(c.plan, spice::without_nbti_sources(netlist));
  c.deck = deck_plan(c.plan, c.kit.header, c.spec, c.kit.config.models, c.kit.config.process,
                     fs::absolute(netlist_path).string(), netlist.ports, spice::nbti_sources_of(netlist),
                     group_grid(c.plan.grid, group_grid_kind(group_grid_name)));
  return c;
}

std::string grid_text(const Grid& grid) {
  return std::to_string(grid.slews_s.size()) + "x" + std::to_string(grid.loads_f.size());
}

}  // namespace

int deck(const DeckOptions& options) {
  auto c = cell_deck(options.cells, options.kit, options.cell, options.spec, options.netlist, options.grid_slews,
                     options.grid_loads, options.group_grid);
  std::string text = spice::build_arc_deck(c.deck, read_file(options.deck_template), options.deck_template);
  write_file_if_changed(options.out, text);
  return 0;
}

Command add_deck(CLI::App& husk) {
  auto options = std::make_shared<DeckOptions>();
  auto* app = husk.add_subcommand("deck", "write a cell's session deck from decks/arc.sp");
  add_cells_option(app, options->cells);
  app->add_option("--kit", options->kit)->required();
  app->add_option("--cell", options->cell)->required();
  app->add_option("--spec", options->spec)->required();
  app->add_option("--netlist", options->netlist, "the cell with V<dev>_nbti sources")->required();
  app->add_option("--template", options->deck_template)->capture_default_str();
  app->add_option("--out", options->out)->required();
  app->add_option("--grid-slews", options->grid_slews, "geometric slews of the base grid, before the extra top row")->capture_default_str();
  app->add_option("--grid-loads", options->grid_loads, "geometric loads of the base grid")->capture_default_str();
  app->add_option("--group-grid", options->group_grid, "grid of the single-group and ray lines: whole (the base grid), slews (every base slew by 4 loads) or sub (4 x 4)")->capture_default_str();
  return bind(app, options, deck);
}

int session(const SessionOptions& options) {
  auto c = cell_deck(options.cells, options.kit, options.cell, options.spec, options.netlist, options.grid_slews,
                     options.grid_loads, options.group_grid);
  const std::string& name = c.plan.full_name;
  std::string folder = folder_of(options.deck);
  std::string template_text = read_file(options.deck_template);

  // Run the deck that husk deck wrote
  std::string base_text = read_file(options.deck);
  if (base_text != spice::build_arc_deck(c.deck, template_text, options.deck_template))
    fail(options.deck, "the deck is not the one that husk deck writes for this cell, spec and netlist; run husk deck again");
  auto base = run_step(folder, fs::path(options.deck).stem().string(), {c.deck, template_text, options.deck_template},
                       options.kit, options.cell, name);
  std::cout << name << ": base grid " << c.plan.grid.slews_s.size() << " x " << c.plan.grid.loads_f.size() << ", "
            << base.points.size() << " points" << (base.reused ? " (kept from an earlier run)" : "") << std::endl;

  // Refine between grid points, fresh and at the largest x
  RefinePolicy policy;
  policy.split_fraction = options.split_fraction;
  policy.passes = options.passes;
  policy.lines = options.lines;
  double probe_cpu = 0, line_cpu = 0;
  auto simulate = [&](const std::string& step, const std::vector<spice::DeckStress>& stress) {
    spice::DeckPlan plan = c.deck;
    plan.stress = stress;
    plan.caps.clear();
    for (auto& arc : plan.arcs) arc.group_stress.clear();
    auto run = run_step(folder, step, {plan, template_text, options.deck_template}, options.kit, options.cell, name);
    (starts_with(step, "lines") ? line_cpu : probe_cpu) += run.cpu_s;
    std::cout << name << ": " << step << ", " << run.points.size() << " points" << (run.reused ? " (kept)" : "") << std::endl;
    return run.points;
  };
  // Refine on the uniform points; single-group deltas stay on their own grid
  std::vector<spice::Point> uniform, single;
  for (auto& point : base.points) (point.group == "all" ? uniform : single).push_back(point);
  auto refined = refine(c.plan, c.deck.stress, uniform, policy, simulate);
  refined.points.insert(refined.points.end(), single.begin(), single.end());

  // Record the passes
  std::string passes = "pass,slews,loads,checked,flagged,worst_of_bound,worst_table,worst_x,worst_slew_s,worst_load_f,splits\n";
  nlohmann::json pass_list = nlohmann::json::array();
  for (auto& pass : refined.passes) {
    std::string splits;
    for (auto& split : pass.splits)
      splits += (splits.empty() ? "" : " ") + std::string(split.axis == Axis::slew ? "slew" : "load") + ":" +
                std::to_string(split.interval);
    passes += std::to_string(pass.pass) + "," + std::to_string(pass.slews) + "," + std::to_string(pass.loads) + "," +
              std::to_string(pass.checked) + "," + std::to_string(pass.flagged) + "," + g4(pass.worst.fraction) + "," +
              pass.worst.table + "," + g4(pass.worst.x) + "," + exact(pass.worst.slew_s) + "," + exact(pass.worst.load_f) +
              "," + splits + "\n";
    pass_list.push_back({{"pass", pass.pass},
                         {"grid", std::to_string(pass.slews) + "x" + std::to_string(pass.loads)},
                         {"checked", pass.checked},
                         {"flagged", pass.flagged},
                         {"worst", nlohmann::json::parse(judged_json(pass.worst))},
                         {"splits", splits}});
  }
  nlohmann::json misses = nlohmann::json::array();
  for (auto& miss : refined.misses) misses.push_back(nlohmann::json::parse(judged_json(miss)));

  // Write null for a figure that was not measured, never 0
  double base_cpu = base.cpu_s;
  nlohmann::json setup = nullptr, per_point = nullptr;
  if (base.setup_cpu_s) {
    setup = *base.setup_cpu_s;
    per_point = (base_cpu - *base.setup_cpu_s) / static_cast<double>(base.points.size());
  }
  nlohmann::json record = {{"deck", options.deck},
                           {"deck_fnv1a", fnv1a_hex(base_text)},
                           {"points", refined.points.size()},
                           {"base_points", refined.base_points},
                           {"base_grid", grid_text(c.plan.grid)},
                           {"grid", grid_text(refined.grid)},
                           {"line_points", refined.line_points},
                           {"group_points", single.size()},
                           {"probe_points", refined.probes.size()},
                           {"cpu_s", base_cpu + probe_cpu + line_cpu},
                           {"base_cpu_s", base_cpu},
                           {"probe_cpu_s", probe_cpu},
                           {"line_cpu_s", line_cpu},
                           {"base_session_points", base.points.size()},
                           {"setup_cpu_s", setup},
                           {"cpu_per_point_s", per_point},
                           {"policy", {{"split_fraction", policy.split_fraction}, {"passes", policy.passes}, {"lines", policy.lines}}},
                           {"passes", pass_list},
                           {"worst_before", nlohmann::json::parse(judged_json(refined.worst_before))},
                           {"worst_after", nlohmann::json::parse(judged_json(refined.worst_after))},
                           {"misses", misses}};

  // Write the session's files, points.csv last
  write_file_atomic(folder + "/session.json", record.dump(2) + "\n");
  write_file_atomic(folder + "/refine.csv", passes);
  write_file_atomic(folder + "/probes.csv", points_csv(options.kit, options.cell, refined.probes));
  write_file_atomic(folder + "/caps.csv", caps_csv(options.kit, options.cell, base.caps));
  write_file_atomic(folder + "/groups.csv", groups_csv(c.plan));
  write_file_atomic(folder + "/points.csv", points_csv(options.kit, options.cell, refined.points));
  std::cout << name << ": grid " << refined.grid.slews_s.size() << " x " << refined.grid.loads_f.size() << ", "
            << refined.points.size() << " points (" << refined.line_points << " on added lines), " << refined.probes.size()
            << " off-grid probes; worst between points " << g4(refined.worst_before.fraction) << " of the bound before, "
            << g4(refined.worst_after.fraction) << " after; " << refined.misses.size() << " tables over the bound; CPU "
            << base_cpu << " s base ("
            << (base.setup_cpu_s ? g4(*base.setup_cpu_s) + " s set-up" : std::string("set-up not measured")) << "), "
            << probe_cpu << " s probes, " << line_cpu << " s lines\n";
  return 0;
}

Command add_session(CLI::App& husk) {
  auto options = std::make_shared<SessionOptions>();
  auto* app = husk.add_subcommand("session", "run a session deck in ngspice and keep its points");
  add_cells_option(app, options->cells);
  app->add_option("--kit", options->kit)->required();
  app->add_option("--cell", options->cell)->required();
  app->add_option("--deck", options->deck, "the base deck that husk deck wrote; the run folder is its folder")->required();
  app->add_option("--spec", options->spec)->required();
  app->add_option("--netlist", options->netlist, "the cell with V<dev>_nbti sources, as given to husk deck")->required();
  app->add_option("--template", options->deck_template)->capture_default_str();
  app->add_option("--grid-slews", options->grid_slews, "as given to husk deck")->capture_default_str();
  app->add_option("--grid-loads", options->grid_loads, "as given to husk deck")->capture_default_str();
  app->add_option("--group-grid", options->group_grid, "as given to husk deck")->capture_default_str();
  app->add_option("--split-fraction", options->split_fraction, "share of the bound past which a grid cell is split")
      ->capture_default_str()
      ->check(CLI::Range(std::numeric_limits<double>::min(), 1.0, "in (0, 1]"));
  app->add_option("--passes", options->passes, "checks of grid-cell centres, at most")->capture_default_str()->check(CLI::Range(1, std::numeric_limits<int>::max(), "at least 1"));
  app->add_option("--lines", options->lines, "grid lines added per cell, at most")->capture_default_str()->check(CLI::Range(0, std::numeric_limits<int>::max(), "at least 0"));
  return bind(app, options, session);
}

}  // namespace husk::model
