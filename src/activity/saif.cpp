// SAIF writer and OpenSTA read-back
#include "activity/saif.hpp"

#include <cmath>
#include <map>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::activity {

namespace {

std::string entry(const std::string& name, const Activity& a) {
  std::ostringstream out;
  out << "(" << name << " (T0 " << a.t0 << ") (T1 " << a.t1 << ") (TX " << a.tx << ") (TZ " << a.tz << ") (TC " << a.toggles << "))";
  return out.str();
}

}  // namespace

std::string saif_text(const SaifHeader& header, const std::vector<Driver>& drivers) {
  std::ostringstream out;
  out << "(SAIFILE\n(SAIFVERSION \"2.0\")\n(DIRECTION \"backward\")\n(DESIGN \"" << header.design << "\")\n(DIVIDER / )\n"
      << "(TIMESCALE " << header.timescale << ")\n(DURATION " << header.duration << ")\n";

  // Open the bench's scopes down to the design
  std::string indent;
  for (auto& scope : header.scope) {
    out << indent << "(INSTANCE " << scope << "\n";
    indent += "  ";
  }

  // Write the input ports, then each instance's driven pins
  out << indent << "(NET\n";
  for (auto& driver : drivers)
    if (driver.instance.empty()) out << indent << "  " << entry(driver.pin, driver.activity) << "\n";
  out << indent << ")\n";
  std::map<std::string, std::vector<const Driver*>> by_instance;
  std::vector<std::string> order;
  for (auto& driver : drivers) {
    if (driver.instance.empty()) continue;
    if (!by_instance.count(driver.instance)) order.push_back(driver.instance);
    by_instance[driver.instance].push_back(&driver);
  }
  for (auto& instance : order) {
    out << indent << "(INSTANCE " << instance << "\n" << indent << "  (NET\n";
    for (auto* driver : by_instance[instance]) out << indent << "    " << entry(driver->pin, driver->activity) << "\n";
    out << indent << "  )\n" << indent << ")\n";
  }

  // Close the scopes and the file
  for (size_t k = 0; k < header.scope.size(); ++k) {
    indent.resize(indent.size() - 2);
    out << indent << ")\n";
  }
  out << ")\n";
  return out.str();
}

Readback check_readback(const std::string& log, const std::string& source, const std::vector<Driver>& drivers, std::int64_t duration) {
  if (duration <= 0) fail(source, "window of " + std::to_string(duration) + " ticks");
  struct Seen {
    double duty = 0;
    std::string origin;
    int line = 0;
  };
  std::map<std::string, Seen> seen;
  Readback result;
  result.drivers = static_cast<int>(drivers.size());
  bool annotated = false, done = false;

  // Read the log line by line
  std::istringstream in(log);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::string where = source + ":" + std::to_string(number);
    auto words = split_ws(line);
    if (words.empty()) continue;
    if (starts_with(words[0], "Warning") || starts_with(words[0], "Error")) fail(where, "OpenSTA: " + trim(line));
    if (words[0] == "Annotated" && words.size() == 4 && words[2] == "pin" && starts_with(words[3], "activities")) {
      result.annotated = static_cast<int>(parse_number(words[1], where));
      annotated = true;
    } else if (words[0] == "activity") {
      if (!annotated || done) fail(where, "activity line outside the read-back");
      if (words.size() != 6 || (words[1] != "pin" && words[1] != "port")) fail(where, "unparsed activity line '" + trim(line) + "'");
      parse_number(words[3], where);
      seen[words[2]] = {parse_number(words[4], where), words[5], number};
    } else if (line == "readback done") {
      done = true;
    } else if (annotated) {
      fail(where, "unparsed line '" + trim(line) + "'");
    }
  }
  if (!annotated) fail(source, "no 'Annotated N pin activities' line: read_saif did not run");
  if (!done) fail(source, "the read-back did not finish");
  if (result.annotated != result.drivers)
    fail(source, "OpenSTA annotated " + std::to_string(result.annotated) + " pins, the SAIF holds " + std::to_string(result.drivers));

  // Compare each driven pin's duty
  for (auto& driver : drivers) {
    std::string name = driver.sta_name();
    auto it = seen.find(name);
    if (it == seen.end()) fail(source, "driven pin " + name + " is missing from the read-back");
    if (it->second.origin != "saif") fail(source + ":" + std::to_string(it->second.line), "driven pin " + name + " is not annotated (" + it->second.origin + ")");
    double duty = static_cast<double>(driver.activity.t1) / static_cast<double>(duration);
    double difference = std::fabs(it->second.duty - duty);
    if (difference > 0.0005 + 1e-9)
      fail(source + ":" + std::to_string(it->second.line), "duty of " + name + " reads back " + g4(it->second.duty) + ", the reader's is " + g4(duty));
    if (difference >= result.worst_duty_difference) {
      result.worst_duty_difference = difference;
      result.worst_pin = name;
    }
  }
  return result;
}

}  // namespace husk::activity
