// Gate-level Verilog reader
#include "activity/verilog.hpp"

#include <cctype>
#include <map>
#include <set>

#include "common/error.hpp"

namespace husk::activity {

namespace {

struct Token {
  std::string text;
  int line = 0;
  bool name = false;  // an identifier, escaped or not
  bool escaped = false;
};

// Split into identifiers, sized constants, numbers and single punctuation marks
std::vector<Token> tokens(const std::string& text, const std::string& source) {
  std::vector<Token> out;
  int line = 1;
  size_t i = 0, n = text.size();
  auto where = [&] { return source + ":" + std::to_string(line); };
  while (i < n) {
    char c = text[i];
    if (c == '\n') {
      ++line;
      ++i;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      ++i;
    } else if (text.compare(i, 2, "//") == 0) {
      while (i < n && text[i] != '\n') ++i;
    } else if (text.compare(i, 2, "/*") == 0 || text.compare(i, 2, "(*") == 0) {
      // Skip a comment or an attribute
      std::string close = c == '/' ? "*/" : "*)";
      size_t end = text.find(close, i + 2);
      if (end == std::string::npos) fail(where(), "unclosed " + text.substr(i, 2));
      for (size_t k = i; k < end; ++k) line += text[k] == '\n';
      i = end + 2;
    } else if (c == '\\') {
      size_t end = i + 1;
      while (end < n && !std::isspace(static_cast<unsigned char>(text[end]))) ++end;
      if (end == i + 1) fail(where(), "empty escaped name");
      out.push_back({text.substr(i + 1, end - i - 1), line, true, true});
      i = end;
    } else if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
      size_t end = i + 1;
      while (end < n && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_' || text[end] == '$')) ++end;
      out.push_back({text.substr(i, end - i), line, true});
      i = end;
    } else if (std::isdigit(static_cast<unsigned char>(c)) || c == '\'') {
      // A number, or a sized constant such as 4'b01x0 or 16'h00ff
      size_t end = i;
      while (end < n && std::isdigit(static_cast<unsigned char>(text[end]))) ++end;
      if (end < n && text[end] == '\'') {
        ++end;
        while (end < n && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
      }
      out.push_back({text.substr(i, end - i), line, false});
      i = end;
    } else if (std::string("()[]:;,.{}=#").find(c) != std::string::npos) {
      out.push_back({std::string(1, c), line, false});
      ++i;
    } else {
      fail(where(), std::string("unexpected character '") + c + "'");
    }
  }
  return out;
}

// Bits of a sized constant, most significant first ("1'b0" each)
std::vector<std::string> constant_bits(const std::string& text, const std::string& where) {
  size_t tick = text.find('\'');
  if (tick == std::string::npos || tick == 0 || tick + 2 > text.size()) fail(where, "unsized or bad constant '" + text + "'");
  int width = std::stoi(text.substr(0, tick));
  char base = static_cast<char>(std::tolower(static_cast<unsigned char>(text[tick + 1])));
  std::string digits;
  for (char d : text.substr(tick + 2))
    if (d != '_') digits += static_cast<char>(std::tolower(static_cast<unsigned char>(d)));
  std::string binary;
  if (base == 'b') {
    binary = digits;
  } else if (base == 'h') {
    for (char d : digits) {
      if (d == 'x' || d == 'z') {
        binary += std::string(4, d);
        continue;
      }
      int v = std::isdigit(static_cast<unsigned char>(d)) ? d - '0' : d - 'a' + 10;
      if (v < 0 || v > 15) fail(where, "bad constant '" + text + "'");
      for (int b = 3; b >= 0; --b) binary += ((v >> b) & 1) ? '1' : '0';
    }
  } else if (base == 'd') {
    unsigned long long v = std::stoull(digits);
    for (int b = width - 1; b >= 0; --b) binary += (b < 64 && ((v >> b) & 1)) ? '1' : '0';
  } else {
    fail(where, "bad constant base in '" + text + "'");
  }
  for (char d : binary)
    if (d != '0' && d != '1' && d != 'x' && d != 'z') fail(where, "bad constant '" + text + "'");
  if (binary.empty()) fail(where, "bad constant '" + text + "'");
  while (static_cast<int>(binary.size()) < width) binary.insert(binary.begin(), '0');
  binary = binary.substr(binary.size() - static_cast<size_t>(width));
  std::vector<std::string> bits;
  for (char d : binary) bits.push_back(std::string("1'b") + d);
  return bits;
}

class Parser {
 public:
  Parser(const std::string& text, const std::string& source) : tokens_(tokens(text, source)), source_(source) {}

  Netlist read(const std::string& top) {
    std::vector<Netlist> modules;
    while (position_ < tokens_.size()) {
      expect("module");
      modules.push_back(module());
    }
    if (modules.empty()) fail(source_, "no module");
    if (top.empty()) {
      if (modules.size() > 1) fail(source_, std::to_string(modules.size()) + " modules and no top named");
      return modules[0];
    }
    for (auto& module : modules)
      if (module.module == top) return module;
    fail(source_, "no module " + top);
  }

 private:
  std::string where() const { return source_ + ":" + std::to_string(position_ < tokens_.size() ? tokens_[position_].line : tokens_.back().line); }
  bool at(const std::string& text) const {
    if (position_ >= tokens_.size()) fail(source_ + ":" + std::to_string(tokens_.back().line), "file ends inside a module (truncated)");
    return tokens_[position_].text == text;
  }
  const Token& take() {
    if (position_ >= tokens_.size()) fail(source_, "file ends inside a module (truncated)");
    return tokens_[position_++];
  }
  void expect(const std::string& text) {
    if (!at(text)) fail(where(), "expected '" + text + "'" + (position_ < tokens_.size() ? ", found '" + tokens_[position_].text + "'" : ""));
    ++position_;
  }
  std::string name() {
    if (position_ < tokens_.size() && !tokens_[position_].name) fail(where(), "expected a name, found '" + tokens_[position_].text + "'");
    return take().text;
  }
  int number() {
    const auto& token = take();
    if (token.text.empty() || !std::isdigit(static_cast<unsigned char>(token.text[0])) || token.text.find('\'') != std::string::npos)
      fail(source_ + ":" + std::to_string(token.line), "expected a number, found '" + token.text + "'");
    return std::stoi(token.text);
  }

  Netlist module() {
    Netlist netlist;
    ranges_.clear();
    declared_.clear();
    directions_.clear();
    netlist.module = name();

    // Skip the port list; the declarations give each port its direction and range
    if (at("(")) {
      while (!at(")")) {
        const Token& token = take();
        bool direction = token.text == "input" || token.text == "output" || token.text == "inout";
        if (direction && !token.escaped)
          fail(source_ + ":" + std::to_string(token.line), "module " + netlist.module + " declares its ports in the header (ANSI style, '" + token.text +
                                                               "'), which is not read; declare them in the body as Yosys write_verilog does");
      }
      take();
    }
    expect(";");

    std::vector<std::string> port_order;
    while (!at("endmodule")) {
      const Token& first = take();
      int line = first.line;
      const std::string& word = first.text;
      if (word == "input" || word == "output" || word == "inout" || word == "wire" || word == "reg") {
        declaration(word, netlist, port_order);
      } else if (word == "assign") {
        auto left = expression();
        expect("=");
        auto right = expression();
        expect(";");
        if (left.size() != right.size())
          fail(source_ + ":" + std::to_string(line), "assign of " + std::to_string(right.size()) + " bits to " + std::to_string(left.size()));
        for (size_t k = 0; k < left.size(); ++k) netlist.assigns.push_back({left[k], right[k], line});
      } else if (first.name) {
        netlist.instances.push_back(instance(word, line));
      } else {
        fail(source_ + ":" + std::to_string(line), "unexpected '" + word + "'");
      }
    }
    take();

    // List the ports bit by bit in declaration order
    for (auto& port : port_order)
      for (auto& bit : bits_of(port)) netlist.ports.push_back({bit, directions_[port]});
    return netlist;
  }

  void declaration(const std::string& kind, Netlist& netlist, std::vector<std::string>& port_order) {
    if (at("wire") || at("reg")) take();
    std::pair<int, int> range{-1, -1};
    bool vector = false;
    if (at("[")) {
      take();
      range.first = number();
      expect(":");
      range.second = number();
      expect("]");
      vector = true;
    }
    for (;;) {
      int line = tokens_[position_ < tokens_.size() ? position_ : tokens_.size() - 1].line;
      std::string net = name();
      auto known = ranges_.find(net);
      if (known != ranges_.end() && known->second != (vector ? range : std::pair<int, int>{-1, -1}))
        fail(source_ + ":" + std::to_string(line), net + " is declared again with another range");
      if (known == ranges_.end()) {
        ranges_[net] = vector ? range : std::pair<int, int>{-1, -1};
        for (auto& bit : bits_of(net)) {
          if (!declared_.insert(bit).second) fail(source_ + ":" + std::to_string(line), "net " + bit + " is declared twice");
          netlist.wires.push_back(bit);
        }
      }
      if (kind != "wire" && kind != "reg") {
        if (directions_.count(net)) fail(source_ + ":" + std::to_string(line), "port " + net + " is declared twice");
        directions_[net] = kind;
        port_order.push_back(net);
      }
      if (at(",")) {
        take();
        continue;
      }
      expect(";");
      return;
    }
  }

  // The bits of a declared name, most significant first
  std::vector<std::string> bits_of(const std::string& net) const {
    auto it = ranges_.find(net);
    if (it == ranges_.end()) fail(where(), "net " + net + " is not declared");
    auto [msb, lsb] = it->second;
    if (msb < 0) return {net};
    std::vector<std::string> bits;
    int step = msb >= lsb ? -1 : 1;
    for (int bit = msb;; bit += step) {
      bits.push_back(net + "[" + std::to_string(bit) + "]");
      if (bit == lsb) break;
    }
    return bits;
  }

  // A name, a bit or part of a vector, a constant or a concatenation, as bits
  std::vector<std::string> expression() {
    if (at("{")) {
      take();
      std::vector<std::string> bits;
      for (;;) {
        auto part = expression();
        bits.insert(bits.end(), part.begin(), part.end());
        if (at(",")) {
          take();
          continue;
        }
        expect("}");
        return bits;
      }
    }
    const Token& token = take();
    std::string here = source_ + ":" + std::to_string(token.line);
    if (!token.name) return constant_bits(token.text, here);
    auto it = ranges_.find(token.text);
    if (it == ranges_.end()) fail(here, "net " + token.text + " is not declared");
    if (!at("[")) return bits_of(token.text);
    take();
    int high = number(), low = high;
    if (at(":")) {
      take();
      low = number();
    }
    expect("]");
    auto [msb, lsb] = it->second;
    auto inside = [&](int bit) { return msb >= 0 && bit <= std::max(msb, lsb) && bit >= std::min(msb, lsb); };
    if (!inside(high) || !inside(low)) fail(here, token.text + "[" + std::to_string(high) + "] is outside its range");
    std::vector<std::string> bits;
    int step = high >= low ? -1 : 1;
    for (int bit = high;; bit += step) {
      bits.push_back(token.text + "[" + std::to_string(bit) + "]");
      if (bit == low) break;
    }
    return bits;
  }

  // CELL NAME ( .PIN(EXPRESSION), ... );
  Instance instance(const std::string& cell, int line) {
    Instance instance;
    instance.cell = cell;
    instance.line = line;
    if (at("#")) fail(where(), "parameters on instance of " + cell + " are not gate-level");
    instance.name = name();
    expect("(");
    std::set<std::string> seen;
    while (!at(")")) {
      expect(".");
      std::string pin = name();
      if (!seen.insert(pin).second) fail(where(), "pin " + pin + " of " + instance.name + " is connected twice");
      expect("(");
      std::string net;
      if (!at(")")) {
        auto bits = expression();
        if (bits.size() != 1) fail(where(), "pin " + instance.name + "/" + pin + " connects " + std::to_string(bits.size()) + " bits");
        net = bits[0];
      }
      expect(")");
      instance.pins.push_back({pin, net});
      if (at(",")) take();
      else if (!at(")")) fail(where(), "expected ',' or ')' after pin " + pin);
    }
    take();
    expect(";");
    return instance;
  }

  std::vector<Token> tokens_;
  std::string source_;
  size_t position_ = 0;
  std::map<std::string, std::pair<int, int>> ranges_;
  std::set<std::string> declared_;
  std::map<std::string, std::string> directions_;
};

}  // namespace

Netlist read_netlist(const std::string& text, const std::string& source, const std::string& top) { return Parser(text, source).read(top); }

}  // namespace husk::activity
