// The arcs of a combinational cell and their side states, from its function: every sensitising
// side state of each related pin, with the sense it gives.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "model/function.hpp"

namespace husk::model {

enum class Sense { positive_unate, negative_unate };
const char* sense_name(Sense s);  // "positive_unate", "negative_unate"

struct SideState {
  std::map<std::string, bool> values;  // every input but the related pin
  // The side pins in the cell's input order, so name() follows Liberty order rather than the
  // map's; left empty, name() lists them in name order. Must hold exactly the keys of values.
  std::vector<std::string> order;
  std::string name() const;            // "A2=0&B1=1"; "-" when there is no side input
};

struct Arc {
  std::string related_pin, pin;
  Sense sense;
  SideState state;
  std::string name() const;  // "A1->Y"
};

// Every (related pin, side state) of output pin under which the output follows the related pin,
// in the order of inputs and then of side states counted in binary (first input most
// significant). inputs: the cell's input pins in Liberty order.
std::vector<Arc> sensitising_arcs(const Function& f, const std::vector<std::string>& inputs, const std::string& pin);

}  // namespace husk::model
