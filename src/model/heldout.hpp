// Held-out corners
#pragma once
#include <map>
#include <string>
#include <vector>

#include "model/aged.hpp"
#include "spice/subckt.hpp"
#include "stress/nbti.hpp"

namespace husk::model {

// The three held-out corners, at points that the fit never saw. h1 takes each group's alpha from
// the list at t/H 0.3, h2 mirrors it (1.5 - alpha) at t/H 0.8, and h3 puts a cell's low group at
// alpha 0.1 and every other group at 1.0 at the horizon (a cell with no low group stays at 1.0).
struct HeldOutCorner {
  std::string name;  // h1, h2, h3
  double age_h = 0;  // fraction of H
};
const std::vector<HeldOutCorner>& held_out_corners();

// tests/cases/heldout.toml: per cell, the alpha of each stress group in [0.5, 1.0] and the group
// that h3 puts low, if any:
//   [cell.o21ai_2]
//   alpha = { A1 = 0.5, A2 = 1.0, B1 = 0.75 }
//   low = "A1"
struct HeldOutList {
  std::string source;
  std::map<std::string, std::map<std::string, double>> alpha;  // cell: group: alpha
  std::map<std::string, std::string> low;                      // cell: low group of h3
};
// A garbled file, an unknown key, an alpha outside [0.5, 1.0] or a low group without an alpha
// throws, naming the file and the cell.
HeldOutList parse_held_out(const std::string& text, const std::string& source);
HeldOutList read_held_out(const std::string& path);

// Each group's alpha at a corner, and its x. An unknown corner or cell throws.
std::map<std::string, double> held_out_alpha(const HeldOutList& list, const std::string& corner, const std::string& cell);
StressVector held_out_x(const HeldOutList& list, const std::string& corner, const std::string& cell, const stress::Spec& spec);
double held_out_age_h(const std::string& corner);

// The library corner of a held-out corner: tt_025C_1v80_h1
std::string held_out_corner_name(const std::string& nominal, const std::string& corner);

// The pending row that leaves a cell out of one held-out library: husk:held_out:KIT/CELL/h1
std::string held_out_key(const std::string& kit, const std::string& cell, const std::string& corner);

// Check that the list gives a cell exactly the stress groups it has. A cell that the list lacks,
// a list group that the cell lacks, or a cell group that the list lacks throws, naming it.
void check_held_out_groups(const HeldOutList& list, const std::string& cell, const std::vector<std::string>& groups,
                           const std::string& where);

// Each group's dvth at a corner, K alpha_g t^(1/4)
std::map<std::string, double> held_out_dvth(const HeldOutList& list, const std::string& corner, const std::string& cell,
                                            const stress::Spec& spec);

// The cell's netlist at a held-out corner: every pMOS behind its own gate source at its group's
// dvth. A list group that the netlist lacks, or a pMOS gate net that the list lacks, throws.
spice::Subckt held_out_netlist(const spice::Subckt& fresh, const HeldOutList& list, const std::string& corner,
                               const std::string& cell, const stress::Spec& spec);

}  // namespace husk::model
