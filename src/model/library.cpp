// Liberty from the cell models
#include "model/library.hpp"

#include <functional>
#include <iostream>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/lef.hpp"
#include "model/groups.hpp"
#include "model/refine.hpp"
#include "model/store.hpp"
#include "report/ageing.hpp"
#include "report/checks.hpp"
#include "spice/stress.hpp"
#include "stress/spec.hpp"

namespace husk::model {

namespace {

liberty::OutTable out_table(const Table& table, const liberty::Header& header) {
  liberty::OutTable out;
  for (double slew : table.index_1) out.index_1.push_back(slew / header.time_unit_s);
  for (double load : table.index_2) out.index_2.push_back(load / header.cap_unit_f);
  out.values = table.values / header.time_unit_s;
  return out;
}

// A timing group's delay and transition tables, at one x or one stress vector
using TablesAt = std::function<void(const ArcEdgeModel&, Table&, Table&)>;

// One timing group per related pin and sense, as the kit writes them.
liberty::OutCell out_cell(const CellModel& model, const CellPlan& plan, const liberty::Header& header,
                          const TablesAt& tables, double area,
                          const std::set<std::pair<std::string, std::string>>& left_out) {
  liberty::OutCell cell;
  cell.name = model.full_name;
  cell.area = area;
  cell.pg_pins = plan.kit_cell.pg_pins;
  for (auto& pin : plan.kit_cell.pins) {
    liberty::OutPin out;
    out.name = pin.name;
    out.direction = pin.direction;
    out.related_power_pin = pin.related_power_pin;
    out.related_ground_pin = pin.related_ground_pin;

    // Input: the measured capacitance
    if (pin.direction == "input") {
      auto [rise, fall] = model.pin_cap_f.at(pin.name);
      out.rise_capacitance = rise / header.cap_unit_f;
      out.fall_capacitance = fall / header.cap_unit_f;
      out.capacitance = (out.rise_capacitance + out.fall_capacitance) / 2;
      cell.pins.push_back(out);
      continue;
    }
    if (pin.direction != "output")
      fail(plan.full_name, "pin " + pin.name + " is " + pin.direction + "; this stage writes inputs and outputs only");

    // Output: one timing group per related pin and sense, in the model's order
    out.function = pin.function;
    out.max_capacitance = *pin.max_capacitance;
    std::vector<std::pair<std::string, std::string>> groups;
    for (auto& arc : model.arcs) {
      std::pair<std::string, std::string> key{arc.related_pin, arc.sense};
      if (std::find(groups.begin(), groups.end(), key) == groups.end()) groups.push_back(key);
    }
    for (auto& [related, sense] : groups) {
      if (left_out.count({related, sense})) continue;
      liberty::OutTiming timing;
      timing.related_pin = related;
      timing.timing_sense = sense;
      Table delay, slew;
      tables(model.arc(related, "rise", sense), delay, slew);
      timing.cell_rise = out_table(delay, header);
      timing.rise_transition = out_table(slew, header);
      tables(model.arc(related, "fall", sense), delay, slew);
      timing.cell_fall = out_table(delay, header);
      timing.fall_transition = out_table(slew, header);
      out.timings.push_back(timing);
    }
    cell.pins.push_back(out);
  }
  return cell;
}

}  // namespace

CellModel read_session_model(CellPlan& plan, const std::string& folder, const stress::Spec& spec) {
  read_groups_csv(plan, folder + "/groups.csv");
  auto points = read_points_csv(folder + "/points.csv", plan.kit, plan.cell);
  auto caps = read_caps_csv(folder + "/caps.csv", plan.kit, plan.cell);
  return build_model(plan, points, caps, spec);
}

BuiltCell build_cell(const Kit& kit, const std::string& kit_name, const std::string& runs, const stress::Spec& spec,
                     const std::string& cell, const std::string& lef_text) {
  BuiltCell built;
  built.plan = plan_cell(kit.config, kit_name, cell, kit.library, kit.header);

  // Build the model from the session
  std::string folder = runs + "/" + cell;
  built.model = read_session_model(built.plan, folder, spec);

  // Take the area from the kit LEF
  built.area = liberty::lef_size(lef_text, built.plan.full_name, kit.config.kit(kit_name).lef).area_um2();

  // Leave out the timing groups that miss between points
  std::string record = folder + "/session.json";
  for (auto& miss : read_misses(read_file(record), record)) built.left_out.insert({miss.related_pin, miss.sense});
  return built;
}

liberty::OutLibrary compose_library(const Kit& kit, const KitConfig& kit_config, const stress::Spec& spec,
                                    const std::vector<BuiltCell>& cells, double alpha, double age_fraction,
                                    const std::string& run_words) {
  const auto& corner = kit.header.nominal().name;
  bool fresh = age_fraction == 0;
  stress::Spec named = spec;
  named.output_alpha = alpha;
  liberty::OutLibrary library;
  library.header = kit.header;
  library.name = kit_config.prefix.substr(0, kit_config.prefix.size() - 2) + "__" +
                 (fresh ? corner : named.aged_corner(corner, age_fraction));

  // Say where the tables come from
  library.comments = {"Generated by `" + run_words + "` (husk-drift) from its own ngspice runs of decks/arc.sp;",
                      "do not edit: `make lib` writes it again. No table is taken from the kit's Liberty; its header, functions, pins",
                      "and max_capacitance (a limit) are the kit's.",
                      std::string("Netlists: Magic-extracted (C only) from the kit GDS by tcl/extract.tcl."),
                      "Not characterised in this stage: leakage, internal power, constraints."};
  if (fresh)
    library.comments.push_back("Fresh: no ageing.");
  else
    library.comments.push_back("Aged: uniform alpha = " + exact(alpha) + " on every pMOS, age " +
                               exact(age_fraction * spec.horizon_s / stress::seconds_per_year) + " years, dvth = " +
                               exact(spec.dvth(alpha, spec.age_s(age_fraction))) + " V (spec " + spec.name +
                               "); pin capacitance is the fresh one.");

  double x = fresh ? 0.0 : spec.x(alpha, spec.age_s(age_fraction));
  auto at_x = [x](const ArcEdgeModel& arc, Table& delay, Table& slew) { arc.tables(x, delay, slew); };
  for (auto& cell : cells) library.cells.push_back(out_cell(cell.model, cell.plan, kit.header, at_x, cell.area, cell.left_out));
  return library;
}

liberty::OutLibrary compose_held_out_library(const liberty::Header& header, const KitConfig& kit_config,
                                             const stress::Spec& spec, const std::vector<BuiltCell>& cells,
                                             const HeldOutList& list, const std::string& corner,
                                             const std::set<std::string>& left_out, const std::string& run_words) {
  double age_h = held_out_age_h(corner);
  liberty::OutLibrary library;
  library.header = header;
  library.name = kit_config.prefix.substr(0, kit_config.prefix.size() - 2) + "__" +
                 held_out_corner_name(header.nominal().name, corner);

  // Say where the tables come from and what each cell is aged by
  library.comments = {"Generated by `" + run_words + "` (husk-drift) from its own ngspice runs of decks/arc.sp;",
                      "do not edit: `make lib` writes it again. No table is taken from the kit's Liberty; its header, functions, pins",
                      "and max_capacitance (a limit) are the kit's.",
                      std::string("Netlists: Magic-extracted (C only) from the kit GDS by tcl/extract.tcl."),
                      "Not characterised in this stage: leakage, internal power, constraints.",
                      "Held out (" + corner + "): each stress group (pMOS gate net) at its own alpha from " + list.source +
                          ", age " + exact(age_h * spec.horizon_s / stress::seconds_per_year) + " years (t/H " + exact(age_h) +
                          "), spec " + spec.name + "; tables from the " + form_name(library_form) +
                          " model at each cell's stress vector; pin capacitance is the fresh one."};
  double age_s = spec.age_s(age_h);
  for (auto& cell : cells) {
    if (left_out.count(cell.plan.cell)) {
      library.comments.push_back(cell.plan.full_name + ": left out, pending " + held_out_key(cell.plan.kit, cell.plan.cell, corner));
      continue;
    }
    check_held_out_groups(list, cell.plan.cell, cell.plan.groups, cell.plan.full_name);
    auto alpha = held_out_alpha(list, corner, cell.plan.cell);
    auto x = held_out_x(list, corner, cell.plan.cell, spec);

    // List each group's alpha, x and dvth
    std::string groups;
    for (auto& [group, value] : alpha)
      groups += (groups.empty() ? "" : "; ") + group + " alpha " + exact(value) + ", x " + g4(x.at(group)) + ", dvth " +
                g4(spec.dvth(value, age_s)) + " V";
    library.comments.push_back(cell.plan.full_name + ": " + groups);

    auto at_vector = [&x](const ArcEdgeModel& arc, Table& delay, Table& slew) { arc.tables(x, delay, slew, library_form); };
    library.cells.push_back(out_cell(cell.model, cell.plan, header, at_vector, cell.area, cell.left_out));
  }
  if (library.cells.empty()) fail(list.source, "every cell is left out of the held-out library " + library.name);
  return library;
}

int library(const LibraryOptions& options) {
  auto kit = open_kit(options.cells, options.kit);
  auto spec = stress::read_spec(options.spec);
  const auto& kit_config = kit.config.kit(options.kit);
  std::string lef_text = read_file(kit_config.lef);
  const auto& corner = kit.header.nominal().name;
  std::string run_words = "husk library --kit " + options.kit + " --spec " + options.spec;
  std::vector<double> ages{0};
  for (double age : spec.ages_of_horizon) ages.push_back(age);

  auto held_out = read_held_out(options.heldout);
  std::string held_out_words = run_words + " --heldout " + options.heldout;
  auto rows = report::parse_pending(read_file(options.pending), options.pending);
  std::string ageing_rows, left_out_rows, skipped_rows;
  int unlisted = 0;
  std::vector<BuiltCell> built;
  for (auto& cell : kit.config.chosen(options.cells_only)) {
    built.push_back(build_cell(kit, options.kit, options.runs, spec, cell, lef_text));
    const auto& plan = built.back().plan;
    check_held_out_groups(held_out, cell, plan.groups, options.runs + "/" + cell + "/groups.csv");

    // List the timing groups left out, each with its pending row
    std::string record = options.runs + "/" + cell + "/session.json";
    for (auto& miss : read_misses(read_file(record), record)) {
      std::string key = between_points_key(options.kit, cell, miss);
      left_out_rows += report::left_out_row(cell, miss, key);
      if (rows.count(key)) continue;
      std::cout << "FAIL " << key << ": " << miss.table << " misses by " << g4(miss.error_pct()) << "% at x = " << g4(miss.x)
                << ", slew " << ps(miss.slew_s) << " ps, load " << g4(miss.load_f * 1e15)
                << " fF; it is left out of the library and has no row in " << options.pending << "\n";
      ++unlisted;
    }

    // Write the aged netlists that signoff simulates: the same transistors, aged by the same dvth
    auto fresh_netlist = read_netlist(options.netlists + "/" + cell + ".extracted.spice", plan.full_name);
    for (double age : ages) {
      std::string corner_name = age == 0 ? corner : spec.aged_corner(corner, age);
      spice::Subckt netlist = fresh_netlist;
      if (age != 0) {
        double dvth = spec.dvth(spec.output_alpha, spec.age_s(age));
        netlist = spice::with_nbti_sources(fresh_netlist, dvth);
        netlist.comments.push_back("aged: every pMOS gate behind V<dev>_nbti at " + exact(dvth) + " V (alpha " +
                                   exact(spec.output_alpha) + ", " + exact(age) + " H, spec " + spec.name + ")");
      }
      write_file_if_changed(options.out + "/netlists/" + options.kit + "/" + corner_name + "/" + plan.full_name + ".spice",
                            netlist.text());
    }

    // Write the held-out netlists, each group at its own dvth
    for (auto& held : held_out_corners()) {
      std::string corner_name = held_out_corner_name(corner, held.name);
      auto netlist = held_out_netlist(fresh_netlist, held_out, held.name, cell, spec);
      write_file_if_changed(options.out + "/netlists/" + options.kit + "/" + corner_name + "/" + plan.full_name + ".spice",
                            netlist.text());
    }

    // Keep the model store
    write_file_if_changed(options.out + "/model/" + options.kit + "/" + cell + ".csv",
                          read_file(options.runs + "/" + cell + "/points.csv"));
    write_file_if_changed(options.out + "/model/" + options.kit + "/" + cell + ".groups.csv",
                          read_file(options.runs + "/" + cell + "/groups.csv"));
    ageing_rows += report::ageing_rows(cell, built.back().model);
    skipped_rows += report::skipped_rows(plan);
  }

  // Write the fresh and aged libraries
  for (double age : ages) {
    std::string corner_name = age == 0 ? corner : spec.aged_corner(corner, age);
    auto library = compose_library(kit, kit_config, spec, built, spec.output_alpha, age, run_words);
    write_file_if_changed(options.out + "/lib/" + options.kit + "/" + corner_name + ".lib", liberty::write_liberty(library));
  }

  // Write the held-out libraries, each without the cells that its pending rows leave out
  std::string held_out_rows;
  for (auto& held : held_out_corners()) {
    std::set<std::string> left_out;
    for (auto& cell : built) {
      std::string key = held_out_key(options.kit, cell.plan.cell, held.name);
      if (!rows.count(key)) continue;
      left_out.insert(cell.plan.cell);
      held_out_rows += "| " + held_out_corner_name(corner, held.name) + " | " + cell.plan.cell + " | " + key + " | " +
                       rows.at(key) + " |\n";
    }
    auto library = compose_held_out_library(kit.header, kit_config, spec, built, held_out, held.name, left_out, held_out_words);
    write_file_if_changed(options.out + "/lib/" + options.kit + "/" + held_out_corner_name(corner, held.name) + ".lib",
                          liberty::write_liberty(library));
  }

  report::AgeingTables tables{ageing_rows, left_out_rows, skipped_rows, held_out_rows};
  write_file_if_changed(options.out + "/reports/" + options.kit + "-ageing.md",
                        report::ageing_report(options.kit, spec, held_out_words, options.runs, held_out.source, tables));
  return unlisted ? 1 : 0;
}

Command add_library(CLI::App& husk) {
  auto options = std::make_shared<LibraryOptions>();
  auto* app = husk.add_subcommand("library", "fresh, aged and held-out Liberty, their netlists and the model store of a kit");
  add_cells_option(app, options->cells);
  app->add_option("--kit", options->kit)->required();
  app->add_option("--spec", options->spec)->required();
  app->add_option("--runs", options->runs, "folder of the cells' session folders")->required();
  app->add_option("--netlists", options->netlists, "folder of the cells' extracted netlists")->required();
  app->add_option("--out", options->out, "writes lib/, netlists/, model/ and reports/ under it")->required();
  app->add_option("--heldout", options->heldout, "the held-out list (tests/cases/heldout.toml): alpha per cell and stress group")
      ->required();
  app->add_option("--pending", options->pending, "rows for the timing groups and held-out cells left out")->capture_default_str();
  app->add_option("--cells-only", options->cells_only, "the cells the libraries hold (short names); default: every cell of --cells");
  return bind(app, options, library);
}

}  // namespace husk::model
