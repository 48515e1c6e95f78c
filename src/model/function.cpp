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
  auto n = std::make_shared<Function::Node>();
  n->kind = kind;
  n->a = std::move(a);
  n->b = std::move(b);
  return n;
}

bool name_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

// Recursive descent over Liberty's function syntax. Precedence, tightest first, as the Liberty
// reference manual orders it: not (! and postfix ') > xor (^) > and (& * juxtaposition) > or
// (| +); each binary operator groups left to right.
class Parser {
 public:
  // base: columns of text within the line as written, before quotes and blanks were stripped.
  Parser(const std::string& text, const std::string& where, const std::string& shown, std::size_t base)
      : s_(text), where_(where), shown_(shown), base_(base) {}

  NodePtr parse(std::vector<std::string>& pins) {
    pins_ = &pins;
    skip_ws();
    if (at_end()) bad("nothing to parse");
    NodePtr root = disjunction();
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
  // True when the next character can begin an operand: the test for juxtaposed and.
  bool operand_next() {
    skip_ws();
    if (at_end()) return false;
    char c = s_[i_];
    return name_start(c) || std::isdigit(static_cast<unsigned char>(c)) || c == '(' || c == '!';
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
    NodePtr n = primary();
    for (;;) {
      skip_ws();
      if (at_end() || s_[i_] != '\'') return n;
      ++i_;
      n = make(Kind::negate, n);
    }
  }

  NodePtr primary() {
    skip_ws();
    const std::size_t at = i_;
    char c = s_[i_];
    if (c == '(') {
      ++i_;
      NodePtr inner = disjunction();
      skip_ws();
      if (at_end() || s_[i_] != ')') bad("unbalanced '(' at column " + col(at));
      ++i_;
      return inner;
    }
    if (std::isdigit(static_cast<unsigned char>(c))) {
      while (!at_end() && name_char(s_[i_])) ++i_;
      std::string word = s_.substr(at, i_ - at);
      if (word != "0" && word != "1") bad("bad constant '" + word + "' (only 0 and 1)");
      auto n = std::make_shared<Function::Node>();
      n->kind = Kind::constant;
      n->value = word == "1";
      return n;
    }
    if (name_start(c)) {
      while (!at_end() && name_char(s_[i_])) ++i_;
      if (!at_end() && s_[i_] == '[') {  // bus bit: D[3]
        std::size_t open = i_++;
        std::size_t digits = i_;
        while (!at_end() && std::isdigit(static_cast<unsigned char>(s_[i_]))) ++i_;
        if (i_ == digits || at_end() || s_[i_] != ']')
          bad("bad bus bit at column " + col(open));
        ++i_;
      }
      auto n = std::make_shared<Function::Node>();
      n->kind = Kind::pin;
      n->pin = s_.substr(at, i_ - at);
      if (std::find(pins_->begin(), pins_->end(), n->pin) == pins_->end()) pins_->push_back(n->pin);
      return n;
    }
    if (c == ')') bad("operand missing before ')' at column " + col(at));
    bad("operand missing at column " + col(at) + " ('" + std::string(1, c) + "')");
  }

  const std::string& s_;
  const std::string& where_;
  const std::string& shown_;
  std::vector<std::string>* pins_ = nullptr;
  std::size_t base_;
  std::size_t i_ = 0;
};

bool eval_node(const Function::Node& n, const std::map<std::string, bool>& values, const std::string& text) {
  switch (n.kind) {
    case Kind::constant: return n.value;
    case Kind::pin: {
      auto it = values.find(n.pin);
      if (it == values.end()) fail("function " + text, "no value for pin " + n.pin);
      return it->second;
    }
    case Kind::negate: return !eval_node(*n.a, values, text);
    case Kind::conj: return eval_node(*n.a, values, text) && eval_node(*n.b, values, text);
    case Kind::disj: return eval_node(*n.a, values, text) || eval_node(*n.b, values, text);
    case Kind::exor: return eval_node(*n.a, values, text) != eval_node(*n.b, values, text);
  }
  fail("function " + text, "corrupt expression node");
}

}  // namespace

Function Function::parse(const std::string& text, const std::string& where) {
  const std::string shown = "\"" + text + "\"";
  std::string body = text;
  // Liberty quotes the whole expression; the quotes are not part of it.
  std::size_t first = body.find_first_not_of(" \t\r\n");
  std::size_t last = body.find_last_not_of(" \t\r\n");
  body = first == std::string::npos ? std::string() : body.substr(first, last - first + 1);
  std::size_t base = first == std::string::npos ? 0 : first;
  if (!body.empty() && body.front() == '"') {
    if (body.size() < 2 || body.back() != '"') fail(where, "unbalanced quote in function " + shown);
    body = body.substr(1, body.size() - 2);
    ++base;
  }
  Function f;
  f.root_ = Parser(body, where, shown, base).parse(f.pins_);
  f.text_ = body;
  return f;
}

bool Function::eval(const std::map<std::string, bool>& values) const {
  if (!root_) fail("function", "evaluated before it was parsed");
  return eval_node(*root_, values, text_);
}

}  // namespace husk::model
