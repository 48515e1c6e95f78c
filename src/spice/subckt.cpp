// SPICE subcircuits
#include "spice/subckt.hpp"

#include <algorithm>
#include <cstdio>
#include <set>
#include <sstream>
#include <tuple>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::spice {

char Element::kind() const { return static_cast<char>(std::toupper(static_cast<unsigned char>(name.at(0)))); }

bool Element::is_mos() const { return is_pmos() || is_nmos(); }
bool Element::is_pmos() const { return lower(model).find("pfet") != std::string::npos; }
bool Element::is_nmos() const { return lower(model).find("nfet") != std::string::npos; }

const std::string& Element::gate() const {
  if (!is_mos() || nodes.size() != 4) fail(name, "is not a four-terminal MOS device");
  return nodes[1];
}

std::string Element::text() const {
  std::string card = name;
  for (auto& node : nodes) card += " " + node;
  if (!model.empty()) card += " " + model;
  if (!value.empty()) card += " " + value;
  for (auto& [key, word] : params) card += " " + key + "=" + word;
  return card;
}

std::vector<const Element*> Subckt::devices() const {
  std::vector<const Element*> out;
  for (auto& element : elements)
    if (element.is_mos()) out.push_back(&element);
  return out;
}

std::string Subckt::text() const {
  std::string out;
  for (auto& comment : comments) out += "* " + comment + "\n";
  out += ".subckt " + name;
  for (auto& port : ports) out += " " + port;
  out += "\n";
  for (auto& element : elements) out += element.text() + "\n";
  out += ".ends " + name + "\n";
  return out;
}

namespace {

struct Card {
  std::string text;
  int line;
};

std::vector<Card> cards(const std::string& text, const std::string& source) {
  std::vector<Card> out;
  std::istringstream in(text);
  std::string raw;
  int line_number = 0;
  while (std::getline(in, raw)) {
    ++line_number;
    std::string line = trim(raw);
    if (line.empty()) continue;

    // Keep the CDL pin directions, which sit in a comment card, and drop other comments.
    if (line[0] == '*') {
      if (starts_with(lower(line), "*.pininfo")) out.push_back({line.substr(1), line_number});
      continue;
    }

    // Join continuation lines
    if (line[0] == '+') {
      if (out.empty()) fail(source + ":" + std::to_string(line_number), "a continuation with nothing to continue");
      out.back().text += " " + trim(line.substr(1));
      continue;
    }

    // Cut a trailing ' ;' comment
    auto semicolon = line.find(" ;");
    if (semicolon != std::string::npos) line = trim(line.substr(0, semicolon));
    out.push_back({line, line_number});
  }
  return out;
}

Element element(const std::vector<std::string>& words, int line, const std::string& where) {
  // Split positional words from parameters
  Element result;
  result.name = words[0];
  result.line = line;
  std::vector<std::string> positional;
  for (size_t i = 1; i < words.size(); ++i) {
    auto equals = words[i].find('=');
    if (equals == std::string::npos) {
      if (!result.params.empty()) fail(where, "a positional word after parameters in " + result.name);
      positional.push_back(words[i]);
    } else {
      if (equals == 0 || equals + 1 == words[i].size()) fail(where, "garbled parameter '" + words[i] + "'");
      result.params.emplace_back(words[i].substr(0, equals), words[i].substr(equals + 1));
    }
  }

  // Read the nodes, model and value by kind
  char kind = result.kind();
  if (kind == 'X' || kind == 'M') {
    if (positional.size() < 2) fail(where, result.name + " has no model");
    result.model = positional.back();
    positional.pop_back();
    result.nodes = positional;
    if (result.is_mos() && result.nodes.size() != 4) fail(where, result.name + ": a MOS device needs four nodes");
  } else if (kind == 'C' || kind == 'R' || kind == 'V') {
    if (positional.size() < 3) fail(where, result.name + " needs two nodes and a value");
    result.nodes = {positional[0], positional[1]};
    result.value = positional[2];
    for (size_t i = 3; i < positional.size(); ++i) result.value += " " + positional[i];
  } else {
    // Keep diodes, bipolars and the like word for word, because no stage of husk reads their nodes.
    result.nodes = positional;
  }
  return result;
}

}  // namespace

std::map<std::string, Subckt> read_subckts(const std::string& text, const std::string& source) {
  std::map<std::string, Subckt> out;
  Subckt* open = nullptr;
  for (auto& card : cards(text, source)) {
    std::string where = source + ":" + std::to_string(card.line);
    auto words = split_ws(card.text);
    std::string head = lower(words[0]);
    if (head == ".subckt") {
      if (open) fail(where, ".subckt inside .subckt " + open->name);
      if (words.size() < 2) fail(where, ".subckt without a name");
      Subckt subckt;
      subckt.name = words[1];
      subckt.source = source;
      for (size_t i = 2; i < words.size(); ++i) {
        if (words[i].find('=') != std::string::npos) break;  // default parameters
        subckt.ports.push_back(words[i]);
      }
      auto key = lower(subckt.name);
      if (out.count(key)) fail(where, "a second .subckt " + subckt.name);
      open = &(out[key] = subckt);
    } else if (head == ".ends") {
      if (!open) fail(where, ".ends without .subckt");
      open = nullptr;
    } else if (head[0] == '.' || starts_with(head, ".pininfo")) {
      // Skip .global, .param and the like, which lie outside what a cell netlist needs.
      continue;
    } else if (open) {
      open->elements.push_back(element(words, card.line, where));
    }
  }
  if (open) fail(source, ".subckt " + open->name + " has no .ends");
  return out;
}

Subckt find_subckt(const std::map<std::string, Subckt>& all, const std::string& name, const std::string& source) {
  auto it = all.find(lower(name));
  if (it == all.end()) fail(source, "no .subckt " + name);
  return it->second;
}

Subckt from_magic(const Subckt& magic, const std::vector<std::string>& kit_ports, const std::string& header) {
  // Check the ports against the kit
  std::set<std::string> nets;
  for (auto& port : magic.ports) nets.insert(port);
  for (auto& element : magic.elements)
    for (auto& net : element.nodes) nets.insert(net);
  std::set<std::string> kit(kit_ports.begin(), kit_ports.end());
  for (auto& port : magic.ports)
    if (!kit.count(port)) fail(magic.source, "Magic port " + port + " of " + magic.name + " is not a kit port");
  for (auto& port : kit_ports)
    if (!nets.count(port)) fail(magic.source, "kit port " + port + " of " + magic.name + " is not in the extraction");

  // Replace '#', which ngspice would read as a comment
  auto node = [](std::string name) {
    for (size_t i; (i = name.find('#')) != std::string::npos;) name.replace(i, 1, "_h");
    return name;
  };

  // Keep the devices and nonzero capacitors
  Subckt out;
  out.name = magic.name;
  out.ports = kit_ports;
  out.source = magic.source;
  out.comments = {header};
  std::vector<std::tuple<std::string, std::string, double>> caps;
  for (auto& element : magic.elements) {
    if (element.kind() == 'C') {
      double farads = spice_number(element.value, magic.source + ":" + std::to_string(element.line));
      if (farads == 0) continue;
      auto first = node(element.nodes[0]), second = node(element.nodes[1]);
      if (first == second) continue;
      if (second < first) std::swap(first, second);
      caps.emplace_back(first, second, farads);
      continue;
    }
    if (!element.is_mos()) fail(magic.source + ":" + std::to_string(element.line), "unexpected element " + element.name);
    Element device = element;
    for (auto& net : device.nodes) net = node(net);
    out.elements.push_back(device);
  }

  // Sort and number the capacitors
  std::sort(caps.begin(), caps.end());
  int index = 0;
  for (auto& [first, second, farads] : caps) {
    Element capacitor;
    capacitor.name = "C" + std::to_string(index++);
    capacitor.nodes = {first, second};
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", farads);  // Magic writes at most six digits
    capacitor.value = text;
    out.elements.push_back(capacitor);
  }
  return out;
}

}  // namespace husk::spice
