#include "liberty/parser.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::liberty {

namespace {

enum class Kind { Word, String, Punct, End };

struct Token {
  Kind kind = Kind::End;
  std::string text;  // a string's text has its quotes removed
  int line = 0;
};

bool is_punct(char c) {
  return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

  std::string where(int line) const { return source_ + ":" + std::to_string(line); }

  Token next() {
    skip_blank();
    Token t;
    t.line = line_;
    if (pos_ >= text_.size()) return t;
    char c = text_[pos_];
    if (is_punct(c)) {
      t.kind = Kind::Punct;
      t.text = std::string(1, c);
      ++pos_;
      return t;
    }
    if (c == '"') return string_token();
    if (c == '\\') fail(where(line_), "a stray '\\' (a continuation must end its line)");
    t.kind = Kind::Word;
    while (pos_ < text_.size()) {
      char d = text_[pos_];
      if (std::isspace(static_cast<unsigned char>(d)) || is_punct(d) || d == '"' || d == '\\') break;
      if (d == '/' && pos_ + 1 < text_.size() && (text_[pos_ + 1] == '*' || text_[pos_ + 1] == '/')) break;
      t.text += d;
      ++pos_;
    }
    return t;
  }

 private:
  // Length of a backslash-newline continuation at pos (spaces may sit between), or 0.
  size_t continuation(size_t pos) const {
    if (pos >= text_.size() || text_[pos] != '\\') return 0;
    size_t p = pos + 1;
    while (p < text_.size() && (text_[p] == ' ' || text_[p] == '\t' || text_[p] == '\r')) ++p;
    if (p < text_.size() && text_[p] == '\n') return p + 1 - pos;
    return 0;
  }

  void skip_blank() {
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++pos_;
      } else if (size_t n = continuation(pos_)) {
        pos_ += n;
        ++line_;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        int start = line_;
        size_t end = text_.find("*/", pos_ + 2);
        if (end == std::string::npos) fail(where(start), "unclosed /* comment");
        for (size_t i = pos_; i < end; ++i)
          if (text_[i] == '\n') ++line_;
        pos_ = end + 2;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '/') {
        while (pos_ < text_.size() && text_[pos_] != '\n') ++pos_;
      } else {
        return;
      }
    }
  }

  Token string_token() {
    Token t;
    t.kind = Kind::String;
    t.line = line_;
    ++pos_;  // opening quote
    while (true) {
      if (pos_ >= text_.size()) fail(where(t.line), "unclosed quoted string");
      char c = text_[pos_];
      if (c == '"') {
        ++pos_;
        return t;
      }
      if (size_t n = continuation(pos_)) {  // a long string (statetable) split over lines
        pos_ += n;
        ++line_;
        continue;
      }
      if (c == '\n') fail(where(t.line), "quoted string runs past the end of its line");
      if (c == '\\' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '"') {
        t.text += '"';
        pos_ += 2;
        continue;
      }
      t.text += c;
      ++pos_;
    }
  }

  const std::string& text_;
  const std::string& source_;
  size_t pos_ = 0;
  int line_ = 1;
};

class Parser {
 public:
  Parser(const std::string& text, const std::string& source) : lex_(text, source) { advance(); }

  Group top() {
    if (tok_.kind == Kind::End) fail(lex_.where(tok_.line), "empty file, no library group");
    if (tok_.kind != Kind::Word) fail(lex_.where(tok_.line), "expected a group, found " + describe(tok_));
    Token name = tok_;
    advance();
    if (!is_punct("(")) fail(lex_.where(name.line), "expected '(' after '" + name.text + "'");
    std::vector<std::string> names = arguments();
    if (!is_punct("{")) fail(lex_.where(name.line), "the top level must be a group, '" + name.text + "' is not");
    Group g = group(name, std::move(names));
    if (tok_.kind != Kind::End) fail(lex_.where(tok_.line), "trailing text after the top group: " + describe(tok_));
    return g;
  }

 private:
  static std::string describe(const Token& t) {
    switch (t.kind) {
      case Kind::End: return "end of file";
      case Kind::String: return "\"" + t.text + "\"";
      default: return "'" + t.text + "'";
    }
  }
  void advance() { tok_ = lex_.next(); }
  bool is_punct(const char* p) const { return tok_.kind == Kind::Punct && tok_.text == p; }
  // A missing ';' is found on the next line; the message names the statement's own line.
  void expect(const char* p, const std::string& context, int line) {
    if (!is_punct(p))
      fail(lex_.where(line), std::string("expected '") + p + "' " + context + ", found " + describe(tok_));
    advance();
  }

  // At '(': the comma-separated arguments up to ')'. Unquoted words within one argument join
  // with a space, as in "ff (IQ, IQN)" or an expression.
  std::vector<std::string> arguments() {
    int open = tok_.line;
    advance();
    std::vector<std::string> args;
    if (is_punct(")")) {
      advance();
      return args;
    }
    while (true) {
      std::string arg;
      bool any = false;
      while (tok_.kind == Kind::Word || tok_.kind == Kind::String) {
        if (any) arg += ' ';
        arg += tok_.text;
        any = true;
        advance();
      }
      if (tok_.kind == Kind::End) fail(lex_.where(open), "unclosed '(' : end of file before ')'");
      if (!any) fail(lex_.where(tok_.line), "expected a value, found " + describe(tok_));
      args.push_back(arg);
      if (is_punct(",")) {
        advance();
        continue;
      }
      if (is_punct(")")) {
        advance();
        return args;
      }
      fail(lex_.where(tok_.line), "expected ',' or ')', found " + describe(tok_));
    }
  }

  // At '{' of a group whose head has been read.
  Group group(const Token& head, std::vector<std::string> names) {
    Group g;
    g.type = head.text;
    g.names = std::move(names);
    g.line = head.line;
    advance();  // '{'
    while (true) {
      if (is_punct("}")) {
        advance();
        return g;
      }
      if (tok_.kind == Kind::End)
        fail(lex_.where(head.line), "group " + head.text + " is not closed: end of file before its '}'");
      if (tok_.kind != Kind::Word)
        fail(lex_.where(tok_.line), "expected an attribute or group, found " + describe(tok_));
      Token name = tok_;
      advance();
      if (is_punct(":")) {
        advance();
        Attribute a;
        a.name = name.text;
        a.line = name.line;
        std::string value;
        bool any = false;
        while (tok_.kind == Kind::Word || tok_.kind == Kind::String) {
          if (any) value += ' ';
          value += tok_.text;
          any = true;
          advance();
        }
        if (!any) fail(lex_.where(name.line), "attribute " + name.text + " has no value");
        expect(";", "after the value of " + name.text, name.line);
        a.values.push_back(value);
        g.attributes.push_back(std::move(a));
      } else if (is_punct("(")) {
        std::vector<std::string> args = arguments();
        if (is_punct("{")) {
          g.groups.push_back(group(name, std::move(args)));
        } else {
          expect(";", "after " + name.text + "(...)", name.line);
          Attribute a;
          a.name = name.text;
          a.values = std::move(args);
          a.complex = true;
          a.line = name.line;
          g.attributes.push_back(std::move(a));
        }
      } else {
        fail(lex_.where(name.line), "expected ':' or '(' after '" + name.text + "', found " + describe(tok_));
      }
    }
  }

  Lexer lex_;
  Token tok_;
};

}  // namespace

const Attribute* Group::attribute(const std::string& name) const {
  for (const auto& a : attributes)
    if (a.name == name) return &a;
  return nullptr;
}

std::vector<const Group*> Group::children(const std::string& type) const {
  std::vector<const Group*> out;
  for (const auto& g : groups)
    if (g.type == type) out.push_back(&g);
  return out;
}

const Group* Group::child(const std::string& type, const std::string& name) const {
  for (const auto& g : groups)
    if (g.type == type && !g.names.empty() && g.names[0] == name) return &g;
  return nullptr;
}

Group parse(const std::string& text, const std::string& source) { return Parser(text, source).top(); }

Group read(const std::string& path) { return parse(read_file(path), path); }

double number(const std::string& text, const std::string& where) {
  std::string t = trim(text);
  // strtod alone would take "inf", "nan" and hex, none of which a Liberty number is.
  bool plain = t.find_first_not_of("0123456789+-.eE") == std::string::npos &&
               t.find_first_of("0123456789") != std::string::npos;
  if (!plain) fail(where, "'" + t + "' is not a number");
  char* end = nullptr;
  double v = std::strtod(t.c_str(), &end);
  if (end != t.c_str() + t.size() || !std::isfinite(v)) fail(where, "'" + t + "' is not a number");
  return v;
}

std::vector<double> numbers(const std::string& list, const std::string& where) {
  std::vector<double> out;
  if (trim(list).empty()) fail(where, "empty number list");
  size_t start = 0;
  while (true) {
    size_t comma = list.find(',', start);
    std::string item = list.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
    if (trim(item).empty()) fail(where, "empty element in the list \"" + list + "\"");
    out.push_back(number(item, where));
    if (comma == std::string::npos) return out;
    start = comma + 1;
  }
}

}  // namespace husk::liberty
