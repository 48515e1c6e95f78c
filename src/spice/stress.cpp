// NBTI gate sources
#include "spice/stress.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::spice {

bool aged_by_nbti(const Element& device) { return device.is_pmos(); }

Subckt with_nbti_sources(const Subckt& cell, double dvth_v, std::vector<NbtiSource>* sources) {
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
    nbti_source.value = exact(dvth_v);
    device.nodes[1] = shifted;
    if (sources) sources->push_back({device.name, nbti_source.name, gate});
    added.push_back(nbti_source);
  }

  if (added.empty()) fail(cell.source, cell.name + " has no device that NBTI ages");
  aged.elements.insert(aged.elements.end(), added.begin(), added.end());
  return aged;
}

}  // namespace husk::spice
