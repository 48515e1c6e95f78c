// Liberty functions
#pragma once
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace husk::model {

// A Liberty function such as "(!((A1|A2)&B1))", parsed into an expression that can be evaluated.
class Function {
 public:
  // Parse Liberty's operators, tightest first: ! and postfix ' (not), ^ (xor), & * and
  // juxtaposition (and), | + (or). Parentheses and the constants 0 and 1 are read as well. A
  // garbled expression throws, naming where.
  static Function parse(const std::string& text, const std::string& where);
  bool eval(const std::map<std::string, bool>& values) const;  // a pin without a value throws
  const std::vector<std::string>& pins() const { return pins_; }  // in order of first use
  const std::string& text() const { return text_; }

  struct Node;

 private:
  std::shared_ptr<const Node> root_;
  std::vector<std::string> pins_;
  std::string text_;
};

}  // namespace husk::model
