// Liberty reader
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

bool is_punct(char character) {
  return character == '(' || character == ')' || character == '{' || character == '}' || character == ':' ||
         character == ';' || character == ',';
}

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

  std::string where(int line) const { return source_ + ":" + std::to_string(line); }

  Token next() {
    skip_blank();
    Token token;
    token.line = line_;
    if (pos_ >= text_.size()) return token;

    // Take punctuation or a string whole
    char first = text_[pos_];
    if (is_punct(first)) {
      token.kind = Kind::Punct;
      token.text = std::string(1, first);
      ++pos_;
      return token;
    }
    if (first == '"') return string_token();
    if (first == '\\') fail(where(line_), "a stray '\\' (a continuation must end its line)");

    // Read a word up to a space, punctuation or comment
    token.kind = Kind::Word;
    while (pos_ < text_.size()) {
      char character = text_[pos_];
      if (std::isspace(static_cast<unsigned char>(character)) || is_punct(character) || character == '"' ||
          character == '\\')
        break;
      if (character == '/' && pos_ + 1 < text_.size() && (text_[pos_ + 1] == '*' || text_[pos_ + 1] == '/')) break;
      token.text += character;
      ++pos_;
    }
    return token;
  }

 private:
  // Length of a backslash-newline continuation at pos (spaces may sit between), or 0.
  size_t continuation(size_t pos) const {
    if (pos >= text_.size() || text_[pos] != '\\') return 0;
    size_t at = pos + 1;
    while (at < text_.size() && (text_[at] == ' ' || text_[at] == '\t' || text_[at] == '\r')) ++at;
    if (at < text_.size() && text_[at] == '\n') return at + 1 - pos;
    return 0;
  }

  void skip_blank() {
    while (pos_ < text_.size()) {
      char character = text_[pos_];
      if (character == '\n') {
        ++line_;
        ++pos_;
      } else if (std::isspace(static_cast<unsigned char>(character))) {
        ++pos_;
      } else if (size_t length = continuation(pos_)) {
        pos_ += length;
        ++line_;
      } else if (character == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        int start = line_;
        size_t end = text_.find("*/", pos_ + 2);
        if (end == std::string::npos) fail(where(start), "unclosed /* comment");
        for (size_t i = pos_; i < end; ++i)
          if (text_[i] == '\n') ++line_;
        pos_ = end + 2;
      } else if (character == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '/') {
        while (pos_ < text_.size() && text_[pos_] != '\n') ++pos_;
      } else {
        return;
      }
    }
  }

  Token string_token() {
    Token token;
    token.kind = Kind::String;
    token.line = line_;
    ++pos_;  // opening quote
    while (true) {
      if (pos_ >= text_.size()) fail(where(token.line), "unclosed quoted string");
      char character = text_[pos_];
      if (character == '"') {
        ++pos_;
        return token;
      }
      if (size_t length = continuation(pos_)) {  // a long string (statetable) split over lines
        pos_ += length;
        ++line_;
        continue;
      }
      if (character == '\n') fail(where(token.line), "quoted string runs past the end of its line");
      if (character == '\\' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '"') {
        token.text += '"';
        pos_ += 2;
        continue;
      }
      token.text += character;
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
    // Read the head of the top group
    if (tok_.kind == Kind::End) fail(lex_.where(tok_.line), "empty file, no library group");
    if (tok_.kind != Kind::Word) fail(lex_.where(tok_.line), "expected a group, found " + describe(tok_));
    Token name = tok_;
    advance();
    if (!is_punct("(")) fail(lex_.where(name.line), "expected '(' after '" + name.text + "'");
    std::vector<std::string> names = arguments();
    if (!is_punct("{")) fail(lex_.where(name.line), "the top level must be a group, '" + name.text + "' is not");

    // Read its body, and nothing after it
    Group result = group(name, std::move(names));
    if (tok_.kind != Kind::End) fail(lex_.where(tok_.line), "trailing text after the top group: " + describe(tok_));
    return result;
  }

 private:
  static std::string describe(const Token& token) {
    switch (token.kind) {
      case Kind::End: return "end of file";
      case Kind::String: return "\"" + token.text + "\"";
      default: return "'" + token.text + "'";
    }
  }
  void advance() { tok_ = lex_.next(); }
  bool is_punct(const char* punct) const { return tok_.kind == Kind::Punct && tok_.text == punct; }
  // Name the statement's own line, because a missing ';' is found on the next line.
  void expect(const char* punct, const std::string& context, int line) {
    if (!is_punct(punct))
      fail(lex_.where(line), std::string("expected '") + punct + "' " + context + ", found " + describe(tok_));
    advance();
  }

  // Read the comma-separated arguments from '(' up to ')'. Unquoted words within one argument join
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
      // Join the words of one argument
      std::string argument;
      bool any = false;
      while (tok_.kind == Kind::Word || tok_.kind == Kind::String) {
        if (any) argument += ' ';
        argument += tok_.text;
        any = true;
        advance();
      }
      if (tok_.kind == Kind::End) fail(lex_.where(open), "unclosed '(' : end of file before ')'");
      if (!any) fail(lex_.where(tok_.line), "expected a value, found " + describe(tok_));
      args.push_back(argument);

      // Go on after a comma, stop at ')'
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
    Group result;
    result.type = head.text;
    result.names = std::move(names);
    result.line = head.line;
    advance();  // '{'
    while (true) {
      // Close the group or read the next name
      if (is_punct("}")) {
        advance();
        return result;
      }
      if (tok_.kind == Kind::End)
        fail(lex_.where(head.line), "group " + head.text + " is not closed: end of file before its '}'");
      if (tok_.kind != Kind::Word)
        fail(lex_.where(tok_.line), "expected an attribute or group, found " + describe(tok_));
      Token name = tok_;
      advance();

      // Read the attribute or subgroup
      if (is_punct(":")) {
        advance();
        Attribute attribute;
        attribute.name = name.text;
        attribute.line = name.line;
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
        attribute.values.push_back(value);
        result.attributes.push_back(std::move(attribute));
      } else if (is_punct("(")) {
        std::vector<std::string> args = arguments();
        if (is_punct("{")) {
          result.groups.push_back(group(name, std::move(args)));
        } else {
          expect(";", "after " + name.text + "(...)", name.line);
          Attribute attribute;
          attribute.name = name.text;
          attribute.values = std::move(args);
          attribute.complex = true;
          attribute.line = name.line;
          result.attributes.push_back(std::move(attribute));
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
  for (const auto& candidate : attributes)
    if (candidate.name == name) return &candidate;
  return nullptr;
}

std::vector<const Group*> Group::children(const std::string& type) const {
  std::vector<const Group*> out;
  for (const auto& group : groups)
    if (group.type == type) out.push_back(&group);
  return out;
}

const Group* Group::child(const std::string& type, const std::string& name) const {
  for (const auto& group : groups)
    if (group.type == type && !group.names.empty() && group.names[0] == name) return &group;
  return nullptr;
}

Group parse(const std::string& text, const std::string& source) { return Parser(text, source).top(); }

Group read(const std::string& path) { return parse(read_file(path), path); }

double number(const std::string& text, const std::string& where) {
  std::string word = trim(text);

  // Refuse inf, nan and hex before strtod, which would take them
  bool plain = word.find_first_not_of("0123456789+-.eE") == std::string::npos &&
               word.find_first_of("0123456789") != std::string::npos;
  if (!plain) fail(where, "'" + word + "' is not a number");

  char* end = nullptr;
  double value = std::strtod(word.c_str(), &end);
  if (end != word.c_str() + word.size() || !std::isfinite(value)) fail(where, "'" + word + "' is not a number");
  return value;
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
