// Switch-level cell model
#pragma once
#include <cstdint>
#include <string>
#include <unordered_map>
#include <vector>

#include "spice/subckt.hpp"

namespace husk::switch_level {

enum class Value : std::uint8_t { zero = 0, one = 1, x = 2 };

char letter(Value value);  // '0', '1' or 'x'

struct Device {
  std::string name;
  int drain = -1, gate = -1, source = -1;
  bool pmos = false;
};

// pMOS devices that share a gate net, named as the cell's netlist names the net
struct StressGroup {
  std::string net;
  int node = -1;
  std::vector<std::string> devices;
};

// Nodes joined through the channels of devices, rails and input ports aside. Its devices are
// those with a channel end on one of its nodes.
struct ChannelGroup {
  std::vector<int> nodes;
  std::vector<int> devices;
  int rank = 0;    // groups that drive its gates have a lower rank, a feedback loop aside
  int order = 0;   // position in settling order: by rank, then by first device in the netlist
};

// A cell's transistors as switches. VPWR is 1 and VGND is 0; body ports (VPB and VNB, on bulk
// terminals alone) are left out, and capacitors are ignored. The inputs are the ports named, or
// when none are named every signal port on gates alone; every other signal port is an output. An
// input on a channel drives its groups as a rail at its own value.
class Cell {
 public:
  // Bad input throws naming the subcircuit's source and the element: no VPWR or VGND, an element
  // that is neither a sky130 MOS nor a capacitor, a named input that is no port, an output on no
  // channel
  explicit Cell(const spice::Subckt& subckt, const std::vector<std::string>& inputs = {});

  const std::string& name() const { return name_; }
  const std::string& source() const { return source_; }
  const std::vector<std::string>& nodes() const { return nodes_; }
  int node(const std::string& name) const;  // -1 when absent
  int vpwr() const { return vpwr_; }
  int vgnd() const { return vgnd_; }
  const std::vector<int>& inputs() const { return inputs_; }    // in port order
  const std::vector<int>& outputs() const { return outputs_; }  // in port order
  bool is_input(int node) const;
  const std::vector<Device>& devices() const { return devices_; }
  const std::vector<ChannelGroup>& groups() const { return groups_; }  // in settling order
  int group_of(int node) const;  // -1 for rails and inputs
  const std::vector<StressGroup>& stress_groups() const { return stress_; }  // in netlist order of first device

  // Groups whose devices have a gate on the node, and groups with a channel end on it
  const std::vector<int>& gated_by(int node) const { return gated_by_[node]; }
  const std::vector<int>& touched_by(int node) const { return touched_by_[node]; }

 private:
  std::string name_, source_;
  std::vector<std::string> nodes_;
  int vpwr_ = -1, vgnd_ = -1;
  std::vector<int> inputs_, outputs_;
  std::vector<bool> input_;
  std::vector<Device> devices_;
  std::vector<ChannelGroup> groups_;
  std::vector<int> group_;
  std::vector<StressGroup> stress_;
  std::vector<std::vector<int>> gated_by_, touched_by_;

  // Events already settled, by the packed values before the event and after its inputs, each
  // with the pass limit it was settled under. Only a cell of at most 32 nodes is packed.
  friend class State;
  struct Outcome {
    std::uint64_t values;
    int kind, node, passes, limit;
  };
  struct Key {
    std::uint64_t before, after;
    bool operator==(const Key& other) const { return before == other.before && after == other.after; }
  };
  struct KeyHash {
    size_t operator()(const Key& key) const { return std::hash<std::uint64_t>()(key.before * 0x9e3779b97f4a7c15ULL ^ key.after); }
  };
  mutable std::unordered_map<Key, Outcome, KeyHash> settled_;
};

// How one event ended
struct Settled {
  enum class Outcome { settled, fight, unsettled } outcome = Outcome::settled;
  int node = -1;    // a node tied to both rails (fight), or one still changing (unsettled)
  int passes = 0;   // passes taken
  std::vector<int> changed;  // nodes whose value differs from before the event, inputs included

  const char* outcome_name() const;  // "settled", "fight" or "unsettled"
};

// One instance's node values. Every node but the rails starts at x, and the first event
// evaluates every group.
class State {
 public:
  explicit State(const Cell& cell);

  Value value(int node) const { return values_[node]; }
  const std::vector<Value>& values() const { return values_; }

  // Apply every input change of one time stamp at once, then settle from the state before it in
  // the order of cause: a group is evaluated after the groups that drive its gates, and a group
  // whose gate changes at or before its own place in the order is evaluated again in the next
  // pass. A group tied to both rails is left as it was until the event ends; if it is still tied
  // to both at the settled point the outcome is a fight. More than `passes` passes is unsettled.
  Settled apply(const std::vector<std::pair<int, Value>>& inputs, int passes);

 private:
  Settled settle(const std::vector<Value>& before, std::vector<char>& now, int passes);

  const Cell* cell_;
  std::vector<Value> values_;
  bool fresh_ = true;  // the first event evaluates every group
};

}  // namespace husk::switch_level
