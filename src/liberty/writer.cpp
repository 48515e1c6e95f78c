// Liberty writer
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

std::string list(const std::vector<double>& values) {
  std::string text;
  for (double value : values) text += (text.empty() ? "" : ", ") + num(value);
  return text;
}

std::string quoted(const std::string& text) { return "\"" + text + "\""; }

// One table with its own indices, named after the template of its size.
void table(std::string& out, const std::string& kind, const OutTable& data, const std::string& indent) {
  if (data.values.rows() != static_cast<long>(data.index_1.size()) || data.values.cols() != static_cast<long>(data.index_2.size()))
    fail(kind, "values do not fit the indices");

  // Write the indices
  std::string template_name = "del_1_" + std::to_string(data.index_1.size()) + "_" + std::to_string(data.index_2.size());
  out += indent + kind + " (\"" + template_name + "\") {\n";
  out += indent + "    index_1(\"" + list(data.index_1) + "\");\n";
  out += indent + "    index_2(\"" + list(data.index_2) + "\");\n";

  // Write one row per slew
  out += indent + "    values(";
  for (long i = 0; i < data.values.rows(); ++i) {
    std::vector<double> row;
    for (long j = 0; j < data.values.cols(); ++j) row.push_back(data.values(i, j));
    out += (i ? ", \\\n" + indent + "        " : "") + quoted(list(row));
  }
  out += ");\n" + indent + "}\n";
}

}  // namespace

std::string write_liberty(const OutLibrary& library) {
  const Header& header = library.header;
  std::string text;

  // Open with the comments
  text += "/*\n";
  for (auto& comment : library.comments) text += " * " + comment + "\n";
  text += " */\n";

  // Copy the kit header
  text += "library (" + quoted(library.name) + ") {\n";
  text += "    technology(\"cmos\");\n";
  text += "    delay_model : " + quoted(header.delay_model) + ";\n";
  text += "    time_unit : " + quoted(header.time_unit) + ";\n";
  text += "    voltage_unit : " + quoted(header.voltage_unit) + ";\n";
  text += "    current_unit : " + quoted(header.current_unit) + ";\n";
  text += "    leakage_power_unit : " + quoted(header.leakage_power_unit) + ";\n";
  text += "    pulling_resistance_unit : " + quoted(header.pulling_resistance_unit) + ";\n";
  text += "    capacitive_load_unit(" + num(header.cap_unit_value) + ", " + quoted(header.cap_unit_name) + ");\n";
  text += "    input_threshold_pct_rise : " + num(header.thresholds.input_rise) + ";\n";
  text += "    input_threshold_pct_fall : " + num(header.thresholds.input_fall) + ";\n";
  text += "    output_threshold_pct_rise : " + num(header.thresholds.output_rise) + ";\n";
  text += "    output_threshold_pct_fall : " + num(header.thresholds.output_fall) + ";\n";
  text += "    slew_lower_threshold_pct_rise : " + num(header.thresholds.slew_lower_rise) + ";\n";
  text += "    slew_upper_threshold_pct_rise : " + num(header.thresholds.slew_upper_rise) + ";\n";
  text += "    slew_lower_threshold_pct_fall : " + num(header.thresholds.slew_lower_fall) + ";\n";
  text += "    slew_upper_threshold_pct_fall : " + num(header.thresholds.slew_upper_fall) + ";\n";
  text += "    slew_derate_from_library : " + num(header.slew_derate) + ";\n";
  text += "    default_max_transition : " + num(header.default_max_transition) + ";\n";
  text += "    nom_process : " + num(header.nom_process) + ";\n";
  text += "    nom_voltage : " + num(header.nom_voltage) + ";\n";
  text += "    nom_temperature : " + num(header.nom_temperature) + ";\n";

  // Copy the operating conditions
  for (auto& condition : header.operating_conditions) {
    text += "    operating_conditions (" + quoted(condition.name) + ") {\n";
    text += "        process : " + num(condition.process) + ";\n";
    text += "        voltage : " + num(condition.voltage) + ";\n";
    text += "        temperature : " + num(condition.temperature) + ";\n";
    if (!condition.tree_type.empty()) text += "        tree_type : " + quoted(condition.tree_type) + ";\n";
    text += "    }\n";
  }
  text += "    default_operating_conditions : " + quoted(header.default_operating_conditions) + ";\n";
  for (auto& [name, value] : header.voltage_map) text += "    voltage_map(" + quoted(name) + ", " + num(value) + ");\n";

  // Copy the driver waveform
  if (header.driver_waveform) {
    const auto& waveform = *header.driver_waveform;
    text += "    lu_table_template (\"driver_waveform_template\") {\n";
    text += "        variable_1 : input_net_transition;\n        variable_2 : normalized_voltage;\n";
    text += "        index_1(\"" + list(waveform.slews) + "\");\n        index_2(\"" + list(waveform.voltages) + "\");\n    }\n";
    text += "    normalized_driver_waveform (\"driver_waveform_template\") {\n";
    if (!waveform.name.empty()) text += "        driver_waveform_name : " + quoted(waveform.name) + ";\n";
    text += "        index_1(\"" + list(waveform.slews) + "\");\n        index_2(\"" + list(waveform.voltages) + "\");\n        values(";
    for (size_t i = 0; i < waveform.times.size(); ++i) text += (i ? ", \\\n            " : "") + quoted(list(waveform.times[i]));
    text += ");\n    }\n";
  }

  // Write one template per table size, indexed 1, 2, 3 and so on, because each table carries
  // its own indices.
  std::vector<std::string> templates;
  for (auto& cell : library.cells)
    for (auto& pin : cell.pins)
      for (auto& timing : pin.timings) {
        std::string name = "del_1_" + std::to_string(timing.cell_rise.index_1.size()) + "_" +
                           std::to_string(timing.cell_rise.index_2.size());
        bool seen = false;
        for (auto& known : templates) seen |= known == name;
        if (seen) continue;
        templates.push_back(name);
        std::vector<double> index_1, index_2;
        for (size_t k = 1; k <= timing.cell_rise.index_1.size(); ++k) index_1.push_back(static_cast<double>(k));
        for (size_t k = 1; k <= timing.cell_rise.index_2.size(); ++k) index_2.push_back(static_cast<double>(k));
        text += "    lu_table_template (" + quoted(name) + ") {\n";
        text += "        variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;\n";
        text += "        index_1(\"" + list(index_1) + "\");\n        index_2(\"" + list(index_2) + "\");\n    }\n";
      }

  // Write the cells
  for (auto& cell : library.cells) {
    text += "\n    cell (" + quoted(cell.name) + ") {\n";
    for (auto& line : cell.comments) text += "        /* " + line + " */\n";
    text += "        area : " + num(cell.area) + ";\n";
    if (header.driver_waveform) {
      text += "        driver_waveform_rise : " + quoted(header.driver_waveform->name) + ";\n";
      text += "        driver_waveform_fall : " + quoted(header.driver_waveform->name) + ";\n";
    }

    // Write the power and ground pins
    for (auto& pg : cell.pg_pins) {
      text += "        pg_pin (" + quoted(pg.name) + ") {\n";
      text += "            pg_type : " + quoted(pg.pg_type) + ";\n";
      text += "            voltage_name : " + quoted(pg.voltage_name) + ";\n";
      if (!pg.related_bias_pin.empty()) text += "            related_bias_pin : " + quoted(pg.related_bias_pin) + ";\n";
      text += "        }\n";
    }

    // Write the signal pins
    for (auto& pin : cell.pins) {
      text += "        pin (" + quoted(pin.name) + ") {\n";
      text += "            direction : " + quoted(pin.direction) + ";\n";
      if (!pin.related_power_pin.empty()) text += "            related_power_pin : " + quoted(pin.related_power_pin) + ";\n";
      if (!pin.related_ground_pin.empty()) text += "            related_ground_pin : " + quoted(pin.related_ground_pin) + ";\n";
      if (pin.direction == "input") {
        text += "            capacitance : " + num(pin.capacitance) + ";\n";
        text += "            rise_capacitance : " + num(pin.rise_capacitance) + ";\n";
        text += "            fall_capacitance : " + num(pin.fall_capacitance) + ";\n";
      } else {
        text += "            function : " + quoted(pin.function) + ";\n";
        text += "            max_capacitance : " + num(pin.max_capacitance) + ";\n";
      }

      // Write the timing groups
      for (auto& timing : pin.timings) {
        text += "            timing () {\n";
        text += "                related_pin : " + quoted(timing.related_pin) + ";\n";
        text += "                timing_sense : " + quoted(timing.timing_sense) + ";\n";
        text += "                timing_type : " + quoted(timing.timing_type) + ";\n";
        if (!timing.when.empty()) text += "                when : " + quoted(timing.when) + ";\n";
        if (!timing.sdf_cond.empty()) text += "                sdf_cond : " + quoted(timing.sdf_cond) + ";\n";
        table(text, "cell_rise", timing.cell_rise, "                ");
        table(text, "rise_transition", timing.rise_transition, "                ");
        table(text, "cell_fall", timing.cell_fall, "                ");
        table(text, "fall_transition", timing.fall_transition, "                ");
        text += "            }\n";
      }
      text += "        }\n";
    }
    text += "    }\n";
  }
  text += "}\n";
  return text;
}

}  // namespace husk::liberty
