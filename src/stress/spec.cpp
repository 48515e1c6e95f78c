// Stress specs
#include "stress/spec.hpp"

#include <cmath>
#include <set>
#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::stress {

namespace {

double need_number(const toml::table& table, const std::string& key, const std::string& source) {
  auto node = table[key];
  if (!node) fail(source, "missing key " + key);
  if (auto number = node.value<double>()) return *number;
  fail(source, "key " + key + " is not a number");
}

}  // namespace

Spec parse_spec(const std::string& text, const std::string& source) {
  // Parse the TOML
  toml::table document;
  try {
    document = toml::parse(text, source);
  } catch (const toml::parse_error& error) {
    fail(source + ":" + std::to_string(error.source().begin.line), std::string(error.description()));
  }

  // Refuse unknown keys
  static const std::set<std::string> known = {"name",           "supply_v",         "temperature_c",
                                              "horizon_years",  "ages_of_horizon",  "output_alpha",
                                              "dvth_horizon_v", "k_v_per_s_quarter"};
  for (auto&& [key, value] : document) {
    (void)value;
    std::string word(key.str());
    // Name the new key for the old ages_h, whose fractions of H read as hours.
    if (word == "ages_h") fail(source, "ages_h is now ages_of_horizon (output ages as fractions t/H of the horizon)");
    if (!known.count(word)) fail(source, "unknown key " + word);
  }

  // Read the conditions and output alpha
  Spec spec;
  spec.source = source;
  auto name = document["name"].value<std::string>();
  if (!name) fail(source, "missing key name");
  spec.name = *name;
  spec.supply_v = need_number(document, "supply_v", source);
  spec.temperature_c = need_number(document, "temperature_c", source);
  double years = need_number(document, "horizon_years", source);
  if (!(years > 0)) fail(source, "horizon_years must be positive");
  spec.horizon_s = years * seconds_per_year;
  spec.output_alpha = need_number(document, "output_alpha", source);
  if (!(spec.output_alpha > 0 && spec.output_alpha <= 1)) fail(source, "output_alpha must be in (0, 1]");

  // Read the output ages
  auto* ages = document["ages_of_horizon"].as_array();
  if (!ages || ages->empty()) fail(source, "ages_of_horizon must be a list of fractions t/H of the horizon");
  for (auto& age : *ages) {
    auto fraction = age.value<double>();
    if (!fraction || !(*fraction > 0 && *fraction <= 1)) fail(source, "each of ages_of_horizon must be in (0, 1]");
    spec.ages_of_horizon.push_back(*fraction);
  }

  // Take or derive K
  bool by_shift = static_cast<bool>(document["dvth_horizon_v"]);
  bool by_k = static_cast<bool>(document["k_v_per_s_quarter"]);
  if (by_shift == by_k) fail(source, "give exactly one of dvth_horizon_v and k_v_per_s_quarter");
  if (by_shift)
    spec.k_v_per_s_quarter = need_number(document, "dvth_horizon_v", source) / std::pow(spec.horizon_s, 0.25);
  else
    spec.k_v_per_s_quarter = need_number(document, "k_v_per_s_quarter", source);
  check_range(spec);
  return spec;
}

Spec read_spec(const std::string& path) { return parse_spec(read_file(path), path); }

}  // namespace husk::stress
