// Mapping check
#pragma once
#include <set>
#include <string>

namespace husk::liberty {

struct MappingResult {
  int cells = 0;                 // instances in the mapped top module
  std::set<std::string> used;    // library cells used
};

// Check a small design that Yosys mapped onto a written Liberty (json_text, from write_json)
// against the library's cell names. A cell type that is not in the library (Yosys's own $_AND_
// and the like included), a top module with no cell, garbled JSON or a missing top module throws,
// naming the file.
MappingResult check_mapped(const std::string& json_text, const std::string& top, const std::set<std::string>& library,
                           const std::string& source);

}  // namespace husk::liberty
