#include "liberty/writer.hpp"

#include <cstdio>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::liberty {

namespace {

std::string num(double v) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.7g", v);
  return buffer;
}

std::string list(const std::vector<double>& v) {
  std::string s;
  for (double d : v) s += (s.empty() ? "" : ", ") + num(d);
  return s;
}

std::string quoted(const std::string& s) { return "\"" + s + "\""; }

void table(std::string& out, const std::string& kind, const OutTable& t, const std::string& indent) {
  if (t.values.rows() != static_cast<long>(t.index_1.size()) || t.values.cols() != static_cast<long>(t.index_2.size()))
    fail(kind, "values do not fit the indices");
  std::string tpl = "del_1_" + std::to_string(t.index_1.size()) + "_" + std::to_string(t.index_2.size());
  out += indent + kind + " (\"" + tpl + "\") {\n";
  out += indent + "    index_1(\"" + list(t.index_1) + "\");\n";
  out += indent + "    index_2(\"" + list(t.index_2) + "\");\n";
  out += indent + "    values(";
  for (long i = 0; i < t.values.rows(); ++i) {
    std::vector<double> row;
    for (long j = 0; j < t.values.cols(); ++j) row.push_back(t.values(i, j));
    out += (i ? ", \\\n" + indent + "        " : "") + quoted(list(row));
  }
  out += ");\n" + indent + "}\n";
}

}  // namespace

std::string write_liberty(const OutLibrary& lib) {
  const Header& h = lib.header;
  std::string o;
  o += "/*\n";
  for (auto& c : lib.comments) o += " * " + c + "\n";
  o += " */\n";
  o += "library (" + quoted(lib.name) + ") {\n";
  o += "    technology(\"cmos\");\n";
  o += "    delay_model : " + quoted(h.delay_model) + ";\n";
  o += "    time_unit : " + quoted(h.time_unit) + ";\n";
  o += "    voltage_unit : " + quoted(h.voltage_unit) + ";\n";
  o += "    current_unit : " + quoted(h.current_unit) + ";\n";
  o += "    leakage_power_unit : " + quoted(h.leakage_power_unit) + ";\n";
  o += "    pulling_resistance_unit : " + quoted(h.pulling_resistance_unit) + ";\n";
  o += "    capacitive_load_unit(" + num(h.cap_unit_value) + ", " + quoted(h.cap_unit_name) + ");\n";
  o += "    input_threshold_pct_rise : " + num(h.thresholds.input_rise) + ";\n";
  o += "    input_threshold_pct_fall : " + num(h.thresholds.input_fall) + ";\n";
  o += "    output_threshold_pct_rise : " + num(h.thresholds.output_rise) + ";\n";
  o += "    output_threshold_pct_fall : " + num(h.thresholds.output_fall) + ";\n";
  o += "    slew_lower_threshold_pct_rise : " + num(h.thresholds.slew_lower_rise) + ";\n";
  o += "    slew_upper_threshold_pct_rise : " + num(h.thresholds.slew_upper_rise) + ";\n";
  o += "    slew_lower_threshold_pct_fall : " + num(h.thresholds.slew_lower_fall) + ";\n";
  o += "    slew_upper_threshold_pct_fall : " + num(h.thresholds.slew_upper_fall) + ";\n";
  o += "    slew_derate_from_library : " + num(h.slew_derate) + ";\n";
  o += "    default_max_transition : " + num(h.default_max_transition) + ";\n";
  o += "    nom_process : " + num(h.nom_process) + ";\n";
  o += "    nom_voltage : " + num(h.nom_voltage) + ";\n";
  o += "    nom_temperature : " + num(h.nom_temperature) + ";\n";
  for (auto& oc : h.operating_conditions) {
    o += "    operating_conditions (" + quoted(oc.name) + ") {\n";
    o += "        process : " + num(oc.process) + ";\n";
    o += "        voltage : " + num(oc.voltage) + ";\n";
    o += "        temperature : " + num(oc.temperature) + ";\n";
    if (!oc.tree_type.empty()) o += "        tree_type : " + quoted(oc.tree_type) + ";\n";
    o += "    }\n";
  }
  o += "    default_operating_conditions : " + quoted(h.default_operating_conditions) + ";\n";
  for (auto& [name, v] : h.voltage_map) o += "    voltage_map(" + quoted(name) + ", " + num(v) + ");\n";
  if (h.driver_waveform) {
    const auto& w = *h.driver_waveform;
    o += "    lu_table_template (\"driver_waveform_template\") {\n";
    o += "        variable_1 : input_net_transition;\n        variable_2 : normalized_voltage;\n";
    o += "        index_1(\"" + list(w.slews) + "\");\n        index_2(\"" + list(w.voltages) + "\");\n    }\n";
    o += "    normalized_driver_waveform (\"driver_waveform_template\") {\n";
    if (!w.name.empty()) o += "        driver_waveform_name : " + quoted(w.name) + ";\n";
    o += "        index_1(\"" + list(w.slews) + "\");\n        index_2(\"" + list(w.voltages) + "\");\n        values(";
    for (size_t i = 0; i < w.times.size(); ++i) o += (i ? ", \\\n            " : "") + quoted(list(w.times[i]));
    o += ");\n    }\n";
  }
  // One template per table size; each table carries its own indices.
  std::vector<std::string> templates;
  for (auto& c : lib.cells)
    for (auto& p : c.pins)
      for (auto& t : p.timings) {
        std::string name = "del_1_" + std::to_string(t.cell_rise.index_1.size()) + "_" + std::to_string(t.cell_rise.index_2.size());
        bool seen = false;
        for (auto& s : templates) seen |= s == name;
        if (seen) continue;
        templates.push_back(name);
        std::vector<double> i1, i2;
        for (size_t k = 1; k <= t.cell_rise.index_1.size(); ++k) i1.push_back(static_cast<double>(k));
        for (size_t k = 1; k <= t.cell_rise.index_2.size(); ++k) i2.push_back(static_cast<double>(k));
        o += "    lu_table_template (" + quoted(name) + ") {\n";
        o += "        variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;\n";
        o += "        index_1(\"" + list(i1) + "\");\n        index_2(\"" + list(i2) + "\");\n    }\n";
      }

  for (auto& c : lib.cells) {
    o += "\n    cell (" + quoted(c.name) + ") {\n";
    for (auto& line : c.comments) o += "        /* " + line + " */\n";
    o += "        area : " + num(c.area) + ";\n";
    if (h.driver_waveform) {
      o += "        driver_waveform_rise : " + quoted(h.driver_waveform->name) + ";\n";
      o += "        driver_waveform_fall : " + quoted(h.driver_waveform->name) + ";\n";
    }
    for (auto& pg : c.pg_pins) {
      o += "        pg_pin (" + quoted(pg.name) + ") {\n";
      o += "            pg_type : " + quoted(pg.pg_type) + ";\n";
      o += "            voltage_name : " + quoted(pg.voltage_name) + ";\n";
      if (!pg.related_bias_pin.empty()) o += "            related_bias_pin : " + quoted(pg.related_bias_pin) + ";\n";
      o += "        }\n";
    }
    for (auto& p : c.pins) {
      o += "        pin (" + quoted(p.name) + ") {\n";
      o += "            direction : " + quoted(p.direction) + ";\n";
      if (!p.related_power_pin.empty()) o += "            related_power_pin : " + quoted(p.related_power_pin) + ";\n";
      if (!p.related_ground_pin.empty()) o += "            related_ground_pin : " + quoted(p.related_ground_pin) + ";\n";
      if (p.direction == "input") {
        o += "            capacitance : " + num(p.capacitance) + ";\n";
        o += "            rise_capacitance : " + num(p.rise_capacitance) + ";\n";
        o += "            fall_capacitance : " + num(p.fall_capacitance) + ";\n";
      } else {
        o += "            function : " + quoted(p.function) + ";\n";
        o += "            max_capacitance : " + num(p.max_capacitance) + ";\n";
      }
      for (auto& t : p.timings) {
        o += "            timing () {\n";
        o += "                related_pin : " + quoted(t.related_pin) + ";\n";
        o += "                timing_sense : " + quoted(t.timing_sense) + ";\n";
        o += "                timing_type : " + quoted(t.timing_type) + ";\n";
        if (!t.when.empty()) o += "                when : " + quoted(t.when) + ";\n";
        if (!t.sdf_cond.empty()) o += "                sdf_cond : " + quoted(t.sdf_cond) + ";\n";
        table(o, "cell_rise", t.cell_rise, "                ");
        table(o, "rise_transition", t.rise_transition, "                ");
        table(o, "cell_fall", t.cell_fall, "                ");
        table(o, "fall_transition", t.fall_transition, "                ");
        o += "            }\n";
      }
      o += "        }\n";
    }
    o += "    }\n";
  }
  o += "}\n";
  return o;
}

}  // namespace husk::liberty
