// Ageing checks against ngspice
#include "report/stress_commands.hpp"

#include <filesystem>
#include <iostream>
#include <map>
#include <nlohmann/json.hpp>
#include <set>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/cells.hpp"
#include "model/aged.hpp"
#include "model/groups.hpp"
#include "model/library.hpp"
#include "model/heldout.hpp"
#include "model/kit.hpp"
#include "model/store.hpp"
#include "report/checks.hpp"
#include "spice/deck.hpp"
#include "spice/measure.hpp"
#include "spice/session.hpp"
#include "spice/stress.hpp"
#include "stress/spec.hpp"

namespace fs = std::filesystem;

namespace husk::report {

int vth_check(const VthOptions& options) {
  auto kit = model::open_kit(options.cells, options.kit);
  auto spec = stress::read_spec(options.spec);
  std::string name = model::full_name(kit.config, options.kit, options.cell);
  auto cell = liberty::read_cell(kit.library, name, kit.header.source);
  auto fresh = model::read_netlist(options.netlist, name);

  // Find the one pMOS of a one-input cell
  auto inputs = cell.inputs();
  auto outputs = cell.outputs();
  std::vector<const spice::Element*> pmos;
  for (auto* device : fresh.devices())
    if (device->is_pmos()) pmos.push_back(device);
  if (inputs.size() != 1 || outputs.size() != 1 || pmos.size() != 1)
    fail(name, "the threshold check takes a cell with one input, one output and one pMOS");
  const auto& device = *pmos[0];
  auto parameter = [&](const std::string& key) {
    for (auto& [word, value] : device.params)
      if (lower(word) == key) return spice_number(value, name + " " + device.name);
    fail(name, device.name + " has no " + key);
  };
  double i_crit = 100e-9 * parameter("w") / parameter("l");

  // Write two aged netlists
  struct Aged {
    double alpha, age_h, dvth;
    std::string path, cell;
  };
  std::vector<Aged> aged = {{1.0, 1.0, 0, "", ""}, {0.5, 0.5, 0, "", ""}};
  fs::create_directories(options.work);
  std::string expected;
  for (size_t i = 0; i < aged.size(); ++i) {
    auto& entry = aged[i];
    entry.dvth = spec.dvth(entry.alpha, spec.age_s(entry.age_h));
    auto netlist = spice::with_nbti_sources(fresh, entry.dvth);
    entry.cell = name + (i ? "_aged_b" : "_aged_a");
    netlist.name = entry.cell;
    entry.path = fs::absolute(options.work + "/" + entry.cell + ".spice").string();
    write_file_atomic(entry.path, netlist.text());
    expected += (i ? "; " : "") + std::string("alpha ") + exact(entry.alpha) + " at " + exact(entry.age_h) + " H: " +
                exact(entry.dvth * 1e3) + " mV";
  }

  // Fill the deck
  const auto& nominal = kit.header.nominal();
  auto nodes = [&](const std::string& power, const std::string& out) {
    std::string text;
    for (auto& port : fresh.ports) {
      std::string node = port == inputs[0] ? "in" : port == outputs[0] ? out : liberty::supply_node(cell, port, power);
      text += (text.empty() ? "" : " ") + node;
    }
    return text;
  };
  std::string deck = spice::fill(read_file(options.deck_template),
                                 {{"cell", name},
                                  {"kit", options.kit},
                                  {"corner", nominal.name},
                                  {"i_crit", exact(i_crit)},
                                  {"device", device.name},
                                  {"vdd", exact(nominal.voltage)},
                                  {"expected", expected},
                                  {"models", kit.config.models},
                                  {"process", kit.config.process},
                                  {"fresh_netlist", fs::absolute(options.netlist).string()},
                                  {"aged_netlist_a", aged[0].path},
                                  {"aged_netlist_b", aged[1].path},
                                  {"temp", exact(nominal.temperature)},
                                  {"nodes_fresh", nodes("pwr_fresh", "out_fresh")},
                                  {"nodes_a", nodes("pwr_a", "out_a")},
                                  {"nodes_b", nodes("pwr_b", "out_b")},
                                  {"cell_a", aged[0].cell},
                                  {"cell_b", aged[1].cell}},
                                 options.deck_template);

  // Run it and read the thresholds
  std::string deck_path = fs::absolute(options.work + "/pmos_vth.sp").string();
  write_file_atomic(deck_path, deck);
  auto run = spice::run_ngspice(deck_path, options.work, options.work + "/pmos_vth.log");
  double fresh_vth = spice::named_value(run.log, "fresh", deck_path);
  double shifts[2] = {spice::named_value(run.log, "a", deck_path) - fresh_vth,
                      spice::named_value(run.log, "b", deck_path) - fresh_vth};
  spice::check_log(run.log, deck_path);

  // Judge each shift. The source is ideal, so the shift is dvth to within the sweep's
  // resolution (0.2 mV).
  const double tolerance_v = 1e-3;
  bool ok = true;
  for (size_t i = 0; i < aged.size(); ++i) {
    bool pass = vth_within(shifts[i], aged[i].dvth, tolerance_v);
    ok &= pass;
    std::cout << name << " " << device.name << ": alpha " << aged[i].alpha << " at " << aged[i].age_h
              << " H: threshold shift " << shifts[i] * 1e3 << " mV, K alpha t^(1/4) = " << aged[i].dvth * 1e3
              << " mV: " << (pass ? "ok" : "MISSED") << "\n";
  }
  if (!ok) {
    std::cout << "pMOS threshold shift misses K alpha t^(1/4) by more than 1 mV\n";
    return 1;
  }
  return 0;
}

Command add_vth_check(CLI::App& husk) {
  auto options = std::make_shared<VthOptions>();
  auto* app = husk.add_subcommand("vth-check", "second simulation: one aged pMOS's threshold shift against K alpha t^(1/4)");
  add_cells_option(app, options->cells);
  app->add_option("--kit", options->kit)->required();
  app->add_option("--cell", options->cell)->required();
  app->add_option("--spec", options->spec)->required();
  app->add_option("--netlist", options->netlist, "the cell's extracted netlist")->required();
  app->add_option("--template", options->deck_template, "decks/pmos_vth.sp")->required();
  app->add_option("--work", options->work, "run folder")->required();
  return bind(app, options, vth_check);
}

int stress_sample(const SampleOptions& options) {
  auto kit = model::open_kit(options.cells, options.kit);
  auto spec = stress::read_spec(options.spec);
  auto plan = model::plan_cell(kit.config, options.kit, options.cell, kit.library, kit.header);
  auto fresh = model::read_netlist(options.netlist, plan.full_name);
  fs::create_directories(options.work);

  // Stress the extracted netlist here, so that a change to the transform shows
  std::vector<spice::NbtiSource> sources;
  auto stressed = spice::with_nbti_sources(fresh, 0.0, &sources);
  std::string netlist_path = fs::absolute(options.work + "/" + options.cell + ".stressed.spice").string();
  write_file_atomic(netlist_path, stressed.text());

  // Plan one arc at one grid point, fresh and at x = 1
  auto deck = model::deck_plan(plan, kit.header, spec, kit.config.models, kit.config.process, netlist_path, stressed.ports, sources,
                               plan.grid);
  std::vector<spice::DeckArc> arcs;
  for (auto& arc : deck.arcs)
    if (arc.related == options.related && arc.out_edge == options.edge) arcs.push_back(arc);
  if (arcs.size() != 1) fail(plan.full_name, "no single arc from " + options.related + " with output " + options.edge);
  deck.arcs = arcs;
  const auto& grid = plan.grid;
  if (options.slew_index < 0 || options.slew_index >= static_cast<int>(grid.slews_s.size()) || options.load_index < 0 ||
      options.load_index >= static_cast<int>(grid.loads_f.size()))
    fail(plan.full_name, "slew or load index outside the grid");
  spice::DeckBlock one{{grid.slews_s[options.slew_index]}, {grid.loads_f[options.load_index]}};
  double age_s = spec.horizon_s;
  deck.stress = {{0, 0, 0, 0, {one}, "all", {}}, {1.0, age_s, spec.x(1.0, age_s), spec.dvth(1.0, age_s), {one}, "all", {}}};
  deck.caps.clear();

  // Run it
  std::string deck_path = fs::absolute(options.work + "/sample.sp").string();
  write_file_atomic(deck_path, spice::build_arc_deck(deck, read_file(options.deck_template), options.deck_template));
  auto run = spice::run_ngspice(deck_path, options.work, options.work + "/sample.log");
  auto session = spice::parse_session(run.log, deck_path, 2, 0);
  spice::check_log(run.log, deck_path);

  // Judge the ageing
  const auto& fresh_point = session.points[0].alpha == 0 ? session.points[0] : session.points[1];
  const auto& aged_point = session.points[0].alpha == 0 ? session.points[1] : session.points[0];
  double need = stress_need_s(fresh_point.delay_s);
  double got = aged_point.delay_s - fresh_point.delay_s;
  bool pass = meets_stress(fresh_point.delay_s, aged_point.delay_s);
  std::cout << plan.full_name << " " << arcs[0].arc << " " << options.edge << " at slew " << fresh_point.slew_s * 1e12
            << " ps, load " << fresh_point.load_f * 1e15 << " fF: fresh " << fresh_point.delay_s * 1e12 << " ps, x = 1 (dvth "
            << spec.dvth_horizon_v() * 1e3 << " mV) " << aged_point.delay_s * 1e12 << " ps: ageing " << got * 1e12
            << " ps, needs " << need * 1e12 << " ps: " << (pass ? "ok" : "MISSED") << "\n";
  if (!pass) {
    std::cout << "the stress sample ages by less than twice the bound\n";
    return 1;
  }
  return 0;
}

Command add_stress_sample(CLI::App& husk) {
  auto options = std::make_shared<SampleOptions>();
  auto* app = husk.add_subcommand("stress-sample", "one arc point fresh and at x = 1: aged minus fresh against twice the bound");
  add_cells_option(app, options->cells);
  app->add_option("--kit", options->kit)->required();
  app->add_option("--cell", options->cell)->required();
  app->add_option("--spec", options->spec)->required();
  app->add_option("--netlist", options->netlist, "the cell's extracted netlist")->required();
  app->add_option("--template", options->deck_template)->capture_default_str();
  app->add_option("--work", options->work, "run folder")->required();
  app->add_option("--related", options->related, "related pin of the arc")->required();
  app->add_option("--edge", options->edge, "output edge")->required();
  app->add_option("--slew-index", options->slew_index)->required();
  app->add_option("--load-index", options->load_index)->required();
  return bind(app, options, stress_sample);
}

int stress_check(const StressCheckOptions& options) {
  // Remove an old listing first, so a run that stops early leaves none behind
  fs::remove(options.listed);

  auto kit = model::open_kit(options.cells, options.kit);
  auto spec = stress::read_spec(options.spec);
  auto rows = parse_pending(read_file(options.pending), options.pending);
  const auto& corner = kit.header.nominal().name;
  std::map<std::string, double> aged_x;
  for (double age : spec.ages_of_horizon) aged_x[spec.aged_corner(corner, age)] = spec.x(spec.output_alpha, spec.age_s(age));
  auto held_out = model::read_held_out(options.heldout);
  std::map<std::string, std::string> held_out_of;  // library corner: h1
  for (auto& held : model::held_out_corners()) held_out_of[model::held_out_corner_name(corner, held.name)] = held.name;

  // Read signoff's report
  nlohmann::json report;
  try {
    report = nlohmann::json::parse(read_file(options.report));
  } catch (const nlohmann::json::exception& e) {
    fail(options.report, std::string("not signoff's report.json: ") + e.what());
  }
  if (!report.contains("checks") || !report["checks"].contains("arcs") || !report["checks"]["arcs"].contains("items"))
    fail(options.report, "no arcs check with items: signoff's aged-corner points are unknown");

  std::map<std::string, model::CellModel> models;
  std::map<std::string, std::vector<std::string>> groups_of;  // cell: stress groups
  int tested = 0, missed = 0, falls = 0;
  double least_ratio = -1;
  std::string least_where;
  std::set<std::string> corners_seen;
  std::string table =
      "| cell | corner | arc | edge | slew (ps) | load (fF) | fresh (ps) | aged (ps) | ageing (ps) | needs (ps) | signoff's "
      "ngspice, least to greatest state (ps) | verdict |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (auto& item : report["checks"]["arcs"]["items"]) {
    std::string name = item.value("name", "");
    auto delay_item = parse_delay_item(name, item.value("text", ""), options.report);
    if (!delay_item || (!aged_x.count(delay_item->corner) && !held_out_of.count(delay_item->corner))) continue;
    const auto& point = *delay_item;
    corners_seen.insert(point.corner);

    // Find the cell's model
    std::string cell;
    for (auto& short_name : kit.config.cells)
      if (model::full_name(kit.config, options.kit, short_name) == point.cell) cell = short_name;
    if (cell.empty()) fail(options.report, name + ": a cell that cells.toml does not list");
    if (!models.count(cell)) {
      auto plan = model::plan_cell(kit.config, options.kit, cell, kit.library, kit.header);
      std::string folder = options.model + "/runs/" + options.kit + "/" + cell;
      models.emplace(cell, model::read_session_model(plan, folder, spec));
      groups_of[cell] = plan.groups;
    }
    const model::ArcEdgeModel* arc = nullptr;
    for (auto& candidate : models.at(cell).arcs)
      if (candidate.related_pin == point.related && candidate.pin == point.pin && candidate.out_edge == point.edge) {
        if (arc) fail(options.report, name + ": two senses; the item does not say which");
        arc = &candidate;
      }
    if (!arc) fail(options.report, name + ": no such arc in the model");

    // Age the model at the item's point, uniformly or at the cell's own stress vector
    double fresh = arc->worst_delay(point.slew_s, point.load_f, 0);
    double aged = 0;
    if (aged_x.count(point.corner)) {
      aged = arc->worst_delay(point.slew_s, point.load_f, aged_x.at(point.corner));
    } else {
      model::check_held_out_groups(held_out, cell, groups_of.at(cell),
                                   options.model + "/runs/" + options.kit + "/" + cell + "/groups.csv");
      auto x = model::held_out_x(held_out, held_out_of.at(point.corner), cell, spec);
      aged = arc->worst_delay(point.slew_s, point.load_f, x, nullptr, model::library_form);
    }
    double need = stress_need_s(fresh), got = aged - fresh;

    // Show signoff's least and greatest delay over its side states
    std::string ngspice = "-";
    if (item.contains("ngspice_ps") && item["ngspice_ps"].is_array() && item["ngspice_ps"].size() == 2)
      ngspice = ps(item["ngspice_ps"][0].get<double>() * 1e-12) + " to " + ps(item["ngspice_ps"][1].get<double>() * 1e-12);
    ++tested;
    if (arc->pmos_driven && (least_ratio < 0 || got / need < least_ratio)) {
      least_ratio = got / need;
      least_where = cell + " " + point.related + "->" + point.pin + " " + point.edge + " at " + point.corner + ", slew " +
                    ps(point.slew_s) + " ps, load " + g4(point.load_f * 1e15) + " fF";
    }

    // Judge it; an nMOS-only fall passes only on its pending row
    std::string verdict;
    if (meets_stress(fresh, aged)) {
      verdict = "ok";
    } else if (!arc->pmos_driven) {
      std::string key = nmos_fall_key(options.kit, cell, point.related + "-" + point.pin);
      verdict = rows.count(key) ? "listed: nMOS-only fall, " + key : "MISSED: nMOS-only fall with no row " + key;
      if (rows.count(key)) ++falls;
      else ++missed;
    } else {
      verdict = "MISSED";
      ++missed;
    }
    table += "| " + cell + " | " + point.corner + " | " + point.related + "->" + point.pin +
             (point.suffix.empty() ? "" : " (" + point.suffix + ")") + " | " + point.edge + " | " + ps(point.slew_s) + " | " +
             g4(point.load_f * 1e15) + " | " + ps(fresh) + " | " + ps(aged) + " | " + ps(got) + " | " + ps(need) + " | " +
             ngspice + " | " + verdict + " |\n";
  }

  // Every aged and held-out corner must have been tested
  for (auto& [aged_corner, x] : aged_x)
    if (!corners_seen.count(aged_corner))
      fail(options.report, "signoff's report has no delay item of the aged corner " + aged_corner);
  for (auto& [held_corner, name] : held_out_of)
    if (!corners_seen.count(held_corner))
      fail(options.report, "signoff's report has no delay item of the held-out corner " + held_corner + " (" + name + " of " +
                               options.heldout + ")");
  if (tested == 0) fail(options.report, "no aged-corner delay item to test");

  write_file_atomic(options.listed, listing_title("Stress case, " + options.kit + ", " + spec.name, missed) + "\n\nWritten by `husk stress-check --kit " +
                                        options.kit + " --report " + options.report +
                                        " --heldout " + options.heldout +
                                        "`: at each delay point that signoff's aged-corner and held-out items "
                                        "report, aged minus fresh delay of the model against twice max(5%, 2 ps). A held-out "
                                        "corner ages each cell at its own stress vector from the list, in the " +
                                        model::form_name(model::library_form) + " form.\n\n" +
                                        table + "\nLeast ageing over what it needs, pMOS-driven points: " + g4(least_ratio) +
                                        " (" + least_where + ").\n");
  std::cout << options.kit << ": stress case at " << tested << " points: " << tested - missed - falls << " ok, " << falls
            << " nMOS-only falls listed, " << missed << " missed; least ageing / need on pMOS-driven points "
            << least_ratio << " (" << least_where << ")\n";
  return missed ? 1 : 0;
}

Command add_stress_check(CLI::App& husk) {
  auto options = std::make_shared<StressCheckOptions>();
  auto* app = husk.add_subcommand("stress-check", "the stress case at the points signoff's aged-corner and held-out items report");
  add_cells_option(app, options->cells);
  app->add_option("--kit", options->kit)->required();
  app->add_option("--spec", options->spec)->required();
  app->add_option("--report", options->report, "signoff's report.json")->required();
  app->add_option("--model", options->model, "build/SPEC: the model store and libraries")->required();
  app->add_option("--listed", options->listed, "where to write the table of tested points")->required();
  app->add_option("--heldout", options->heldout, "the held-out list (tests/cases/heldout.toml): alpha per cell and stress group")
      ->required();
  app->add_option("--pending", options->pending)->capture_default_str();
  return bind(app, options, stress_check);
}

}  // namespace husk::report
