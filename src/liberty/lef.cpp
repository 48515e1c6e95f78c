// LEF cell size
#include "liberty/lef.hpp"

#include <vector>

#include "common/error.hpp"
#include "liberty/parser.hpp"

namespace husk::liberty {

namespace {

struct Word {
  std::string text;
  int line = 0;
};

// LEF words with their lines. A '#' starts a comment outside a quoted string.
std::vector<Word> words(const std::string& text) {
  std::vector<Word> out;
  int line = 1;
  size_t i = 0;
  while (i < text.size()) {
    char character = text[i];
    if (character == '\n') {
      ++line;
      ++i;
    } else if (character == ' ' || character == '\t' || character == '\r') {
      ++i;
    } else if (character == '#') {
      while (i < text.size() && text[i] != '\n') ++i;
    } else {
      Word word;
      word.line = line;
      bool quoted = false;
      while (i < text.size()) {
        char letter = text[i];
        if (letter == '"') quoted = !quoted;
        else if (!quoted && (letter == ' ' || letter == '\t' || letter == '\r' || letter == '\n')) break;
        if (letter == '\n') ++line;
        word.text += letter;
        ++i;
      }
      out.push_back(word);
    }
  }
  return out;
}

}  // namespace

LefSize lef_size(const std::string& lef_text, const std::string& macro, const std::string& source) {
  std::vector<Word> tokens = words(lef_text);
  auto at = [&](size_t i) { return source + ":" + std::to_string(tokens[i].line); };

  // Find the macro
  size_t i = 0;
  while (i + 1 < tokens.size() && !(tokens[i].text == "MACRO" && tokens[i + 1].text == macro)) ++i;
  if (i + 1 >= tokens.size()) fail(source, "no MACRO " + macro);
  size_t start = i;

  // Read its SIZE before its END
  for (i += 2; i < tokens.size(); ++i) {
    if (tokens[i].text == "END" && i + 1 < tokens.size() && tokens[i + 1].text == macro) break;
    if (tokens[i].text != "SIZE") continue;
    if (i + 4 >= tokens.size() || tokens[i + 2].text != "BY" || tokens[i + 4].text != ";")
      fail(at(i), "MACRO " + macro + ": expected 'SIZE w BY h ;'");
    LefSize size;
    size.width_um = number(tokens[i + 1].text, at(i) + ": SIZE");
    size.height_um = number(tokens[i + 3].text, at(i) + ": SIZE");
    if (!(size.width_um > 0 && size.height_um > 0)) fail(at(i), "MACRO " + macro + ": SIZE must be positive");
    return size;
  }
  fail(at(start), "MACRO " + macro + " has no SIZE before its END");
}

}  // namespace husk::liberty
