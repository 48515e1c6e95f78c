#include "liberty/header.hpp"

#include <cctype>
#include <cmath>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::liberty {

namespace {

class Reader {
 public:
  explicit Reader(const std::string& source) : source_(source) {}

  std::string where(int line) const { return source_ + ":" + std::to_string(line); }
  std::string where(const Attribute& a) const { return where(a.line) + ": " + a.name; }

  // The group's name for "missing" messages: the library is named by the file alone.
  std::string owner(const Group& g) const {
    if (g.type == "library") return source_ + ": library";
    return where(g.line) + ": " + g.type + (g.names.empty() ? "" : " " + g.names[0]);
  }

  const Attribute& need(const Group& g, const std::string& name) const {
    const Attribute* a = g.attribute(name);
    if (!a) fail(owner(g), "no " + name);
    return *a;
  }

  const Attribute& need_simple(const Group& g, const std::string& name) const {
    const Attribute& a = need(g, name);
    if (a.complex || a.values.size() != 1) fail(where(a), "expected '" + name + " : value ;'");
    return a;
  }

  const Attribute& need_complex(const Group& g, const std::string& name) const {
    const Attribute& a = need(g, name);
    if (!a.complex) fail(where(a), "expected '" + name + "(...) ;'");
    return a;
  }

  std::string text(const Group& g, const std::string& name) const {
    const Attribute& a = need_simple(g, name);
    if (trim(a.values[0]).empty()) fail(where(a), "empty value");
    return a.values[0];
  }

  double num(const Group& g, const std::string& name) const {
    const Attribute& a = need_simple(g, name);
    return number(a.values[0], where(a));
  }

  double percent(const Group& g, const std::string& name) const {
    double v = num(g, name);
    if (v < 0 || v > 100) fail(where(*g.attribute(name)), "a threshold must lie within 0..100 %, not " + exact(v));
    return v;
  }

  double positive(const Group& g, const std::string& name) const {
    double v = num(g, name);
    if (!(v > 0)) fail(where(*g.attribute(name)), "must be positive, not " + exact(v));
    return v;
  }

  // "1ns", "1mA", "1kohm": the number times the SI prefix, for a unit whose base is `base`.
  double unit(const Group& g, const std::string& name, const std::string& base) const {
    const Attribute& a = need_simple(g, name);
    std::string t = trim(a.values[0]);
    size_t n = 0;
    while (n < t.size() && (std::isdigit(static_cast<unsigned char>(t[n])) || t[n] == '.')) ++n;
    std::string rest = t.substr(n);
    double prefix = 0;
    if (rest.size() > base.size() && lower(rest.substr(rest.size() - base.size())) == lower(base)) {
      std::string p = rest.substr(0, rest.size() - base.size());
      if (p == "k") prefix = 1e3;
      else if (p == "m") prefix = 1e-3;
      else if (p == "u") prefix = 1e-6;
      else if (p == "n") prefix = 1e-9;
      else if (p == "p") prefix = 1e-12;
      else if (p == "f") prefix = 1e-15;
    } else if (lower(rest) == lower(base)) {
      prefix = 1;
    }
    if (n == 0 || prefix == 0) fail(where(a), "'" + t + "' is not a unit of " + base);
    double v = number(t.substr(0, n), where(a));
    if (!(v > 0)) fail(where(a), "'" + t + "' is not a positive unit");
    return v * prefix;
  }

  // A table index, from the group or else from its template, as lu_table_template allows.
  std::vector<double> index(const Group& library, const Group& g, const std::string& name) const {
    const Attribute* a = g.attribute(name);
    if (!a && !g.names.empty()) {
      const Group* tmpl = library.child("lu_table_template", g.names[0]);
      if (tmpl) a = tmpl->attribute(name);
    }
    if (!a) fail(owner(g), "no " + name + ", in the group or its template");
    if (!a->complex || a->values.empty()) fail(where(*a), "expected '" + name + "(\"...\") ;'");
    std::vector<double> out;
    for (const auto& arg : a->values)
      for (double v : numbers(arg, where(*a))) out.push_back(v);
    return out;
  }

 private:
  const std::string& source_;
};

bool increasing(const std::vector<double>& v) {
  for (size_t i = 1; i < v.size(); ++i)
    if (!(v[i] > v[i - 1])) return false;
  return true;
}

DriverWaveform read_waveform(const Reader& r, const Group& library, const Group& g) {
  DriverWaveform w;
  if (const Attribute* name = g.attribute("driver_waveform_name")) {
    if (name->complex || name->values.size() != 1) fail(r.where(*name), "expected 'driver_waveform_name : name ;'");
    w.name = name->values[0];
  }
  w.slews = r.index(library, g, "index_1");
  w.voltages = r.index(library, g, "index_2");
  std::string at = r.where(g.line) + ": normalized_driver_waveform";
  // Interpolation in slew needs two slews at least; a lone slew defines no slope.
  if (w.slews.size() < 2) fail(at, "index_1 needs two slews or more");
  if (!increasing(w.slews) || w.slews[0] <= 0) fail(at, "index_1 slews must be positive and increasing");
  if (w.voltages.size() < 2 || !increasing(w.voltages) || w.voltages.front() < 0 || w.voltages.back() > 1)
    fail(at, "index_2 must be two or more increasing normalized voltages within 0..1");
  const Attribute& values = r.need_complex(g, "values");
  std::vector<double> flat;
  std::vector<size_t> row_sizes;
  for (const auto& row : values.values) {
    std::vector<double> v = numbers(row, r.where(values));
    row_sizes.push_back(v.size());
    flat.insert(flat.end(), v.begin(), v.end());
  }
  size_t ns = w.slews.size(), nv = w.voltages.size();
  bool by_rows = row_sizes.size() == ns;
  for (size_t n : row_sizes) by_rows = by_rows && n == nv;
  if (!by_rows && !(row_sizes.size() == 1 && flat.size() == ns * nv))
    fail(r.where(values), std::to_string(ns) + " x " + std::to_string(nv) + " values expected (index_1 x index_2)");
  for (size_t i = 0; i < ns; ++i) {
    std::vector<double> row(flat.begin() + i * nv, flat.begin() + (i + 1) * nv);
    for (size_t j = 1; j < nv; ++j)
      if (row[j] < row[j - 1]) fail(r.where(values), "times must not decrease along index_2 (row " + std::to_string(i + 1) + ")");
    w.times.push_back(row);
  }
  return w;
}

}  // namespace

Header read_header(const Group& library, const std::string& source) {
  Reader r(source);
  if (library.type != "library") fail(r.where(library.line), "expected library(...), found " + library.type);
  Header h;
  h.source = source;
  if (library.names.empty() || library.names[0].empty()) fail(r.where(library.line), "library has no name");
  h.library_name = library.names[0];

  h.delay_model = r.text(library, "delay_model");
  h.time_unit = r.text(library, "time_unit");
  h.time_unit_s = r.unit(library, "time_unit", "s");
  h.voltage_unit = r.text(library, "voltage_unit");
  r.unit(library, "voltage_unit", "V");
  h.current_unit = r.text(library, "current_unit");
  r.unit(library, "current_unit", "A");
  h.leakage_power_unit = r.text(library, "leakage_power_unit");
  r.unit(library, "leakage_power_unit", "W");
  h.pulling_resistance_unit = r.text(library, "pulling_resistance_unit");
  r.unit(library, "pulling_resistance_unit", "ohm");

  const Attribute& cap = r.need_complex(library, "capacitive_load_unit");
  if (cap.values.size() != 2) fail(r.where(cap), "expected capacitive_load_unit(value, pf|ff)");
  h.cap_unit_value = number(cap.values[0], r.where(cap));
  if (!(h.cap_unit_value > 0)) fail(r.where(cap), "the value must be positive");
  h.cap_unit_name = lower(trim(cap.values[1]));
  if (h.cap_unit_name == "pf") h.cap_unit_f = h.cap_unit_value * 1e-12;
  else if (h.cap_unit_name == "ff") h.cap_unit_f = h.cap_unit_value * 1e-15;
  else fail(r.where(cap), "unit '" + cap.values[1] + "' is neither pf nor ff");

  Thresholds& t = h.thresholds;
  t.input_rise = r.percent(library, "input_threshold_pct_rise");
  t.input_fall = r.percent(library, "input_threshold_pct_fall");
  t.output_rise = r.percent(library, "output_threshold_pct_rise");
  t.output_fall = r.percent(library, "output_threshold_pct_fall");
  t.slew_lower_rise = r.percent(library, "slew_lower_threshold_pct_rise");
  t.slew_lower_fall = r.percent(library, "slew_lower_threshold_pct_fall");
  t.slew_upper_rise = r.percent(library, "slew_upper_threshold_pct_rise");
  t.slew_upper_fall = r.percent(library, "slew_upper_threshold_pct_fall");
  if (!(t.slew_upper_rise > t.slew_lower_rise))
    fail(r.where(*library.attribute("slew_upper_threshold_pct_rise")), "must exceed slew_lower_threshold_pct_rise");
  if (!(t.slew_upper_fall > t.slew_lower_fall))
    fail(r.where(*library.attribute("slew_upper_threshold_pct_fall")), "must exceed slew_lower_threshold_pct_fall");

  h.slew_derate = r.num(library, "slew_derate_from_library");
  // Liberty defines the derate within 0..1; zero would make every slew zero.
  if (!(h.slew_derate > 0 && h.slew_derate <= 1))
    fail(r.where(*library.attribute("slew_derate_from_library")), "must lie in (0, 1], not " + exact(h.slew_derate));

  auto waveforms = library.children("normalized_driver_waveform");
  if (waveforms.size() == 1) {
    h.driver_waveform = read_waveform(r, library, *waveforms[0]);
  } else if (waveforms.size() > 1) {
    // Several: the library default is the one without a name; cells name the others.
    const Group* unnamed = nullptr;
    for (const Group* g : waveforms)
      if (!g->attribute("driver_waveform_name")) {
        if (unnamed) fail(r.where(g->line), "a second normalized_driver_waveform without driver_waveform_name");
        unnamed = g;
      }
    if (!unnamed)
      fail(source, "several named normalized_driver_waveform groups and no unnamed default; husk reads one");
    h.driver_waveform = read_waveform(r, library, *unnamed);
  }

  h.default_operating_conditions = r.text(library, "default_operating_conditions");
  auto conditions = library.children("operating_conditions");
  if (conditions.empty()) fail(source + ": library", "no operating_conditions group");
  for (const Group* g : conditions) {
    OperatingConditions oc;
    if (g->names.empty() || g->names[0].empty()) fail(r.where(g->line), "operating_conditions without a name");
    oc.name = g->names[0];
    oc.process = r.num(*g, "process");
    oc.voltage = r.num(*g, "voltage");
    oc.temperature = r.num(*g, "temperature");
    if (g->attribute("tree_type")) oc.tree_type = r.text(*g, "tree_type");
    h.operating_conditions.push_back(oc);
  }
  bool found = false;
  for (const auto& oc : h.operating_conditions) found = found || oc.name == h.default_operating_conditions;
  if (!found)
    fail(r.where(*library.attribute("default_operating_conditions")),
         "default_operating_conditions names '" + h.default_operating_conditions + "', which no operating_conditions group defines");

  for (const auto& a : library.attributes) {
    if (a.name != "voltage_map") continue;
    if (!a.complex || a.values.size() != 2) fail(r.where(a), "expected voltage_map(name, value)");
    for (const auto& [name, v] : h.voltage_map)
      if (name == a.values[0]) fail(r.where(a), "'" + name + "' mapped twice");
    h.voltage_map.emplace_back(a.values[0], number(a.values[1], r.where(a)));
  }
  if (h.voltage_map.empty()) fail(source + ": library", "no voltage_map");

  h.nom_voltage = r.num(library, "nom_voltage");
  h.nom_temperature = r.num(library, "nom_temperature");
  h.nom_process = r.num(library, "nom_process");
  h.default_max_transition = r.positive(library, "default_max_transition");
  return h;
}

std::vector<std::pair<double, double>> Header::ramp(double slew_s, bool rise) const {
  if (!(slew_s > 0) || !std::isfinite(slew_s)) fail(source, "ramp: slew " + exact(slew_s) + " s is not positive");
  if (!driver_waveform) {
    double lower = rise ? thresholds.slew_lower_rise : thresholds.slew_lower_fall;
    double upper = rise ? thresholds.slew_upper_rise : thresholds.slew_upper_fall;
    if (!(upper > lower) || !(slew_derate > 0)) fail(source, "ramp: slew thresholds or derate not read");
    // The slew is the threshold-to-threshold time divided by the derate; stretch that to 0..100 %.
    double full = slew_s * slew_derate / ((upper - lower) / 100.0);
    return {{0.0, 0.0}, {full, 1.0}};
  }
  const DriverWaveform& w = *driver_waveform;
  if (!(time_unit_s > 0)) fail(source, "ramp: time_unit not read");
  double s = slew_s / time_unit_s;
  // The bracketing interval, or the first or last one to extrapolate beyond the table.
  size_t i = 0;
  while (i + 2 < w.slews.size() && s > w.slews[i + 1]) ++i;
  double f = (s - w.slews[i]) / (w.slews[i + 1] - w.slews[i]);
  std::vector<double> times;
  for (size_t j = 0; j < w.voltages.size(); ++j)
    times.push_back(w.times[i][j] + f * (w.times[i + 1][j] - w.times[i][j]));
  std::vector<std::pair<double, double>> out;
  for (size_t j = 0; j < times.size(); ++j) {
    double t = (times[j] - times[0]) * time_unit_s;
    if (j > 0 && t < out.back().first)
      fail(source, "ramp: driver waveform extrapolated to slew " + exact(slew_s) + " s runs backwards in time");
    out.emplace_back(t, w.voltages[j]);
  }
  if (!(out.back().first > 0)) fail(source, "ramp: driver waveform at slew " + exact(slew_s) + " s has no duration");
  return out;
}

const OperatingConditions& Header::nominal() const {
  for (const auto& oc : operating_conditions)
    if (oc.name == default_operating_conditions) return oc;
  fail(source, "no operating_conditions '" + default_operating_conditions + "' (default_operating_conditions)");
}

}  // namespace husk::liberty
