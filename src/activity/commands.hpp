// Activity subcommands
#pragma once
#include <string>
#include <vector>

#include "common/command.hpp"

namespace husk::activity {

struct ActivityOptions {
  std::string vcd, scope, reset, netlist, lib, saif, pins;
  std::vector<std::string> window;          // expected start and end ("20ns", "200043ns"), or empty
  std::vector<std::string> not_in_netlist;  // nets of the VCD scope known to be absent from the netlist
};

struct SaifCheckOptions {
  std::string netlist, lib, saif, scope, pins, tcl, work;
  std::string sta = "sta";
};

struct MappedOptions {
  std::string netlist, lib, prefix, allowed, clock, clock_buffer, report;
};

// Read a bench's VCD into each net's activity; write it as SAIF on the driving pins, and each
// instance pin's alpha as CSV
int activity(const ActivityOptions& options);
Command add_activity(CLI::App& husk);

// OpenSTA reads the SAIF back on the netlist: every driven pin annotated, its duty the reader's
int saif_check(const SaifCheckOptions& options);
Command add_saif_check(CLI::App& husk);

// A mapped netlist holds only the allowed cells, and its clock reaches the registers through
// buffers within their max_capacitance
int mapped_check(const MappedOptions& options);
Command add_mapped_check(CLI::App& husk);

}  // namespace husk::activity
