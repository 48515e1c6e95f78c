// Pin activity of a netlist
#include "activity/pins.hpp"

#include <algorithm>
#include <sstream>
#include <unordered_map>
#include <unordered_set>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::activity {

namespace {

const char* kColumns = "instance,cell,pin,direction,net,t0_ticks,t1_ticks,tx_ticks,tz_ticks,toggles,alpha";

std::int64_t ticks(const std::string& word, const std::string& where) {
  size_t used = 0;
  long long value = 0;
  try {
    value = std::stoll(word, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (word.empty() || used != word.size() || value < 0) fail(where, "'" + word + "' is not a count of ticks");
  return value;
}

}  // namespace

Directions directions(const liberty::Group& library, const Netlist& netlist, const std::string& library_source,
                      const std::string& netlist_source) {
  Directions out;
  for (auto& instance : netlist.instances) {
    if (out.count(instance.cell)) continue;
    const auto* cell = library.child("cell", instance.cell);
    if (!cell)
      fail(netlist_source + ":" + std::to_string(instance.line), "cell " + instance.cell + " of " + instance.name + " is not in " + library_source);
    auto& pins = out[instance.cell];
    for (const auto* pin : cell->children("pin")) {
      const auto* direction = pin->attribute("direction");
      if (!direction || direction->values.empty() || pin->names.empty())
        fail(library_source + ":" + std::to_string(pin->line), instance.cell + " has a pin without a direction");
      pins[pin->names[0]] = direction->values[0];
    }
  }
  return out;
}

PinActivity pin_activity(const Netlist& netlist, const Directions& directions, const VcdResult& vcd, const std::string& source) {
  std::unordered_map<std::string, const Activity*> by_name;
  for (auto& net : vcd.nets) by_name.emplace(net.name, &net.activity);

  // Constants hold one level over the whole window
  Activity zero, one, unknown, open;
  zero.t0 = one.t1 = unknown.tx = open.tz = vcd.duration();
  auto activity_of = [&](const std::string& net, const std::string& what, int line) -> Activity {
    if (net == "1'b0") return zero;
    if (net == "1'b1") return one;
    if (net == "1'bx") return unknown;
    if (net == "1'bz") return open;
    auto it = by_name.find(net);
    if (it == by_name.end()) fail(source + ":" + std::to_string(line), "net " + net + " of " + what + " is not in the VCD scope");
    return *it->second;
  };

  PinActivity out;
  std::unordered_map<std::string, std::string> driver_of;
  auto drive = [&](const std::string& net, const std::string& who, int line) {
    if (net.rfind("1'b", 0) == 0) return;
    auto [it, fresh] = driver_of.emplace(net, who);
    if (!fresh) fail(source + ":" + std::to_string(line), "net " + net + " is driven by both " + it->second + " and " + who);
  };

  // Take the ports
  for (auto& port : netlist.ports) {
    if (port.direction == "inout") fail(source, "inout port " + port.name + " has no single driver");
    out.rows.push_back({"", "port", port.name, port.direction, port.name, activity_of(port.name, "port " + port.name, 0)});
    if (port.direction == "input") {
      drive(port.name, "port " + port.name, 0);
      out.drivers.push_back({"", port.name, out.rows.back().activity});
    }
  }

  // Take each instance pin
  for (auto& instance : netlist.instances) {
    const auto& pins = directions.at(instance.cell);
    for (auto& connection : instance.pins) {
      auto it = pins.find(connection.pin);
      std::string who = instance.name + "/" + connection.pin;
      if (it == pins.end()) fail(source + ":" + std::to_string(instance.line), instance.cell + " has no pin " + connection.pin + " (" + instance.name + ")");
      const std::string& direction = it->second;
      if (direction == "inout") fail(source + ":" + std::to_string(instance.line), who + " is an inout pin");
      if (connection.net.empty()) {
        if (direction == "input") fail(source + ":" + std::to_string(instance.line), "input " + who + " is left open");
        continue;
      }
      Activity activity = activity_of(connection.net, who, instance.line);
      out.rows.push_back({instance.name, instance.cell, connection.pin, direction, connection.net, activity});
      if (direction == "output") {
        drive(connection.net, who, instance.line);
        out.drivers.push_back({instance.name, connection.pin, activity});
      }
    }
    for (auto& [pin, direction] : pins) {
      bool connected = std::any_of(instance.pins.begin(), instance.pins.end(), [&](const Connection& c) { return c.pin == pin; });
      if (!connected && direction == "input") fail(source + ":" + std::to_string(instance.line), "input " + instance.name + "/" + pin + " is not connected");
    }
  }
  return out;
}

void match_scope(const Netlist& netlist, const VcdResult& vcd, const std::vector<std::string>& not_in_netlist, const std::string& netlist_source,
                 const std::string& vcd_source, const std::string& scope) {
  std::unordered_set<std::string> declared(netlist.wires.begin(), netlist.wires.end());
  std::unordered_set<std::string> listed(not_in_netlist.begin(), not_in_netlist.end());

  // Check the list against both files
  for (auto& name : not_in_netlist) {
    if (!vcd.find(name)) fail("--not-in-netlist", "net " + name + " is not in scope " + scope + " of " + vcd_source);
    if (declared.count(name)) fail("--not-in-netlist", "net " + name + " is declared in " + netlist_source);
  }

  // Collect the scope's nets that the netlist lacks
  std::vector<const VcdNet*> extra;
  for (auto& net : vcd.nets)
    if (!declared.count(net.name) && !listed.count(net.name)) extra.push_back(&net);
  if (extra.empty()) return;

  // Name the first few, with the line of the first
  std::vector<std::string> names;
  for (auto* net : extra) names.push_back(net->name);
  std::string where = vcd_source + ":" + std::to_string(extra[0]->line);
  if (extra.size() == 1)
    fail(where, "net " + names[0] + " of scope " + scope + " is not in " + netlist_source + " (list it with --not-in-netlist if it is known to be absent)");
  fail(where, std::to_string(extra.size()) + " nets of scope " + scope + " are not in " + netlist_source + ": " + name_list(names) +
                  " (list them with --not-in-netlist if they are known to be absent)");
}

std::string pins_csv(const PinActivity& pins) {
  std::ostringstream out;
  out << kColumns << "\n";
  for (auto& row : pins.rows) {
    const auto& a = row.activity;
    out << row.instance << "," << row.cell << "," << row.pin << "," << row.direction << "," << row.net << "," << a.t0 << "," << a.t1 << ","
        << a.tx << "," << a.tz << "," << a.toggles << "," << exact(a.alpha()) << "\n";
  }
  return out.str();
}

PinsFile read_pins_csv(const std::string& text, const std::string& source) {
  std::istringstream in(text);
  std::string line;
  if (!std::getline(in, line) || line != kColumns) fail(source + ":1", "not a pin activity file (header '" + line + "')");
  PinsFile out;
  int number = 1;
  while (std::getline(in, line)) {
    ++number;
    std::string where = source + ":" + std::to_string(number);
    std::vector<std::string> fields;
    std::stringstream row(line);
    for (std::string field; std::getline(row, field, ',');) fields.push_back(field);
    if (!line.empty() && line.back() == ',') fields.emplace_back();
    if (fields.size() != 11) fail(where, "expected 11 fields, found " + std::to_string(fields.size()));
    Activity a;
    a.t0 = ticks(fields[5], where);
    a.t1 = ticks(fields[6], where);
    a.tx = ticks(fields[7], where);
    a.tz = ticks(fields[8], where);
    a.toggles = ticks(fields[9], where);
    parse_number(fields[10], where);
    std::int64_t duration = 0;
    for (auto time : {a.t0, a.t1, a.tx, a.tz})
      if (__builtin_add_overflow(duration, time, &duration)) fail(where, "times add up to more than 2^63 ticks");
    if (out.duration == 0) out.duration = duration;
    if (duration != out.duration || duration <= 0)
      fail(where, "times add up to " + std::to_string(duration) + " ticks, other rows to " + std::to_string(out.duration));
    bool port = fields[1] == "port";
    if ((port && fields[3] == "input") || (!port && fields[3] == "output")) out.drivers.push_back({port ? "" : fields[0], fields[2], a});
  }
  if (out.drivers.empty()) fail(source, "no driven pin");
  return out;
}

Spread alpha_spread(const std::vector<VcdNet>& nets, double bound) {
  Spread out;
  if (nets.empty()) fail("alpha spread", "no nets");
  std::vector<std::pair<double, const VcdNet*>> alphas;
  for (auto& net : nets) alphas.push_back({net.activity.alpha(), &net});
  std::sort(alphas.begin(), alphas.end(), [](auto& a, auto& b) { return a.first < b.first || (a.first == b.first && a.second->name < b.second->name); });
  size_t n = alphas.size();
  out.nets = static_cast<int>(n);
  out.least = alphas.front().first;
  out.least_net = alphas.front().second->name;
  out.greatest = alphas.back().first;
  out.greatest_net = alphas.back().second->name;
  out.median = n % 2 ? alphas[n / 2].first : 0.5 * (alphas[n / 2 - 1].first + alphas[n / 2].first);
  for (auto& [alpha, net] : alphas) out.below += alpha < bound;
  return out;
}

}  // namespace husk::activity
