// NBTI gate sources
#include "spice/stress.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::spice {

bool aged_by_nbti(const Element& device) { return device.is_pmos(); }

Subckt with_nbti_sources(const Subckt& cell, double dvth_v, std::vector<NbtiSource>* sources) {
  return with_nbti_sources(cell, [&](const std::string&) { return dvth_v; }, sources);
}

Subckt with_nbti_sources(const Subckt& cell, const std::map<std::string, double>& dvth_of_group,
                         std::vector<NbtiSource>* sources) {
  for (auto& [group, dvth] : dvth_of_group) {
    bool found = false;
    for (auto& device : cell.elements) found |= device.is_mos() && aged_by_nbti(device) && device.gate() == group;
    if (!found) fail(cell.source, cell.name + " has no stress group " + group);
  }
  return with_nbti_sources(
      cell,
      [&](const std::string& gate) {
        auto it = dvth_of_group.find(gate);
        if (it == dvth_of_group.end()) fail(cell.source, cell.name + ": no shift given for stress group " + gate);
        return it->second;
      },
      sources);
}

Subckt with_nbti_sources(const Subckt& cell, const std::function<double(const std::string&)>& dvth_of_gate,
                         std::vector<NbtiSource>* sources) {
  Subckt aged = cell;
  std::vector<Element> added;

  // Put a source behind each aged gate
  for (auto& device : aged.elements) {
    if (!device.is_mos() || !aged_by_nbti(device)) continue;
    std::string gate = device.gate();
    std::string shifted = gate + "_nbti_" + device.name;
    Element nbti_source;
    nbti_source.name = "V" + device.name + "_nbti";
    nbti_source.nodes = {shifted, gate};
    nbti_source.value = exact(dvth_of_gate(gate));
    device.nodes[1] = shifted;
    if (sources) sources->push_back({device.name, nbti_source.name, gate});
    added.push_back(nbti_source);
  }

  if (added.empty()) fail(cell.source, cell.name + " has no device that NBTI ages");
  aged.elements.insert(aged.elements.end(), added.begin(), added.end());
  return aged;
}

std::vector<NbtiSource> nbti_sources_of(const Subckt& stressed) {
  std::vector<NbtiSource> sources;
  for (auto& element : stressed.elements) {
    const std::string& name = element.name;
    if (element.kind() != 'V' || name.size() <= 6 || name.substr(name.size() - 5) != "_nbti") continue;
    std::string device = name.substr(1, name.size() - 6);
    if (element.nodes.size() != 2 || element.nodes[0] != element.nodes[1] + "_nbti_" + device)
      fail(stressed.source + ":" + std::to_string(element.line), name + " is not a gate source <gate>_nbti_" + device + " <gate>");
    sources.push_back({device, name, element.nodes[1]});
  }
  return sources;
}

Subckt without_nbti_sources(const Subckt& stressed) {
  Subckt cell = stressed;
  auto sources = nbti_sources_of(stressed);
  std::map<std::string, std::string> gate_of;
  for (auto& source : sources) gate_of[source.gate + "_nbti_" + source.device] = source.gate;

  // Drop the sources and put each gate back
  std::vector<Element> kept;
  for (auto& element : cell.elements) {
    bool source = false;
    for (auto& s : sources) source |= element.name == s.source;
    if (source) continue;
    if (element.is_mos()) {
      auto it = gate_of.find(element.nodes[1]);
      if (it != gate_of.end()) element.nodes[1] = it->second;
    }
    kept.push_back(element);
  }
  cell.elements = kept;
  return cell;
}

}  // namespace husk::spice
