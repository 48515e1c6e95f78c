// Check decisions
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace husk::report {

// The pending key of an output fall through nMOS alone (arc A-Y), for both checks that it
// cannot meet (delay never falls, and the stress case).
std::string nmos_fall_key(const std::string& kit, const std::string& cell, const std::string& arc);

// D over the fresh delay, as a percentage with one decimal ("-7.0%"), or "-" where the fresh delay
// is not positive: a share of a negative delay (a slow input's fall that ends before the input
// crosses) reads as nonsense.
std::string of_fresh_text(double delta_s, double fresh_s);

// The title line of a listing that a check writes beside its verdict. A check that failed marks
// its listing as such, so a listing left behind is never read as a passed check.
std::string listing_title(const std::string& title, int failures);

// The stress case needs aged minus fresh delay of at least twice the bound, max(5%, 2 ps).
double stress_need_s(double fresh_s);
bool meets_stress(double fresh_s, double aged_s);

// A delay item of signoff's arcs check, named CELL/CORNER/delay/RELATED-PIN/EDGE[/SUFFIX], with
// the point in its text ("... at slew 130.2 ps ..., load 2.693 fF; ..."). Other items give
// nothing, and a delay item whose text has no slew or load throws, naming where.
struct DelayItem {
  std::string cell, corner, related, pin, edge, suffix;
  double slew_s = 0, load_f = 0;
};
std::optional<DelayItem> parse_delay_item(const std::string& name, const std::string& text, const std::string& where);

// The threshold check passes a measured shift within tolerance of K alpha t^(1/4).
bool vth_within(double shift_v, double expected_v, double tolerance_v);

// The ramp check passes a Liberty entry within tolerance of the hand deck's right ramp. The
// wrong derates (left out, applied twice) must lie more than three tolerances away from it, so
// that the check can tell them apart.
struct RampVerdict {
  double error = 0, power = 0;
  bool pass = false;
  std::string why;
};
RampVerdict ramp_verdict(double listed_s, double right_s, double none_s, double twice_s, double tolerance);

// The key and reason of each row of signoff/pending. A row whose reason has fewer than three
// words, or a key given twice, throws naming source and line.
std::map<std::string, std::string> parse_pending(const std::string& text, const std::string& source);
// Rows keyed under an accuracy check (NAME:CHECK with CHECK arcs, reference, held-out or paths),
// which would waive it. Plan rows (plan:gate:held_out) waive nothing.
std::vector<std::string> waived_accuracy_rows(const std::map<std::string, std::string>& rows);

}  // namespace husk::report
