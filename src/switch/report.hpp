// pMOS stress report
#pragma once
#include <string>
#include <vector>

namespace husk::switch_level {

// One row of pmos-alpha.csv: a stress group of one instance
struct AlphaRow {
  std::string instance, cell, group;
  std::vector<std::string> devices;
  double alpha = 0;
  long long t0 = 0, t1 = 0, tx = 0;  // VCD ticks at 0, 1 and x over the window
  std::string where;                 // file:line
};

// pmos-alpha.json: the run that wrote the rows
struct AlphaRun {
  std::string kit, vcd, timescale;
  long long window_begin = 0, window_end = 0;
  long long stamps = 0, instance_events = 0, outputs_checked = 0, instances = 0;
  double seconds = 0, peak_rss_mib = 0;
  std::string source;
};

struct KitAlphas {
  AlphaRun run;
  std::vector<AlphaRow> rows;
};

// Least, median and greatest alpha are taken over pMOS devices, so a group's alpha counts once
// for each device in it. The worst is the first row in file order with the greatest alpha.
struct StressSummary {
  std::string kind;  // short cell name, or "all cells"
  int instances = 0, pmos = 0, groups = 0;
  double least = 0, median = 0, greatest = 0;
  int above = 0;  // pMOS with alpha strictly above 0.5
  std::string worst_instance, worst_group;
};

// Bad input throws "file:line: what", and an empty or header-only file is an error
std::vector<AlphaRow> parse_alpha_csv(const std::string& text, const std::string& path);
std::vector<AlphaRow> read_alpha_csv(const std::string& path);
AlphaRun parse_alpha_json(const std::string& text, const std::string& path);
AlphaRun read_alpha_json(const std::string& path);

// Read a kit folder's pmos-alpha.csv and pmos-alpha.json. The rows must cover exactly the JSON's
// instance count, and each row's ticks must add up to the window.
KitAlphas read_kit(const std::string& folder);
void check_kit(const KitAlphas& kit);

// One summary per cell kind in name order, then one of all cells. Instances of one kind must
// have the same stress groups.
std::vector<StressSummary> summarise(const std::vector<AlphaRow>& rows);

// The Markdown report of one or more kits; run names the command and commit that made the figures
std::string render_stress_report(const std::vector<KitAlphas>& kits, const std::string& run);

}  // namespace husk::switch_level
