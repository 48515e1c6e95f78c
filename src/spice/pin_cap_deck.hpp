// Pin capacitance deck
#pragma once
#include <string>
#include <vector>

namespace husk::spice {

// Node roles in a port list. The roles "pin" and "out" are the stage's own pin and output nodes,
// and "in" is the driver's input. Any other word ("vpwr", "0") is a node of the deck as written.
struct PinCapStage {
  std::string tag;                      // node and meas prefix, unique in the deck (s0)
  std::string cell, pin, edge, state;   // edge of the pin: rise or fall
  double written_f = 0, load_f = 0;     // the Liberty's rise_ or fall_capacitance, output load
  std::vector<std::string> dut_ports;   // roles in the cell's port order
};

struct PinCapDeck {
  std::string kit, corner, models, process;
  std::string driver;                     // subckt name of the driver
  std::vector<std::string> driver_ports;  // roles in the driver's port order: in, out and supplies
  std::vector<std::string> netlists;      // .include paths, each once
  double temp = 0, vdd = 0;
  double slew_s = 0, ramp_rise_s = 0, ramp_fall_s = 0;  // driver input ramps, 0-100%
  // Step at 0.5 ps, which keeps every delay of the hd session within 0.01 ps of a 0.1 ps step run.
  double t0_s = 10e-12, window_s = 1e-9, step_s = 0.5e-12;
  double vin_pct_rise = 0, vin_pct_fall = 0, vout_pct_rise = 0, vout_pct_fall = 0;
  std::vector<double> multiples;
  std::vector<PinCapStage> stages;
};

std::string build_pin_cap_deck(const PinCapDeck& deck, const std::string& template_text, const std::string& template_name);

}  // namespace husk::spice
