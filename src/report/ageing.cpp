// Ageing report
#include "report/ageing.hpp"

#include <algorithm>

#include "common/text.hpp"

namespace husk::report {

std::string ageing_rows(const std::string& cell, const model::CellModel& model) {
  std::string rows;
  for (auto& arc : model.arcs) {
    double least = 0, greatest = 0;
    int negative = 0, entries = 0;

    // Scan D at the largest x over every side state
    for (auto& state : arc.states) {
      const auto& top = state.aged_delay.back();
      for (long i = 0; i < top.values.rows(); ++i)
        for (long j = 0; j < top.values.cols(); ++j) {
          double d = top.values(i, j);
          least = entries ? std::min(least, d) : d;
          greatest = entries ? std::max(greatest, d) : d;
          ++entries;
          negative += d < 0;
        }
    }

    rows += "| " + cell + " | " + arc.related_pin + "->" + arc.pin + " " + arc.sense + " | " + arc.out_edge + " | " +
            (arc.pmos_driven ? "yes" : "no") + " | " + ps(least) + " | " + ps(greatest) + " | " + std::to_string(negative) +
            " of " + std::to_string(entries) + " |\n";
  }
  return rows;
}

std::string left_out_row(const std::string& cell, const model::Judged& miss, const std::string& key) {
  return "| " + cell + " | " + miss.related_pin + "->" + miss.pin + " " + miss.sense + " | " + miss.table + " | " +
         g4(miss.x) + " | " + ps(miss.slew_s) + " | " + g4(miss.load_f * 1e15) + " | " + g4(miss.error_pct()) + " | " +
         key + " |\n";
}

std::string skipped_rows(const model::CellPlan& plan) {
  // Gather the edges of each (arc, state, group)
  std::vector<std::pair<std::vector<std::string>, std::string>> triples;
  for (auto& edge : plan.arcs)
    for (auto& group : edge.skipped_groups) {
      std::vector<std::string> key{edge.arc.name(), edge.arc.state.name(), group};
      auto it = std::find_if(triples.begin(), triples.end(), [&](const auto& triple) { return triple.first == key; });
      if (it == triples.end()) triples.push_back({key, edge.out_edge});
      else it->second += ", " + edge.out_edge;
    }

  std::string rows;
  for (auto& [key, edges] : triples)
    rows += "| " + plan.cell + " | " + key[0] + " | " + key[1] + " | " + key[2] + " | " + edges + " |\n";
  return rows;
}

std::string ageing_report(const std::string& kit, const stress::Spec& spec, const std::string& run_words,
                          const std::string& runs, const std::string& held_out_list, const AgeingTables& tables) {
  const auto& rows = tables.ageing;
  const auto& left_out_rows = tables.left_out;
  std::string report = "# Ageing of " + kit + " at " + spec.name + "\n\nWritten by `" + run_words +
                       "` from the ngspice sessions in " + runs + ". dVth_H = " + exact(spec.dvth_horizon_v() * 1e3) +
                       " mV at H = " + exact(spec.horizon_s / stress::seconds_per_year) +
                       " years (K = " + exact(spec.k_v_per_s_quarter) +
                       " V/s^(1/4), t in s). The kits ship no ageing data, so K is a parameter of the study.\n\n"
                       "D is the aged minus the fresh delay of a timing group's slowest side state. x is the stress "
                       "coordinate alpha (t/H)^(1/4), so a pMOS with zero-probability alpha at age t is shifted by "
                       "dVth = x dVth_H. The table gives D at x = 1 (alpha = 1 at the horizon).\n\n";
  report += "| cell | arc | edge | pMOS-driven | D min at x = 1 (ps) | D max at x = 1 (ps) | entries with D < 0 |\n";
  report += "|---|---|---|---|---|---|---|\n";
  report += rows;

  // List the skipped groups
  report += "\n## Skipped stress groups\n\nA stress group is skipped for an arc where every pMOS of it has its gate at 1 "
            "before and after the arc in the switch-level model of the cell's own transistors. Its D_g is 0 and nothing "
            "is simulated for it. The held-out corners still shift every group, so a wrong skip shows there.\n\n";
  if (tables.skipped.empty())
    report += "No stress group is skipped.\n";
  else
    report += "| cell | arc | side state | skipped group | output edges |\n|---|---|---|---|---|\n" + tables.skipped;

  // Name the cells left out of a held-out library
  report += "\n## Held-out corners\n\nThe held-out libraries take each stress group's alpha from " + held_out_list +
            " (h1 at t/H 0.3, h2 mirrored at t/H 0.8, h3 with one low group at the horizon). ";
  if (tables.held_out_left_out.empty())
    report += "Every cell is written in every held-out library.\n";
  else
    report += "These cells are left out of the named library by their pending rows.\n\n"
              "| corner | cell | pending row | reason |\n|---|---|---|---|\n" + tables.held_out_left_out;

  if (!left_out_rows.empty())
    report += "\n## Left out of every library\n\nThese timing groups miss max(5%, 2 ps) between grid points after refinement "
              "(husk session's check against direct ngspice runs) and are not written.\n\n"
              "| cell | timing group | table | x | slew (ps) | load (fF) | error (%) | pending row |\n|---|---|---|---|---|---|---|---|\n" +
              left_out_rows;
  return report;
}

}  // namespace husk::report
