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

// LEF words with their lines; '#' starts a comment outside a quoted string.
std::vector<Word> words(const std::string& text) {
  std::vector<Word> out;
  int line = 1;
  size_t i = 0;
  while (i < text.size()) {
    char c = text[i];
    if (c == '\n') {
      ++line;
      ++i;
    } else if (c == ' ' || c == '\t' || c == '\r') {
      ++i;
    } else if (c == '#') {
      while (i < text.size() && text[i] != '\n') ++i;
    } else {
      Word w;
      w.line = line;
      bool quoted = false;
      while (i < text.size()) {
        char d = text[i];
        if (d == '"') quoted = !quoted;
        else if (!quoted && (d == ' ' || d == '\t' || d == '\r' || d == '\n')) break;
        if (d == '\n') ++line;
        w.text += d;
        ++i;
      }
      out.push_back(w);
    }
  }
  return out;
}

}  // namespace

LefSize lef_size(const std::string& lef_text, const std::string& macro, const std::string& source) {
  std::vector<Word> w = words(lef_text);
  auto at = [&](size_t i) { return source + ":" + std::to_string(w[i].line); };
  size_t i = 0;
  while (i + 1 < w.size() && !(w[i].text == "MACRO" && w[i + 1].text == macro)) ++i;
  if (i + 1 >= w.size()) fail(source, "no MACRO " + macro);
  size_t start = i;
  for (i += 2; i < w.size(); ++i) {
    if (w[i].text == "END" && i + 1 < w.size() && w[i + 1].text == macro) break;
    if (w[i].text != "SIZE") continue;
    if (i + 4 >= w.size() || w[i + 2].text != "BY" || w[i + 4].text != ";")
      fail(at(i), "MACRO " + macro + ": expected 'SIZE w BY h ;'");
    LefSize s;
    s.width_um = number(w[i + 1].text, at(i) + ": SIZE");
    s.height_um = number(w[i + 3].text, at(i) + ": SIZE");
    if (!(s.width_um > 0 && s.height_um > 0)) fail(at(i), "MACRO " + macro + ": SIZE must be positive");
    return s;
  }
  fail(at(start), "MACRO " + macro + " has no SIZE before its END");
}

}  // namespace husk::liberty
