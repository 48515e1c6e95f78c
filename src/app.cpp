#include "app.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <nlohmann/json.hpp>
#include <optional>
#include <regex>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/cells.hpp"
#include "liberty/header.hpp"
#include "liberty/lef.hpp"
#include "liberty/mapping.hpp"
#include "liberty/parser.hpp"
#include "liberty/tables.hpp"
#include "liberty/writer.hpp"
#include "model/aged.hpp"
#include "model/characterise.hpp"
#include "model/refine.hpp"
#include "model/store.hpp"
#include "report/checks.hpp"
#include "spice/deck.hpp"
#include "spice/measure.hpp"
#include "spice/session.hpp"
#include "spice/stress.hpp"
#include "spice/subckt.hpp"
#include "stress/spec.hpp"

namespace fs = std::filesystem;

namespace husk::app {

namespace {

struct Kit {
  model::CellsConfig config;
  liberty::Group library;
  liberty::Header header;
};

Kit open_kit(const Options& o) {
  Kit k;
  k.config = model::read_cells_config(o.cells);
  std::string path = k.config.liberty_path(o.kit);
  k.library = liberty::read(path);
  k.header = liberty::read_header(k.library, path);
  return k;
}

std::string full_name(const model::CellsConfig& c, const std::string& kit, const std::string& cell) {
  return c.kit(kit).prefix + cell;
}

spice::Subckt read_netlist(const std::string& path, const std::string& cell) {
  return spice::find_subckt(spice::read_subckts(read_file(path), path), cell, path);
}

std::string folder_of(const std::string& path) {
  auto p = fs::path(path).parent_path();
  return p.empty() ? "." : p.string();
}

}  // namespace

int extract(const Options& o) {
  auto config = model::read_cells_config(o.cells);
  const auto& kit = config.kit(o.kit);
  std::string name = full_name(config, o.kit, o.cell);
  std::string rc = expand_env("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc");
  std::string work = o.out + "/" + o.cell + ".magic";
  fs::create_directories(work);
  std::string log_path = work + "/extract.log";
  std::string command = "HUSK_GDS='" + kit.gds + "' HUSK_CELL='" + name + "' HUSK_OUT='" + work +
                        "' magic -dnull -noconsole -rcfile '" + rc + "' '" + fs::absolute(o.deck_template).string() +
                        "' > '" + log_path + "' 2>&1 < /dev/null";
  int status = std::system(command.c_str());
  std::string log = fs::exists(log_path) ? read_file(log_path) : "";
  if (status != 0) fail(o.deck_template, "magic exited with status " + std::to_string(status) + "; see " + log_path);
  if (log.find("EXTRACT DONE " + name) == std::string::npos)
    fail(o.deck_template, "Magic did not extract " + name + "; see " + log_path);
  std::string out = work + "/" + name + ".magic.spice";
  if (!fs::exists(out)) fail(out, "Magic wrote no netlist");
  write_file_atomic(o.out + "/" + o.cell + ".magic.spice", read_file(out));
  return 0;
}

int netlist(const Options& o) {
  auto config = model::read_cells_config(o.cells);
  const auto& kit = config.kit(o.kit);
  std::string name = full_name(config, o.kit, o.cell);
  auto magic = read_netlist(o.input, name);
  auto kit_cell = read_netlist(kit.ports, name);
  auto fresh = spice::from_magic(magic, kit_cell.ports,
                                 name + ": extracted by tcl/extract.tcl (Magic, C-only parasitics) from the kit GDS; "
                                        "ports in the kit's order; written by husk netlist");
  auto stressed = spice::with_nbti_sources(fresh, 0.0);
  stressed.comments.push_back("every pMOS gate behind V<dev>_nbti, 0 V: the characterisation decks alter them");
  write_file_if_changed(o.out + "/" + o.cell + ".extracted.spice", fresh.text());
  write_file_if_changed(o.out + "/" + o.cell + ".stressed.spice", stressed.text());
  return 0;
}

namespace {

std::vector<std::string> nbti_sources_of(const spice::Subckt& cell) {
  std::vector<std::string> sources;
  for (auto& e : cell.elements)
    if (e.kind() == 'V' && e.name.size() > 5 && e.name.substr(e.name.size() - 5) == "_nbti") sources.push_back(e.name);
  return sources;
}

// The plan and base deck of a cell as `husk deck` and `husk session` both see them.
struct CellDeck {
  Kit kit;
  stress::Spec spec;
  model::CellPlan plan;
  spice::DeckPlan deck;
};

CellDeck cell_deck(const Options& o, const std::string& netlist_path) {
  CellDeck c;
  c.kit = open_kit(o);
  c.spec = stress::read_spec(o.spec);
  c.plan = model::plan_cell(c.kit.config, o.kit, o.cell, c.kit.library, c.kit.header);
  c.plan.grid = model::fresh_grid(c.plan.max_capacitance_f, o.grid_slews, o.grid_loads);
  auto cell = read_netlist(netlist_path, c.plan.full_name);
  c.deck = model::deck_plan(c.plan, c.kit.header, c.spec, c.kit.config.models, c.kit.config.process,
                            fs::absolute(netlist_path).string(), cell.ports, nbti_sources_of(cell));
  return c;
}

// One ngspice run of a session step, kept in the run folder as STEP.sp, STEP.log and
// STEP.points.csv. A step whose deck text is unchanged and whose points were kept is not run
// again, so a killed session resumes step by step.
struct Step {
  std::vector<spice::Point> points;
  std::vector<spice::PinCap> caps;
  double cpu_s = 0, wall_s = 0;
  std::optional<double> setup_cpu_s;  // not measured where /proc cannot be read
  bool reused = false;
};

Step run_step(const std::string& folder, const std::string& name, const std::string& deck_text, const std::string& kit,
              const std::string& cell) {
  std::string deck_path = fs::absolute(folder + "/" + name + ".sp").string();
  std::string done_path = folder + "/" + name + ".done", points_path = folder + "/" + name + ".points.csv",
              caps_path = folder + "/" + name + ".caps.csv";
  Step step;
  if (fs::exists(deck_path) && fs::exists(done_path) && read_file(deck_path) == deck_text) {
    auto done = nlohmann::json::parse(read_file(done_path));
    if (done.value("deck_fnv1a", "") == fnv1a_hex(deck_text)) {
      step.points = model::read_points_csv(points_path, kit, cell);
      if (fs::exists(caps_path)) step.caps = model::read_caps_csv(caps_path, kit, cell);
      step.cpu_s = done.at("cpu_s").get<double>();
      step.wall_s = done.at("wall_s").get<double>();
      if (done.contains("setup_cpu_s") && !done["setup_cpu_s"].is_null()) step.setup_cpu_s = done["setup_cpu_s"].get<double>();
      step.reused = true;
      return step;
    }
  }
  fs::remove(done_path);
  write_file_if_changed(deck_path, deck_text);
  std::smatch m;
  if (!std::regex_search(deck_text, m, std::regex(R"(One session: (\d+) POINT lines, (\d+) CAP lines)")))
    fail(deck_path, "the deck does not say how many POINT and CAP lines it prints");
  size_t points = std::stoul(m[1]), caps = std::stoul(m[2]);
  auto run = spice::run_ngspice(deck_path, folder, folder + "/" + name + ".log");
  auto s = spice::parse_session(run.log, deck_path, points, caps);
  spice::check_log(run.log, deck_path);
  step.points = s.points;
  step.caps = s.caps;
  step.cpu_s = run.cpu_s;
  step.wall_s = run.wall_s;
  step.setup_cpu_s = run.setup_cpu_s;
  write_file_atomic(points_path, model::points_csv(kit, cell, s.points));
  if (caps) write_file_atomic(caps_path, model::caps_csv(kit, cell, s.caps));
  nlohmann::json setup = nullptr;
  if (run.setup_cpu_s) setup = *run.setup_cpu_s;
  write_file_atomic(done_path, nlohmann::json{{"deck_fnv1a", fnv1a_hex(deck_text)}, {"cpu_s", run.cpu_s}, {"wall_s", run.wall_s},
                                              {"setup_cpu_s", setup}}.dump() + "\n");
  return step;
}


}  // namespace

int deck(const Options& o) {
  auto c = cell_deck(o, o.input);
  std::string text = spice::build_arc_deck(c.deck, read_file(o.deck_template), o.deck_template);
  write_file_if_changed(o.out, text);
  return 0;
}

int session(const Options& o) {
  auto c = cell_deck(o, o.netlists);
  const std::string& name = c.plan.full_name;
  std::string folder = folder_of(o.input);
  std::string template_text = read_file(o.deck_template);

  // base grid at every stress point, its centres fresh and at the largest x, and the pin
  // capacitances: the deck that husk deck wrote
  std::string base_text = read_file(o.input);
  if (base_text != spice::build_arc_deck(c.deck, template_text, o.deck_template))
    fail(o.input, "the deck is not the one that husk deck writes for this cell, spec and netlist; run husk deck again");
  auto base = run_step(folder, fs::path(o.input).stem().string(), base_text, o.kit, o.cell);
  std::cout << name << ": base grid " << c.plan.grid.slews_s.size() << " x " << c.plan.grid.loads_f.size() << ", "
            << base.points.size() << " points" << (base.reused ? " (kept from an earlier run)" : "") << std::endl;

  // refinement between grid points, fresh and at the largest x
  model::RefinePolicy policy;
  policy.split_fraction = o.split_fraction;
  policy.passes = o.refine_passes;
  policy.lines = o.refine_lines;
  double probe_cpu = 0, line_cpu = 0;
  auto simulate = [&](const std::string& step, const std::vector<spice::DeckStress>& stress) {
    spice::DeckPlan d = c.deck;
    d.stress = stress;
    d.caps.clear();
    auto s = run_step(folder, step, spice::build_arc_deck(d, template_text, o.deck_template), o.kit, o.cell);
    (starts_with(step, "lines") ? line_cpu : probe_cpu) += s.cpu_s;
    std::cout << name << ": " << step << ", " << s.points.size() << " points" << (s.reused ? " (kept)" : "") << std::endl;
    return s.points;
  };
  auto r = model::refine(c.plan, c.deck.stress, base.points, policy, simulate);

  // probes, the pass record and the tables still over the bound
  std::string passes = "pass,slews,loads,checked,flagged,worst_of_bound,worst_table,worst_x,worst_slew_s,worst_load_f,splits\n";
  nlohmann::json pass_list = nlohmann::json::array();
  for (auto& p : r.passes) {
    std::string splits;
    for (auto& s : p.splits) splits += (splits.empty() ? "" : " ") + std::string(s.axis == model::Axis::slew ? "slew" : "load") + ":" + std::to_string(s.interval);
    passes += std::to_string(p.pass) + "," + std::to_string(p.slews) + "," + std::to_string(p.loads) + "," +
              std::to_string(p.checked) + "," + std::to_string(p.flagged) + "," + g4(p.worst.fraction) + "," +
              p.worst.table + "," + g4(p.worst.x) + "," + exact(p.worst.slew_s) + "," + exact(p.worst.load_f) + "," + splits + "\n";
    pass_list.push_back({{"pass", p.pass}, {"grid", std::to_string(p.slews) + "x" + std::to_string(p.loads)},
                         {"checked", p.checked}, {"flagged", p.flagged}, {"worst", nlohmann::json::parse(model::judged_json(p.worst))}, {"splits", splits}});
  }
  nlohmann::json misses = nlohmann::json::array();
  for (auto& m : r.misses) misses.push_back(nlohmann::json::parse(model::judged_json(m)));

  // write null for a figure that was not measured, never 0
  double base_cpu = base.cpu_s;
  nlohmann::json setup = nullptr, per_point = nullptr;
  if (base.setup_cpu_s) {
    setup = *base.setup_cpu_s;
    per_point = (base_cpu - *base.setup_cpu_s) / static_cast<double>(base.points.size());
  }
  nlohmann::json j = {{"deck", o.input},
                      {"deck_fnv1a", fnv1a_hex(base_text)},
                      {"points", r.points.size()},
                      {"base_points", r.base_points},
                      {"base_grid", std::to_string(c.plan.grid.slews_s.size()) + "x" + std::to_string(c.plan.grid.loads_f.size())},
                      {"grid", std::to_string(r.grid.slews_s.size()) + "x" + std::to_string(r.grid.loads_f.size())},
                      {"line_points", r.line_points},
                      {"probe_points", r.probes.size()},
                      {"cpu_s", base_cpu + probe_cpu + line_cpu},
                      {"base_cpu_s", base_cpu},
                      {"probe_cpu_s", probe_cpu},
                      {"line_cpu_s", line_cpu},
                      {"base_session_points", base.points.size()},
                      {"setup_cpu_s", setup},
                      {"cpu_per_point_s", per_point},
                      {"policy", {{"split_fraction", policy.split_fraction}, {"passes", policy.passes}, {"lines", policy.lines}}},
                      {"passes", pass_list},
                      {"worst_before", nlohmann::json::parse(model::judged_json(r.worst_before))},
                      {"worst_after", nlohmann::json::parse(model::judged_json(r.worst_after))},
                      {"misses", misses}};
  write_file_atomic(folder + "/session.json", j.dump(2) + "\n");
  write_file_atomic(folder + "/refine.csv", passes);
  write_file_atomic(folder + "/probes.csv", model::points_csv(o.kit, o.cell, r.probes));
  write_file_atomic(folder + "/caps.csv", model::caps_csv(o.kit, o.cell, base.caps));
  write_file_atomic(folder + "/points.csv", model::points_csv(o.kit, o.cell, r.points));
  std::cout << name << ": grid " << r.grid.slews_s.size() << " x " << r.grid.loads_f.size() << ", " << r.points.size()
            << " points (" << r.line_points << " on added lines), " << r.probes.size() << " off-grid probes; worst between points "
            << g4(r.worst_before.fraction) << " of the bound before, " << g4(r.worst_after.fraction) << " after; "
            << r.misses.size() << " tables over the bound; CPU " << base_cpu << " s base ("
            << (base.setup_cpu_s ? g4(*base.setup_cpu_s) + " s set-up" : std::string("set-up not measured")) << "), "
            << probe_cpu << " s probes, " << line_cpu << " s lines\n";
  return 0;
}

namespace {

liberty::OutTable out_table(const model::Table& t, const liberty::Header& h) {
  liberty::OutTable o;
  for (double s : t.index_1) o.index_1.push_back(s / h.time_unit_s);
  for (double c : t.index_2) o.index_2.push_back(c / h.cap_unit_f);
  o.values = t.values / h.time_unit_s;
  return o;
}

// One timing group per related pin and sense, as the kit writes them.
liberty::OutCell out_cell(const model::CellModel& m, const model::CellPlan& plan, const liberty::Header& h, double x,
                          double area, const std::vector<std::string>& comments,
                          const std::set<std::pair<std::string, std::string>>& left_out) {
  liberty::OutCell c;
  c.name = m.full_name;
  c.area = area;
  c.comments = comments;
  c.pg_pins = plan.kit_cell.pg_pins;
  for (auto& pin : plan.kit_cell.pins) {
    liberty::OutPin p;
    p.name = pin.name;
    p.direction = pin.direction;
    p.related_power_pin = pin.related_power_pin;
    p.related_ground_pin = pin.related_ground_pin;
    if (pin.direction == "input") {
      auto [rise, fall] = m.pin_cap_f.at(pin.name);
      p.rise_capacitance = rise / h.cap_unit_f;
      p.fall_capacitance = fall / h.cap_unit_f;
      p.capacitance = (p.rise_capacitance + p.fall_capacitance) / 2;
    } else if (pin.direction == "output") {
      p.function = pin.function;
      p.max_capacitance = *pin.max_capacitance;
      std::vector<std::pair<std::string, std::string>> groups;
      for (auto& a : m.arcs) {
        std::pair<std::string, std::string> key{a.related_pin, a.sense};
        bool seen = false;
        for (auto& g : groups) seen |= g == key;
        if (!seen) groups.push_back(key);
      }
      for (auto& [related, sense] : groups) {
        if (left_out.count({related, sense})) continue;
        liberty::OutTiming t;
        t.related_pin = related;
        t.timing_sense = sense;
        model::Table d, s;
        m.arc(related, "rise", sense).tables(x, d, s);
        t.cell_rise = out_table(d, h);
        t.rise_transition = out_table(s, h);
        m.arc(related, "fall", sense).tables(x, d, s);
        t.cell_fall = out_table(d, h);
        t.fall_transition = out_table(s, h);
        p.timings.push_back(t);
      }
    } else {
      fail(plan.full_name, "pin " + pin.name + " is " + pin.direction + "; this stage writes inputs and outputs only");
    }
    c.pins.push_back(p);
  }
  return c;
}


}  // namespace

namespace {

// A kit's cells as built from their sessions: the plan, the model, the area and the timing
// groups left out for a miss between points.
struct BuiltCell {
  model::CellPlan plan;
  model::CellModel model;
  double area = 0;
  std::set<std::pair<std::string, std::string>> left_out;
};

// One library of the kit: fresh where age_fraction is 0, else aged at uniform alpha.
liberty::OutLibrary compose_library(const Kit& k, const model::KitConfig& kit, const stress::Spec& spec,
                                    const std::vector<BuiltCell>& cells, double alpha, double age_fraction,
                                    const std::string& run_words) {
  const auto& corner = k.header.nominal().name;
  bool fresh = age_fraction == 0;
  stress::Spec named = spec;
  named.output_alpha = alpha;
  liberty::OutLibrary lib;
  lib.header = k.header;
  lib.name = kit.prefix.substr(0, kit.prefix.size() - 2) + "__" + (fresh ? corner : named.aged_corner(corner, age_fraction));
  lib.comments = {"Generated by `" + run_words + "` (husk-drift) from its own ngspice runs of decks/arc.sp;",
                  "do not edit: `make lib` writes it again. No table is taken from the kit's Liberty; its header, functions, pins",
                  "and max_capacitance (a limit) are the kit's.",
                  std::string("Netlists: Magic-extracted (C only) from the kit GDS by tcl/extract.tcl."),
                  "Not characterised in this stage: leakage, internal power, constraints."};
  if (fresh)
    lib.comments.push_back("Fresh: no ageing.");
  else
    lib.comments.push_back("Aged: uniform alpha = " + exact(alpha) + " on every pMOS, age " +
                           exact(age_fraction * spec.horizon_s / stress::seconds_per_year) + " years, dvth = " +
                           exact(spec.dvth(alpha, spec.age_s(age_fraction))) + " V (spec " + spec.name +
                           "); pin capacitance is the fresh one.");
  double x = fresh ? 0.0 : spec.x(alpha, spec.age_s(age_fraction));
  for (auto& c : cells) lib.cells.push_back(out_cell(c.model, c.plan, k.header, x, c.area, {}, c.left_out));
  return lib;
}

BuiltCell build_cell(const Kit& k, const Options& o, const stress::Spec& spec, const std::string& cell,
                     const std::string& lef_text) {
  BuiltCell b;
  b.plan = model::plan_cell(k.config, o.kit, cell, k.library, k.header);
  std::string folder = o.input + "/" + cell;
  auto points = model::read_points_csv(folder + "/points.csv", o.kit, cell);
  auto caps = model::read_caps_csv(folder + "/caps.csv", o.kit, cell);
  b.model = model::build_model(b.plan, points, caps, spec);
  const auto& kit = k.config.kit(o.kit);
  b.area = liberty::lef_size(lef_text, b.plan.full_name, kit.lef).area_um2();
  std::string record = folder + "/session.json";
  for (auto& miss : model::read_misses(read_file(record), record)) b.left_out.insert({miss.related_pin, miss.sense});
  return b;
}

}  // namespace

int library(const Options& o) {
  auto k = open_kit(o);
  auto spec = stress::read_spec(o.spec);
  const auto& kitc = k.config.kit(o.kit);
  std::string lef_text = read_file(kitc.lef);
  const auto& corner = k.header.nominal().name;
  std::string run_words = "husk library --kit " + o.kit + " --spec " + o.spec;

  std::vector<double> ages{0};
  for (double a : spec.ages_of_horizon) ages.push_back(a);
  std::string report = "# Ageing of " + o.kit + " at " + spec.name + "\n\nWritten by `" + run_words +
                       "` from the ngspice sessions in " + o.input + ". dVth_H = " + exact(spec.dvth_horizon_v() * 1e3) +
                       " mV at H = " + exact(spec.horizon_s / stress::seconds_per_year) +
                       " years (K = " + exact(spec.k_v_per_s_quarter) +
                       " V/s^(1/4), t in s). The kits ship no ageing data; K is a parameter of the study. "
                       "D is the aged minus the fresh delay of a timing group's slowest side state, at stress "
                       "x = 1 (alpha = 1 at the horizon, dVth = dVth_H).\n\n";
  report += "| cell | arc | edge | pMOS-driven | D min at x = 1 (ps) | D max at x = 1 (ps) | entries with D < 0 |\n";
  report += "|---|---|---|---|---|---|---|\n";

  auto rows = report::parse_pending(read_file(o.pending), o.pending);
  std::string left_out_report;
  int unlisted = 0;
  std::vector<BuiltCell> built;
  for (auto& cell : k.config.chosen(o.only_cells)) {
    built.push_back(build_cell(k, o, spec, cell, lef_text));
    const auto& m = built.back().model;
    const auto& plan = built.back().plan;

    // timing groups whose tables still miss between points after refinement
    std::string record = o.input + "/" + cell + "/session.json";
    for (auto& miss : model::read_misses(read_file(record), record)) {
      std::string key = model::between_points_key(o.kit, cell, miss);
      left_out_report += "| " + cell + " | " + miss.related_pin + "->" + miss.pin + " " + miss.sense + " | " + miss.table +
                         " | " + g4(miss.x) + " | " + ps(miss.slew_s) + " | " + g4(miss.load_f * 1e15) + " | " +
                         g4(miss.error_pct()) + " | " + key + " |\n";
      if (!rows.count(key)) {
        std::cout << "FAIL " << key << ": " << miss.table << " misses by " << g4(miss.error_pct()) << "% at x = " << g4(miss.x)
                  << ", slew " << ps(miss.slew_s) << " ps, load " << g4(miss.load_f * 1e15)
                  << " fF; it is left out of the library and has no row in " << o.pending << "\n";
        ++unlisted;
      }
    }

    // aged netlists that signoff simulates: the same transistors, aged by the same dvth
    auto fresh_net = read_netlist(o.netlists + "/" + cell + ".extracted.spice", plan.full_name);
    for (double age : ages) {
      std::string corner_name = age == 0 ? corner : spec.aged_corner(corner, age);
      spice::Subckt net = fresh_net;
      if (age != 0) {
        double dvth = spec.dvth(spec.output_alpha, spec.age_s(age));
        net = spice::with_nbti_sources(fresh_net, dvth);
        net.comments.push_back("aged: every pMOS gate behind V<dev>_nbti at " + exact(dvth) + " V (alpha " +
                               exact(spec.output_alpha) + ", " + exact(age) + " H, spec " + spec.name + ")");
      }
      write_file_if_changed(o.out + "/netlists/" + o.kit + "/" + corner_name + "/" + plan.full_name + ".spice", net.text());
    }
    write_file_if_changed(o.out + "/model/" + o.kit + "/" + cell + ".csv",
                          read_file(o.input + "/" + cell + "/points.csv"));

    for (auto& e : m.arcs) {
      double lo = 0, hi = 0;
      int negative = 0, n = 0;
      for (auto& st : e.states) {
        const auto& top = st.aged_delay.back();
        for (long i = 0; i < top.values.rows(); ++i)
          for (long j = 0; j < top.values.cols(); ++j) {
            double d = top.values(i, j);
            lo = n ? std::min(lo, d) : d;
            hi = n ? std::max(hi, d) : d;
            ++n;
            negative += d < 0;
          }
      }
      report += "| " + cell + " | " + e.related_pin + "->" + e.pin + " " + e.sense + " | " + e.out_edge + " | " +
                (e.pmos_driven ? "yes" : "no") + " | " + ps(lo) + " | " + ps(hi) + " | " + std::to_string(negative) +
                " of " + std::to_string(n) + " |\n";
    }
  }

  for (double age : ages) {
    std::string corner_name = age == 0 ? corner : spec.aged_corner(corner, age);
    auto lib = compose_library(k, kitc, spec, built, spec.output_alpha, age, run_words);
    write_file_if_changed(o.out + "/lib/" + o.kit + "/" + corner_name + ".lib", liberty::write_liberty(lib));
  }
  if (!left_out_report.empty())
    report += "\n## Left out of every library\n\nThese timing groups miss max(5%, 2 ps) between grid points after refinement "
              "(husk session's check against direct ngspice runs) and are not written.\n\n"
              "| cell | timing group | table | x | slew (ps) | load (fF) | error (%) | pending row |\n|---|---|---|---|---|---|---|---|\n" +
              left_out_report;
  write_file_if_changed(o.out + "/reports/" + o.kit + "-ageing.md", report);
  return unlisted ? 1 : 0;
}

int alpha_zero_check(const Options& o) {
  auto k = open_kit(o);
  auto spec = stress::read_spec(o.spec);
  const auto& kitc = k.config.kit(o.kit);
  std::string lef_text = read_file(kitc.lef);
  std::vector<BuiltCell> built;
  for (auto& cell : k.config.chosen(o.only_cells)) built.push_back(build_cell(k, o, spec, cell, lef_text));

  // the written fresh library, read back
  auto fresh_lib = liberty::read(o.lib);
  auto fresh = liberty::timing_tables(fresh_lib, liberty::read_header(fresh_lib, o.lib), o.lib);

  // an aged library at alpha 0 for every age of the spec, written, read back and compared
  fs::create_directories(o.out);
  int differ = 0;
  for (double age : spec.ages_of_horizon) {
    auto lib = compose_library(k, kitc, spec, built, 0.0, age, "husk alpha-zero-check --kit " + o.kit + " --spec " + o.spec);
    std::string path = o.out + "/" + lib.name + ".lib";
    write_file_atomic(path, liberty::write_liberty(lib));
    auto back = liberty::read(path);
    auto aged = liberty::timing_tables(back, liberty::read_header(back, path), path);
    auto differences = liberty::table_differences(fresh, aged);
    for (auto& d : differences) std::cout << "FAIL " << path << ": " << d << "\n";
    std::cout << path << ": " << aged.size() << " tables at alpha 0, " << differences.size() << " differ from " << o.lib << "\n";
    differ += static_cast<int>(differences.size());
  }
  return differ ? 1 : 0;
}

namespace {

double named_value(const std::string& log, const std::string& name, const std::string& where) {
  std::smatch m;
  if (!std::regex_search(log, m, std::regex("\\b" + name + "=(\\S*)")) || m[1].str().empty())
    fail(where, name + " missing (a meas failed)");
  return parse_number(m[1].str(), where + ", " + name);
}

}  // namespace

int vth_check(const Options& o) {
  auto k = open_kit(o);
  auto spec = stress::read_spec(o.spec);
  std::string name = full_name(k.config, o.kit, o.cell);
  auto cell = liberty::read_cell(k.library, name, k.header.source);
  auto fresh = read_netlist(o.input, name);
  auto inputs = cell.inputs();
  auto outputs = cell.outputs();
  std::vector<const spice::Element*> pmos;
  for (auto* d : fresh.devices())
    if (d->is_pmos()) pmos.push_back(d);
  if (inputs.size() != 1 || outputs.size() != 1 || pmos.size() != 1)
    fail(name, "the threshold check takes a cell with one input, one output and one pMOS");
  const auto& dev = *pmos[0];
  auto param = [&](const std::string& key) {
    for (auto& [k2, v] : dev.params)
      if (lower(k2) == key) return spice_number(v, name + " " + dev.name);
    fail(name, dev.name + " has no " + key);
  };
  double w_over_l = param("w") / param("l");
  double i_crit = 100e-9 * w_over_l;

  struct Aged {
    double alpha, age_h, dvth;
    std::string path, cell;
  };
  std::vector<Aged> aged = {{1.0, 1.0, 0, "", ""}, {0.5, 0.5, 0, "", ""}};
  fs::create_directories(o.out);
  std::string expected;
  for (size_t i = 0; i < aged.size(); ++i) {
    auto& a = aged[i];
    a.dvth = spec.dvth(a.alpha, spec.age_s(a.age_h));
    auto net = spice::with_nbti_sources(fresh, a.dvth);
    a.cell = name + (i ? "_aged_b" : "_aged_a");
    net.name = a.cell;
    a.path = fs::absolute(o.out + "/" + a.cell + ".spice").string();
    write_file_atomic(a.path, net.text());
    expected += (i ? "; " : "") + std::string("alpha ") + exact(a.alpha) + " at " + exact(a.age_h) + " H: " +
                exact(a.dvth * 1e3) + " mV";
  }
  const auto& nominal = k.header.nominal();
  auto nodes = [&](const std::string& power, const std::string& out) {
    std::string s;
    for (auto& port : fresh.ports) {
      std::string n = port == inputs[0] ? "in" : port == outputs[0] ? out : liberty::supply_node(cell, port, power);
      s += (s.empty() ? "" : " ") + n;
    }
    return s;
  };
  std::string deck = spice::fill(read_file(o.deck_template),
                                 {{"cell", name},
                                  {"kit", o.kit},
                                  {"corner", nominal.name},
                                  {"i_crit", exact(i_crit)},
                                  {"device", dev.name},
                                  {"vdd", exact(nominal.voltage)},
                                  {"expected", expected},
                                  {"models", k.config.models},
                                  {"process", k.config.process},
                                  {"fresh_netlist", fs::absolute(o.input).string()},
                                  {"aged_netlist_a", aged[0].path},
                                  {"aged_netlist_b", aged[1].path},
                                  {"temp", exact(nominal.temperature)},
                                  {"nodes_fresh", nodes("pwr_fresh", "out_fresh")},
                                  {"nodes_a", nodes("pwr_a", "out_a")},
                                  {"nodes_b", nodes("pwr_b", "out_b")},
                                  {"cell_a", aged[0].cell},
                                  {"cell_b", aged[1].cell}},
                                 o.deck_template);
  std::string deck_path = fs::absolute(o.out + "/pmos_vth.sp").string();
  write_file_atomic(deck_path, deck);
  auto run = spice::run_ngspice(deck_path, o.out, o.out + "/pmos_vth.log");
  double fresh_vth = named_value(run.log, "fresh", deck_path);
  double shifts[2] = {named_value(run.log, "a", deck_path) - fresh_vth, named_value(run.log, "b", deck_path) - fresh_vth};
  spice::check_log(run.log, deck_path);
  // The source is ideal, so the shift is dvth to within the sweep's resolution (0.2 mV).
  const double tolerance_v = 1e-3;
  bool ok = true;
  for (size_t i = 0; i < aged.size(); ++i) {
    bool pass = report::vth_within(shifts[i], aged[i].dvth, tolerance_v);
    ok &= pass;
    std::cout << name << " " << dev.name << ": alpha " << aged[i].alpha << " at " << aged[i].age_h
              << " H: threshold shift " << shifts[i] * 1e3 << " mV, K alpha t^(1/4) = " << aged[i].dvth * 1e3
              << " mV: " << (pass ? "ok" : "MISSED") << "\n";
  }
  if (!ok) {
    std::cout << "pMOS threshold shift misses K alpha t^(1/4) by more than 1 mV\n";
    return 1;
  }
  return 0;
}

int stress_sample(const Options& o) {
  auto k = open_kit(o);
  auto spec = stress::read_spec(o.spec);
  auto plan = model::plan_cell(k.config, o.kit, o.cell, k.library, k.header);
  auto fresh = read_netlist(o.input, plan.full_name);
  fs::create_directories(o.out);
  // The stressed netlist is made here from the extracted one, so a change to the transform shows.
  std::vector<spice::NbtiSource> sources;
  auto stressed = spice::with_nbti_sources(fresh, 0.0, &sources);
  std::string net_path = fs::absolute(o.out + "/" + o.cell + ".stressed.spice").string();
  write_file_atomic(net_path, stressed.text());
  std::vector<std::string> names;
  for (auto& s : sources) names.push_back(s.source);
  auto d = model::deck_plan(plan, k.header, spec, k.config.models, k.config.process, net_path, stressed.ports, names);
  std::vector<spice::DeckArc> arcs;
  for (auto& a : d.arcs)
    if (a.related == o.related && a.out_edge == o.edge) arcs.push_back(a);
  if (arcs.size() != 1) fail(plan.full_name, "no single arc from " + o.related + " with output " + o.edge);
  d.arcs = arcs;
  const auto& g = plan.grid;
  if (o.slew_index < 0 || o.slew_index >= static_cast<int>(g.slews_s.size()) || o.load_index < 0 ||
      o.load_index >= static_cast<int>(g.loads_f.size()))
    fail(plan.full_name, "slew or load index outside the grid");
  spice::DeckBlock one{{g.slews_s[o.slew_index]}, {g.loads_f[o.load_index]}};
  double age_s = spec.horizon_s;
  d.stress = {{0, 0, 0, 0, {one}}, {1.0, age_s, spec.x(1.0, age_s), spec.dvth(1.0, age_s), {one}}};
  d.caps.clear();
  std::string deck_path = fs::absolute(o.out + "/sample.sp").string();
  write_file_atomic(deck_path, spice::build_arc_deck(d, read_file(o.deck_template), o.deck_template));
  auto run = spice::run_ngspice(deck_path, o.out, o.out + "/sample.log");
  auto s = spice::parse_session(run.log, deck_path, 2, 0);
  spice::check_log(run.log, deck_path);
  const auto& f = s.points[0].alpha == 0 ? s.points[0] : s.points[1];
  const auto& a = s.points[0].alpha == 0 ? s.points[1] : s.points[0];
  double need = report::stress_need_s(f.delay_s);
  double got = a.delay_s - f.delay_s;
  std::cout << plan.full_name << " " << arcs[0].arc << " " << o.edge << " at slew " << f.slew_s * 1e12 << " ps, load "
            << f.load_f * 1e15 << " fF: fresh " << f.delay_s * 1e12 << " ps, x = 1 (dvth " << spec.dvth_horizon_v() * 1e3
            << " mV) " << a.delay_s * 1e12 << " ps: ageing " << got * 1e12 << " ps, needs " << need * 1e12 << " ps: "
            << (report::meets_stress(f.delay_s, a.delay_s) ? "ok" : "MISSED") << "\n";
  if (!report::meets_stress(f.delay_s, a.delay_s)) {
    std::cout << "the stress sample ages by less than twice the bound\n";
    return 1;
  }
  return 0;
}



namespace {

// Rows of signoff/pending: key and reason.
std::map<std::string, std::string> pending_rows(const std::string& path) {
  return report::parse_pending(read_file(path), path);
}

// One row per output fall through nMOS alone, for both checks that it cannot meet: delay never
// falls, and the stress case.
std::string fall_key(const std::string& kit, const std::string& cell, const std::string& arc) {
  return "husk:nmos_fall:" + kit + "/" + cell + "/" + arc;
}

std::string pct_text(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.1f%%", v * 100);
  return b;
}

}  // namespace

int invariants(const Options& o) {
  auto k = open_kit(o);
  auto spec = stress::read_spec(o.spec);
  auto rows = pending_rows(o.pending);
  int broken = 0;
  std::string listed = "| kit | cell | arc | edge | least D (ps) | of fresh | at slew (ps) | load (fF) | x |\n|---|---|---|---|---|---|---|---|---|\n";
  std::set<std::string> listed_keys;
  std::vector<double> xs;
  for (int i = 0; i <= 128; ++i) xs.push_back(i / 128.0);
  for (auto& cell : k.config.chosen(o.only_cells)) {
    auto plan = model::plan_cell(k.config, o.kit, cell, k.library, k.header);
    std::string folder = o.input + "/" + cell;
    auto points = model::read_points_csv(folder + "/points.csv", o.kit, cell);
    auto m = model::build_model(plan, points, model::read_caps_csv(folder + "/caps.csv", o.kit, cell), spec);
    for (auto& e : m.arcs) {
      std::string arc = e.related_pin + "-" + e.pin;
      // alpha = 0 reproduces the fresh tables bit for bit: the slowest state's measured values.
      model::Table d0, s0;
      e.tables(0.0, d0, s0);
      for (long i = 0; i < d0.values.rows(); ++i)
        for (long j = 0; j < d0.values.cols(); ++j) {
          double want = e.states[0].fresh_delay.values(i, j);
          size_t w = 0;
          for (size_t st = 1; st < e.states.size(); ++st)
            if (e.states[st].fresh_delay.values(i, j) > want) {
              want = e.states[st].fresh_delay.values(i, j);
              w = st;
            }
          if (d0.values(i, j) != want || s0.values(i, j) != e.states[w].fresh_slew.values(i, j)) {
            std::cout << "FAIL " << o.kit << " " << cell << " " << arc << " " << e.out_edge << ": x = 0 is not the fresh table at (" << i << ", " << j << ")\n";
            ++broken;
          }
        }
      // Delay never falls as alpha or age rises, on every entry whose output edge ends a pMOS pull-up.
      double least = 0, least_fresh = 1, least_s = 0, least_c = 0, least_x = 0;
      for (auto& st : e.states)
        for (double slew : m.grid.slews_s)
          for (double load : m.grid.loads_f) {
            double previous = st.delay(slew, load, 0), fresh = previous;
            for (double x : xs) {
              double d = st.delay(slew, load, x);
              if (e.pmos_driven && d < previous) {
                std::cout << "FAIL " << o.kit << " " << cell << " " << arc << " " << e.out_edge << " state " << st.state
                          << ": delay falls from " << previous * 1e12 << " to " << d * 1e12 << " ps at x = " << x
                          << ", slew " << slew * 1e12 << " ps, load " << load * 1e15 << " fF\n";
                ++broken;
                break;
              }
              previous = d;
              if (!e.pmos_driven && d - fresh < least) {
                least = d - fresh;
                least_fresh = fresh;
                least_s = slew;
                least_c = load;
                least_x = x;
              }
            }
          }
      if (!e.pmos_driven && least < 0) {
        std::string key = fall_key(o.kit, cell, arc);
        listed_keys.insert(key);
        listed += "| " + o.kit + " | " + cell + " | " + arc + " | " + e.out_edge + " | " + ps(least) + " | " +
                  pct_text(least / std::fabs(least_fresh)) + " | " + ps(least_s) + " | " + g4(least_c * 1e15) + " | " +
                  exact(least_x) + " |\n";
        if (!rows.count(key)) {
          std::cout << "FAIL " << key << ": an output fall through nMOS alone ages faster (least D " << ps(least)
                    << " ps) and has no row in " << o.pending << "\n";
          ++broken;
        }
      }
    }
  }
  write_file_atomic(o.listed, "# Output falls through nMOS alone that age faster, " + o.kit + ", " + spec.name +
                                  "\n\nWritten by `husk invariants --kit " + o.kit + " --spec " + o.spec +
                                  "`; D is aged minus fresh delay, least over the grid and x in [0, 1].\n\n" + listed);
  std::cout << o.kit << ": invariants " << (broken ? "broken in " + std::to_string(broken) + " places" : "hold")
            << "; " << listed_keys.size() << " output falls listed in " << o.listed << "\n";
  return broken ? 1 : 0;
}

int stress_check(const Options& o) {
  auto k = open_kit(o);
  auto spec = stress::read_spec(o.spec);
  auto rows = pending_rows(o.pending);
  const auto& corner = k.header.nominal().name;
  std::map<std::string, double> aged;  // aged corner: x
  for (double a : spec.ages_of_horizon) aged[spec.aged_corner(corner, a)] = spec.x(spec.output_alpha, spec.age_s(a));
  nlohmann::json report;
  try {
    report = nlohmann::json::parse(read_file(o.input));
  } catch (const nlohmann::json::exception& e) {
    fail(o.input, std::string("not signoff's report.json: ") + e.what());
  }
  if (!report.contains("checks") || !report["checks"].contains("arcs") || !report["checks"]["arcs"].contains("items"))
    fail(o.input, "no arcs check with items: signoff's aged-corner points are unknown");
  std::map<std::string, model::CellModel> models;
  int tested = 0, missed = 0, falls = 0;
  double least_ratio = -1;
  std::string least_where;
  std::set<std::string> corners_seen;
  std::string table = "| cell | corner | arc | edge | slew (ps) | load (fF) | fresh (ps) | aged (ps) | ageing (ps) | needs (ps) | signoff's ngspice, least to greatest state (ps) | verdict |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (auto& item : report["checks"]["arcs"]["items"]) {
    std::string name = item.value("name", "");
    auto d = report::parse_delay_item(name, item.value("text", ""), o.input);
    if (!d || !aged.count(d->corner)) continue;
    std::string full = d->cell, corner_name = d->corner, related = d->related, pin = d->pin, edge = d->edge;
    double slew = d->slew_s, load = d->load_f;
    corners_seen.insert(corner_name);
    std::string cell;
    for (auto& c : k.config.cells)
      if (full_name(k.config, o.kit, c) == full) cell = c;
    if (cell.empty()) fail(o.input, name + ": a cell that cells.toml does not list");
    if (!models.count(cell)) {
      auto plan = model::plan_cell(k.config, o.kit, cell, k.library, k.header);
      std::string folder = o.out + "/runs/" + o.kit + "/" + cell;
      auto points = model::read_points_csv(folder + "/points.csv", o.kit, cell);
      models.emplace(cell, model::build_model(plan, points, model::read_caps_csv(folder + "/caps.csv", o.kit, cell), spec));
    }
    const auto& cm = models.at(cell);
    const model::ArcEdgeModel* e = nullptr;
    for (auto& a : cm.arcs)
      if (a.related_pin == related && a.pin == pin && a.out_edge == edge) {
        if (e) fail(o.input, name + ": two senses; the item does not say which");
        e = &a;
      }
    if (!e) fail(o.input, name + ": no such arc in the model");
    double fresh = e->worst_delay(slew, load, 0), old = e->worst_delay(slew, load, aged.at(corner_name));
    double need = report::stress_need_s(fresh), got = old - fresh;
    std::string ngspice = "-";
    // signoff records the least and the greatest delay over its side states
    if (item.contains("ngspice_ps") && item["ngspice_ps"].is_array() && item["ngspice_ps"].size() == 2)
      ngspice = ps(item["ngspice_ps"][0].get<double>() * 1e-12) + " to " + ps(item["ngspice_ps"][1].get<double>() * 1e-12);
    std::string verdict;
    ++tested;
    if (e->pmos_driven && (least_ratio < 0 || got / need < least_ratio)) {
      least_ratio = got / need;
      least_where = cell + " " + related + "->" + pin + " " + edge + " at " + corner_name + ", slew " + ps(slew) +
                    " ps, load " + g4(load * 1e15) + " fF";
    }
    if (report::meets_stress(fresh, old)) verdict = "ok";
    else if (!e->pmos_driven) {
      std::string key = fall_key(o.kit, cell, related + "-" + pin);
      verdict = rows.count(key) ? "listed: nMOS-only fall, " + key : "MISSED: nMOS-only fall with no row " + key;
      if (rows.count(key)) ++falls;
      else ++missed;
    } else {
      verdict = "MISSED";
      ++missed;
    }
    table += "| " + cell + " | " + corner_name + " | " + related + "->" + pin + (d->suffix.empty() ? "" : " (" + d->suffix + ")") + " | " +
             edge + " | " + ps(slew) + " | " + g4(load * 1e15) + " | " + ps(fresh) + " | " + ps(old) + " | " + ps(got) +
             " | " + ps(need) + " | " + ngspice + " | " + verdict + " |\n";
  }
  for (auto& [c, x] : aged)
    if (!corners_seen.count(c)) fail(o.input, "signoff's report has no delay item of the aged corner " + c);
  if (tested == 0) fail(o.input, "no aged-corner delay item to test");
  write_file_atomic(o.listed, "# Stress case, " + o.kit + ", " + spec.name + "\n\nWritten by `husk stress-check --kit " +
                                  o.kit + " --report " + o.input + "`: at each delay point that signoff's aged-corner items "
                                  "report, aged minus fresh delay of the model against twice max(5%, 2 ps).\n\n" + table +
                                  "\nLeast ageing over what it needs, pMOS-driven points: " + g4(least_ratio) + " (" +
                                  least_where + ").\n");
  std::cout << o.kit << ": stress case at " << tested << " points: " << tested - missed - falls << " ok, " << falls
            << " nMOS-only falls listed, " << missed << " missed; least ageing / need on pMOS-driven points "
            << least_ratio << " (" << least_where << ")\n";
  return missed ? 1 : 0;
}

namespace {

// The one table of a written Liberty with this cell, pin, related pin and kind, whatever its sense.
model::Table liberty_table(const liberty::Group& lib, const liberty::Header& h, const std::string& cell,
                           const std::string& pin, const std::string& related, const std::string& kind,
                           const std::string& where) {
  const model::Table* found = nullptr;
  std::string prefix = cell + "/" + pin + "/" + related + "/";
  std::string suffix = "/" + kind;
  auto tables = liberty::timing_tables(lib, h, where);
  for (auto& [key, table] : tables)
    if (starts_with(key, prefix) && key.size() > suffix.size() && key.compare(key.size() - suffix.size(), suffix.size(), suffix) == 0) {
      if (found) fail(where, kind + " of " + related + "->" + pin + " in " + cell + " is not one table");
      found = &table;
    }
  if (!found) fail(where, "no " + kind + " of " + related + "->" + pin + " in " + cell);
  return *found;
}

}  // namespace

int ramp_check(const Options& o) {
  auto config = model::read_cells_config(o.cells);
  auto lib = liberty::read(o.input);
  auto header = liberty::read_header(lib, o.input);
  std::string text = read_file(o.deck_template);
  std::smatch m;
  if (!std::regex_search(text, m, std::regex(R"(\* entry: cell (\S+) pin (\S+) related (\S+) table (\S+) slew_ns (\S+) load_pf (\S+) tolerance_pct (\S+))")))
    fail(o.deck_template, "no '* entry:' line naming the table entry");
  std::string cell = m[1], pin = m[2], related = m[3], kind = m[4];
  double slew = std::stod(m[5]) * 1e-9, load = std::stod(m[6]) * 1e-12, tolerance = std::stod(m[7]) / 100;
  auto table = liberty_table(lib, header, cell, pin, related, kind, o.input);
  // The entry must be a grid point, so that the comparison is the table's own number.
  bool on_grid = false;
  for (double s2 : table.index_1)
    for (double c2 : table.index_2) on_grid |= std::fabs(s2 - slew) <= 1e-6 * slew && std::fabs(c2 - load) <= 1e-6 * load;
  if (!on_grid) fail(o.deck_template, "the entry is not a grid point of " + o.input);
  double listed = table(slew, load);
  fs::create_directories(o.out);
  std::string deck = spice::fill(text, {{"models", config.models}, {"netlist", fs::absolute(o.netlists).string()}}, o.deck_template);
  std::string deck_path = fs::absolute(o.out + "/ramp.sp").string();
  write_file_atomic(deck_path, deck);
  auto run = spice::run_ngspice(deck_path, o.out, o.out + "/ramp.log");
  double right = named_value(run.log, "derate_075", deck_path);
  double none = named_value(run.log, "derate_100", deck_path);
  double twice = named_value(run.log, "derate_05625", deck_path);
  spice::check_log(run.log, deck_path);
  auto verdict = report::ramp_verdict(listed, right, none, twice, tolerance);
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

int pending_check(const Options& o) {
  auto rows = pending_rows(o.pending);
  std::cout << read_file(o.pending);
  auto waived = report::waived_accuracy_rows(rows);
  for (auto& key : waived) std::cout << "FAIL " << key << ": an accuracy check never stands on the pending list\n";
  std::cout << o.pending << ": " << rows.size() << " rows open, " << waived.size() << " naming an accuracy check\n";
  return waived.empty() ? 0 : 1;
}

int map_check(const Options& o) {
  auto lib = liberty::read(o.input);
  std::set<std::string> names;
  for (auto* c : lib.children("cell"))
    if (!c->names.empty()) names.insert(c->names[0]);
  if (names.empty()) fail(o.input, "the library has no cell");
  fs::create_directories(o.out);
  std::string json = o.out + "/mapped.json", log = o.out + "/yosys.log";
  std::string top = fs::path(o.design).stem().string();
  // TMPDIR=/tmp: Yosys's abc hangs where TMPDIR is long and TERM unset. The classic mapper: Yosys's
  // default &nf script stopped with "ABC failed with status B" on this stage's libraries, which
  // hold no buffer (measured on every library of the first ci-stress run).
  std::string script = "read_liberty -lib " + o.input + "; read_verilog " + o.design + "; synth -flatten -top " + top +
                       "; abc -liberty " + o.input + " -script +strash;dch,-f;map; opt_clean; stat -liberty " +
                       o.input + "; write_json " + json;
  std::string command = "TMPDIR=/tmp yosys -q -l '" + log + "' -p '" + script + "' > /dev/null 2>&1 < /dev/null";
  fs::remove(json);
  int status = std::system(command.c_str());
  std::string text = fs::exists(log) ? read_file(log) : "";
  if (status != 0 || text.find("ERROR") != std::string::npos) fail(o.input, "Yosys failed to map " + o.design + "; see " + log);
  if (!fs::exists(json)) fail(o.input, "Yosys wrote no netlist; see " + log);
  auto r = liberty::check_mapped(read_file(json), top, names, json);
  std::cout << o.input << ": " << top << " maps to " << r.cells << " cells of " << r.used.size() << " kinds\n";
  return 0;
}

}  // namespace husk::app
