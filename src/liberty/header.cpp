// Liberty header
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
  std::string where(const Attribute& attribute) const { return where(attribute.line) + ": " + attribute.name; }

  // The group's name for "missing" messages. The library is named by the file alone.
  std::string owner(const Group& group) const {
    if (group.type == "library") return source_ + ": library";
    return where(group.line) + ": " + group.type + (group.names.empty() ? "" : " " + group.names[0]);
  }

  const Attribute& need(const Group& group, const std::string& name) const {
    const Attribute* attribute = group.attribute(name);
    if (!attribute) fail(owner(group), "no " + name);
    return *attribute;
  }

  const Attribute& need_simple(const Group& group, const std::string& name) const {
    const Attribute& attribute = need(group, name);
    if (attribute.complex || attribute.values.size() != 1) fail(where(attribute), "expected '" + name + " : value ;'");
    return attribute;
  }

  const Attribute& need_complex(const Group& group, const std::string& name) const {
    const Attribute& attribute = need(group, name);
    if (!attribute.complex) fail(where(attribute), "expected '" + name + "(...) ;'");
    return attribute;
  }

  std::string text(const Group& group, const std::string& name) const {
    const Attribute& attribute = need_simple(group, name);
    if (trim(attribute.values[0]).empty()) fail(where(attribute), "empty value");
    return attribute.values[0];
  }

  double num(const Group& group, const std::string& name) const {
    const Attribute& attribute = need_simple(group, name);
    return number(attribute.values[0], where(attribute));
  }

  double percent(const Group& group, const std::string& name) const {
    double value = num(group, name);
    if (value < 0 || value > 100)
      fail(where(*group.attribute(name)), "a threshold must lie within 0..100 %, not " + exact(value));
    return value;
  }

  double positive(const Group& group, const std::string& name) const {
    double value = num(group, name);
    if (!(value > 0)) fail(where(*group.attribute(name)), "must be positive, not " + exact(value));
    return value;
  }

  // The number times the SI prefix of a unit such as "1ns", "1mA" or "1kohm", whose base is `base`.
  double unit(const Group& group, const std::string& name, const std::string& base) const {
    const Attribute& attribute = need_simple(group, name);
    std::string word = trim(attribute.values[0]);

    // Split number from unit
    size_t digits = 0;
    while (digits < word.size() && (std::isdigit(static_cast<unsigned char>(word[digits])) || word[digits] == '.'))
      ++digits;
    std::string rest = word.substr(digits);

    // Read the SI prefix
    double prefix = 0;
    if (rest.size() > base.size() && lower(rest.substr(rest.size() - base.size())) == lower(base)) {
      std::string letters = rest.substr(0, rest.size() - base.size());
      if (letters == "k") prefix = 1e3;
      else if (letters == "m") prefix = 1e-3;
      else if (letters == "u") prefix = 1e-6;
      else if (letters == "n") prefix = 1e-9;
      else if (letters == "p") prefix = 1e-12;
      else if (letters == "f") prefix = 1e-15;
    } else if (lower(rest) == lower(base)) {
      prefix = 1;
    }
    if (digits == 0 || prefix == 0) fail(where(attribute), "'" + word + "' is not a unit of " + base);

    double value = number(word.substr(0, digits), where(attribute));
    if (!(value > 0)) fail(where(attribute), "'" + word + "' is not a positive unit");
    return value * prefix;
  }

  // A table index, from the group or else from its template, as lu_table_template allows.
  std::vector<double> index(const Group& library, const Group& group, const std::string& name) const {
    const Attribute* attribute = group.attribute(name);
    if (!attribute && !group.names.empty()) {
      const Group* template_group = library.child("lu_table_template", group.names[0]);
      if (template_group) attribute = template_group->attribute(name);
    }
    if (!attribute) fail(owner(group), "no " + name + ", in the group or its template");
    if (!attribute->complex || attribute->values.empty())
      fail(where(*attribute), "expected '" + name + "(\"...\") ;'");
    std::vector<double> out;
    for (const auto& argument : attribute->values)
      for (double value : numbers(argument, where(*attribute))) out.push_back(value);
    return out;
  }

 private:
  const std::string& source_;
};

bool increasing(const std::vector<double>& values) {
  for (size_t i = 1; i < values.size(); ++i)
    if (!(values[i] > values[i - 1])) return false;
  return true;
}

DriverWaveform read_waveform(const Reader& reader, const Group& library, const Group& group) {
  DriverWaveform waveform;
  if (const Attribute* name = group.attribute("driver_waveform_name")) {
    if (name->complex || name->values.size() != 1)
      fail(reader.where(*name), "expected 'driver_waveform_name : name ;'");
    waveform.name = name->values[0];
  }

  // Check the indices
  waveform.slews = reader.index(library, group, "index_1");
  waveform.voltages = reader.index(library, group, "index_2");
  std::string at = reader.where(group.line) + ": normalized_driver_waveform";
  // Require two slews at least, because a lone slew defines no slope to interpolate along.
  if (waveform.slews.size() < 2) fail(at, "index_1 needs two slews or more");
  if (!increasing(waveform.slews) || waveform.slews[0] <= 0) fail(at, "index_1 slews must be positive and increasing");
  if (waveform.voltages.size() < 2 || !increasing(waveform.voltages) || waveform.voltages.front() < 0 ||
      waveform.voltages.back() > 1)
    fail(at, "index_2 must be two or more increasing normalized voltages within 0..1");

  // Read the values
  const Attribute& values = reader.need_complex(group, "values");
  std::vector<double> flat;
  std::vector<size_t> row_sizes;
  for (const auto& row : values.values) {
    std::vector<double> row_values = numbers(row, reader.where(values));
    row_sizes.push_back(row_values.size());
    flat.insert(flat.end(), row_values.begin(), row_values.end());
  }
  size_t slew_count = waveform.slews.size(), voltage_count = waveform.voltages.size();
  bool by_rows = row_sizes.size() == slew_count;
  for (size_t size : row_sizes) by_rows = by_rows && size == voltage_count;
  if (!by_rows && !(row_sizes.size() == 1 && flat.size() == slew_count * voltage_count))
    fail(reader.where(values), std::to_string(slew_count) + " x " + std::to_string(voltage_count) +
                                   " values expected (index_1 x index_2)");

  // Check the times per slew
  for (size_t i = 0; i < slew_count; ++i) {
    std::vector<double> row(flat.begin() + i * voltage_count, flat.begin() + (i + 1) * voltage_count);
    for (size_t j = 1; j < voltage_count; ++j)
      if (row[j] < row[j - 1])
        fail(reader.where(values), "times must not decrease along index_2 (row " + std::to_string(i + 1) + ")");
    waveform.times.push_back(row);
  }
  return waveform;
}

}  // namespace

Header read_header(const Group& library, const std::string& source) {
  // Read the library name
  Reader reader(source);
  if (library.type != "library") fail(reader.where(library.line), "expected library(...), found " + library.type);
  Header header;
  header.source = source;
  if (library.names.empty() || library.names[0].empty()) fail(reader.where(library.line), "library has no name");
  header.library_name = library.names[0];

  // Read the units
  header.delay_model = reader.text(library, "delay_model");
  header.time_unit = reader.text(library, "time_unit");
  header.time_unit_s = reader.unit(library, "time_unit", "s");
  header.voltage_unit = reader.text(library, "voltage_unit");
  reader.unit(library, "voltage_unit", "V");
  header.current_unit = reader.text(library, "current_unit");
  reader.unit(library, "current_unit", "A");
  header.leakage_power_unit = reader.text(library, "leakage_power_unit");
  reader.unit(library, "leakage_power_unit", "W");
  header.pulling_resistance_unit = reader.text(library, "pulling_resistance_unit");
  reader.unit(library, "pulling_resistance_unit", "ohm");

  // Read the capacitance unit
  const Attribute& cap = reader.need_complex(library, "capacitive_load_unit");
  if (cap.values.size() != 2) fail(reader.where(cap), "expected capacitive_load_unit(value, pf|ff)");
  header.cap_unit_value = number(cap.values[0], reader.where(cap));
  if (!(header.cap_unit_value > 0)) fail(reader.where(cap), "the value must be positive");
  header.cap_unit_name = lower(trim(cap.values[1]));
  if (header.cap_unit_name == "pf") header.cap_unit_f = header.cap_unit_value * 1e-12;
  else if (header.cap_unit_name == "ff") header.cap_unit_f = header.cap_unit_value * 1e-15;
  else fail(reader.where(cap), "unit '" + cap.values[1] + "' is neither pf nor ff");

  // Read the thresholds
  Thresholds& thresholds = header.thresholds;
  thresholds.input_rise = reader.percent(library, "input_threshold_pct_rise");
  thresholds.input_fall = reader.percent(library, "input_threshold_pct_fall");
  thresholds.output_rise = reader.percent(library, "output_threshold_pct_rise");
  thresholds.output_fall = reader.percent(library, "output_threshold_pct_fall");
  thresholds.slew_lower_rise = reader.percent(library, "slew_lower_threshold_pct_rise");
  thresholds.slew_lower_fall = reader.percent(library, "slew_lower_threshold_pct_fall");
  thresholds.slew_upper_rise = reader.percent(library, "slew_upper_threshold_pct_rise");
  thresholds.slew_upper_fall = reader.percent(library, "slew_upper_threshold_pct_fall");
  if (!(thresholds.slew_upper_rise > thresholds.slew_lower_rise))
    fail(reader.where(*library.attribute("slew_upper_threshold_pct_rise")), "must exceed slew_lower_threshold_pct_rise");
  if (!(thresholds.slew_upper_fall > thresholds.slew_lower_fall))
    fail(reader.where(*library.attribute("slew_upper_threshold_pct_fall")), "must exceed slew_lower_threshold_pct_fall");

  // Keep the derate within (0, 1] as Liberty defines it, because zero would make every slew zero.
  header.slew_derate = reader.num(library, "slew_derate_from_library");
  if (!(header.slew_derate > 0 && header.slew_derate <= 1))
    fail(reader.where(*library.attribute("slew_derate_from_library")),
         "must lie in (0, 1], not " + exact(header.slew_derate));

  // Read the driver waveform
  auto waveforms = library.children("normalized_driver_waveform");
  if (waveforms.size() == 1) {
    header.driver_waveform = read_waveform(reader, library, *waveforms[0]);
  } else if (waveforms.size() > 1) {
    // Take the unnamed waveform as the library default, because cells name the others.
    const Group* unnamed = nullptr;
    for (const Group* group : waveforms)
      if (!group->attribute("driver_waveform_name")) {
        if (unnamed) fail(reader.where(group->line), "a second normalized_driver_waveform without driver_waveform_name");
        unnamed = group;
      }
    if (!unnamed)
      fail(source, "several named normalized_driver_waveform groups and no unnamed default; husk reads one");
    header.driver_waveform = read_waveform(reader, library, *unnamed);
  }

  // Read the operating conditions
  header.default_operating_conditions = reader.text(library, "default_operating_conditions");
  auto conditions = library.children("operating_conditions");
  if (conditions.empty()) fail(source + ": library", "no operating_conditions group");
  for (const Group* group : conditions) {
    OperatingConditions condition;
    if (group->names.empty() || group->names[0].empty())
      fail(reader.where(group->line), "operating_conditions without a name");
    condition.name = group->names[0];
    condition.process = reader.num(*group, "process");
    condition.voltage = reader.num(*group, "voltage");
    condition.temperature = reader.num(*group, "temperature");
    if (group->attribute("tree_type")) condition.tree_type = reader.text(*group, "tree_type");
    header.operating_conditions.push_back(condition);
  }

  // Check the default is defined
  bool found = false;
  for (const auto& condition : header.operating_conditions)
    found = found || condition.name == header.default_operating_conditions;
  if (!found)
    fail(reader.where(*library.attribute("default_operating_conditions")),
         "default_operating_conditions names '" + header.default_operating_conditions +
             "', which no operating_conditions group defines");

  // Read the voltage map
  for (const auto& attribute : library.attributes) {
    if (attribute.name != "voltage_map") continue;
    if (!attribute.complex || attribute.values.size() != 2)
      fail(reader.where(attribute), "expected voltage_map(name, value)");
    for (const auto& [name, value] : header.voltage_map)
      if (name == attribute.values[0]) fail(reader.where(attribute), "'" + name + "' mapped twice");
    header.voltage_map.emplace_back(attribute.values[0], number(attribute.values[1], reader.where(attribute)));
  }
  if (header.voltage_map.empty()) fail(source + ": library", "no voltage_map");

  // Read the nominal corner
  header.nom_voltage = reader.num(library, "nom_voltage");
  header.nom_temperature = reader.num(library, "nom_temperature");
  header.nom_process = reader.num(library, "nom_process");
  header.default_max_transition = reader.positive(library, "default_max_transition");
  return header;
}

std::vector<std::pair<double, double>> Header::ramp(double slew_s, bool rise) const {
  if (!(slew_s > 0) || !std::isfinite(slew_s)) fail(source, "ramp: slew " + exact(slew_s) + " s is not positive");

  // Stretch a straight ramp
  if (!driver_waveform) {
    double lower = rise ? thresholds.slew_lower_rise : thresholds.slew_lower_fall;
    double upper = rise ? thresholds.slew_upper_rise : thresholds.slew_upper_fall;
    if (!(upper > lower) || !(slew_derate > 0)) fail(source, "ramp: slew thresholds or derate not read");
    // The slew is the threshold-to-threshold time divided by the derate, so slew x derate is
    // stretched to 0..100 %.
    double full = slew_s * slew_derate / ((upper - lower) / 100.0);
    return {{0.0, 0.0}, {full, 1.0}};
  }

  // Take the bracketing interval, or the first or last one to extrapolate beyond the table.
  const DriverWaveform& waveform = *driver_waveform;
  if (!(time_unit_s > 0)) fail(source, "ramp: time_unit not read");
  double slew = slew_s / time_unit_s;
  size_t i = 0;
  while (i + 2 < waveform.slews.size() && slew > waveform.slews[i + 1]) ++i;

  // Interpolate the times in slew
  double fraction = (slew - waveform.slews[i]) / (waveform.slews[i + 1] - waveform.slews[i]);
  std::vector<double> times;
  for (size_t j = 0; j < waveform.voltages.size(); ++j)
    times.push_back(waveform.times[i][j] + fraction * (waveform.times[i + 1][j] - waveform.times[i][j]));

  // Shift the ramp to zero
  std::vector<std::pair<double, double>> out;
  for (size_t j = 0; j < times.size(); ++j) {
    double time = (times[j] - times[0]) * time_unit_s;
    if (j > 0 && time < out.back().first)
      fail(source, "ramp: driver waveform extrapolated to slew " + exact(slew_s) + " s runs backwards in time");
    out.emplace_back(time, waveform.voltages[j]);
  }
  if (!(out.back().first > 0)) fail(source, "ramp: driver waveform at slew " + exact(slew_s) + " s has no duration");
  return out;
}

const OperatingConditions& Header::nominal() const {
  for (const auto& condition : operating_conditions)
    if (condition.name == default_operating_conditions) return condition;
  fail(source, "no operating_conditions '" + default_operating_conditions + "' (default_operating_conditions)");
}

}  // namespace husk::liberty
