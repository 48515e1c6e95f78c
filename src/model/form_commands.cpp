// Model form commands
#include "model/form_commands.hpp"

#include <algorithm>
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

// A share of the bound or a percentage, signed, two decimals
std::string signed_text(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%+.2f", value);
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

  // Compare the three forms with the direct runs
  auto rows = form_rows(plan, arcs, step.points, setup.spec);
  for (Quantity quantity : {Quantity::delay, Quantity::slew})
    for (Form form : forms()) {
      const auto& worst = worst_row(rows, form, quantity);
      std::cout << name << ": " << form_name(form) << " form, " << quantity_name(quantity) << ", worst "
                << signed_text(worst.error(form, quantity).fraction) << " of the bound at " << case_text(worst) << std::endl;
    }
  write_file_atomic(options.out + "/form.csv", form_csv(rows));
  std::cout << "wrote " << options.out << "/form.csv, " << rows.size() << " cases" << std::endl;
  return 0;
}

Command add_model_form(CLI::App& husk) {
  auto options = std::make_shared<ModelFormOptions>();
  auto* app = husk.add_subcommand("model-form", "run a cell's model-form cases in ngspice and compare the three forms with the direct runs");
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

std::string form_cells(const FormValues& values, Form form) {
  return ps(values.model_s(form)) + " | " + signed_text(values.error(form).fraction);
}

std::string join(const std::vector<std::string>& names) {
  std::string text;
  for (size_t k = 0; k < names.size(); ++k)
    text += (k == 0 ? "" : k + 1 == names.size() ? " and " : ", ") + names[k];
  return text;
}

// The cells of some rows in the case file's order
std::vector<std::string> cells_of(const FormCases& cases, const std::vector<FormRow>& rows) {
  std::vector<std::string> cells;
  for (auto& cell : cases.cells())
    if (std::any_of(rows.begin(), rows.end(), [&](const FormRow& row) { return row.cell == cell; })) cells.push_back(cell);
  return cells;
}

std::string worst_text(const FormRow& row, Form form, Quantity quantity) {
  auto error = row.error(form, quantity);
  return signed_text(error.fraction) + " of the bound (" + signed_text(error.error_pct) + "%, " + ps(error.error_s) + " ps) on " +
         case_text(row);
}

std::string render_form_report(const FormCases& cases, const std::vector<FormRow>& rows, const stress::Spec& spec,
                               const std::string& run) {
  std::string text = "# Model form against direct ngspice runs\n\n";
  text +=
      "Away from uniform stress the aged arc model combines the uniform delta D_all with the deltas measured on lines of "
      "the stress space in one of three forms. The anchored form takes D_all at the mean x of the arc's active groups and "
      "adds each group's own D_g(x_g) - D_g(x_mean). The equivalent form takes D_all at the mean of the active x weighted "
      "by |D_g| at the top knot. The pairwise form applies to a side state with exactly two active groups. It adds each "
      "group's own line at its x and the two groups' interaction, which the rays (the lower group at 1/3 and 2/3 of the "
      "higher x) and D_all measure less both own lines, taken at the higher group's x and interpolated in the ratio of the "
      "lower x to the higher (PCHIP over 0, 1/3, 2/3 and 1, from 0 at ratio 0). A state with three or more active groups "
      "has no rays and takes the anchored form under the pairwise form too.\n\n";
  text += "Each row compares the forms with a direct ngspice run of the cell in which every stress group is shifted as the "
          "vector gives, for the delay and for the output slew. The fresh, D_all and line values of the model come from runs "
          "at exactly the row's slew and load, so no interpolation in slew or load enters and the error is that of the form "
          "in x alone.\n\n";
  text += "The stress spec is " + spec_text(spec) + ". The held-out corners take their alphas from the held-out list, and x is "
          "given for the arc's active groups only. An error is the model minus the direct run, and its share of the bound "
          "is over max(5%, 2 ps) of the direct value. A form is accepted when every case lies within half the bound, in "
          "delay and in slew.\n\n";
  text += "The figures come from " + run + ".\n";

  // List every case, kit by kit, the delay and then the slew
  for (auto& kit : cases.kits)
    for (Quantity quantity : {Quantity::delay, Quantity::slew}) {
      text += "\n## " + kit + (quantity == Quantity::delay ? ", delay" : ", output slew") + "\n\n";
      text += "| cell | arc | state | point | vector | x | direct (ps) | anchored (ps) | of bound | equivalent (ps) | of bound | "
              "pairwise (ps) | of bound |\n";
      text += "|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|\n";
      for (auto& row : rows)
        if (row.kit == kit) {
          const auto& values = row.values(quantity);
          text += "| " + row.cell + " | " + row.arc + " " + row.out_edge + " | " + row.state + " | " +
                  point_text(row.slew_s, row.load_f) + " | " + row.vector + " | " + row.x + " | " + ps(values.direct_s);
          for (Form form : forms()) text += " | " + form_cells(values, form);
          text += " |\n";
        }
    }

  // Pick the worst case per kit, cell and quantity
  text += "\n## Worst case per cell\n\n";
  text += "| kit | cell | quantity | anchored, of bound | at | equivalent, of bound | at | pairwise, of bound | at |\n";
  text += "|---|---|---|---:|---|---:|---|---:|---|\n";
  for (auto& kit : cases.kits)
    for (auto& cell : cases.cells()) {
      std::vector<FormRow> own;
      for (auto& row : rows)
        if (row.kit == kit && row.cell == cell) own.push_back(row);
      if (own.empty()) continue;
      for (Quantity quantity : {Quantity::delay, Quantity::slew}) {
        text += "| " + kit + " | " + cell + " | " + quantity_name(quantity);
        for (Form form : forms()) {
          const auto& worst = worst_row(own, form, quantity);
          text += " | " + signed_text(worst.error(form, quantity).fraction) + " | " + worst.arc + " " + worst.out_edge + " (" + worst.state + "), " +
                  point_text(worst.slew_s, worst.load_f) + ", " + worst.vector;
        }
        text += " |\n";
      }
    }

  // Judge the forms on the states of one or two active groups, and give the wider ones apart
  std::vector<FormRow> narrow, wide;
  for (auto& row : rows) (row.active_groups() <= 2 ? narrow : wide).push_back(row);
  auto worst_both = [](const std::vector<FormRow>& some, Form form) {
    return "worst delay " + worst_text(worst_row(some, form, Quantity::delay), form, Quantity::delay) + ", and worst slew " +
           worst_text(worst_row(some, form, Quantity::slew), form, Quantity::slew);
  };
  text += "\n## Conclusion\n\n";
  if (!narrow.empty()) {
    auto cells = cells_of(cases, narrow);
    text += "The listed states of " + join(cells) + " have one or two active groups. ";
    auto chosen = chosen_form(narrow);
    if (chosen) {
      text += "On these the " + std::string(form_name(*chosen)) + " form is the simplest that keeps every case within half the "
              "bound, on " + join(cases.kits) + ", in delay and in slew, with its " + worst_both(narrow, *chosen) + ".";
      for (Form form : forms()) {
        if (form == *chosen) break;
        text += " The " + std::string(form_name(form)) + " form misses, with its " + worst_both(narrow, form) + ".";
      }
    } else {
      text += "No form keeps every case of these within half the bound.";
      for (Form form : forms()) text += " The " + std::string(form_name(form)) + " form has its " + worst_both(narrow, form) + ".";
    }
    text += "\n";
  }
  if (!wide.empty()) {
    auto cells = cells_of(cases, wide);
    bool one = cells.size() == 1;
    text += "\nThe listed states of " + join(cells) + " have three or more active groups. They have no rays, so the pairwise "
            "form takes the anchored form there, and its figures for " + (one ? "this cell" : "these cells") +
            " are the anchored ones. They do not enter the choice above.";
    for (Form form : {Form::anchored, Form::equivalent})
      text += " The " + std::string(form_name(form)) + " form has its " + worst_both(wide, form) + ".";
    bool within = true;
    for (Quantity quantity : {Quantity::delay, Quantity::slew})
      within &= within_limit(worst_row(wide, Form::anchored, quantity).error(Form::anchored, quantity));
    text += within ? " The anchored form keeps these cases within half the bound.\n"
                   : " The anchored form misses half the bound on these cases.\n";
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
  std::string flag = kind == GroupGrid::sub ? "sub" : kind == GroupGrid::slews ? "slews" : "whole";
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

std::string difference_cells(const GridDifference& difference, bool knot) {
  return ps(difference.difference_s) + " | " + point_text(difference.slew_s, difference.load_f) +
         (knot ? ", x = " + g4(difference.x) : std::string()) + " | " + signed_text(difference.fraction);
}

std::string render_group_grid_report(const GroupGridOptions& options, const CellModel& sub, const Grid& base,
                                     const std::vector<LineDifference>& lines, const std::vector<CornerEffect>& effects,
                                     double uniform_s, const stress::Spec& spec, const SessionCost& sub_cost,
                                     const SessionCost& whole_cost) {
  std::string grid_text = std::to_string(base.slews_s.size()) + " x " + std::to_string(base.loads_f.size());
  std::string text = "# Lines of the per-group model on a coarser grid and on the whole grid\n\n";
  text += "The lines of a state's stress space feed the non-uniform model only. They are each active group alone, where two "
          "or more groups are active, and the rays in both orders at ratios 1/3 and 2/3, where exactly two are. A session "
          "runs them on the whole " + grid_text + " base grid, or on a coarser grid (every slew of the base grid by its loads "
          "0, 2, 5 and 7). Between a grid's loads the model reads a line as straight plus a factor times the "
          "bend of D_all, which is measured on the whole grid, the factor being the line's change over D_all's across the "
          "interval, or its share of D_all where D_all hardly changes. This report compares the two grids on " +
          options.kit + " " + sub.cell + " from two full sessions that differ in the lines' grid alone. Their fresh and D_all "
          "values differ by at most " + ps(uniform_s) + " ps at the base grid points.\n\n";
  text += "The stress spec is " + spec_text(spec) + ". A share of the bound is the coarser grid's value minus the whole-grid one over "
          "max(5%, 2 ps) of the whole-grid value, for the delay and for the output slew alike.\n\n";
  text += "The figures come from " + options.run + ".\n\n";
  text += "| group grid | session points | session CPU (s) |\n|---|---:|---:|\n";
  text += "| slews by four loads | " + std::to_string(sub_cost.points) + " | " + g4(sub_cost.cpu_s) + " |\n";
  text += "| whole | " + std::to_string(whole_cost.points) + " | " + g4(whole_cost.cpu_s) + " |\n";

  // List the lines
  text += "\n## Lines at the base grid points\n\n";
  text += "Each row gives, for one line, the largest share of the bound by which the coarser grid moves fresh plus the line's "
          "delta, over every knot and base grid point, and where it lies.\n\n";
  text += "| arc | state | line | delay, coarse minus whole (ps) | at | of bound | slew, coarse minus whole (ps) | at | of bound |\n";
  text += "|---|---|---|---:|---|---:|---:|---|---:|\n";
  for (auto& row : lines)
    text += "| " + row.arc + " " + row.out_edge + " | " + row.state + " | " + row.line + " | " + difference_cells(row.delay, true) +
            " | " + difference_cells(row.slew, true) + " |\n";

  // List the effect on the pairwise model
  text += "\n## Effect on the pairwise model at the held-out corners\n\n";
  text += "Each row gives the largest share of the bound by which the coarser grid moves the pairwise model away from the "
          "whole-grid one over the " + std::to_string(base.slews_s.size() * base.loads_f.size()) + " base grid points, "
          "where it lies, and how many of the points lie beyond half the bound.\n\n";
  text += "| arc | state | corner | delay, coarse minus whole (ps) | at | of bound | beyond half | slew, coarse minus whole (ps) | at | "
          "of bound | beyond half |\n";
  text += "|---|---|---|---:|---|---:|---:|---:|---|---:|---:|\n";
  for (auto& row : effects)
    text += "| " + row.arc + " " + row.out_edge + " | " + row.state + " | " + row.corner + " | " + difference_cells(row.delay, false) +
            " | " + std::to_string(row.delay.past_half) + " | " + difference_cells(row.slew, false) + " | " +
            std::to_string(row.slew.past_half) + " |\n";

  // Sum up
  auto widest_line = [&](bool delay) {
    const LineDifference* widest = nullptr;
    for (auto& row : lines) {
      const auto& here = delay ? row.delay : row.slew;
      if (!widest || std::fabs(here.fraction) > std::fabs((delay ? widest->delay : widest->slew).fraction)) widest = &row;
    }
    return widest;
  };
  auto widest_effect = [&](bool delay) {
    const CornerEffect* widest = nullptr;
    for (auto& row : effects) {
      const auto& here = delay ? row.delay : row.slew;
      if (!widest || std::fabs(here.fraction) > std::fabs((delay ? widest->delay : widest->slew).fraction)) widest = &row;
    }
    return widest;
  };
  text += "\n## Result\n\n";
  for (bool delay : {true, false}) {
    std::string quantity = delay ? "delay" : "output slew";
    if (auto* row = widest_line(delay)) {
      const auto& worst = delay ? row->delay : row->slew;
      text += "On the lines the coarser grid moves the " + quantity + " by at most " + signed_text(worst.fraction) + " of the bound (" +
              ps(worst.difference_s) + " ps on " + row->arc + " " + row->out_edge + " (" + row->state + "), line " + row->line +
              " at x = " + g4(worst.x) + ", " + point_text(worst.slew_s, worst.load_f) + "). ";
    }
    if (auto* row = widest_effect(delay)) {
      const auto& worst = delay ? row->delay : row->slew;
      size_t beyond = 0, compared = 0;
      for (auto& effect : effects) {
        beyond += (delay ? effect.delay : effect.slew).past_half;
        compared += (delay ? effect.delay : effect.slew).compared;
      }
      text += "At the held-out corners it moves the pairwise model's " + quantity + " by at most " + signed_text(worst.fraction) +
              " of the bound (" + ps(worst.difference_s) + " ps on " + row->arc + " " + row->out_edge + " (" + row->state +
              ") at " + row->corner + ", " + point_text(worst.slew_s, worst.load_f) + "), which is " +
              (std::fabs(worst.fraction) <= form_limit ? "within" : "beyond") + " half the bound, and " +
              std::to_string(beyond) + " of " + std::to_string(compared) + " state, corner and point triples lie beyond half the bound.\n\n";
    }
  }
  text += "This measures the coarser grid against the whole grid only. Both models still carry the error of the form itself, which "
          "the model-form report measures against direct runs.\n";
  return text;
}

}  // namespace

int group_grid_compare(const GroupGridOptions& options) {
  // Build both models
  CellPlan plan;
  auto sub = session_model(options, options.sub, GroupGrid::slews, &plan);
  auto whole = session_model(options, options.whole, GroupGrid::whole, nullptr);
  auto spec = stress::read_spec(options.spec);

  // Take the held-out corners of the cell
  auto held_out = read_held_out(options.held_out);
  std::vector<std::pair<std::string, StressVector>> corners;
  for (auto& corner : held_out_corners()) corners.push_back({corner.name, held_out_x(held_out, corner.name, options.cell, spec)});

  // Compare at the base grid points
  auto lines = line_differences(sub, whole, plan.grid);
  auto effects = corner_effects(sub, whole, plan.grid, corners);
  double uniform_s = uniform_difference_s(sub, whole, plan.grid);
  if (lines.empty()) fail(options.whole, "no arc edge of " + plan.full_name + " has two or more active groups to compare");
  std::cout << plan.full_name << ": " << lines.size() << " lines and " << effects.size()
            << " corner effects compared; fresh and D_all differ by at most " << ps(uniform_s) << " ps" << std::endl;

  write_file_atomic(options.out, render_group_grid_report(options, sub, plan.grid, lines, effects, uniform_s, spec,
                                                         session_cost(options.sub), session_cost(options.whole)));
  std::cout << "wrote " << options.out << std::endl;
  return 0;
}

Command add_group_grid_compare(CLI::App& husk) {
  auto options = std::make_shared<GroupGridOptions>();
  auto* app = husk.add_subcommand("group-grid-compare", "compare the lines of the per-group model on a coarser grid with the whole grid");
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
