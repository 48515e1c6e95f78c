// The post-stress phase of the two-phase method: every pMOS gate gets its own DC source in
// series, V<dev>_nbti <gate>_nbti_<dev> <gate> {dvth}, so the device sees Vg + dvth and its
// |Vth| effectively rises by dvth. It works with any model card; nMOS devices are never touched.
#pragma once
#include <string>
#include <vector>

#include "spice/subckt.hpp"

namespace husk::spice {

struct NbtiSource {
  std::string device;  // X1
  std::string source;  // VX1_nbti
  std::string gate;    // the gate net that drives it
};

// A copy of the cell with every aged device behind its source at dvth_v. Throws if the cell has
// no pMOS device, since then nothing could age.
Subckt with_nbti_sources(const Subckt& cell, double dvth_v, std::vector<NbtiSource>* sources = nullptr);

// The devices that NBTI ages: the pMOS devices, which see a negative gate bias while on.
bool aged_by_nbti(const Element& device);

}  // namespace husk::spice
