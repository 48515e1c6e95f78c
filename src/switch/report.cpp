// pMOS stress report
#include "switch/report.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <nlohmann/json.hpp>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::switch_level {

namespace {

const char* alpha_head = "instance,cell,group,devices,alpha,t0,t1,tx";
constexpr double alpha_tolerance = 1e-6;

long long ticks(const std::string& word, const std::string& name, const std::string& where) {
  bool digits = !word.empty() && std::all_of(word.begin(), word.end(), [](char c) { return c >= '0' && c <= '9'; });
  bool negative = word.size() > 1 && word[0] == '-' &&
                  std::all_of(word.begin() + 1, word.end(), [](char c) { return c >= '0' && c <= '9'; });
  if (negative) fail(where, name + " is negative (" + word + " ticks)");
  if (!digits) fail(where, name + " '" + word + "' is not a whole number of ticks");
  if (word.size() > 15) fail(where, name + " '" + word + "' is too large");
  return std::stoll(word);
}

std::vector<std::string> device_list(const std::string& text, const std::string& where) {
  std::vector<std::string> devices;
  size_t start = 0;
  while (true) {
    size_t space = text.find(' ', start);
    std::string name = text.substr(start, space == std::string::npos ? std::string::npos : space - start);
    if (name.empty()) fail(where, "devices '" + text + "' are not names separated by single spaces");
    devices.push_back(name);
    if (space == std::string::npos) return devices;
    start = space + 1;
  }
}

AlphaRow make_row(const std::vector<std::string>& columns, const std::string& where) {
  AlphaRow row;
  row.where = where;
  row.instance = columns[0];
  row.cell = columns[1];
  row.group = columns[2];
  if (row.instance.empty() || row.cell.empty() || row.group.empty()) fail(where, "an empty instance, cell or group");
  auto separator = row.cell.rfind("__");
  if (separator == std::string::npos || separator + 2 == row.cell.size())
    fail(where, "cell '" + row.cell + "' is not a kit name (LIBRARY__CELL)");
  row.devices = device_list(columns[3], where);

  // Read alpha and the ticks
  row.alpha = parse_number(columns[4], where);
  row.t0 = ticks(columns[5], "t0", where);
  row.t1 = ticks(columns[6], "t1", where);
  row.tx = ticks(columns[7], "tx", where);

  // Check alpha against its ticks
  if (row.t0 + row.t1 == 0) fail(where, "no known time (t0 + t1 is 0)");
  double expected = static_cast<double>(row.t0) / static_cast<double>(row.t0 + row.t1);
  if (!(std::fabs(row.alpha - expected) <= alpha_tolerance))
    fail(where, "alpha " + columns[4] + " is not t0/(t0 + t1) = " + exact(expected) + " within 1e-6");
  return row;
}

int line_at(const std::string& text, size_t byte) {
  byte = std::min(byte, text.size());
  return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(byte), '\n'));
}

// The line of a key's first appearance, or of the opening brace when the key is absent
std::string key_where(const std::string& text, const std::string& path, const std::string& key) {
  auto at = text.find("\"" + key + "\"");
  if (at == std::string::npos) at = text.find('{');
  return path + ":" + std::to_string(line_at(text, at == std::string::npos ? 0 : at));
}

const nlohmann::json& member(const nlohmann::json& document, const std::string& key, const std::string& text,
                             const std::string& path) {
  if (!document.contains(key)) fail(key_where(text, path, key), "no key \"" + key + "\"");
  return document[key];
}

long long count_of(const nlohmann::json& document, const std::string& key, const std::string& text, const std::string& path) {
  const auto& value = member(document, key, text, path);
  if (!value.is_number_integer()) fail(key_where(text, path, key), key + " is not a whole number");
  long long count = value.get<long long>();
  if (count <= 0) fail(key_where(text, path, key), key + " is " + std::to_string(count) + ", not a positive count");
  return count;
}

double positive(const nlohmann::json& document, const std::string& key, const std::string& text, const std::string& path) {
  const auto& value = member(document, key, text, path);
  if (!value.is_number()) fail(key_where(text, path, key), key + " is not a number");
  double number = value.get<double>();
  if (!(number > 0) || !std::isfinite(number)) fail(key_where(text, path, key), key + " is " + exact(number) + ", not above 0");
  return number;
}

std::string word(const nlohmann::json& document, const std::string& key, const std::string& text, const std::string& path) {
  const auto& value = member(document, key, text, path);
  if (!value.is_string() || value.get<std::string>().empty()) fail(key_where(text, path, key), key + " is not a name");
  return value.get<std::string>();
}

std::string short_name(const std::string& cell) { return cell.substr(cell.rfind("__") + 2); }

// The stress groups of an instance as "group: devices", sorted, to compare instances of a kind
std::vector<std::string> signature(const std::vector<const AlphaRow*>& rows) {
  std::vector<std::string> out;
  for (auto* row : rows) {
    std::string devices;
    for (auto& device : row->devices) devices += (devices.empty() ? "" : " ") + device;
    out.push_back(row->group + ": " + devices);
  }
  std::sort(out.begin(), out.end());
  return out;
}

std::string joined(const std::vector<std::string>& items) {
  std::string out;
  for (auto& item : items) out += (out.empty() ? "" : ", ") + item;
  return out;
}

StressSummary summary_of(const std::string& kind, const std::vector<const AlphaRow*>& rows) {
  StressSummary summary;
  summary.kind = kind;

  // Count each device once, at its group's alpha
  std::vector<double> alphas;
  std::set<std::string> instances;
  double worst = -1;
  for (auto* row : rows) {
    instances.insert(row->instance);
    ++summary.groups;
    for (size_t device = 0; device < row->devices.size(); ++device) alphas.push_back(row->alpha);
    if (row->alpha > 0.5) summary.above += static_cast<int>(row->devices.size());
    if (row->alpha > worst) {
      worst = row->alpha;
      summary.worst_instance = row->instance;
      summary.worst_group = row->group;
    }
  }
  summary.instances = static_cast<int>(instances.size());
  summary.pmos = static_cast<int>(alphas.size());

  // Take the least, median and greatest
  std::sort(alphas.begin(), alphas.end());
  size_t middle = alphas.size() / 2;
  summary.least = alphas.front();
  summary.greatest = alphas.back();
  summary.median = alphas.size() % 2 ? alphas[middle] : (alphas[middle - 1] + alphas[middle]) / 2;
  return summary;
}

std::string grouped(long long count) {
  std::string digits = std::to_string(count), out;
  for (size_t i = 0; i < digits.size(); ++i) {
    if (i > 0 && (digits.size() - i) % 3 == 0) out += ',';
    out += digits[i];
  }
  return out;
}

std::string fixed(double value, int decimals) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
  return buffer;
}

std::string per_instance(int total, int instances) {
  if (total % instances == 0) return std::to_string(total / instances);
  return fixed(static_cast<double>(total) / instances, 2);
}

// Markdown code text; a pipe would end the table cell
std::string code(const std::string& name) {
  std::string out;
  for (char c : name) out += c == '|' ? std::string("\\|") : std::string(1, c);
  return "`" + out + "`";
}

std::string summary_cells(const StressSummary& summary) {
  return " | " + grouped(summary.instances) + " | " + per_instance(summary.pmos, summary.instances) + " | " +
         per_instance(summary.groups, summary.instances) + " | " + fixed(summary.least, 4) + " | " + fixed(summary.median, 4) +
         " | " + fixed(summary.greatest, 4) + " | " + grouped(summary.above) + " | " +
         fixed(100.0 * summary.above / summary.pmos, 1) + " | " + code(summary.worst_instance) + " | " +
         code(summary.worst_group) + " |\n";
}

const char* summary_head =
    " | instances | pMOS per instance | stress groups per instance | least alpha | median alpha | greatest alpha | "
    "pMOS above 0.5 | above 0.5 (%) | worst instance | its group |\n";
const char* summary_rule = "|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|\n";

}  // namespace

std::vector<AlphaRow> parse_alpha_csv(const std::string& text, const std::string& path) {
  // Read the rows, refusing a repeated group
  std::vector<AlphaRow> rows;
  std::map<std::pair<std::string, std::string>, std::string> seen;
  std::map<std::string, const AlphaRow*> cell_of;
  int line_number = for_each_csv_row(text, path, alpha_head, 8, [&](const std::vector<std::string>& columns, const std::string& where) {
    rows.push_back(make_row(columns, where));
    const auto& row = rows.back();
    auto [at, fresh] = seen.emplace(std::make_pair(row.instance, row.group), where);
    if (!fresh) fail(where, "instance " + row.instance + " group " + row.group + " repeats " + at->second);
  });
  if (rows.empty()) fail(path + ":" + std::to_string(line_number), "no rows after the header");

  for (auto& row : rows) {
    auto [at, fresh] = cell_of.emplace(row.instance, &row);
    if (!fresh && at->second->cell != row.cell)
      fail(row.where, "instance " + row.instance + " is " + row.cell + " here and " + at->second->cell + " at " + at->second->where);
  }
  return rows;
}

std::vector<AlphaRow> read_alpha_csv(const std::string& path) { return parse_alpha_csv(read_file(path), path); }

AlphaRun parse_alpha_json(const std::string& text, const std::string& path) {
  // Parse the JSON
  nlohmann::json document;
  try {
    document = nlohmann::json::parse(text);
  } catch (const nlohmann::json::parse_error& error) {
    fail(path + ":" + std::to_string(line_at(text, error.byte == 0 ? 0 : error.byte - 1)), std::string("not JSON: ") + error.what());
  }
  if (!document.is_object()) fail(path + ":1", "not a JSON object");

  // Read every key
  AlphaRun run;
  run.source = path;
  run.kit = word(document, "kit", text, path);
  run.vcd = word(document, "vcd", text, path);
  run.timescale = word(document, "timescale", text, path);
  const auto& window = member(document, "window", text, path);
  if (!window.is_array() || window.size() != 2 || !window[0].is_number_integer() || !window[1].is_number_integer())
    fail(key_where(text, path, "window"), "window is not two whole numbers of ticks");
  run.window_begin = window[0].get<long long>();
  run.window_end = window[1].get<long long>();
  if (run.window_begin < 0 || run.window_end <= run.window_begin)
    fail(key_where(text, path, "window"), "window [" + std::to_string(run.window_begin) + ", " + std::to_string(run.window_end) +
                                              "] is not a span of ticks");
  run.stamps = count_of(document, "stamps", text, path);
  run.instance_events = count_of(document, "instance_events", text, path);
  run.outputs_checked = count_of(document, "outputs_checked", text, path);
  run.seconds = positive(document, "seconds", text, path);
  run.peak_rss_mib = positive(document, "peak_rss_mib", text, path);
  run.instances = count_of(document, "instances", text, path);
  return run;
}

AlphaRun read_alpha_json(const std::string& path) { return parse_alpha_json(read_file(path), path); }

void check_kit(const KitAlphas& kit) {
  // Check each row's ticks against the window
  long long window = kit.run.window_end - kit.run.window_begin;
  for (auto& row : kit.rows)
    if (row.t0 + row.t1 + row.tx != window)
      fail(row.where, "t0 + t1 + tx is " + std::to_string(row.t0 + row.t1 + row.tx) + " ticks, but the window in " + kit.run.source +
                          " is " + std::to_string(window));

  // Check the instance count
  std::set<std::string> instances;
  for (auto& row : kit.rows) instances.insert(row.instance);
  if (static_cast<long long>(instances.size()) != kit.run.instances)
    fail(kit.run.source, "instances is " + std::to_string(kit.run.instances) + ", but the rows name " + std::to_string(instances.size()));
}

KitAlphas read_kit(const std::string& folder) {
  KitAlphas kit;
  kit.run = read_alpha_json(folder + "/pmos-alpha.json");
  kit.rows = read_alpha_csv(folder + "/pmos-alpha.csv");
  check_kit(kit);
  return kit;
}

std::vector<StressSummary> summarise(const std::vector<AlphaRow>& rows) {
  if (rows.empty()) fail("summarise", "no rows");

  // Sort the rows by kind and instance, keeping file order
  std::map<std::string, std::vector<const AlphaRow*>> by_kind;
  std::map<std::string, std::vector<const AlphaRow*>> by_instance;
  std::vector<const AlphaRow*> all;
  for (auto& row : rows) {
    by_kind[short_name(row.cell)].push_back(&row);
    by_instance[row.instance].push_back(&row);
    all.push_back(&row);
  }

  std::vector<StressSummary> summaries;
  for (auto& [kind, kind_rows] : by_kind) {
    // Hold every instance of the kind to the first one's stress groups
    const AlphaRow* first = kind_rows.front();
    auto expected = signature(by_instance[first->instance]);
    for (auto* row : kind_rows) {
      auto own = signature(by_instance[row->instance]);
      if (own != expected)
        fail(by_instance[row->instance].front()->where, "instance " + row->instance + " of " + kind + " has stress groups " + joined(own) +
                                                            ", but " + first->instance + " has " + joined(expected));
    }

    // Refuse a device in two groups of one instance
    std::set<std::string> devices;
    for (auto* row : by_instance[first->instance])
      for (auto& device : row->devices)
        if (!devices.insert(device).second) fail(row->where, "device " + device + " is in two stress groups of " + first->instance);

    summaries.push_back(summary_of(kind, kind_rows));
  }
  summaries.push_back(summary_of("all cells", all));
  return summaries;
}

std::string render_stress_report(const std::vector<KitAlphas>& kits, const std::string& run) {
  if (kits.empty()) fail("--in", "names no kit folder");
  if (trim(run).empty()) fail("--run", "names no run");
  std::set<std::string> names;
  for (auto& kit : kits)
    if (!names.insert(kit.run.kit).second) fail(kit.run.source, "kit " + kit.run.kit + " is given twice");

  // Summarise each kit
  std::vector<std::vector<StressSummary>> summaries;
  for (auto& kit : kits) summaries.push_back(summarise(kit.rows));

  // Open with the design and the run
  std::string out = "# pMOS stress of the FIR\n\n";
  out +=
      "Every instance of the mapped FIR is modelled at switch level from its cell's own transistor netlist\n"
      "and is driven, event by event, by its pins' waveforms from the FIR simulation's VCD. The pMOS\n"
      "devices that share a gate net form a stress group, whose alpha is the time that net spends at 0\n"
      "over its known time in the window. The aged Liberty assumes alpha 0.5 on every pMOS, so these\n"
      "tables show you how far the FIR's own stress lies from that flat margin.\n\n";
  out += "The figures come from " + trim(run) + ".\n\n";
  out +=
      "A group's alpha counts once for each pMOS device in it, so the least, median and greatest alpha\n"
      "and the pMOS above 0.5 are taken over devices. A pMOS above 0.5 ages faster than the aged Liberty\n"
      "assumes. The worst instance is the one whose group has the greatest alpha, and on a tie the first\n"
      "in the file is named.\n\n";

  // List every kit on one line
  out += "## All cells\n\n";
  out += std::string("| kit") + summary_head + summary_rule;
  for (size_t k = 0; k < kits.size(); ++k) out += "| " + kits[k].run.kit + summary_cells(summaries[k].back());

  // Give each kit its kinds and its benchmark
  for (size_t k = 0; k < kits.size(); ++k) {
    const auto& kit = kits[k].run;
    out += "\n## " + kit.kit + "\n\n";
    out += "The window of the VCD (`" + kit.vcd + "`) runs from tick " + grouped(kit.window_begin) + " to tick " +
           grouped(kit.window_end) + ", and one tick is " + kit.timescale + ".\n\n";
    out += std::string("| cell") + summary_head + summary_rule;
    for (size_t s = 0; s + 1 < summaries[k].size(); ++s) out += "| " + summaries[k][s].kind + summary_cells(summaries[k][s]);

    out += "\n### Benchmark of husk pmos-alpha\n\n";
    out += "| time stamps | instance events | instance events per second | wall time (s) | peak memory (MiB) | "
           "outputs compared by the self-check |\n";
    out += "|---:|---:|---:|---:|---:|---:|\n";
    out += "| " + grouped(kit.stamps) + " | " + grouped(kit.instance_events) + " | " +
           grouped(std::llround(static_cast<double>(kit.instance_events) / kit.seconds)) + " | " + fixed(kit.seconds, 2) + " | " +
           fixed(kit.peak_rss_mib, 1) + " | " + grouped(kit.outputs_checked) + " |\n";
  }

  out += "\nThis file is generated by `husk stress-report` and is not edited by hand.\n";
  return out;
}

}  // namespace husk::switch_level
