// The mapping check: Yosys maps a small design of the project's own onto a written Liberty, and
// the mapped netlist must hold library cells only, none missing, with no error.
#pragma once
#include <set>
#include <string>

namespace husk::liberty {

struct MappingResult {
  int cells = 0;                 // instances in the mapped top module
  std::set<std::string> used;    // library cells used
};

// json: Yosys write_json of the mapped design; library: the Liberty's cell names. A cell type
// that is not in the library (Yosys's own $_AND_ and the like included), a top module with no
// cell, garbled JSON or a missing top module throws, naming the file.
MappingResult check_mapped(const std::string& json_text, const std::string& top, const std::set<std::string>& library,
                           const std::string& source);

}  // namespace husk::liberty
