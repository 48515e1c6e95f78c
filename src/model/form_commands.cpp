// Model form commands
#include "model/form_commands.hpp"

#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <nlohmann/json.hpp>

#include "common/error.hpp"
#include "common/text.hpp"
#include "model/characterise.hpp"
#include "model/form.hpp"
#include "model/group_compare.hpp"
#include "model/groups.hpp"
#include "model/heldout.hpp"
#include "model/kit.hpp"
#include "model/step.hpp"
#include "model/store.hpp"
#include "spice/deck.hpp"
#include "spice/stress.hpp"
#include "stress/spec.hpp"

namespace fs = std::filesystem;

namespace husk::model {

namespace {

// A cell's plan and base deck, as husk deck builds them on the 9 x 8 base grid
struct CellSetup {
  Kit kit;
  stress::Spec spec;
  CellPlan plan;
  spice::DeckPlan deck;
};

CellSetup cell_setup(const std::string& cells, const std::string& kit, const std::string& cell, const std::string& spec,
                     const std::string& netlist_path, GroupGrid group_grid_kind) {
  CellSetup setup;
  setup.kit = open_kit(cells, kit);
  setup.spec = stress::read_spec(spec);
  setup.plan = plan_cell(setup.kit.config, kit, cell, setup.kit.library, setup.kit.header);
  setup.plan.grid = fresh_grid(setup.plan.max_capacitance_f);
  auto netlist = read_netlist(netlist_path, setup.plan.full_name);
  assign_groups(setup.plan, spice::without_nbti_sources(netlist));
  setup.deck = deck_plan(setup.plan, setup.kit.header, setup.spec, setup.kit.config.models, setup.kit.config.process,
                         fs::absolute(netlist_path).string(), netlist.ports, spice::nbti_sources_of(netlist),
                         group_grid(setup.plan.grid, group_grid_kind));
  return setup;
}

std::string fraction_text(double fraction) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%+.2f", fraction);
  return buffer;
}

std::string pct_text(double pct) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%+.2f", pct);
  return buffer;
}

std::string point_text(double slew_s, double load_f) { return g4(slew_s * 1e12) + " ps, " + g4(load_f * 1e15) + " fF"; }

std::string case_text(const FormRow& row) {
  return row.kit + " " + row.cell + " " + row.arc + " " + row.out_edge + " (" + row.state + ") at " +
         point_text(row.slew_s, row.load_f) + ", " + row.vector;
}

std::string spec_text(const stress::Spec& spec) {
  return spec.name + " (dVth_H = " + g4(spec.dvth_horizon_v()) + " V at the horizon of " +
         g4(spec.horizon_s / stress::seconds_per_year) + " years)";
}

}  // namespace

int model_form(const ModelFormOptions& options) {
  auto setup = cell_setup(options.cells, options.kit, options.cell, options.spec, options.netlist, GroupGrid::sub);
  const auto& plan = setup.plan;
  const std::string& name = plan.full_name;
  std::string prefix = setup.kit.config.kit(options.kit).prefix;

  // Read the cases of this kit and cell
  auto known = [&](const std::string& cell) { return setup.kit.library.child("cell", prefix + cell) != nullptr; };
  auto cases = read_form_cases(options.cases, known);
  auto held_out = read_held_out(options.held_out);
  auto arcs = form_arcs(plan, cases.edges_of(options.kit, options.cell), held_out, setup.spec);
  for (auto& arc : arcs) {
    std::string active, skipped;
    for (auto& group : arc.edge->active_groups) active += " " + group;
    for (auto& group : arc.edge->skipped_groups) skipped += " " + group;
    std::cout << name << ": " << arc.edge->arc.name() << " " << arc.edge->out_edge << " (" << arc.edge->arc.state.name()
              << "), active" << active << (skipped.empty() ? "" : ", skipped" + skipped) << "; " << arc.listed.points.size()
              << " points, " << arc.vectors.size() << " vectors" << std::endl;
  }

  // Run the session
  fs::create_directories(options.out);
  auto deck = form_deck(setup.deck, plan, arcs, setup.spec);
  auto step = run_step(options.out, "form", {deck, read_file(options.deck_template), options.deck_template}, options.kit,
                       options.cell, name);
  std::cout << name << ": " << step.points.size() << " points" << (step.reused ? " (kept from an earlier run)" : "")
            << ", CPU " << g4(step.cpu_s) << " s" << std::endl;

  // Compare both forms with the direct runs
  auto rows = form_rows(plan, arcs, step.points, setup.spec);
  for (Form form : {Form::anchored, Form::equivalent}) {
    const auto& worst = worst_row(rows, form);
    std::cout << name << ": " << form_name(form) << " form, worst " << fraction_text(worst.error(form).fraction)
              << " of the bound at " << case_text(worst) << std::endl;
  }
  write_file_atomic(options.out + "/form.csv", form_csv(rows));
  std::cout << "wrote " << options.out << "/form.csv, " << rows.size() << " cases" << std::endl;
  return 0;
}

Command add_model_form(CLI::App& husk) {
  auto options = std::make_shared<ModelFormOptions>();
  auto* app = husk.add_subcommand("model-form", "run a cell's model-form cases in ngspice and compare both forms with the direct runs");
  add_cells_option(app, options->cells);
  app->add_option("--kit", options->kit)->required();
  app->add_option("--cell", options->cell)->required();
  app->add_option("--cases", options->cases, "arc edges, points and stress vectors")->capture_default_str();
  app->add_option("--held-out", options->held_out, "the held-out list that corners h1 to h3 take their alphas from")->capture_default_str();
  app->add_option("--spec", options->spec)->required();
  app->add_option("--netlist", options->netlist, "the cell with V<dev>_nbti sources")->required();
  app->add_option("--template", options->deck_template)->capture_default_str();
  app->add_option("--out", options->out, "run folder of the kit and cell")->required();
  return bind(app, options, model_form);
}

namespace {

std::string form_cells(const FormRow& row, Form form) {
  auto error = row.error(form);
  return ps(row.model_s(form)) + " | " + pct_text(error.error_pct) + " | " + fraction_text(error.fraction);
}

std::string render_form_report(const FormCases& cases, const std::vector<FormRow>& rows, const stress::Spec& spec,
                               const std::string& run) {
  std::string text = "# Model form against direct ngspice runs\n\n";
  text +=
      "Away from uniform stress the aged arc model combines the uniform delta D_all with the per-group deltas D_g in one "
      "of two forms. The anchored form takes D_all at the mean x of the arc's active groups and adds each group's own "
      "D_g(x_g) - D_g(x_mean). The equivalent form takes D_all at the mean of the active x weighted by |D_g| at the top "
      "knot. Each row compares both with a direct ngspice run of the cell in which every stress group is shifted as the "
      "vector gives. The fresh, D_all and D_g values of the model come from runs at exactly the row's slew and load, so "
      "no interpolation in slew or load enters and the error is that of the form in x alone.\n\n";
  text += "The stress spec is " + spec_text(spec) + ". The held-out corners take their alphas from the held-out list, and x is "
          "given for the arc's active groups only. An error is the model minus the direct run, and its share of the bound "
          "is over max(5%, 2 ps) of the direct delay. A form is accepted when every case lies within half the bound.\n\n";
  text += "The figures come from " + run + ".\n";

  // List every case, kit by kit
  for (auto& kit : cases.kits) {
    text += "\n## " + kit + "\n\n";
    text += "| cell | arc | state | point | vector | x | direct (ps) | anchored (ps) | error (%) | of bound | equivalent (ps) | "
            "error (%) | of bound |\n";
    text += "|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|\n";
    for (auto& row : rows)
      if (row.kit == kit)
        text += "| " + row.cell + " | " + row.arc + " " + row.out_edge + " | " + row.state + " | " +
                point_text(row.slew_s, row.load_f) + " | " + row.vector + " | " + row.x + " | " + ps(row.direct_s) + " | " +
                form_cells(row, Form::anchored) + " | " + form_cells(row, Form::equivalent) + " |\n";
  }

  // Pick the worst case per kit and cell
  text += "\n## Worst case per cell\n\n";
  text += "| kit | cell | anchored, of bound | at | equivalent, of bound | at |\n|---|---|---:|---|---:|---|\n";
  for (auto& kit : cases.kits)
    for (auto& cell : cases.cells()) {
      std::vector<FormRow> own;
      for (auto& row : rows)
        if (row.kit == kit && row.cell == cell) own.push_back(row);
      if (own.empty()) continue;
      text += "| " + kit + " | " + cell;
      for (Form form : {Form::anchored, Form::equivalent}) {
        const auto& worst = worst_row(own, form);
        text += " | " + fraction_text(worst.error(form).fraction) + " | " + worst.arc + " " + worst.out_edge + ", " +
                point_text(worst.slew_s, worst.load_f) + ", " + worst.vector;
      }
      text += " |\n";
    }

  // Draw the conclusion
  text += "\n## Conclusion\n\n";
  const auto& anchored = worst_row(rows, Form::anchored);
  const auto& equivalent = worst_row(rows, Form::equivalent);
  auto worst_text = [](const FormRow& row, Form form) {
    auto error = row.error(form);
    return fraction_text(error.fraction) + " of the bound (" + pct_text(error.error_pct) + "%, " + ps(error.error_s) +
           " ps) on " + case_text(row);
  };
  auto chosen = chosen_form(rows);
  std::string cells;
  for (auto& cell : cases.cells()) cells += (cells.empty() ? "" : ", ") + cell;
  if (chosen && *chosen == Form::anchored) {
    text += "The anchored form keeps every case within half the bound on " + cells + " and both kits. Its worst case is " +
            worst_text(anchored, Form::anchored) + ". It is the simpler of the two forms and the one the model should use.\n";
  } else if (chosen) {
    text += "The anchored form misses half the bound, worst " + worst_text(anchored, Form::anchored) +
            ". The equivalent form keeps every case within half the bound on " + cells + " and both kits, worst " +
            worst_text(equivalent, Form::equivalent) + ", and is the form the model should use.\n";
  } else {
    text += "Neither form keeps every case within half the bound. The anchored form's worst case is " +
            worst_text(anchored, Form::anchored) + ", and the equivalent form's is " + worst_text(equivalent, Form::equivalent) +
            ". Pairwise interaction terms fitted to spread anchor runs are the next step.\n";
  }
  return text;
}

}  // namespace

int model_form_report(const FormReportOptions& options) {
  auto spec = stress::read_spec(options.spec);
  auto cases = read_form_cases(options.cases, [](const std::string&) { return true; });

  // Read every run, then put the rows in the case file's order
  std::vector<FormRow> rows;
  for (auto& path : options.in) {
    auto own = read_form_csv(path);
    std::cout << path << ": " << own.size() << " cases" << std::endl;
    rows.insert(rows.end(), own.begin(), own.end());
  }
  rows = rows_in_case_order(cases, rows);

  write_file_atomic(options.out, render_form_report(cases, rows, spec, options.run));
  std::cout << "wrote " << options.out << ", " << rows.size() << " cases" << std::endl;
  return 0;
}

Command add_model_form_report(CLI::App& husk) {
  auto options = std::make_shared<FormReportOptions>();
  auto* app = husk.add_subcommand("model-form-report", "write the model-form report from every kit's and cell's form.csv");
  app->add_option("--cases", options->cases, "the case file the runs took")->capture_default_str();
  app->add_option("--spec", options->spec, "the stress spec the runs took")->required();
  app->add_option("--in", options->in, "form.csv of a kit and cell; give one per kit and cell")->required();
  app->add_option("--run", options->run, "the run that made the figures, its command and commit")->required();
  app->add_option("--out", options->out)->capture_default_str();
  return bind(app, options, model_form_report);
}

namespace {

// Points and CPU of a finished session, from its session.json
struct SessionCost {
  size_t points = 0;
  double cpu_s = 0;
};

SessionCost session_cost(const std::string& folder) {
  std::string path = folder + "/session.json";
  nlohmann::json record;
  try {
    record = nlohmann::json::parse(read_file(path));
    return {record.at("points").get<size_t>(), record.at("cpu_s").get<double>()};
  } catch (const nlohmann::json::exception& error) {
    fail(path, std::string("no points or cpu_s: ") + error.what());
  }
}

// The model of a finished session, whose deck must be the one husk deck writes for that grid
CellModel session_model(const GroupGridOptions& options, const std::string& folder, GroupGrid kind, CellPlan* plan_out) {
  auto setup = cell_setup(options.cells, options.kit, options.cell, options.spec, options.netlist, kind);
  std::string deck_path = folder + "/session.sp";
  std::string flag = kind == GroupGrid::sub ? "sub" : "whole";
  if (read_file(deck_path) != spice::build_arc_deck(setup.deck, read_file(options.deck_template), options.deck_template))
    fail(deck_path, "not the deck that husk deck writes for this cell, spec and netlist with --group-grid " + flag);
  std::string groups_path = folder + "/groups.csv";
  if (read_file(groups_path) != groups_csv(setup.plan))
    fail(groups_path, "the stress groups differ from the skip rule's for this netlist");

  // Build the model from the whole session
  auto points = read_points_csv(folder + "/points.csv", options.kit, options.cell);
  auto caps = read_caps_csv(folder + "/caps.csv", options.kit, options.cell);
  std::cout << folder << ": " << points.size() << " points, group grid " << flag << std::endl;
  if (plan_out) *plan_out = setup.plan;
  return build_model(setup.plan, points, caps, setup.spec);
}

std::string render_group_grid_report(const GroupGridOptions& options, const CellModel& sub, const Grid& base,
                                     const std::vector<GroupDeltaDifference>& deltas, const std::vector<CornerEffect>& effects,
                                     double uniform_s, const stress::Spec& spec, const SessionCost& sub_cost,
                                     const SessionCost& whole_cost) {
  std::string text = "# Per-group deltas on the sub-grid and on the whole grid\n\n";
  text += "The per-group deltas D_g feed the non-uniform model only. A session runs them either on the 4 x 4 sub-grid of the "
          "base grid (slews 0, 3, 6 and 8, loads 0, 2, 5 and 7), which the model reads bilinearly in slew and load, or on the "
          "whole " +
          std::to_string(base.slews_s.size()) + " x " + std::to_string(base.loads_f.size()) +
          " base grid. This report compares the two on " + options.kit + " " + sub.cell +
          " from two full sessions that differ in the group grid alone. Their fresh and D_all delays differ by at most " +
          ps(uniform_s) + " ps at the base grid points.\n\n";
  text += "The stress spec is " + spec_text(spec) + ". A share of the bound is over max(5%, 2 ps) of the whole-grid delay. "
          "Only arc edges and states with two or more active groups carry D_g.\n\n";
  text += "The figures come from " + options.run + ".\n\n";
  text += "| group grid | session points | session CPU (s) |\n|---|---:|---:|\n";
  text += "| sub | " + std::to_string(sub_cost.points) + " | " + g4(sub_cost.cpu_s) + " |\n";
  text += "| whole | " + std::to_string(whole_cost.points) + " | " + g4(whole_cost.cpu_s) + " |\n";

  // List the group deltas
  text += "\n## Group deltas at the base grid points\n\n";
  text += "Each row gives the largest difference of the sub-grid D_g from the whole-grid D_g over the base grid points, "
          "and its share of the bound of the delay with that group alone shifted.\n\n";
  text += "| arc | state | group | x | sub minus whole (ps) | at | of bound |\n|---|---|---|---:|---:|---|---:|\n";
  for (auto& row : deltas)
    text += "| " + row.arc + " " + row.out_edge + " | " + row.state + " | " + row.group + " | " + g4(row.x) + " | " +
            ps(row.difference_s) + " | " + point_text(row.slew_s, row.load_f) + " | " + fraction_text(row.fraction) + " |\n";

  // List the effect on the anchored model
  text += "\n## Effect on the anchored model at the held-out corners\n\n";
  text += "Each row gives the largest share of the bound by which the sub-grid moves the anchored model away from the "
          "whole-grid one, over the base grid points.\n\n";
  text += "| arc | state | corner | sub minus whole (ps) | at | of bound |\n|---|---|---|---:|---|---:|\n";
  const CornerEffect* worst = nullptr;
  for (auto& row : effects) {
    text += "| " + row.arc + " " + row.out_edge + " | " + row.state + " | " + row.corner + " | " + ps(row.difference_s) + " | " +
            point_text(row.slew_s, row.load_f) + " | " + fraction_text(row.fraction) + " |\n";
    if (!worst || std::fabs(row.fraction) > std::fabs(worst->fraction)) worst = &row;
  }
  const GroupDeltaDifference *largest = nullptr, *widest = nullptr;
  for (auto& row : deltas) {
    if (!largest || std::fabs(row.difference_s) > std::fabs(largest->difference_s)) largest = &row;
    if (!widest || std::fabs(row.fraction) > std::fabs(widest->fraction)) widest = &row;
  }

  // Sum up
  auto delta_text = [](const GroupDeltaDifference& row) {
    return row.arc + " " + row.out_edge + " (" + row.state + "), group " + row.group + " at x = " + g4(row.x) + ", " +
           point_text(row.slew_s, row.load_f);
  };
  text += "\n## Result\n\n";
  if (largest && widest)
    text += "The largest group delta difference is " + ps(largest->difference_s) + " ps (" + fraction_text(largest->fraction) +
            " of the bound) on " + delta_text(*largest) + ", and the largest share of the bound is " +
            fraction_text(widest->fraction) + " (" + ps(widest->difference_s) + " ps) on " + delta_text(*widest) + ". ";
  if (worst)
    text += "At the held-out corners the sub-grid moves the anchored model by at most " + fraction_text(worst->fraction) +
            " of the bound (" + ps(worst->difference_s) + " ps on " + worst->arc + " " + worst->out_edge + " (" + worst->state +
            ") at " + worst->corner + ", " + point_text(worst->slew_s, worst->load_f) + "), which is " +
            (std::fabs(worst->fraction) <= form_limit ? "within" : "beyond") +
            " half the bound. This measures the sub-grid against the whole grid only. Both models still carry the error of "
            "the form itself, which the model-form report measures against direct runs.\n";
  return text;
}

}  // namespace

int group_grid_compare(const GroupGridOptions& options) {
  // Build both models
  CellPlan plan;
  auto sub = session_model(options, options.sub, GroupGrid::sub, &plan);
  auto whole = session_model(options, options.whole, GroupGrid::whole, nullptr);
  auto spec = stress::read_spec(options.spec);

  // Take the held-out corners of the cell
  auto held_out = read_held_out(options.held_out);
  std::vector<std::pair<std::string, StressVector>> corners;
  for (auto& corner : held_out_corners()) corners.push_back({corner.name, held_out_x(held_out, corner.name, options.cell, spec)});

  // Compare at the base grid points
  auto deltas = group_delta_differences(sub, whole, plan.grid);
  auto effects = corner_effects(sub, whole, plan.grid, corners);
  double uniform_s = uniform_difference_s(sub, whole, plan.grid);
  if (deltas.empty()) fail(options.whole, "no arc edge of " + plan.full_name + " has two or more active groups to compare");
  std::cout << plan.full_name << ": " << deltas.size() << " group deltas and " << effects.size()
            << " corner effects compared; fresh and D_all differ by at most " << ps(uniform_s) << " ps" << std::endl;

  write_file_atomic(options.out, render_group_grid_report(options, sub, plan.grid, deltas, effects, uniform_s, spec,
                                                         session_cost(options.sub), session_cost(options.whole)));
  std::cout << "wrote " << options.out << std::endl;
  return 0;
}

Command add_group_grid_compare(CLI::App& husk) {
  auto options = std::make_shared<GroupGridOptions>();
  auto* app = husk.add_subcommand("group-grid-compare", "compare per-group deltas on the 4 x 4 sub-grid with the whole grid");
  add_cells_option(app, options->cells);
  app->add_option("--kit", options->kit)->required();
  app->add_option("--cell", options->cell)->required();
  app->add_option("--spec", options->spec)->required();
  app->add_option("--netlist", options->netlist, "the cell with V<dev>_nbti sources, as given to husk deck")->required();
  app->add_option("--template", options->deck_template)->capture_default_str();
  app->add_option("--held-out", options->held_out)->capture_default_str();
  app->add_option("--sub", options->sub, "run folder of the default session (--group-grid sub)")->required();
  app->add_option("--whole", options->whole, "run folder of the --group-grid whole session")->required();
  app->add_option("--run", options->run, "the runs that made the figures, their commands and commit")->required();
  app->add_option("--out", options->out)->capture_default_str();
  return bind(app, options, group_grid_compare);
}

}  // namespace husk::model
