// Yosys mapping check
#include "report/map_command.hpp"

#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <set>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/mapping.hpp"
#include "liberty/parser.hpp"

namespace fs = std::filesystem;

namespace husk::report {

int map_check(const MapOptions& options) {
  auto library = liberty::read(options.lib);
  std::set<std::string> names;
  for (auto* cell : library.children("cell"))
    if (!cell->names.empty()) names.insert(cell->names[0]);
  if (names.empty()) fail(options.lib, "the library has no cell");

  // Map with the classic mapper. TMPDIR=/tmp because Yosys's abc hangs where TMPDIR is long and
  // TERM unset. Yosys's default &nf script stopped with "ABC failed with status B" on these
  // libraries, which hold no buffer.
  fs::create_directories(options.work);
  std::string json = options.work + "/mapped.json", log = options.work + "/yosys.log";
  std::string top = fs::path(options.design).stem().string();
  std::string script = "read_liberty -lib " + options.lib + "; read_verilog " + options.design + "; synth -flatten -top " + top +
                       "; abc -liberty " + options.lib + " -script +strash;dch,-f;map; opt_clean; stat -liberty " +
                       options.lib + "; write_json " + json;
  std::string command = "TMPDIR=/tmp yosys -q -l '" + log + "' -p '" + script + "' > /dev/null 2>&1 < /dev/null";
  fs::remove(json);
  int status = std::system(command.c_str());
  std::string text = fs::exists(log) ? read_file(log) : "";
  if (status != 0 || text.find("ERROR") != std::string::npos) fail(options.lib, "Yosys failed to map " + options.design + "; see " + log);
  if (!fs::exists(json)) fail(options.lib, "Yosys wrote no netlist; see " + log);

  // Check the mapped cells
  auto result = liberty::check_mapped(read_file(json), top, names, json);
  std::cout << options.lib << ": " << top << " maps to " << result.cells << " cells of " << result.used.size() << " kinds\n";
  return 0;
}

Command add_map_check(CLI::App& husk) {
  auto options = std::make_shared<MapOptions>();
  auto* app = husk.add_subcommand("map-check", "Yosys maps a small design onto a written Liberty: library cells only");
  app->add_option("--lib", options->lib)->required();
  app->add_option("--design", options->design, "Verilog; its file name is its top module")->required();
  app->add_option("--work", options->work, "run folder")->required();
  return bind(app, options, map_check);
}

}  // namespace husk::report
