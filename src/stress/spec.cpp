#include "stress/spec.hpp"

#include <cmath>
#include <set>
#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::stress {

namespace {

double need_number(const toml::table& t, const std::string& key, const std::string& source) {
  auto node = t[key];
  if (!node) fail(source, "missing key " + key);
  if (auto v = node.value<double>()) return *v;
  fail(source, "key " + key + " is not a number");
}

}  // namespace

Spec parse_spec(const std::string& text, const std::string& source) {
  toml::table t;
  try {
    t = toml::parse(text, source);
  } catch (const toml::parse_error& e) {
    fail(source + ":" + std::to_string(e.source().begin.line), std::string(e.description()));
  }
  static const std::set<std::string> known = {"name",           "supply_v",         "temperature_c",
                                              "horizon_years",  "ages_of_horizon",  "output_alpha",
                                              "dvth_horizon_v", "k_v_per_s_quarter"};
  for (auto&& [key, value] : t) {
    (void)value;
    std::string word(key.str());
    // Name the new key for the old ages_h, whose fractions of H read as hours
    if (word == "ages_h") fail(source, "ages_h is now ages_of_horizon (output ages as fractions t/H of the horizon)");
    if (!known.count(word)) fail(source, "unknown key " + word);
  }
  Spec s;
  s.source = source;
  auto name = t["name"].value<std::string>();
  if (!name) fail(source, "missing key name");
  s.name = *name;
  s.supply_v = need_number(t, "supply_v", source);
  s.temperature_c = need_number(t, "temperature_c", source);
  double years = need_number(t, "horizon_years", source);
  if (!(years > 0)) fail(source, "horizon_years must be positive");
  s.horizon_s = years * seconds_per_year;
  s.output_alpha = need_number(t, "output_alpha", source);
  if (!(s.output_alpha > 0 && s.output_alpha <= 1)) fail(source, "output_alpha must be in (0, 1]");
  auto* ages = t["ages_of_horizon"].as_array();
  if (!ages || ages->empty()) fail(source, "ages_of_horizon must be a list of fractions t/H of the horizon");
  for (auto& a : *ages) {
    auto v = a.value<double>();
    if (!v || !(*v > 0 && *v <= 1)) fail(source, "each of ages_of_horizon must be in (0, 1]");
    s.ages_of_horizon.push_back(*v);
  }
  bool by_shift = static_cast<bool>(t["dvth_horizon_v"]);
  bool by_k = static_cast<bool>(t["k_v_per_s_quarter"]);
  if (by_shift == by_k) fail(source, "give exactly one of dvth_horizon_v and k_v_per_s_quarter");
  if (by_shift)
    s.k_v_per_s_quarter = need_number(t, "dvth_horizon_v", source) / std::pow(s.horizon_s, 0.25);
  else
    s.k_v_per_s_quarter = need_number(t, "k_v_per_s_quarter", source);
  check_range(s);
  return s;
}

Spec read_spec(const std::string& path) { return parse_spec(read_file(path), path); }

}  // namespace husk::stress
