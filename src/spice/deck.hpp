// Arc deck
#pragma once
#include <map>
#include <set>
#include <string>
#include <vector>

#include "spice/measure.hpp"

namespace husk::spice {

// Fill the {name} placeholders from values. A placeholder without a value, or a value without a
// placeholder, throws naming the template, so a deck never runs half filled.
std::string fill(const std::string& text, const std::map<std::string, std::string>& values, const std::string& where);

// The sections of a template, "deck" (before the first "*@" line) and one per "*@name" line.
// A section of required that the template lacks throws.
std::map<std::string, std::string> sections(const std::string& text, const std::string& where,
                                            const std::vector<std::string>& required = {"deck", "arc", "stress", "block", "cap"});

// A product of slews and loads that one pair of foreach loops runs.
struct DeckBlock {
  std::vector<double> slews_s, loads_f;
};

// A stress point. Group "all" shifts every pMOS of the cell by dvth; any other group name shifts
// that stress group alone and leaves the rest fresh. A direct run at non-uniform stress gives each
// group its own shift in dvth_of, and then group only labels its points.
struct DeckStress {
  double alpha = 0, age_s = 0, x = 0, dvth = 0;
  std::vector<DeckBlock> blocks;
  std::string group = "all";
  std::map<std::string, double> dvth_of;

  // The shift of a stress group's sources at this point. A group that dvth_of lacks throws.
  double dvth_for(const std::string& stress_group) const;
};

// Group a set of (slew, load) points into products. Each slew has one row of loads, and slews
// whose rows are equal share a block, so a whole grid is one block.
std::vector<DeckBlock> blocks_of(const std::vector<std::pair<double, double>>& points);

struct DeckArc {
  std::string arc;                 // A1->Y
  std::string related, output;     // pin names as the kit writes them
  std::string out_edge, in_edge;   // rise / fall
  std::string sense;               // positive_unate / negative_unate
  std::string state;               // side state name, "-" for none
  std::map<std::string, bool> side;  // side input values
  // Stress points of single groups that this arc alone runs, after the plan's own
  std::vector<DeckStress> group_stress;
};

struct DeckCap {
  std::string pin, in_edge, state;
  std::map<std::string, bool> side;
};

struct DeckPlan {
  std::string cell, kit, corner;
  std::string models, process, netlist;  // .lib file and section, and the cell's netlist with 0 V sources
  std::string driver;                    // words for the title
  double temp = 0, vdd = 0, derate = 0;
  double vin_pct_rise = 0, vin_pct_fall = 0, vout_pct_rise = 0, vout_pct_fall = 0;
  double slew_lo_pct_rise = 0, slew_hi_pct_rise = 0, slew_lo_pct_fall = 0, slew_hi_pct_fall = 0;
  double ramp_per_slew_rise = 0, ramp_per_slew_fall = 0;  // 0-100% ramp time per index slew
  std::vector<std::string> nodes;        // xdut's nodes in the subckt's port order
  std::vector<std::string> inputs;       // input pins
  std::string output;
  std::vector<std::string> nbti_sources; // V<dev>_nbti names inside the cell
  std::map<std::string, std::string> source_group;  // V<dev>_nbti: its stress group (the gate net)
  double window_base_s = 0, window_per_farad = 0;  // expected output time, fresh
  double t0_s = 10e-12;                  // inputs settle before the ramp
  std::vector<DeckArc> arcs;
  std::vector<DeckStress> stress;
  std::vector<DeckCap> caps;
  double cap_slew_s = 0, cap_load_f = 0;

  size_t expected_points() const;
};

// Fill the arc deck template (decks/arc.sp) for one ngspice session per (kit, cell). The session
// loads the models once and loops with alter over arc and side state, stress point, slew and load.
std::string build_arc_deck(const DeckPlan& plan, const std::string& template_text, const std::string& template_name);

// The stress points that an arc runs: the plan's, then the arc's own single-group points.
std::vector<DeckStress> stress_of(const DeckPlan& plan, const DeckArc& arc);

// Every point and pin capacitance that a plan's deck prints, in the deck's order, with the
// measured values left at zero.
std::vector<Point> planned_points(const DeckPlan& plan);
std::vector<PinCap> planned_caps(const DeckPlan& plan);
std::string cap_key(const PinCap& cap);

// Fill the template for the points and pin capacitances of a plan that are not done (keys as
// Point::key and cap_key give them). Each arc runs only its stress points with a point missing,
// on the blocks of the missing slews and loads. A plan with nothing missing throws.
std::string build_rest_deck(const DeckPlan& plan, const std::set<std::string>& done_points,
                            const std::set<std::string>& done_caps, const std::string& template_text,
                            const std::string& template_name);

}  // namespace husk::spice
