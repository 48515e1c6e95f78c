// Cell netlist commands
#include "spice/commands.hpp"

#include <cstdlib>
#include <filesystem>
#include <regex>
#include <system_error>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/parser.hpp"
#include "model/kit.hpp"
#include "spice/stress.hpp"
#include "spice/subckt.hpp"

namespace fs = std::filesystem;

namespace husk::spice {

namespace {

// Fail unless the kit file exists, naming it and the cell that needs it.
void need_kit_file(const std::string& path, const std::string& what, const std::string& cell) {
  if (!fs::exists(path)) fail(path, "the kit " + what + " is missing (needed for " + cell + ")");
}

// Fail unless the kit Liberty holds the cell.
void need_liberty_cell(const model::CellsConfig& config, const std::string& kit, const std::string& cell) {
  std::string path = config.liberty_path(kit);
  need_kit_file(path, "Liberty", cell);
  if (!liberty::read(path).child("cell", cell)) fail(path, "the kit Liberty has no cell " + cell);
}

}  // namespace

int extract(const ExtractOptions& options) {
  auto config = model::read_cells_config(options.cells);
  const auto& kit = config.kit(options.kit);
  std::string name = model::full_name(config, options.kit, options.cell);

  // Check the kit files before Magic runs
  need_liberty_cell(config, options.kit, name);
  need_kit_file(kit.gds, "GDS", name);
  std::string rc = expand_env("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc");
  need_kit_file(rc, "Magic start-up file", name);
  if (!fs::exists(options.tcl)) fail(options.tcl, cannot_open(options.tcl) + "; run husk from the project root or give --tcl");

  // Run Magic in a scratch folder, noting the first folder made for it
  std::string work = options.out + "/" + options.cell + ".magic";
  fs::path made = fs::absolute(work);
  while (!fs::exists(made.parent_path())) made = made.parent_path();
  fs::create_directories(work);
  std::string log_path = work + "/extract.log";
  std::string command = "HUSK_GDS='" + kit.gds + "' HUSK_CELL='" + name + "' HUSK_OUT='" + work +
                        "' magic -dnull -noconsole -rcfile '" + rc + "' '" + fs::absolute(options.tcl).string() +
                        "' > '" + log_path + "' 2>&1 < /dev/null";
  int status = std::system(command.c_str());
  std::string log = fs::exists(log_path) ? read_file(log_path) : "";
  std::string netlist_path = work + "/" + name + ".magic.spice";

  // Remove every folder made for a failed extraction
  std::string why;
  std::smatch failed;
  if (std::regex_search(log, failed, std::regex("EXTRACT FAILED: ([^\n]*)"))) why = failed[1];
  else if (status != 0) why = "magic exited with status " + std::to_string(status);
  else if (log.find("EXTRACT DONE " + name) == std::string::npos) why = "Magic did not extract the cell";
  else if (!fs::exists(netlist_path)) why = "Magic wrote no netlist";
  if (!why.empty()) {
    std::error_code ignored;
    fs::remove_all(made, ignored);
    fail(kit.gds, name + ": " + why + "; the last lines of Magic's log:\n" + last_lines(log, 4));
  }

  write_file_atomic(options.out + "/" + options.cell + ".magic.spice", read_file(netlist_path));
  return 0;
}

Command add_extract(CLI::App& husk) {
  auto options = std::make_shared<ExtractOptions>();
  auto* app = husk.add_subcommand("extract", "Magic: a kit cell from the kit GDS, C-only parasitics");
  add_cells_option(app, options->cells);
  app->add_option("--kit", options->kit)->required();
  app->add_option("--cell", options->cell)->required();
  app->add_option("--tcl", options->tcl, "tcl/extract.tcl")->required();
  app->add_option("--out", options->out, "writes CELL.magic.spice here")->required();
  return bind(app, options, extract);
}

int netlist(const NetlistOptions& options) {
  auto config = model::read_cells_config(options.cells);
  const auto& kit = config.kit(options.kit);
  std::string name = model::full_name(config, options.kit, options.cell);

  // Check the kit files
  need_liberty_cell(config, options.kit, name);
  need_kit_file(kit.ports, "port-order netlist", name);

  // Take Magic's devices in the kit's port order
  auto magic = model::read_netlist(options.magic, name);
  auto kit_cell = model::read_netlist(kit.ports, name);
  auto fresh = from_magic(magic, kit_cell.ports,
                          name + ": extracted by tcl/extract.tcl (Magic, C-only parasitics) from the kit GDS; "
                                 "ports in the kit's order; written by husk netlist");

  // Put every pMOS gate behind its source
  auto stressed = with_nbti_sources(fresh, 0.0);
  stressed.comments.push_back("every pMOS gate behind V<dev>_nbti, 0 V: the characterisation decks alter them");

  write_file_if_changed(options.out_dir + "/" + options.cell + ".extracted.spice", fresh.text());
  write_file_if_changed(options.out_dir + "/" + options.cell + ".stressed.spice", stressed.text());
  return 0;
}

Command add_netlist(CLI::App& husk) {
  auto options = std::make_shared<NetlistOptions>();
  auto* app = husk.add_subcommand("netlist", "the project's netlist of a cell from Magic's extraction");
  add_cells_option(app, options->cells);
  app->add_option("--kit", options->kit)->required();
  app->add_option("--cell", options->cell)->required();
  app->add_option("--magic", options->magic, "Magic's ext2spice output")->required();
  app->add_option("--out-dir", options->out_dir, "writes CELL.extracted.spice and CELL.stressed.spice here (short cell names)")->required();
  return bind(app, options, netlist);
}

}  // namespace husk::spice
