#include "spice/stress.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::spice {

bool aged_by_nbti(const Element& device) { return device.is_pmos(); }

Subckt with_nbti_sources(const Subckt& cell, double dvth_v, std::vector<NbtiSource>* sources) {
  Subckt aged = cell;
  std::vector<Element> added;
  for (auto& e : aged.elements) {
    if (!e.is_mos() || !aged_by_nbti(e)) continue;
    std::string gate = e.gate();
    std::string shifted = gate + "_nbti_" + e.name;
    Element v;
    v.name = "V" + e.name + "_nbti";
    v.nodes = {shifted, gate};
    v.value = exact(dvth_v);
    e.nodes[1] = shifted;
    if (sources) sources->push_back({e.name, v.name, gate});
    added.push_back(v);
  }
  if (added.empty()) fail(cell.source, cell.name + " has no device that NBTI ages");
  aged.elements.insert(aged.elements.end(), added.begin(), added.end());
  return aged;
}

}  // namespace husk::spice
