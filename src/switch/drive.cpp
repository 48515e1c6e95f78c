// Per-pMOS alpha of a netlist from its VCD
#include "switch/drive.hpp"

#include <algorithm>
#include <cstdio>
#include <deque>
#include <sstream>
#include <unordered_map>

#include "common/error.hpp"

namespace husk::switch_level {

namespace {

using activity::Level;

Value value_of(Level level) { return level == Level::zero ? Value::zero : level == Level::one ? Value::one : Value::x; }

char letter_of(Level level) { return level == Level::zero ? '0' : level == Level::one ? '1' : level == Level::x ? 'x' : 'z'; }

// A pin's net in the VCD, or a constant
struct Pin {
  int node = -1;
  int net = -1;
  Value constant = Value::x;
  std::string name;
};

// Time of one pMOS gate net at each level
struct Track {
  int node = -1;
  Value value = Value::x;
  std::int64_t since = 0, t0 = 0, t1 = 0, tx = 0;
};

// Switch-level values of one output, with their times, kept as far back as one unit delay
struct History {
  std::deque<std::pair<std::int64_t, Value>> changes;

  Value at(std::int64_t time) const {
    Value value = Value::x;
    for (auto& [when, level] : changes) {
      if (when > time) break;
      value = level;
    }
    return value;
  }
  void add(std::int64_t time, Value value, std::int64_t keep_after) {
    if (!changes.empty() && changes.back().second == value) return;
    changes.emplace_back(time, value);
    while (changes.size() > 1 && changes[1].first <= keep_after) changes.pop_front();
  }
};

struct Running {
  const activity::Instance* instance = nullptr;
  const CellKind* kind = nullptr;
  State state;
  std::vector<Pin> inputs, outputs;
  std::vector<History> histories;  // per output
  std::vector<Track> tracks;       // per stress group
  std::int64_t marked = -1;        // last stamp at which it was marked for an event or a check
  bool event = false;

  Running(const activity::Instance& instance, const CellKind& kind) : instance(&instance), kind(&kind), state(*kind.model) {}
};

struct Check {
  std::int64_t due;
  int instance, output;
};

class Driver : public activity::StampListener {
 public:
  Driver(const activity::Netlist& netlist, const std::string& netlist_source, const std::map<std::string, CellKind>& cells,
         const std::string& vcd_source, const DriveOptions& options)
      : netlist_(netlist), netlist_source_(netlist_source), vcd_source_(vcd_source), options_(options) {
    for (auto& instance : netlist.instances) {
      auto it = cells.find(instance.cell);
      if (it == cells.end())
        fail(netlist_source + ":" + std::to_string(instance.line), "no switch model of cell " + instance.cell + " (" + instance.name + ")");
      running_.emplace_back(instance, it->second);
    }
  }

  void declared(const activity::VcdResult& vcd) override {
    std::unordered_map<std::string, int> index;
    for (size_t n = 0; n < vcd.nets.size(); ++n) index.emplace(vcd.nets[n].name, static_cast<int>(n));
    levels_.assign(vcd.nets.size(), Level::x);
    fanout_.assign(vcd.nets.size(), {});
    watch_.assign(vcd.nets.size(), {});
    timescale_ = vcd.timescale;

    // Take the unit delay in ticks where a cell holds state
    bool sequential = std::any_of(running_.begin(), running_.end(), [](const Running& r) { return r.kind->sequential; });
    if (sequential) {
      if (options_.unit_delay.empty()) fail(vcd_source_, "a sequential cell is instantiated but no unit delay is given");
      auto time = activity::parse_time(options_.unit_delay, "unit delay");
      unit_delay_ = activity::to_ticks(time, vcd, "unit delay " + options_.unit_delay);
      if (unit_delay_ <= 0) fail(vcd_source_, "unit delay " + options_.unit_delay + " is not positive");
    }

    // Connect every pin of every instance to its net
    for (size_t r = 0; r < running_.size(); ++r) {
      Running& run = running_[r];
      const Cell& cell = *run.kind->model;
      std::string at = netlist_source_ + ":" + std::to_string(run.instance->line);
      auto connect = [&](int node, bool input) {
        Pin pin;
        pin.node = node;
        pin.name = cell.nodes()[node];
        auto found = std::find_if(run.instance->pins.begin(), run.instance->pins.end(),
                                  [&](const activity::Connection& c) { return c.pin == pin.name; });
        std::string who = run.instance->name + "/" + pin.name;
        if (found == run.instance->pins.end() || found->net.empty()) {
          if (input) fail(at, "input " + who + " is not connected");
          return pin;
        }
        const std::string& net = found->net;
        if (net == "1'b0" || net == "1'b1") {
          if (!input) fail(at, "output " + who + " is tied to " + net);
          pin.constant = net == "1'b0" ? Value::zero : Value::one;
          return pin;
        }
        auto it = index.find(net);
        if (it == index.end()) fail(at, "net " + net + " of " + who + " is not in the VCD scope " + options_.scope + " of " + vcd_source_);
        pin.net = it->second;
        return pin;
      };
      for (int node : cell.inputs()) {
        run.inputs.push_back(connect(node, true));
        if (run.inputs.back().net >= 0) fanout_[run.inputs.back().net].push_back(static_cast<int>(r));
      }
      for (int node : cell.outputs()) {
        run.outputs.push_back(connect(node, false));
        run.histories.emplace_back();
        if (run.outputs.back().net >= 0) watch_[run.outputs.back().net].push_back(static_cast<int>(r));
      }
      for (auto& group : cell.stress_groups()) run.tracks.push_back({group.node, Value::x, 0, 0, 0, 0});
    }
  }

  void stamp(std::int64_t time, const std::vector<std::pair<int, Level>>& changes, bool opens) override {
    ++stamps_;
    now_ = time;

    // Compare the outputs due before this stamp, at the levels of the stamp before
    while (!due_.empty() && due_.front().due < time) {
      compare_due(due_.front());
      due_.pop_front();
    }

    // Take the levels and mark the instances they reach
    touched_.clear();
    for (auto& [net, level] : changes) {
      levels_[net] = level;
      for (int r : fanout_[net]) mark(r, true);
      for (int r : watch_[net]) mark(r, false);
    }
    if (first_) {
      for (size_t r = 0; r < running_.size(); ++r) mark(static_cast<int>(r), true);
      first_ = false;
    }

    // Settle each instance that saw an input change
    for (int r : touched_) {
      Running& run = running_[r];
      if (run.event) settle(run);
    }
    if (opens) {
      open_ = true;
      for (auto& run : running_)
        for (auto& track : run.tracks) track.since = time;
    }

    // Compare outputs at the end of this stamp
    for (int r : touched_) {
      Running& run = running_[r];
      for (size_t o = 0; o < run.outputs.size(); ++o) {
        if (run.outputs[o].net < 0) continue;
        if (!run.kind->sequential) {
          compare(run, o, run.state.value(run.outputs[o].node), time);
        } else {
          if (run.event) due_.push_back({time + unit_delay_, r, static_cast<int>(o)});
          compare(run, o, run.histories[o].at(time - unit_delay_), time);
        }
      }
      run.event = false;
    }
    while (!due_.empty() && due_.front().due == time) {
      compare_due(due_.front());
      due_.pop_front();
    }
  }

  DriveResult finish(activity::VcdResult vcd) {
    while (!due_.empty()) {
      compare_due(due_.front());
      due_.pop_front();
    }

    DriveResult result;
    result.vcd = std::move(vcd);
    result.stamps = stamps_;
    result.instance_events = events_;
    result.outputs_checked = checked_;
    for (auto& run : running_) {
      const Cell& cell = *run.kind->model;
      for (size_t g = 0; g < run.tracks.size(); ++g) {
        Track& track = run.tracks[g];
        add(track, result.vcd.end);
        const StressGroup& stress = cell.stress_groups()[g];
        GroupAlpha alpha;
        alpha.instance = run.instance->name;
        alpha.cell = run.instance->cell;
        alpha.group = stress.net;
        alpha.devices = stress.devices;
        alpha.t0 = track.t0;
        alpha.t1 = track.t1;
        alpha.tx = track.tx;
        for (auto& pin : run.inputs)
          if (pin.node == stress.node) {
            alpha.on_input = true;
            alpha.net = pin.net >= 0 ? result.vcd.nets[pin.net].name : (pin.constant == Value::zero ? "1'b0" : "1'b1");
          }
        if (alpha.t0 + alpha.t1 == 0)
          fail(netlist_source_ + ":" + std::to_string(run.instance->line),
               run.instance->name + " (" + run.instance->cell + ") group " + stress.net + " has no known time in the window (x " + std::to_string(track.tx) + " ticks)");
        result.groups.push_back(std::move(alpha));
      }
    }
    return result;
  }

 private:
  void mark(int r, bool input) {
    Running& run = running_[r];
    if (run.marked != stamps_) {
      run.marked = stamps_;
      touched_.push_back(r);
    }
    if (input) run.event = true;
  }

  // Apply the instance's present input levels and settle
  void settle(Running& run) {
    const Cell& cell = *run.kind->model;
    inputs_.clear();
    for (auto& pin : run.inputs) inputs_.emplace_back(pin.node, pin.net >= 0 ? value_of(levels_[pin.net]) : pin.constant);
    Settled settled = run.state.apply(inputs_, options_.passes);
    ++events_;
    if (settled.outcome != Settled::Outcome::settled) {
      std::string what = settled.outcome == Settled::Outcome::fight ? "a fight: node " + cell.nodes()[settled.node] + " is tied to both rails at the settled point"
                                                                    : "no settled point within " + std::to_string(options_.passes) + " passes (node " +
                                                                          cell.nodes()[settled.node] + " still changes)";
      fail(vcd_source_, run.instance->cell + " " + run.instance->name + " at " + std::to_string(now_) + " (" + timescale_ + " ticks): " + what +
                            "; inputs " + input_text(run));
    }

    // Close the time of each gate net that changed
    for (int node : settled.changed)
      for (auto& track : run.tracks)
        if (track.node == node) {
          add(track, now_);
          track.value = run.state.value(node);
          track.since = now_;
        }
    for (size_t o = 0; o < run.outputs.size(); ++o)
      run.histories[o].add(now_, run.state.value(run.outputs[o].node), now_ - unit_delay_);
  }

  void add(Track& track, std::int64_t until) {
    if (!open_) return;
    std::int64_t span = until - track.since;
    (track.value == Value::zero ? track.t0 : track.value == Value::one ? track.t1 : track.tx) += span;
  }

  std::string input_text(const Running& run) const {
    std::string text;
    for (auto& pin : run.inputs) {
      Value value = pin.net >= 0 ? value_of(levels_[pin.net]) : pin.constant;
      text += (text.empty() ? "" : " ") + pin.name + "=" + letter(value);
    }
    return text;
  }

  void compare_due(const Check& check) {
    Running& run = running_[check.instance];
    compare(run, check.output, run.histories[check.output].at(check.due - unit_delay_), check.due);
  }

  // The switch-level value against the VCD's level at the end of the stamp at `time`
  void compare(Running& run, size_t output, Value expected, std::int64_t time) {
    const Pin& pin = run.outputs[output];
    Level level = levels_[pin.net];
    ++checked_;
    char got = letter(expected), vcd = letter_of(level) == 'z' ? 'x' : letter_of(level);
    if (got == vcd) return;
    std::string when = run.kind->sequential ? " (the switch level at " + std::to_string(time - unit_delay_) + ", one unit delay before)" : "";
    fail(vcd_source_, "self-check: " + run.instance->cell + " " + run.instance->name + " pin " + pin.name + " at " + std::to_string(time) + " (" +
                          timescale_ + " ticks): switch level " + got + when + ", VCD " + letter_of(level) + "; inputs " + input_text(run));
  }

  const activity::Netlist& netlist_;
  std::string netlist_source_, vcd_source_, timescale_;
  DriveOptions options_;
  std::deque<Running> running_;
  std::vector<Level> levels_;
  std::vector<std::vector<int>> fanout_, watch_;
  std::vector<int> touched_;
  std::vector<std::pair<int, Value>> inputs_;
  std::deque<Check> due_;
  std::int64_t unit_delay_ = 0, now_ = 0, stamps_ = 0, events_ = 0, checked_ = 0;
  bool first_ = true, open_ = false;
};

}  // namespace

DriveResult drive(const activity::Netlist& netlist, const std::string& netlist_source, const std::map<std::string, CellKind>& cells,
                  const std::string& vcd_path, const DriveOptions& options) {
  if (options.passes < 1) fail("--passes", "must be at least 1");
  Driver driver(netlist, netlist_source, cells, vcd_path, options);
  activity::VcdOptions vcd_options;
  vcd_options.scope = options.scope;
  vcd_options.reset = options.reset;
  vcd_options.listener = &driver;
  auto vcd = activity::read_vcd(vcd_path, vcd_options);
  return driver.finish(std::move(vcd));
}

void check_input_groups(const DriveResult& result, const std::string& source) {
  for (auto& group : result.groups) {
    if (!group.on_input) continue;
    std::int64_t t0 = 0, t1 = 0, tx = 0;
    if (group.net == "1'b0") {
      t0 = result.vcd.duration();
    } else if (group.net == "1'b1") {
      t1 = result.vcd.duration();
    } else {
      const auto* net = result.vcd.find(group.net);
      if (!net) fail(source, "net " + group.net + " of " + group.instance + "/" + group.group + " is not in the VCD");
      t0 = net->activity.t0;
      t1 = net->activity.t1;
      tx = net->activity.tx + net->activity.tz;
    }
    if (t0 != group.t0 || t1 != group.t1 || tx != group.tx)
      fail(source, group.instance + " (" + group.cell + ") pin " + group.group + ": the switch level holds it at 0, 1, x for " + std::to_string(group.t0) +
                       ", " + std::to_string(group.t1) + ", " + std::to_string(group.tx) + " ticks, the VCD reader for " + std::to_string(t0) + ", " +
                       std::to_string(t1) + ", " + std::to_string(tx));
  }
}

std::string alpha_csv(const DriveResult& result) {
  std::ostringstream out;
  out << "instance,cell,group,devices,alpha,t0,t1,tx\n";
  char alpha[32];
  for (auto& group : result.groups) {
    std::string devices;
    for (auto& device : group.devices) devices += (devices.empty() ? "" : " ") + device;
    std::snprintf(alpha, sizeof alpha, "%.9f", group.alpha());
    out << group.instance << ',' << group.cell << ',' << group.group << ',' << devices << ',' << alpha << ',' << group.t0 << ',' << group.t1 << ','
        << group.tx << '\n';
  }
  return out.str();
}

}  // namespace husk::switch_level
