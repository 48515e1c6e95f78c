#include "spice/subckt.hpp"

#include <algorithm>
#include <cstdio>
#include <set>
#include <sstream>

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
  std::string s = name;
  for (auto& n : nodes) s += " " + n;
  if (!model.empty()) s += " " + model;
  if (!value.empty()) s += " " + value;
  for (auto& [k, v] : params) s += " " + k + "=" + v;
  return s;
}

std::vector<const Element*> Subckt::devices() const {
  std::vector<const Element*> out;
  for (auto& e : elements)
    if (e.is_mos()) out.push_back(&e);
  return out;
}

std::string Subckt::text() const {
  std::string s;
  for (auto& c : comments) s += "* " + c + "\n";
  s += ".subckt " + name;
  for (auto& p : ports) s += " " + p;
  s += "\n";
  for (auto& e : elements) s += e.text() + "\n";
  s += ".ends " + name + "\n";
  return s;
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
  int n = 0;
  while (std::getline(in, raw)) {
    ++n;
    std::string line = trim(raw);
    if (line.empty()) continue;
    if (line[0] == '*') {
      // CDL keeps pin directions in a comment card; other comments are dropped.
      if (starts_with(lower(line), "*.pininfo")) out.push_back({line.substr(1), n});
      continue;
    }
    if (line[0] == '+') {
      if (out.empty()) fail(source + ":" + std::to_string(n), "a continuation with nothing to continue");
      out.back().text += " " + trim(line.substr(1));
      continue;
    }
    auto semicolon = line.find(" ;");  // trailing comments as some writers put them
    if (semicolon != std::string::npos) line = trim(line.substr(0, semicolon));
    out.push_back({line, n});
  }
  return out;
}

Element element(const std::vector<std::string>& words, int line, const std::string& where) {
  Element e;
  e.name = words[0];
  e.line = line;
  std::vector<std::string> positional;
  for (size_t i = 1; i < words.size(); ++i) {
    auto eq = words[i].find('=');
    if (eq == std::string::npos) {
      if (!e.params.empty()) fail(where, "a positional word after parameters in " + e.name);
      positional.push_back(words[i]);
    } else {
      if (eq == 0 || eq + 1 == words[i].size()) fail(where, "garbled parameter '" + words[i] + "'");
      e.params.emplace_back(words[i].substr(0, eq), words[i].substr(eq + 1));
    }
  }
  char k = e.kind();
  if (k == 'X' || k == 'M') {
    if (positional.size() < 2) fail(where, e.name + " has no model");
    e.model = positional.back();
    positional.pop_back();
    e.nodes = positional;
    if (e.is_mos() && e.nodes.size() != 4) fail(where, e.name + ": a MOS device needs four nodes");
  } else if (k == 'C' || k == 'R' || k == 'V') {
    if (positional.size() < 3) fail(where, e.name + " needs two nodes and a value");
    e.nodes = {positional[0], positional[1]};
    e.value = positional[2];
    for (size_t i = 3; i < positional.size(); ++i) e.value += " " + positional[i];
  } else {
    // Diodes, bipolars and the like: kept word for word; no stage of husk reads their nodes.
    e.nodes = positional;
  }
  return e;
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
      Subckt s;
      s.name = words[1];
      s.source = source;
      for (size_t i = 2; i < words.size(); ++i) {
        if (words[i].find('=') != std::string::npos) break;  // default parameters
        s.ports.push_back(words[i]);
      }
      auto key = lower(s.name);
      if (out.count(key)) fail(where, "a second .subckt " + s.name);
      open = &(out[key] = s);
    } else if (head == ".ends") {
      if (!open) fail(where, ".ends without .subckt");
      open = nullptr;
    } else if (head[0] == '.' || starts_with(head, ".pininfo")) {
      continue;  // .global, .param and the like lie outside what a cell netlist needs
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
  std::set<std::string> nets;
  for (auto& p : magic.ports) nets.insert(p);
  for (auto& e : magic.elements)
    for (auto& n : e.nodes) nets.insert(n);
  std::set<std::string> kit(kit_ports.begin(), kit_ports.end());
  for (auto& p : magic.ports)
    if (!kit.count(p)) fail(magic.source, "Magic port " + p + " of " + magic.name + " is not a kit port");
  for (auto& p : kit_ports)
    if (!nets.count(p)) fail(magic.source, "kit port " + p + " of " + magic.name + " is not in the extraction");

  auto node = [](std::string n) {
    for (size_t i; (i = n.find('#')) != std::string::npos;) n.replace(i, 1, "_h");
    return n;
  };
  Subckt out;
  out.name = magic.name;
  out.ports = kit_ports;
  out.source = magic.source;
  out.comments = {header};
  std::vector<std::tuple<std::string, std::string, double>> caps;
  for (auto& e : magic.elements) {
    if (e.kind() == 'C') {
      double f = spice_number(e.value, magic.source + ":" + std::to_string(e.line));
      if (f == 0) continue;
      auto a = node(e.nodes[0]), b = node(e.nodes[1]);
      if (a == b) continue;
      if (b < a) std::swap(a, b);
      caps.emplace_back(a, b, f);
      continue;
    }
    if (!e.is_mos()) fail(magic.source + ":" + std::to_string(e.line), "unexpected element " + e.name);
    Element d = e;
    for (auto& n : d.nodes) n = node(n);
    out.elements.push_back(d);
  }
  std::sort(caps.begin(), caps.end());
  int n = 0;
  for (auto& [a, b, f] : caps) {
    Element c;
    c.name = "C" + std::to_string(n++);
    c.nodes = {a, b};
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", f);  // Magic writes at most six digits
    c.value = text;
    out.elements.push_back(c);
  }
  return out;
}

}  // namespace husk::spice
