// Ageing report
#pragma once
#include <string>

#include "model/aged.hpp"
#include "model/refine.hpp"
#include "stress/nbti.hpp"

namespace husk::report {

// Table rows of one cell: per timing group and output edge, the least and greatest D at x = 1
// over every side state and grid point, and how many entries fall below zero.
std::string ageing_rows(const std::string& cell, const model::CellModel& model);

// A row for a timing group left out of every library, with its pending key.
std::string left_out_row(const std::string& cell, const model::Judged& miss, const std::string& key);

// The report of a kit at a spec: the definitions of D and x, the ageing rows and, when any, the
// timing groups left out.
std::string ageing_report(const std::string& kit, const stress::Spec& spec, const std::string& run_words,
                          const std::string& runs, const std::string& rows, const std::string& left_out_rows);

}  // namespace husk::report
