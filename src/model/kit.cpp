// Kit files of a run
#include "model/kit.hpp"

#include <filesystem>

#include "common/text.hpp"

namespace husk::model {

Kit open_kit(const std::string& cells_path, const std::string& kit) {
  Kit k;
  k.config = read_cells_config(cells_path);
  std::string path = k.config.liberty_path(kit);
  k.library = liberty::read(path);
  k.header = liberty::read_header(k.library, path);
  return k;
}

std::string full_name(const CellsConfig& config, const std::string& kit, const std::string& cell) {
  return config.kit(kit).prefix + cell;
}

spice::Subckt read_netlist(const std::string& path, const std::string& cell) {
  return spice::find_subckt(spice::read_subckts(read_file(path), path), cell, path);
}

std::string folder_of(const std::string& path) {
  auto parent = std::filesystem::path(path).parent_path();
  return parent.empty() ? "." : parent.string();
}

}  // namespace husk::model
