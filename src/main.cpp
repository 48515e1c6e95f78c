// husk: NBTI-aged characterisation of sky130 cells. Each subcommand is one stage of the
// Makefile's flow; every stage reads files and writes files, so make can resume.
#include <CLI/CLI.hpp>
#include <iostream>

#include "app.hpp"
#include "common/error.hpp"

int main(int argc, char** argv) {
  CLI::App app{"husk: aged static timing against aged transistor-level runs, on sky130"};
  app.require_subcommand(1);
  husk::app::Options o;
  auto common = [&](CLI::App* c) {
    c->add_option("--cells", o.cells, "cell and kit list")->capture_default_str();
  };

  auto* extract = app.add_subcommand("extract", "Magic: a kit cell from the kit GDS, C-only parasitics");
  common(extract);
  extract->add_option("--kit", o.kit)->required();
  extract->add_option("--cell", o.cell)->required();
  extract->add_option("--tcl", o.deck_template, "tcl/extract.tcl")->required();
  extract->add_option("--out", o.out, "writes CELL.magic.spice here")->required();

  auto* netlist = app.add_subcommand("netlist", "the project's netlist of a cell from Magic's extraction");
  common(netlist);
  netlist->add_option("--kit", o.kit)->required();
  netlist->add_option("--cell", o.cell)->required();
  netlist->add_option("--magic", o.input, "Magic's ext2spice output")->required();
  netlist->add_option("--out-dir", o.out, "writes CELL.extracted.spice and CELL.stressed.spice here (short cell names)")->required();

  auto* deck = app.add_subcommand("deck", "write a cell's session deck from decks/arc.sp");
  common(deck);
  deck->add_option("--kit", o.kit)->required();
  deck->add_option("--cell", o.cell)->required();
  deck->add_option("--spec", o.spec)->required();
  deck->add_option("--netlist", o.input, "the cell with V<dev>_nbti sources")->required();
  deck->add_option("--template", o.deck_template)->capture_default_str();
  deck->add_option("--out", o.out)->required();
  deck->add_option("--grid-slews", o.grid_slews, "geometric slews of the base grid, before the extra top row")->capture_default_str();
  deck->add_option("--grid-loads", o.grid_loads, "geometric loads of the base grid")->capture_default_str();

  auto* session = app.add_subcommand("session", "run a session deck in ngspice and keep its points");
  common(session);
  session->add_option("--kit", o.kit)->required();
  session->add_option("--cell", o.cell)->required();
  session->add_option("--deck", o.input, "the base deck that husk deck wrote; the run folder is its folder")->required();
  session->add_option("--spec", o.spec)->required();
  session->add_option("--netlist", o.netlists, "the cell with V<dev>_nbti sources, as given to husk deck")->required();
  session->add_option("--template", o.deck_template)->capture_default_str();
  session->add_option("--grid-slews", o.grid_slews, "as given to husk deck")->capture_default_str();
  session->add_option("--grid-loads", o.grid_loads, "as given to husk deck")->capture_default_str();
  session->add_option("--split-fraction", o.split_fraction, "share of the bound past which a grid cell is split")->capture_default_str();
  session->add_option("--passes", o.refine_passes, "checks of grid-cell centres, at most")->capture_default_str();
  session->add_option("--lines", o.refine_lines, "grid lines added per cell, at most")->capture_default_str();

  auto* library = app.add_subcommand("library", "fresh and aged Liberty, aged netlists and the model store of a kit");
  common(library);
  library->add_option("--kit", o.kit)->required();
  library->add_option("--spec", o.spec)->required();
  library->add_option("--runs", o.input, "folder of the cells' session folders")->required();
  library->add_option("--netlists", o.netlists, "folder of the cells' extracted netlists")->required();
  library->add_option("--out", o.out, "writes lib/, netlists/, model/ and reports/ under it")->required();
  library->add_option("--pending", o.pending, "rows for the timing groups left out")->capture_default_str();
  library->add_option("--cells-only", o.only_cells, "the cells the libraries hold (short names); default: every cell of --cells");

  auto* vth = app.add_subcommand("vth-check", "second simulation: one aged pMOS's threshold shift against K alpha t^(1/4)");
  common(vth);
  vth->add_option("--kit", o.kit)->required();
  vth->add_option("--cell", o.cell)->required();
  vth->add_option("--spec", o.spec)->required();
  vth->add_option("--netlist", o.input, "the cell's extracted netlist")->required();
  vth->add_option("--template", o.deck_template, "decks/pmos_vth.sp")->required();
  vth->add_option("--work", o.out, "run folder")->required();

  auto* sample = app.add_subcommand("stress-sample", "one arc point fresh and at x = 1: aged minus fresh against twice the bound");
  common(sample);
  sample->add_option("--kit", o.kit)->required();
  sample->add_option("--cell", o.cell)->required();
  sample->add_option("--spec", o.spec)->required();
  sample->add_option("--netlist", o.input, "the cell's extracted netlist")->required();
  sample->add_option("--template", o.deck_template)->capture_default_str();
  sample->add_option("--work", o.out, "run folder")->required();
  sample->add_option("--related", o.related, "related pin of the arc")->required();
  sample->add_option("--edge", o.edge, "output edge")->required();
  sample->add_option("--slew-index", o.slew_index)->required();
  sample->add_option("--load-index", o.load_index)->required();

  auto* check = app.add_subcommand("stress-check", "the stress case at the points signoff's aged-corner items report");
  common(check);
  check->add_option("--kit", o.kit)->required();
  check->add_option("--spec", o.spec)->required();
  check->add_option("--report", o.input, "signoff's report.json")->required();
  check->add_option("--model", o.out, "build/SPEC: the model store and libraries")->required();
  check->add_option("--listed", o.listed, "where to write the table of tested points")->required();
  check->add_option("--pending", o.pending)->capture_default_str();

  auto* mapping = app.add_subcommand("map-check", "Yosys maps a small design onto a written Liberty: library cells only");
  mapping->add_option("--lib", o.input)->required();
  mapping->add_option("--design", o.design, "Verilog; its file name is its top module")->required();
  mapping->add_option("--work", o.out, "run folder")->required();

  auto* inv = app.add_subcommand("invariants", "alpha = 0 is the fresh table; delay never falls on pMOS-driven entries");
  common(inv);
  inv->add_option("--kit", o.kit)->required();
  inv->add_option("--spec", o.spec)->required();
  inv->add_option("--runs", o.input, "folder of the cells' session folders")->required();
  inv->add_option("--pending", o.pending)->capture_default_str();
  inv->add_option("--listed", o.listed, "where to write the output falls that age faster")->required();
  inv->add_option("--cells-only", o.only_cells, "the cells to check (short names); default: every cell of --cells");

  auto* ramp = app.add_subcommand("ramp-check", "second computation: one Liberty entry against a hand deck with its ramp");
  common(ramp);
  ramp->add_option("--lib", o.input)->required();
  ramp->add_option("--deck", o.deck_template, "the hand deck, with a '* entry:' line")->required();
  ramp->add_option("--netlist", o.netlists)->required();
  ramp->add_option("--work", o.out, "run folder")->required();

  auto* pin_cap = app.add_subcommand("pin-cap-check", "second simulation: each written input capacitance against inv_1's delay into the pin");
  common(pin_cap);
  pin_cap->add_option("--kit", o.kit)->required();
  pin_cap->add_option("--lib", o.input, "the written fresh Liberty")->required();
  pin_cap->add_option("--netlists", o.netlists, "folder of the extracted netlists, the driver's inv_1 among them")->required();
  pin_cap->add_option("--template", o.pin_cap_template)->capture_default_str();
  pin_cap->add_option("--work", o.out, "run folder")->required();
  pin_cap->add_option("--report", o.listed, "where to write the Markdown table")->required();

  auto* zero = app.add_subcommand("alpha-zero-check", "aged Liberty written at alpha 0 for every age, read back: equal to the fresh one, table for table");
  common(zero);
  zero->add_option("--kit", o.kit)->required();
  zero->add_option("--spec", o.spec)->required();
  zero->add_option("--runs", o.input, "folder of the cells' session folders")->required();
  zero->add_option("--lib", o.lib, "the written fresh Liberty")->required();
  zero->add_option("--cells-only", o.only_cells, "the cells the fresh library holds (short names); default: every cell of --cells");
  zero->add_option("--work", o.out, "where the alpha-0 libraries are written")->required();

  auto* pend = app.add_subcommand("pending-check", "print signoff/pending; fail on a row that names an accuracy check");
  pend->add_option("--pending", o.pending)->capture_default_str();

  try {
    app.parse(argc, argv);
  } catch (const CLI::ParseError& e) {
    return app.exit(e);
  }
  try {
    if (*extract) return husk::app::extract(o);
    if (*netlist) return husk::app::netlist(o);
    if (*deck) return husk::app::deck(o);
    if (*session) return husk::app::session(o);
    if (*library) return husk::app::library(o);
    if (*vth) return husk::app::vth_check(o);
    if (*sample) return husk::app::stress_sample(o);
    if (*check) return husk::app::stress_check(o);
    if (*mapping) return husk::app::map_check(o);
    if (*inv) return husk::app::invariants(o);
    if (*ramp) return husk::app::ramp_check(o);
    if (*pend) return husk::app::pending_check(o);
    if (*zero) return husk::app::alpha_zero_check(o);
    if (*pin_cap) return husk::app::pin_cap_check(o);
  } catch (const husk::Error& e) {
    std::cerr << "husk: " << e.what() << "\n";
    return 1;
  } catch (const std::exception& e) {
    std::cerr << "husk: unexpected: " << e.what() << "\n";
    return 2;
  }
  return 1;
}
