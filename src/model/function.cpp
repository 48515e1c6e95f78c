// Liberty functions
#include "model/function.hpp"

#include <algorithm>
#include <cctype>

#include "common/error.hpp"

namespace husk::model {

struct Function::Node {
  enum class Kind { constant, pin, negate, conj, disj, exor };
  Kind kind;
  bool value = false;  // constant
  std::string pin;     // pin
  std::shared_ptr<const Node> a, b;
};

namespace {

using NodePtr = std::shared_ptr<const Function::Node>;
using Kind = Function::Node::Kind;

NodePtr make(Kind kind, NodePtr a = nullptr, NodePtr b = nullptr) {
  auto node = std::make_shared<Function::Node>();
  node->kind = kind;
  node->a = std::move(a);
  node->b = std::move(b);
  return node;
}

bool name_start(char character) { return std::isalpha(static_cast<unsigned char>(character)) || character == '_'; }
bool name_char(char character) { return std::isalnum(static_cast<unsigned char>(character)) || character == '_'; }

// Recursive descent over Liberty's function syntax. Precedence, tightest first, as the Liberty
// reference manual orders it: not (! and postfix ') > xor (^) > and (& * juxtaposition) > or
// (| +). Each binary operator groups left to right.
class Parser {
 public:
  // The base is the column of text within the line as written, before quotes and blanks were
  // stripped.
  Parser(const std::string& text, const std::string& where, const std::string& shown, std::size_t base)
      : s_(text), where_(where), shown_(shown), base_(base) {}

  NodePtr parse(std::vector<std::string>& pins) {
    // Read the expression
    pins_ = &pins;
    skip_ws();
    if (at_end()) bad("nothing to parse");
    NodePtr root = disjunction();

    // Refuse text after it
    skip_ws();
    if (!at_end()) {
      if (s_[i_] == ')') bad("unbalanced ')' at column " + col(i_));
      bad("unexpected '" + std::string(1, s_[i_]) + "' at column " + col(i_));
    }
    return root;
  }

 private:
  [[noreturn]] void bad(const std::string& what) const { fail(where_, what + " in function " + shown_); }
  std::string col(std::size_t at) const { return std::to_string(base_ + at + 1); }
  bool at_end() const { return i_ >= s_.size(); }
  void skip_ws() {
    while (!at_end() && std::isspace(static_cast<unsigned char>(s_[i_]))) ++i_;
  }
  // True when the next character can begin an operand, the test for a juxtaposed and.
  bool operand_next() {
    skip_ws();
    if (at_end()) return false;
    char next = s_[i_];
    return name_start(next) || std::isdigit(static_cast<unsigned char>(next)) || next == '(' || next == '!';
  }

  NodePtr disjunction() {
    NodePtr left = conjunction();
    for (;;) {
      skip_ws();
      if (at_end() || (s_[i_] != '|' && s_[i_] != '+')) return left;
      ++i_;
      left = make(Kind::disj, left, conjunction());
    }
  }

  NodePtr exclusive() {
    NodePtr left = unary();
    for (;;) {
      skip_ws();
      if (at_end() || s_[i_] != '^') return left;
      ++i_;
      left = make(Kind::exor, left, unary());
    }
  }

  NodePtr conjunction() {
    NodePtr left = exclusive();
    for (;;) {
      skip_ws();
      if (!at_end() && (s_[i_] == '&' || s_[i_] == '*')) {
        ++i_;
        left = make(Kind::conj, left, exclusive());
      } else if (operand_next()) {
        left = make(Kind::conj, left, exclusive());  // "A B": juxtaposition is and
      } else {
        return left;
      }
    }
  }

  NodePtr unary() {
    skip_ws();
    if (at_end()) bad("operand missing at end");
    if (s_[i_] == '!') {
      ++i_;
      return make(Kind::negate, unary());
    }

    // Apply each postfix not
    NodePtr operand = primary();
    for (;;) {
      skip_ws();
      if (at_end() || s_[i_] != '\'') return operand;
      ++i_;
      operand = make(Kind::negate, operand);
    }
  }

  NodePtr primary() {
    skip_ws();
    const std::size_t at = i_;
    char first = s_[i_];

    // Read a parenthesised expression
    if (first == '(') {
      ++i_;
      NodePtr inner = disjunction();
      skip_ws();
      if (at_end() || s_[i_] != ')') bad("unbalanced '(' at column " + col(at));
      ++i_;
      return inner;
    }

    // Read a constant
    if (std::isdigit(static_cast<unsigned char>(first))) {
      while (!at_end() && name_char(s_[i_])) ++i_;
      std::string word = s_.substr(at, i_ - at);
      if (word != "0" && word != "1") bad("bad constant '" + word + "' (only 0 and 1)");
      auto node = std::make_shared<Function::Node>();
      node->kind = Kind::constant;
      node->value = word == "1";
      return node;
    }

    // Read a pin, noting its first use
    if (name_start(first)) {
      while (!at_end() && name_char(s_[i_])) ++i_;
      if (!at_end() && s_[i_] == '[') {  // bus bit (D[3])
        std::size_t open = i_++;
        std::size_t digits = i_;
        while (!at_end() && std::isdigit(static_cast<unsigned char>(s_[i_]))) ++i_;
        if (i_ == digits || at_end() || s_[i_] != ']')
          bad("bad bus bit at column " + col(open));
        ++i_;
      }
      auto node = std::make_shared<Function::Node>();
      node->kind = Kind::pin;
      node->pin = s_.substr(at, i_ - at);
      if (std::find(pins_->begin(), pins_->end(), node->pin) == pins_->end()) pins_->push_back(node->pin);
      return node;
    }

    if (first == ')') bad("operand missing before ')' at column " + col(at));
    bad("operand missing at column " + col(at) + " ('" + std::string(1, first) + "')");
  }

  const std::string& s_;
  const std::string& where_;
  const std::string& shown_;
  std::vector<std::string>* pins_ = nullptr;
  std::size_t base_;
  std::size_t i_ = 0;
};

bool eval_node(const Function::Node& node, const std::map<std::string, bool>& values, const std::string& text) {
  switch (node.kind) {
    case Kind::constant: return node.value;
    case Kind::pin: {
      auto it = values.find(node.pin);
      if (it == values.end()) fail("function " + text, "no value for pin " + node.pin);
      return it->second;
    }
    case Kind::negate: return !eval_node(*node.a, values, text);
    case Kind::conj: return eval_node(*node.a, values, text) && eval_node(*node.b, values, text);
    case Kind::disj: return eval_node(*node.a, values, text) || eval_node(*node.b, values, text);
    case Kind::exor: return eval_node(*node.a, values, text) != eval_node(*node.b, values, text);
  }
  fail("function " + text, "corrupt expression node");
}

}  // namespace

Function Function::parse(const std::string& text, const std::string& where) {
  const std::string shown = "\"" + text + "\"";
  std::string body = text;

  // Strip the blanks and the quotes Liberty puts around the whole expression, keeping the
  // column base.
  std::size_t first = body.find_first_not_of(" \t\r\n");
  std::size_t last = body.find_last_not_of(" \t\r\n");
  body = first == std::string::npos ? std::string() : body.substr(first, last - first + 1);
  std::size_t base = first == std::string::npos ? 0 : first;
  if (!body.empty() && body.front() == '"') {
    if (body.size() < 2 || body.back() != '"') fail(where, "unbalanced quote in function " + shown);
    body = body.substr(1, body.size() - 2);
    ++base;
  }

  // Parse the body
  Function function;
  function.root_ = Parser(body, where, shown, base).parse(function.pins_);
  function.text_ = body;
  return function;
}

bool Function::eval(const std::map<std::string, bool>& values) const {
  if (!root_) fail("function", "evaluated before it was parsed");
  return eval_node(*root_, values, text_);
}

}  // namespace husk::model
