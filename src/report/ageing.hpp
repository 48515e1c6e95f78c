// Ageing report
#pragma once
#include <string>

#include "model/aged.hpp"
#include "model/characterise.hpp"
#include "model/refine.hpp"
#include "stress/nbti.hpp"

namespace husk::report {

// Table rows of one cell: per timing group and output edge, the least and greatest D at x = 1
// over every side state and grid point, and how many entries fall below zero.
std::string ageing_rows(const std::string& cell, const model::CellModel& model);

// A row for a timing group left out of every library, with its pending key.
std::string left_out_row(const std::string& cell, const model::Judged& miss, const std::string& key);

// Rows of a cell's skipped stress groups, one per (arc, side state, group) with the output edges
// that skip it.
std::string skipped_rows(const model::CellPlan& plan);

// The table rows of a kit's report
struct AgeingTables {
  std::string ageing, left_out, skipped, held_out_left_out;
};

// The report of a kit at a spec: the definitions of D and x, the ageing rows, the skipped stress
// groups, the cells left out of a held-out library and, when any, the timing groups left out.
std::string ageing_report(const std::string& kit, const stress::Spec& spec, const std::string& run_words,
                          const std::string& runs, const std::string& held_out_list, const AgeingTables& tables);

}  // namespace husk::report
