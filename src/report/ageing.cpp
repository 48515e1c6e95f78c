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

std::string ageing_report(const std::string& kit, const stress::Spec& spec, const std::string& run_words,
                          const std::string& runs, const std::string& rows, const std::string& left_out_rows) {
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
  if (!left_out_rows.empty())
    report += "\n## Left out of every library\n\nThese timing groups miss max(5%, 2 ps) between grid points after refinement "
              "(husk session's check against direct ngspice runs) and are not written.\n\n"
              "| cell | timing group | table | x | slew (ps) | load (fF) | error (%) | pending row |\n|---|---|---|---|---|---|---|---|\n" +
              left_out_rows;
  return report;
}

}  // namespace husk::report
