// NBTI gate sources
#pragma once
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "spice/subckt.hpp"

namespace husk::spice {

struct NbtiSource {
  std::string device;  // X1
  std::string source;  // VX1_nbti
  std::string gate;    // the gate net that drives it
};

// A copy of the cell for the post-stress phase of the two-phase method. Every aged device gets
// its own DC source at dvth_v in series with its gate (V<dev>_nbti <gate>_nbti_<dev> <gate>), so
// it sees Vg + dvth and its |Vth| effectively rises by dvth. This works with any model card, and
// nMOS devices are never touched. A cell with no pMOS device throws, because nothing could age.
Subckt with_nbti_sources(const Subckt& cell, double dvth_v, std::vector<NbtiSource>* sources = nullptr);
// The same with each stress group (pMOS gate net) at its own shift. A group that the cell lacks,
// or a pMOS gate net that the map lacks, throws naming it.
Subckt with_nbti_sources(const Subckt& cell, const std::map<std::string, double>& dvth_of_group,
                         std::vector<NbtiSource>* sources = nullptr);
Subckt with_nbti_sources(const Subckt& cell, const std::function<double(const std::string&)>& dvth_of_gate,
                         std::vector<NbtiSource>* sources = nullptr);

// The sources of a cell that with_nbti_sources wrote, and the cell without them (each aged gate
// back on its own net). A source whose shifted node is not <gate>_nbti_<dev> throws.
std::vector<NbtiSource> nbti_sources_of(const Subckt& stressed);
Subckt without_nbti_sources(const Subckt& stressed);

// NBTI ages the pMOS devices, which see a negative gate bias while on.
bool aged_by_nbti(const Element& device);

}  // namespace husk::spice
