// Timing arcs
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
  // map's. Left empty, name() lists them in name order. It must hold exactly the keys of values.
  std::vector<std::string> order;
  std::string name() const;            // "A2=0&B1=1", or "-" when there is no side input
};

struct Arc {
  std::string related_pin, pin;
  Sense sense;
  SideState state;
  std::string name() const;  // "A1->Y"
};

// The arcs of a combinational cell, found from its function. An arc is a (related pin, side
// state) under which the output pin follows the related pin, with the sense it gives. Arcs come
// in the order of inputs (the cell's input pins in Liberty order) and then of side states counted
// in binary, first input most significant.
std::vector<Arc> sensitising_arcs(const Function& f, const std::vector<std::string>& inputs, const std::string& pin);

}  // namespace husk::model
