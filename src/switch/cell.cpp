// Switch-level cell model
#include "switch/cell.hpp"

#include <algorithm>
#include <functional>
#include <map>
#include <numeric>

#include "common/error.hpp"

namespace husk::switch_level {

namespace {

// Possible levels of a node as a bit set: bit 0 for 0, bit 1 for 1
using Levels = std::uint8_t;
constexpr Levels kZero = 1, kOne = 2, kEither = 3;

Levels levels_of(Value value) { return value == Value::zero ? kZero : value == Value::one ? kOne : kEither; }
Value value_of(Levels levels) { return levels == kZero ? Value::zero : levels == kOne ? Value::one : Value::x; }

enum class Conduction : std::uint8_t { off, on, maybe };

Conduction conduction(const Device& device, Value gate) {
  if (gate == Value::x) return Conduction::maybe;
  bool on = device.pmos ? gate == Value::zero : gate == Value::one;
  return on ? Conduction::on : Conduction::off;
}

// Union-find over node indices
struct Sets {
  std::vector<int> parent;
  explicit Sets(size_t count) : parent(count) { std::iota(parent.begin(), parent.end(), 0); }
  int find(int node) {
    while (parent[node] != node) node = parent[node] = parent[parent[node]];
    return node;
  }
  void join(int a, int b) { parent[find(a)] = find(b); }
};

}  // namespace

char letter(Value value) { return value == Value::zero ? '0' : value == Value::one ? '1' : 'x'; }

const char* Settled::outcome_name() const {
  switch (outcome) {
    case Outcome::settled: return "settled";
    case Outcome::fight: return "fight";
    case Outcome::unsettled: return "unsettled";
  }
  return "unknown";
}

Cell::Cell(const spice::Subckt& subckt, const std::vector<std::string>& inputs) : name_(subckt.name), source_(subckt.source) {
  std::string where = source_ + ": " + name_;
  std::map<std::string, int> index;
  auto node_of = [&](const std::string& net) {
    auto [it, fresh] = index.emplace(net, static_cast<int>(nodes_.size()));
    if (fresh) nodes_.push_back(net);
    return it->second;
  };

  // Take the devices, leaving bulk terminals and capacitors out
  for (auto& element : subckt.elements) {
    std::string at = source_ + ":" + std::to_string(element.line);
    if (element.kind() == 'C') continue;
    if (!element.is_mos() || element.nodes.size() != 4)
      fail(at, name_ + ": element " + element.name + " is neither a sky130 MOS device nor a capacitor");
    Device device;
    device.name = element.name;
    device.pmos = element.is_pmos();
    device.drain = node_of(element.nodes[0]);
    device.gate = node_of(element.nodes[1]);
    device.source = node_of(element.nodes[2]);
    devices_.push_back(device);
  }
  auto find = [&](const std::string& net) {
    auto it = index.find(net);
    return it == index.end() ? -1 : it->second;
  };
  bool vpwr_port = std::find(subckt.ports.begin(), subckt.ports.end(), "VPWR") != subckt.ports.end();
  bool vgnd_port = std::find(subckt.ports.begin(), subckt.ports.end(), "VGND") != subckt.ports.end();
  if (!vpwr_port || !vgnd_port) fail(where, std::string("has no ") + (vpwr_port ? "VGND" : "VPWR") + " port");
  vpwr_ = node_of("VPWR");
  vgnd_ = node_of("VGND");

  // Mark where each node sits: on a channel, on a gate
  std::vector<bool> on_channel(nodes_.size()), on_gate(nodes_.size());
  for (auto& device : devices_) {
    on_channel[device.drain] = on_channel[device.source] = true;
    on_gate[device.gate] = true;
  }

  // Sort the signal ports into inputs and outputs
  input_.assign(nodes_.size(), false);
  for (auto& name : inputs)
    if (std::find(subckt.ports.begin(), subckt.ports.end(), name) == subckt.ports.end()) fail(where, "input " + name + " is not a port");
  for (auto& port : subckt.ports) {
    int node = find(port);
    if (node < 0 || node == vpwr_ || node == vgnd_) continue;  // body or supply
    bool named = std::find(inputs.begin(), inputs.end(), port) != inputs.end();
    bool input = inputs.empty() ? !on_channel[node] : named;
    if (input) {
      inputs_.push_back(node);
      input_[node] = true;
    } else if (!on_channel[node]) {
      fail(where, "output " + port + " is on no channel");
    } else {
      outputs_.push_back(node);
    }
  }
  for (int node : inputs_)
    if (!on_gate[node] && !on_channel[node]) fail(where, "input " + nodes_[node] + " drives nothing");

  // Join nodes through channels, rails and inputs aside
  auto is_source = [&](int node) { return node == vpwr_ || node == vgnd_ || input_[node]; };
  Sets sets(nodes_.size());
  for (auto& device : devices_)
    if (!is_source(device.drain) && !is_source(device.source)) sets.join(device.drain, device.source);

  // Collect the groups, each with its devices and its first device's place
  std::map<int, int> group_of_root;
  std::vector<ChannelGroup> groups;
  std::vector<int> first_device;
  group_.assign(nodes_.size(), -1);
  for (int node = 0; node < static_cast<int>(nodes_.size()); ++node) {
    if (is_source(node)) continue;
    auto [it, fresh] = group_of_root.emplace(sets.find(node), static_cast<int>(groups.size()));
    if (fresh) {
      groups.emplace_back();
      first_device.push_back(static_cast<int>(devices_.size()));
    }
    groups[it->second].nodes.push_back(node);
    group_[node] = it->second;
  }
  for (int d = 0; d < static_cast<int>(devices_.size()); ++d) {
    for (int end : {devices_[d].drain, devices_[d].source}) {
      if (group_[end] < 0) continue;
      auto& devices = groups[group_[end]].devices;
      if (devices.empty() || devices.back() != d) devices.push_back(d);
      first_device[group_[end]] = std::min(first_device[group_[end]], d);
    }
  }

  // Link each group to the groups that drive its gates
  size_t count = groups.size();
  std::vector<std::vector<int>> drivers(count), driven(count);
  for (size_t g = 0; g < count; ++g)
    for (int d : groups[g].devices) {
      int from = group_[devices_[d].gate];
      if (from >= 0 && std::find(drivers[g].begin(), drivers[g].end(), from) == drivers[g].end()) {
        drivers[g].push_back(from);
        driven[from].push_back(static_cast<int>(g));
      }
    }

  // Find the feedback loops (Tarjan's strongly connected components)
  std::vector<int> component(count, -1), low(count), number(count, -1), stack;
  std::vector<bool> on_stack(count);
  int counter = 0, components = 0;
  std::function<void(int)> visit = [&](int g) {
    number[g] = low[g] = counter++;
    stack.push_back(g);
    on_stack[g] = true;
    for (int next : driven[g]) {
      if (number[next] < 0) {
        visit(next);
        low[g] = std::min(low[g], low[next]);
      } else if (on_stack[next]) {
        low[g] = std::min(low[g], number[next]);
      }
    }
    if (low[g] == number[g]) {
      for (int member = -1; member != g;) {
        member = stack.back();
        stack.pop_back();
        on_stack[member] = false;
        component[member] = components;
      }
      ++components;
    }
  };
  for (size_t g = 0; g < count; ++g)
    if (number[g] < 0) visit(static_cast<int>(g));

  // Rank each loop one above the loops that drive it. Tarjan numbers a component after every
  // component it drives, so the highest number comes first in cause order.
  std::vector<int> component_rank(components, 0);
  std::vector<std::vector<int>> members(components);
  for (size_t g = 0; g < count; ++g) members[component[g]].push_back(static_cast<int>(g));
  for (int c = components - 1; c >= 0; --c)
    for (int g : members[c])
      for (int from : drivers[g])
        if (component[from] != c) component_rank[c] = std::max(component_rank[c], component_rank[component[from]] + 1);

  // Order by rank, then by first device
  std::vector<int> order(count);
  std::iota(order.begin(), order.end(), 0);
  std::sort(order.begin(), order.end(), [&](int a, int b) {
    int rank_a = component_rank[component[a]], rank_b = component_rank[component[b]];
    return rank_a != rank_b ? rank_a < rank_b : first_device[a] < first_device[b];
  });
  std::vector<int> place(count);
  for (size_t k = 0; k < count; ++k) {
    int g = order[k];
    place[g] = static_cast<int>(k);
    groups_.push_back(std::move(groups[g]));
    groups_.back().rank = component_rank[component[g]];
    groups_.back().order = static_cast<int>(k);
  }
  for (auto& group : group_)
    if (group >= 0) group = place[group];

  // Index the groups by gate and by channel end
  gated_by_.assign(nodes_.size(), {});
  touched_by_.assign(nodes_.size(), {});
  auto add = [](std::vector<int>& list, int g) {
    if (std::find(list.begin(), list.end(), g) == list.end()) list.push_back(g);
  };
  for (size_t g = 0; g < groups_.size(); ++g)
    for (int d : groups_[g].devices) {
      add(gated_by_[devices_[d].gate], static_cast<int>(g));
      add(touched_by_[devices_[d].drain], static_cast<int>(g));
      add(touched_by_[devices_[d].source], static_cast<int>(g));
    }
  for (auto& list : gated_by_) std::sort(list.begin(), list.end());
  for (auto& list : touched_by_) std::sort(list.begin(), list.end());

  // Gather the pMOS devices by gate net
  for (auto& device : devices_) {
    if (!device.pmos) continue;
    auto it = std::find_if(stress_.begin(), stress_.end(), [&](const StressGroup& s) { return s.node == device.gate; });
    if (it == stress_.end()) {
      stress_.push_back({nodes_[device.gate], device.gate, {}});
      it = stress_.end() - 1;
    }
    it->devices.push_back(device.name);
  }
}

int Cell::node(const std::string& name) const {
  auto it = std::find(nodes_.begin(), nodes_.end(), name);
  return it == nodes_.end() ? -1 : static_cast<int>(it - nodes_.begin());
}

bool Cell::is_input(int node) const { return node >= 0 && node < static_cast<int>(input_.size()) && input_[node]; }

int Cell::group_of(int node) const { return node >= 0 && node < static_cast<int>(group_.size()) ? group_[node] : -1; }

State::State(const Cell& cell) : cell_(&cell), values_(cell.nodes().size(), Value::x) {
  values_[cell.vpwr()] = Value::one;
  values_[cell.vgnd()] = Value::zero;
}

namespace {

// Levels of one group's nodes from the present values, or the first node tied to both rails
struct Evaluation {
  std::vector<Value> values;    // one per node of the group, in its order
  std::vector<char> fighting;   // tied to both rails, per node
  int fight = -1;
};

// Each x gate or x source is taken as possibly either level, independently of the others, so
// this is exact only where none is x
Evaluation evaluate_bounded(const Cell& cell, const ChannelGroup& group, const std::vector<Value>& values) {
  const auto& devices = cell.devices();
  size_t count = group.nodes.size();
  auto local = [&](int node) -> int {
    if (cell.group_of(node) < 0) return -1;
    return static_cast<int>(std::find(group.nodes.begin(), group.nodes.end(), node) - group.nodes.begin());
  };

  // Reach each node from the sources of each level, through devices on (sure) and on or x (possible)
  std::vector<Levels> sure(count, 0), possible(count, 0);
  auto spread = [&](std::vector<Levels>& reached, bool with_maybe) {
    for (bool moved = true; moved;) {
      moved = false;
      for (int d : group.devices) {
        const Device& device = devices[d];
        Conduction state = conduction(device, values[device.gate]);
        if (state == Conduction::off || (state == Conduction::maybe && !with_maybe)) continue;
        int ends[2] = {device.drain, device.source};
        for (int side = 0; side < 2; ++side) {
          int to = local(ends[1 - side]);
          if (to < 0) continue;
          int from_node = ends[side];
          Levels from = 0;
          if (cell.group_of(from_node) < 0) {
            Value level = values[from_node];
            from = with_maybe ? levels_of(level) : (level == Value::x ? 0 : levels_of(level));
          } else {
            from = reached[local(from_node)];
          }
          if ((reached[to] | from) != reached[to]) {
            reached[to] |= from;
            moved = true;
          }
        }
      }
    }
  };
  spread(sure, false);
  spread(possible, true);

  // Merge the charge of nodes that may share it
  Sets shared(count);
  for (int d : group.devices) {
    const Device& device = devices[d];
    if (conduction(device, values[device.gate]) == Conduction::off) continue;
    int a = local(device.drain), b = local(device.source);
    if (a >= 0 && b >= 0) shared.join(a, b);
  }
  std::vector<Levels> charge(count, 0);
  for (size_t k = 0; k < count; ++k) charge[shared.find(static_cast<int>(k))] |= levels_of(values[group.nodes[k]]);

  Evaluation out;
  out.values.resize(count);
  out.fighting.assign(count, 0);
  for (size_t k = 0; k < count; ++k) {
    Levels levels;
    if (sure[k] == kEither) {
      if (out.fight < 0) out.fight = group.nodes[k];
      out.fighting[k] = 1;
      levels = kEither;
    } else if (sure[k] != 0) {
      levels = possible[k];
    } else {
      levels = possible[k] | charge[shared.find(static_cast<int>(k))];
    }
    out.values[k] = value_of(levels);
  }
  return out;
}

// Most x gates and sources of one group whose levels are tried in every combination
constexpr size_t kMostTried = 8;

// Levels of one group's nodes. A gate net or input source at x is tried at 0 and at 1, every
// combination, because the devices it drives switch together: a pass gate and its complement
// never conduct at once. A combination that gives a gate net of this group another level than
// the one tried cannot be a settled point and is dropped, and so is one with a fight while
// another has none. A node takes every level it reaches in the combinations kept, and is a fight
// only if it is tied to both rails in all of them.
Evaluation evaluate(const Cell& cell, const ChannelGroup& group, const std::vector<Value>& values) {
  std::vector<int> unknown;
  auto note = [&](int node) {
    if (values[node] == Value::x && std::find(unknown.begin(), unknown.end(), node) == unknown.end()) unknown.push_back(node);
  };
  for (int d : group.devices) {
    const Device& device = cell.devices()[d];
    note(device.gate);
    for (int end : {device.drain, device.source})
      if (cell.group_of(end) < 0) note(end);
  }
  if (unknown.empty() || unknown.size() > kMostTried) return evaluate_bounded(cell, group, values);

  // Find the place of each tried net in this group, if it is one of its nodes
  size_t count = group.nodes.size();
  std::vector<int> place(unknown.size(), -1);
  for (size_t u = 0; u < unknown.size(); ++u) {
    auto it = std::find(group.nodes.begin(), group.nodes.end(), unknown[u]);
    if (it != group.nodes.end()) place[u] = static_cast<int>(it - group.nodes.begin());
  }

  // Try every combination and merge those that hold, fight-free ones first
  std::vector<Value> trial = values;
  std::vector<Levels> levels(count, 0), fought_levels(count, 0);
  std::vector<char> always(count, 1);
  bool calm = false, kept = false;
  for (unsigned combination = 0; combination < (1u << unknown.size()); ++combination) {
    for (size_t u = 0; u < unknown.size(); ++u) trial[unknown[u]] = (combination >> u) & 1 ? Value::one : Value::zero;
    Evaluation one = evaluate_bounded(cell, group, trial);
    bool holds = true;
    for (size_t u = 0; u < unknown.size(); ++u)
      if (place[u] >= 0 && one.values[place[u]] != Value::x && one.values[place[u]] != trial[unknown[u]]) holds = false;
    if (!holds) continue;
    kept = true;
    if (one.fight < 0) calm = true;
    for (size_t k = 0; k < count; ++k) {
      (one.fight < 0 ? levels : fought_levels)[k] |= levels_of(one.values[k]);
      always[k] &= one.fighting[k];
    }
  }

  Evaluation out;
  out.values.assign(count, Value::x);
  out.fighting.assign(count, 0);
  if (!kept) return out;
  if (!calm) levels = fought_levels;
  else std::fill(always.begin(), always.end(), 0);
  for (size_t k = 0; k < count; ++k) {
    out.values[k] = value_of(levels[k]);
    out.fighting[k] = always[k];
    if (always[k] && out.fight < 0) out.fight = group.nodes[k];
  }
  return out;
}

}  // namespace

Settled State::apply(const std::vector<std::pair<int, Value>>& inputs, int passes) {
  const Cell& cell = *cell_;
  std::vector<Value> before = values_;
  std::vector<char> now(cell.groups().size(), 0);

  // Take the inputs and schedule the groups they reach; a fresh state evaluates every group once
  for (auto& [node, value] : inputs) {
    if (values_[node] == value) continue;
    values_[node] = value;
    for (int g : cell.gated_by(node)) now[g] = 1;
    for (int g : cell.touched_by(node)) now[g] = 1;
  }
  bool fresh = fresh_;
  fresh_ = false;
  if (fresh) std::fill(now.begin(), now.end(), 1);

  // Reuse the outcome of the same event seen before
  bool packed = !fresh && values_.size() <= 32;
  Cell::Key key{0, 0};
  if (packed) {
    for (size_t node = 0; node < values_.size(); ++node) {
      key.before |= static_cast<std::uint64_t>(before[node]) << (2 * node);
      key.after |= static_cast<std::uint64_t>(values_[node]) << (2 * node);
    }
    auto it = cell.settled_.find(key);
    if (it != cell.settled_.end() && it->second.limit == passes) {
      const auto& outcome = it->second;
      Settled result;
      result.outcome = static_cast<Settled::Outcome>(outcome.kind);
      result.node = outcome.node;
      result.passes = outcome.passes;
      for (size_t node = 0; node < values_.size(); ++node) {
        values_[node] = static_cast<Value>((outcome.values >> (2 * node)) & 3);
        if (values_[node] != before[node]) result.changed.push_back(static_cast<int>(node));
      }
      return result;
    }
  }

  Settled result = settle(before, now, passes);
  if (packed) {
    Cell::Outcome outcome{0, static_cast<int>(result.outcome), result.node, result.passes, passes};
    for (size_t node = 0; node < values_.size(); ++node) outcome.values |= static_cast<std::uint64_t>(values_[node]) << (2 * node);
    cell.settled_[key] = outcome;
  }
  return result;
}

Settled State::settle(const std::vector<Value>& before, std::vector<char>& now, int passes) {
  const Cell& cell = *cell_;
  const auto& groups = cell.groups();
  std::vector<char> next(groups.size(), 0);
  Settled result;
  auto schedule_from = [&](int node, int current) {
    for (int g : cell.gated_by(node)) (g > current ? now : next)[g] = 1;
    for (int g : cell.touched_by(node))
      if (g != current) (g > current ? now : next)[g] = 1;
  };

  // Settle pass by pass in rank order
  int pass = 1;
  for (;;) {
    for (size_t g = 0; g < groups.size(); ++g) {
      if (!now[g]) continue;
      now[g] = 0;
      Evaluation evaluation = evaluate(cell, groups[g], values_);
      if (evaluation.fight >= 0) continue;
      for (size_t k = 0; k < groups[g].nodes.size(); ++k) {
        int node = groups[g].nodes[k];
        if (values_[node] == evaluation.values[k]) continue;
        values_[node] = evaluation.values[k];
        schedule_from(node, static_cast<int>(g));
      }
    }
    auto waiting = std::find(next.begin(), next.end(), 1);
    if (waiting == next.end()) break;
    if (pass == passes) {
      result.outcome = Settled::Outcome::unsettled;
      result.node = groups[waiting - next.begin()].nodes.front();
      result.passes = pass;
      return result;
    }
    ++pass;
    now.swap(next);
  }
  result.passes = pass;

  // Check the settled point: no group tied to both rails, none that would still change
  for (size_t g = 0; g < groups.size(); ++g) {
    Evaluation evaluation = evaluate(cell, groups[g], values_);
    if (evaluation.fight >= 0) {
      result.outcome = Settled::Outcome::fight;
      result.node = evaluation.fight;
      return result;
    }
    for (size_t k = 0; k < groups[g].nodes.size(); ++k)
      if (values_[groups[g].nodes[k]] != evaluation.values[k]) {
        result.outcome = Settled::Outcome::unsettled;
        result.node = groups[g].nodes[k];
        return result;
      }
  }

  for (size_t node = 0; node < values_.size(); ++node)
    if (values_[node] != before[node]) result.changed.push_back(static_cast<int>(node));
  return result;
}

}  // namespace husk::switch_level
